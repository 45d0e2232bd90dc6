korbist dmdrop: static DM drop of the gate-current mismatch at the OTA output, over every arrangement
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_ota.spice
.include ../circuits/korbist_capnet.spice
.param vdd=1.2

* SUPPLY AND CONTROL
* Normal mode, no reset; the sinks (QA, QB) and the stage-1 loads (LSA, LSB) start in their first
* arrangement and are swapped by alter.
VSUP VDD 0 {vdd}
VSS VSS 0 0
VCP CP 0 {vdd/2}
VCN CN 0 {vdd/2}
VTEST TEST 0 0
VTESTB TESTB 0 {vdd}
VRST RST 0 0
VRSTLO RSTLO 0 0
VQA QA 0 {vdd}
VQB QB 0 0
VLSA LSA 0 {vdd}
VLSB LSB 0 0

* BLOCKS
XBIAS VDD VSS VBP VOCM VPR FOLD korbist_bias
XOTA VDD VSS VGP VGN OP ON VBP VOCM TEST TESTB LATCH LSA LSB korbist_ota
XCAP VDD VSS CP CN VGP VGN OP ON VPR VBP FOLD RST RSTLO QA QB korbist_capnet
CLP OP 0 1p
CLN ON 0 1p

* OPERATING POINT
* The DM drop settles over 3 Rps Cf, seconds at 125 C and far longer when cold, and Newton does not
* converge through the pseudo-resistor chains (noise bench). So the inductors hold the state that a
* reset leaves, and their DM current, averaged over the arrangements, is what the chains would have to
* carry.
LRP VGP ON 1e15
LRN VGN OP 1e15
.option rshunt=1e13
.nodeset v(vgp)={vdd/3} v(vgn)={vdd/3} v(op)={vdd/3} v(on)={vdd/3} v(vocm)={vdd/3} v(vbp)={vdd-0.48}
.nodeset v(xota.tail)={vdd/3+0.4} v(xota.dp)={vdd/2} v(xota.dn)={vdd/2}
.nodeset v(xota.sa)={vdd/2} v(xota.sb)={vdd/2} v(xota.lda)=0.37 v(xota.ldb)=0.37
.nodeset v(xbias.vbn)=0.27 v(xbias.deg)=0.05 v(xbias.su)=0 v(fold)=0.3 v(vpr)={vdd/3-0.25}
.nodeset v(xota.ap)=0.37 v(xota.an)=0.37 v(xota.vcf)=0.36 v(xcap.gt)={vdd/3+0.25}
.nodeset v(xcap.xprp.wa)={vdd/3} v(xcap.xprp.wb)={vdd/3} v(xcap.xprp.wm)={vdd/3} v(xcap.xprp.wc)={vdd/3} v(xcap.xprp.wd)={vdd/3}
.nodeset v(xcap.xprp2.wa)={vdd/3} v(xcap.xprp2.wb)={vdd/3} v(xcap.xprp2.wm)={vdd/3} v(xcap.xprp2.wc)={vdd/3} v(xcap.xprp2.wd)={vdd/3}
.nodeset v(xcap.xprp3.wa)={vdd/3} v(xcap.xprp3.wb)={vdd/3} v(xcap.xprp3.wm)={vdd/3} v(xcap.xprp3.wc)={vdd/3} v(xcap.xprp3.wd)={vdd/3}
.nodeset v(xcap.xprn.wa)={vdd/3} v(xcap.xprn.wb)={vdd/3} v(xcap.xprn.wm)={vdd/3} v(xcap.xprn.wc)={vdd/3} v(xcap.xprn.wd)={vdd/3}
.nodeset v(xcap.xprn2.wa)={vdd/3} v(xcap.xprn2.wb)={vdd/3} v(xcap.xprn2.wm)={vdd/3} v(xcap.xprn2.wc)={vdd/3} v(xcap.xprn2.wd)={vdd/3}
.nodeset v(xcap.xprn3.wa)={vdd/3} v(xcap.xprn3.wb)={vdd/3} v(xcap.xprn3.wm)={vdd/3} v(xcap.xprn3.wc)={vdd/3} v(xcap.xprn3.wd)={vdd/3}
.nodeset v(xcap.xrsp.mid)={vdd/3} v(xcap.xrsn.mid)={vdd/3}
.nodeset v(xcap.xprp.vpro)={vdd/3-0.25} v(xcap.xprn.vpro)={vdd/3-0.25}
.nodeset v(xcap.xprp2.vpro)={vdd/3-0.25} v(xcap.xprn2.vpro)={vdd/3-0.25}
.nodeset v(xcap.xprp3.vpro)={vdd/3-0.25} v(xcap.xprn3.vpro)={vdd/3-0.25}

