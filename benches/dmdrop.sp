korbist dmdrop: static DM drop of the gate-current mismatch at the OTA output, over every arrangement
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_ota.spice
.include ../circuits/korbist_capnet.spice
.param vdd=1.2

* SUPPLY AND CONTROL
* Normal mode, no reset. One swept source, WALK, steps the supply, the sinks (QA, QB), the stage-1 loads
* (LSA, LSB) and the probe through the whole bench, so that every operating point after the first of a
* sweep starts from the one before it.
.param vstart=1.2
VWALK WALK 0 0
BSUP VDD 0 V = pwl(v(walk), 0,{vstart}, 1,{vdd}, 10,{vstart}, 11,{vdd}, 20,{vdd})
VSS VSS 0 0
VCP CP 0 {vdd/2}
VCN CN 0 {vdd/2}
VTEST TEST 0 0
VTESTB TESTB 0 {vdd}
VRST RST 0 0
VRSTLO RSTLO 0 0
BQA QA 0 V = {vdd} * pwl(v(walk), 0,1, 2,1, 3,0, 10,0, 12,0, 13,1, 20,1)
BQB QB 0 V = {vdd} * pwl(v(walk), 0,0, 2,0, 3,1, 10,1, 12,1, 13,0, 20,0)
BLSA LSA 0 V = {vdd} * pwl(v(walk), 0,1, 5,1, 10,0, 20,0)
BLSB LSB 0 V = {vdd} * pwl(v(walk), 0,0, 5,0, 10,1, 20,1)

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
* At ss_cold Newton does not reach some samples' operating points from the nodesets, while at 1.2 V it
* reaches every one. Each sweep therefore starts at VSTART with the nodesets taken there, and walks the
* supply down (or up) to the corner's before any figure is read. The loads are never swapped inside a
* sweep, because halfway through the swap stage 1 has no differential gain and the outputs rail, so each
* load arrangement has a sweep of its own.
LRP VGP ON 1e15
LRN VGN OP 1e15
.option rshunt=1e13
.nodeset v(vgp)={vstart/3} v(vgn)={vstart/3} v(op)={vstart/3} v(on)={vstart/3} v(vocm)={vstart/3} v(vbp)={vstart-0.48}
.nodeset v(xota.tail)={vstart/3+0.4} v(xota.dp)={vstart/6+0.38} v(xota.dn)={vstart/6+0.38}
.nodeset v(xota.sa)={vstart/6+0.38} v(xota.sb)={vstart/6+0.38} v(xota.lda)=0.34 v(xota.ldb)=0.34 v(xota.ldas)=0.34 v(xota.ldbs)=0.34
.nodeset v(xbias.vbn)=0.27 v(xbias.deg)=0.05 v(xbias.su)=0 v(fold)=0.3 v(vpr)={vstart/3-0.25}
* The latch detector has a second DC solution at its threshold, held there by its own hysteresis
* switch; the reset and a supply ramp never reach it.
.nodeset v(xota.latn)={vstart} v(xota.lh)={vstart} v(latch)=0
.nodeset v(xota.ap)=0.34 v(xota.an)=0.34 v(xota.vcf)=0.31 v(xcap.gt)={vstart/3+0.25}
.nodeset v(xcap.xprp.wa)={vstart/3} v(xcap.xprp.wb)={vstart/3} v(xcap.xprp.wm)={vstart/3} v(xcap.xprp.wc)={vstart/3} v(xcap.xprp.wd)={vstart/3}
.nodeset v(xcap.xprn.wa)={vstart/3} v(xcap.xprn.wb)={vstart/3} v(xcap.xprn.wm)={vstart/3} v(xcap.xprn.wc)={vstart/3} v(xcap.xprn.wd)={vstart/3}
.nodeset v(xcap.xrsp.mid)={vstart/3} v(xcap.xrsn.mid)={vstart/3}
.nodeset v(xcap.xprp.vpro)={vstart/3-0.25} v(xcap.xprn.vpro)={vstart/3-0.25}

