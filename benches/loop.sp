korbist loop: differential loop gain of the OTA in its capacitor network, normal and test mode
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_ota.spice
.include ../circuits/korbist_capnet.spice
.param vdd=1.2

* The floating wells in the capnet stop every Newton search of the operating point. A 1 TOhm shunt on
* each node lets it converge and changes the loop gain by nothing visible above 1 Hz.
.option rshunt=1e12

* SUPPLY AND CONTROL
VSUP VDD 0 {vdd}
VSS VSS 0 0
VCP CP 0 {vdd/2}
VCN CN 0 {vdd/2}
VTEST TEST 0 0
VTESTB TESTB 0 {vdd}
VRST RST 0 0
VRSTLO RSTLO 0 0

* BLOCKS
XBIAS VDD VSS VBP VOCM VPR korbist_bias
XOTA VDD VSS IP IN OUTP OUTN VBP VOCM TEST TESTB LATCH korbist_ota
XCAP VDD VSS CP CN VGP VGN OUTP OUTN VPR RST RSTLO korbist_capnet
CLP OUTP 0 1p
CLN OUTN 0 1p

* LOOP BREAK
* The loop is broken at the OTA inputs, whose few fF beside Cin are left off the virtual grounds. The
* inductors carry the DC point and the capacitors inject the AC signal. At DC the inputs take the output
* difference around VOCM, where the reset leaves the virtual grounds, so the search has no state with the
* pair cut off to fall into.
BFP FP 0 v = v(vocm) + (v(outn) - v(outp)) / 2
BFN FN 0 v = v(vocm) + (v(outp) - v(outn)) / 2
LFP FP UP 1e15
LFN FN UN 1e15
RFP UP IP 1m
RFN UN IN 1m
CBP IP INJP 1
CBN IN INJN 1
VINJP INJP 0 dc 0 ac 0.5
VINJN INJN 0 dc 0 ac -0.5

.control
set num_threads=1
save all

* OPERATING POINT
* The gate current is that of one input device, which its virtual ground must pass to the pseudo-resistors.
op
let vsup = v(vdd)
set supply = $&vsup
let vtail_mv = (v(vdd) - v(xota.tail)) * 1e3
let vout_cm_err_mv = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1e3
let gate_leak_pa = abs(@n.xota.xmip.nsg13_lv_pmos[ige]) * 1e12
echo "vtail_mv = $&vtail_mv"
echo "vout_cm_err_mv = $&vout_cm_err_mv"
echo "gate_leak_pa = $&gate_leak_pa"

* NORMAL MODE
ac dec 20 1 1e9
let lg = -(v(vgp) - v(vgn)) / (v(ip) - v(in))
let lg_db = db(lg)
let lg_ph = 180 / pi * cph(lg)
let aol = (v(outp) - v(outn)) / (v(ip) - v(in))
let aol_db = db(aol[0])
meas ac ugf_hz when lg_db=0 fall=1
meas ac ph_ugf find lg_ph at=ugf_hz
* The phase is taken into (-360, 0], so that a lead from a pole in the right half plane reads as a
* negative margin and not as more than 180 degrees. At 1 Hz it leads by some 30 degrees, from the
* high-pass corner of the pseudo-resistors.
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
let aolt = (v(outp) - v(outn)) / (v(ip) - v(in))
let aol_test_db = db(aolt[0])
echo "aol_test_db = $&aol_test_db"
let lgt = -(v(vgp) - v(vgn)) / (v(ip) - v(in))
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