* CHAIN I-V PROBE
* Three chains and an open reset switch as in korbist_capnet, on the same bias block, with their
* virtual-ground end at the virtual grounds' level of the operating point and the output end swept
* against it. The drop is read from this I-V at the DM current, because the chain is not linear.
XPRB VDD VSS PVG POUT VPR VBP FOLD korbist_prchain
XPRB2 VDD VSS PVG2 POUT VPR VBP FOLD korbist_prchain
XPRB3 VDD VSS PVG3 POUT VPR VBP FOLD korbist_prchain
XRSB VDD VSS PVGR POUT PVGS VSS korbist_rstsw
VPVG PVGS 0 {vdd/3}
VPMEAS PVG PVGS 0
VPMEAS2 PVG2 PVGS 0
VPMEAS3 PVG3 PVGS 0
VPMEASR PVGR PVGS 0
EPOUT POUT PSWEEP PVGS 0 1
VPSWEEP PSWEEP 0 0
.nodeset v(xprb.vpro)={vdd/3-0.25} v(xprb2.vpro)={vdd/3-0.25} v(xprb3.vpro)={vdd/3-0.25}

.control
save all

* FOUR ARRANGEMENTS
* The sinks trade sides on every chopper edge and the loads, with their cascodes, every second period,
* so each of the four combinations holds for a quarter of the time. The sources step through them one
* at a time.
op
let supply = v(vdd)
let idm_1 = i(lrp) - i(lrn)
let vd_1 = v(vgp) - v(vgn)
alter vqa dc = 0
alter vqb dc = $&op1.supply
op
let idm_2 = i(lrp) - i(lrn)
let vd_2 = v(vgp) - v(vgn)
alter vlsa dc = 0
alter vlsb dc = $&op1.supply
op
let idm_3 = i(lrp) - i(lrn)
let vd_3 = v(vgp) - v(vgn)
alter vqa dc = $&op1.supply
alter vqb dc = 0
op
let idm_4 = i(lrp) - i(lrn)
let vd_4 = v(vgp) - v(vgn)
let idm_pa = (op1.idm_1 + op2.idm_2 + op3.idm_3 + idm_4) / 4 * 1e12
let vos_max_uv = max(max(abs(op1.vd_1), abs(op2.vd_2)), max(abs(op3.vd_3), abs(vd_4))) * 1e6
echo "idm_pa = $&idm_pa"
echo "vos_max_uv = $&vos_max_uv"

* DROP FROM THE CHAIN'S I-V
* Each side's chains carry half the DM current, out of one virtual ground and into the other. The probe
* reads the current from the output end towards the virtual ground, so side P sits where it reads -idm/2.
let vgcm = (v(vgp) + v(vgn)) / 2
alter vpvg dc = $&vgcm
let target_p = -idm_pa / 2 * 1e-12
let target_n = idm_pa / 2 * 1e-12
dc vpsweep -0.3 0.3 0.005
let i_probe = i(vpmeas) + i(vpmeas2) + i(vpmeas3) + i(vpmeasr)
meas dc v_p find v(psweep) when i_probe=$&op4.target_p
meas dc v_n find v(psweep) when i_probe=$&op4.target_n
meas dc i_up find i_probe at=0.005
meas dc i_down find i_probe at=-0.005
let rps_gohm = 0.01 / (i_up - i_down) * 1e-9
let dm_drop_mv = abs(v_p - v_n) * 1e3
echo "rps_gohm = $&rps_gohm"
echo "dm_drop_mv = $&dm_drop_mv"

* RIPPLE AT FULL SCALE
* The demodulator turns the DC at the OTA output into a square wave at the chopping frequency. Right
* after a reset that DC holds the OTA offset times 34 beside the static drop. The ripple filter
* (2 MOhm per side, 20 pF across, tau 80 us) passes 2 tanh(T / 4 tau) = 1.11 of the square wave's
* amplitude peak to peak at T = 200 us.
let ripple_mv = 1.11 * (dm_drop_mv + 34 * op4.vos_max_uv * 1e-3)
echo "ripple_mv = $&ripple_mv"
.endc
.end