* CHAIN I-V PROBE
* A chain and an open reset switch as in korbist_capnet, on the same bias block, with their
* virtual-ground end at the virtual grounds' common mode and the output end swept against it after the
* last arrangement. The drop is read from this I-V at the DM current, because the chain is not linear.
XPRB VDD VSS PVG POUT VPR VBP FOLD korbist_prchain
XRSB VDD VSS PVGR POUT PVGS VSS korbist_rstsw
BPVG PVGS 0 V = (v(vgp) + v(vgn)) / 2
VPMEAS PVG PVGS 0
VPMEASR PVGR PVGS 0
EPOUT POUT PSWEEP PVGS 0 1
BPSWEEP PSWEEP 0 V = pwl(v(walk), 0,0, 14,0, 15,-0.3, 18,0.3, 20,0.3)
.nodeset v(xprb.vpro)={vstart/3-0.25}

.control
save all

* FOUR ARRANGEMENTS
* The sinks trade sides on every chopper edge and the loads, with their cascodes, every second period,
* so each of the four combinations holds for a quarter of the time. The sweep steps 40 points per unit of
* WALK. Each arrangement is held for a unit and its DM current averaged over those 41 solutions, because
* a single solution scatters by some 0.3 pA rms at ff_hot while the node voltages stay within 10 nV.
dc vwalk 0 4 0.025
let idm = i(lrp) - i(lrn)
let vd = v(vgp) - v(vgn)
let idm_1 = mean(idm[40,80])
let idm_2 = mean(idm[120,160])
let vd_1 = mean(vd[40,80])
let vd_2 = mean(vd[120,160])
dc vwalk 10 18 0.025
let idm = i(lrp) - i(lrn)
let vd = v(vgp) - v(vgn)
let idm_3 = mean(idm[40,80])
let idm_4 = mean(idm[120,160])
let vd_3 = mean(vd[40,80])
let vd_4 = mean(vd[120,160])
let idm_pa = (dc1.idm_1 + dc1.idm_2 + idm_3 + idm_4) / 4 * 1e12
let vos_max_uv = max(max(abs(dc1.vd_1), abs(dc1.vd_2)), max(abs(vd_3), abs(vd_4))) * 1e6
echo "idm_pa = $&idm_pa"
echo "vos_max_uv = $&vos_max_uv"

* DROP FROM THE CHAIN'S I-V
* Each chain carries half the DM current, out of one virtual ground and into the other. The probe reads
* the current from the output end towards the virtual ground, so chain P sits where it reads -idm/2.
* Only the last three units of WALK hold the sweep from -0.3 V to 0.3 V in 5 mV steps.
let target_p = -idm_pa / 2 * 1e-12
let target_n = idm_pa / 2 * 1e-12
let i_probe = i(vpmeas) + i(vpmeasr)
meas dc v_p find v(psweep) when i_probe=$&target_p from=15
meas dc v_n find v(psweep) when i_probe=$&target_n from=15
meas dc i_up find i_probe when v(psweep)=0.005 from=15
meas dc i_down find i_probe when v(psweep)=-0.005 from=15
let rps_gohm = 0.01 / (i_up - i_down) * 1e-9
let dm_drop_mv = abs(v_p - v_n) * 1e3
echo "rps_gohm = $&rps_gohm"
echo "dm_drop_mv = $&dm_drop_mv"

* RIPPLE AT FULL SCALE
* The demodulator turns the DC at the OTA output into a square wave at the chopping frequency. Right
* after a reset that DC holds the OTA offset times 34 beside the static drop. The ripple filter
* (2 MOhm per side, 20 pF across, tau 80 us) passes 2 tanh(T / 4 tau) = 1.11 of the square wave's
* amplitude peak to peak at T = 200 us.
let ripple_mv = 1.11 * (dm_drop_mv + 34 * vos_max_uv * 1e-3)
echo "ripple_mv = $&ripple_mv"
.endc
.end
