korbist loop: differential loop gain of the OTA in its capacitor network, normal and test mode
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_ota.spice
.include ../circuits/korbist_capnet.spice
.param vdd=1.2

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
XOTA VDD VSS IP IN OUTP OUTN VBP VOCM TEST TESTB korbist_ota
XCAP VDD VSS CP CN VGP VGN OUTP OUTN VPR RST RSTLO korbist_capnet
CLP OUTP 0 1p
CLN OUTN 0 1p

* LOOP BREAK
* The inductors carry the DC point and the gate leakage, and the capacitors inject the AC signal, so the
* break leaves the operating point of the closed loop in place.
LBP VGP IP 1e15
LBN VGN IN 1e15
CBP IP INJP 1
CBN IN INJN 1
VINJP INJP 0 dc 0 ac 0.5
VINJN INJN 0 dc 0 ac -0.5

* PSEUDO-RESISTOR PROBE
IPRP 0 VGP dc 0 ac 0
IPRN 0 VGN dc 0 ac 0

.control
set num_threads=1
save all

* OPERATING POINT
option abstol=1e-18 gmin=1e-18
op
let vg_cm_err_mv = ((v(vgp) + v(vgn)) / 2 - v(vocm)) * 1e3
let vtail_mv = (v(vdd) - v(xota.tail)) * 1e3
let vout_cm_mv = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1e3
echo "vg_cm_err_mv = $&vg_cm_err_mv"
echo "vtail_mv = $&vtail_mv"
echo "vout_cm_err_mv = $&vout_cm_mv"
echo "ig_nmosless_pa = $&i(lbp)"

* PSEUDO-RESISTOR
* A 1 uHz differential current closes the loop through the shorted break. Cin and Cf are open there, so
* the voltage across each element over the probe current is its resistance.
alter @lbp[inductance] = 1e-6
alter @lbn[inductance] = 1e-6
alter @cbp[capacitance] = 1e-30
alter @cbn[capacitance] = 1e-30
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac lin 1 1e-6 1e-6
let rp = abs(v(vgp) - v(outn)) + abs(v(vgn) - v(outp))
let rps_gohm = rp[0] / 2 * 1e-9
echo "rps_gohm = $&rps_gohm"
destroy
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @lbp[inductance] = 1e15
alter @lbn[inductance] = 1e15
alter @cbp[capacitance] = 1
alter @cbn[capacitance] = 1

* NORMAL MODE
ac dec 20 1 1e9
let lg = -(v(vgp) - v(vgn)) / (v(ip) - v(in))
let lg_db = db(lg)
let lg_ph = 180 / pi * cph(lg)
let aol = (v(outp) - v(outn)) / (v(ip) - v(in))
let aol_db = db(aol[0])
meas ac ugf_hz when lg_db=0 fall=1
meas ac ph_ugf find lg_ph at=ugf_hz
let pm_deg = 180 + ph_ugf
let ugf_khz = ugf_hz / 1e3
echo "aol_db = $&aol_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"

* TEST MODE
alter vtest dc = $&v(vdd)
alter vtestb dc = 0
ac dec 20 1 1e9
let lgt = -(v(vgp) - v(vgn)) / (v(ip) - v(in))
let lgt_db = db(lgt)
let lgt_ph = 180 / pi * cph(lgt)
meas ac ugf_test_hz when lgt_db=0 fall=1
meas ac ph_test find lgt_ph at=ugf_test_hz
let pm_test_deg = 180 + ph_test
let ugf_test_khz = ugf_test_hz / 1e3
echo "ugf_test_khz = $&ugf_test_khz"
echo "pm_test_deg = $&pm_test_deg"
.endc
.end
