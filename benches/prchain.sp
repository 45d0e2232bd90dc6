korbist prchain: DC current of one pseudo-resistor chain and one open reset switch against the voltage across them
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_capnet.spice
.param vdd=1.2

* SUPPLY
VSUP VDD 0 {vdd}
VSS VSS 0 0

* CHAIN
* The chain of korbist_capnet with its own replica copy, biased by the bias block as in the channel
XBIAS VDD VSS VBP VOCM VPR FOLD korbist_bias
XPR VDD VSS VG OUT VPR VBP FOLD korbist_prchain

* RESET SWITCH
* Open, beside the chain in the channel, with its middle held at the outputs' common mode
XRS VDD VSS VGR OUT VGS VSS korbist_rstsw

* ENDS
* Both ends follow VOCM through controlled sources, so that neither the chain's current nor the replica
* step current that returns through OUT loads the VOCM divider. VMEAS and VMEASR read the current at
* the virtual-ground end of the chain and of the switch, positive from OUT towards the virtual ground.
EVG VGS 0 VOCM 0 1
VMEAS VG VGS 0
VMEASR VGR VGS 0
EOUT OUT SWEEP VOCM 0 1
VSWEEP SWEEP 0 0

* The chain's nodes float between junctions, so the usual 1 TOhm shunt would put 0.4 pA on each, as much
* as the chain carries at 160 mV. 10 POhm keeps that at 40 aA.
.option rshunt=1e16
.nodeset v(vocm)={vdd/3} v(vbp)={vdd-0.48} v(xbias.vbn)=0.27 v(xbias.deg)=0.05 v(xbias.su)=0
.nodeset v(fold)=0.3 v(vpr)={vdd/3-0.25} v(xpr.vpro)={vdd/3-0.25}

.control
save i(vmeas) i(vmeasr)

* OPERATING POINT AT ZERO
* What the chain puts on the virtual ground with no voltage across it, the junction and gate leakage of
* its elements, including the three whose gates the replica copy drives
op
let i_zero_pa = i(vmeas) * 1e12
let rst_zero_pa = i(vmeasr) * 1e12
echo "i_zero_pa = $&i_zero_pa"
echo "rst_zero_pa = $&rst_zero_pa"

* SWEEP
dc VSWEEP -0.32 0.32 0.005
let i_chain = i(vmeas)
meas dc i_pos find i_chain at=0.16
meas dc i_neg find i_chain at=-0.16
meas dc i_up find i_chain at=0.005
meas dc i_down find i_chain at=-0.005
let i_pos_pa = i_pos * 1e12
let i_neg_pa = i_neg * 1e12
let r_gohm = 0.01 / (i_up - i_down) * 1e-9
let i_switch = i(vmeasr)
meas dc rst_pos find i_switch at=0.16
meas dc rst_neg find i_switch at=-0.16
let rst_pos_pa = rst_pos * 1e12
let rst_neg_pa = rst_neg * 1e12
echo "r_gohm = $&r_gohm"
echo "i_pos_pa = $&i_pos_pa"
echo "i_neg_pa = $&i_neg_pa"
echo "rst_pos_pa = $&rst_pos_pa"
echo "rst_neg_pa = $&rst_neg_pa"
.endc
.end
