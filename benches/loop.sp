korbist loop: differential loop gain of the OTA in its capacitor network, normal and test mode
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_ota.spice
.include ../circuits/korbist_capnet.spice
.param vdd=1.2

* SUPPLY AND CONTROL
* Chopper and sinks static, loads in their first arrangement, no reset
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
XOTA VDD VSS VGP VGN OAP OAN VBP VOCM TEST TESTB LATCH LSA LSB korbist_ota
XCAP VDD VSS CP CN VGP VGN OUTP OUTN VPR VBP FOLD RST RSTLO QA QB korbist_capnet
CLP OUTP 0 1p
CLN OUTN 0 1p

* LOOP BREAK
* Series sources at the OTA outputs inject the signal, so the virtual grounds keep the input pair's
* whole gate capacitance. The OTA's output impedance is well below its load's near crossover.
VBRP OUTP OAP dc 0 ac 0.5
VBRN OUTN OAN dc 0 ac -0.5

* OPERATING POINT
* The reset's state: LRP and LRN join each virtual ground to its output at DC only, because Newton
* does not converge through the pseudo-resistor chains (noise bench). The nodesets start Newton there.
LRP VGP OUTN 1e12
LRN VGN OUTP 1e12
* 10 TOhm from every node regularises the floating wells of the pseudo-resistor chains, where Newton
* failed at ss_cold without any shunt. With 1 TOhm Newton failed at ss_cold once the chains were split,
* because the shunts pulled the inner nodes of the output halves, which conduct least there, some 15 mV
* low. The nodesets start those nodes at the virtual grounds' level.
.option rshunt=1e13
.nodeset v(vgp)={vdd/3} v(vgn)={vdd/3} v(outp)={vdd/3} v(outn)={vdd/3} v(vocm)={vdd/3} v(vbp)={vdd-0.48}
.nodeset v(xota.tail)={vdd/3+0.4} v(xota.dp)={vdd/2} v(xota.dn)={vdd/2}
.nodeset v(xota.sa)={vdd/2} v(xota.sb)={vdd/2} v(xota.lda)=0.37 v(xota.ldb)=0.37
.nodeset v(xbias.vbn)=0.27 v(xbias.deg)=0.05 v(xbias.su)=0 v(fold)=0.3 v(vpr)={vdd/3-0.25}
.nodeset v(xota.ap)=0.37 v(xota.an)=0.37 v(xota.vcf)=0.36 v(xcap.gt)={vdd/3+0.25}
.nodeset v(xcap.xprp.wa)={vdd/3} v(xcap.xprp.wb)={vdd/3} v(xcap.xprp.wm)={vdd/3} v(xcap.xprp.wc)={vdd/3} v(xcap.xprp.wd)={vdd/3}
.nodeset v(xcap.xprn.wa)={vdd/3} v(xcap.xprn.wb)={vdd/3} v(xcap.xprn.wm)={vdd/3} v(xcap.xprn.wc)={vdd/3} v(xcap.xprn.wd)={vdd/3}
.nodeset v(xcap.xrsp.mid)={vdd/3} v(xcap.xrsn.mid)={vdd/3}
* Without the replica copies' nodeset the op at ss_cold came only from the transient fallback.
.nodeset v(xcap.xprp.vpro)={vdd/3-0.25} v(xcap.xprn.vpro)={vdd/3-0.25}

.control
set num_threads=1
save all

* OPERATING POINT
op
let vsup = v(vdd)
set supply = $&vsup
let vtail_mv = (v(vdd) - v(xota.tail)) * 1e3
let vout_cm_err_mv = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1e3
let vg_cm_mv = (v(vgp) + v(vgn)) / 2 * 1e3
let out_cm_mv = (v(outp) + v(outn)) / 2 * 1e3
echo "vg_cm_mv = $&vg_cm_mv"
echo "out_cm_mv = $&out_cm_mv"
echo "vtail_mv = $&vtail_mv"
echo "vout_cm_err_mv = $&vout_cm_err_mv"

* NORMAL MODE
ac dec 20 1 1e9
let lg = -(v(oap) - v(oan)) / (v(outp) - v(outn))
let lg_db = db(lg)
let lg_ph = 180 / pi * cph(lg)
let aol = (v(oap) - v(oan)) / (v(vgp) - v(vgn))
let aol_db = db(aol[0])
meas ac ugf_hz when lg_db=0 fall=1
meas ac ph_ugf find lg_ph at=ugf_hz
* The phase is taken into (-360, 0], so that a lead from a pole in the right half plane reads as a
* negative margin and not as more than 180 degrees. At 1 Hz it leads by some 30 degrees, from the
* high-pass corner of the pseudo-resistors and the DC inductors.
let ph_rel = ph_ugf
while ph_rel > 0
  let ph_rel = ph_rel - 360
end
while ph_rel <= -360
  let ph_rel = ph_rel + 360
end
let pm_deg = 180 + ph_rel
* Feedback that is positive at 1 Hz has no margin at all.
if abs(lg_ph[0]) > 90
  let pm_deg = -180
end
let ugf_khz = ugf_hz / 1e3
echo "aol_db = $&aol_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"

* TEST MODE
alter vtest dc = $supply
alter vtestb dc = 0
op
let vout_cm_test_mv = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1e3
echo "vout_cm_test_mv = $&vout_cm_test_mv"
ac dec 20 1 1e9
let aolt = (v(oap) - v(oan)) / (v(vgp) - v(vgn))
let aol_test_db = db(aolt[0])
echo "aol_test_db = $&aol_test_db"
let lgt = -(v(oap) - v(oan)) / (v(outp) - v(outn))
let lgt_db = db(lgt)
let lgt_ph = 180 / pi * cph(lgt)
meas ac ugf_test_hz when lgt_db=0 fall=1
meas ac ph_test find lgt_ph at=ugf_test_hz
let ph_rel = ph_test
while ph_rel > 0
  let ph_rel = ph_rel - 360
end
while ph_rel <= -360
  let ph_rel = ph_rel + 360
end
let pm_test_deg = 180 + ph_rel
if abs(lgt_ph[0]) > 90
  let pm_test_deg = -180
end
let ugf_test_khz = ugf_test_hz / 1e3
echo "ugf_test_khz = $&ugf_test_khz"
echo "pm_test_deg = $&pm_test_deg"
alter vtest dc = 0
alter vtestb dc = $supply
.endc
.end
