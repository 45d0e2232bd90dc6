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
* The inductors pass DC and block AC, and the capacitors inject the AC signal. The series resistors select
* the DC path: straight from the opposite output for the loop gain, which then sees the operating point
* that the pseudo-resistors would give without leakage, or through the capnet for the true one.
LBP VGP TP 1e15
LBN VGN TN 1e15
RBP TP IP 1e30
RBN TN IN 1e30
BFP FP 0 v = min(v(outn), v(vocm) + 0.15)
BFN FN 0 v = min(v(outp), v(vocm) + 0.15)
LFP FP UP 1e15
LFN FN UN 1e15
RFP UP IP 1m
RFN UN IN 1m
CBP IP INJP 1
CBN IN INJN 1
VINJP INJP 0 dc 0 ac 0.5
VINJN INJN 0 dc 0 ac -0.5

* START POINT
* The OTA can hold itself with both outputs and inputs near VDD and the pair cut off. The capnet
* pull-downs leave that state at power-up. Here the direct path is capped 0.15 V above VOCM, a level
* the solution never reaches, so the search cannot settle in that state.
.nodeset v(vgp)={vdd/3} v(vgn)={vdd/3} v(ip)={vdd/3} v(in)={vdd/3} v(outp)={vdd/3} v(outn)={vdd/3}

* PSEUDO-RESISTOR PROBE
IPRP 0 VGP dc 0 ac 0
IPRN 0 VGN dc 0 ac 0

.control
set num_threads=1
save all

* LOOP GAIN OPERATING POINT
* Each operating point starts from the one before, so the search is run once more after any fallback.
op
op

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

* PSEUDO-RESISTOR
* A 1 uHz differential current into the virtual grounds, which the break leaves on the capnet alone here.
* Cin and Cf are open there, so the voltage across each element over the probe current is its resistance.
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac lin 1 1e-6 1e-6
let rp = abs(v(vgp) - v(outn)) + abs(v(vgn) - v(outp))
let rps_gohm = mean(rp) / 2 * 1e-9
echo "rps_gohm = $&rps_gohm"
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0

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
alter vtest dc = 0
alter vtestb dc = $&v(vdd)

* TRUE OPERATING POINT
* The virtual grounds now close the loop, so the gate leakage must cross the pseudo-resistors.
alter rfp = 1e30
alter rfn = 1e30
alter rbp = 1m
alter rbn = 1m
op
option abstol=1e-18 gmin=1e-18
op
let vg_cm_err_mv = ((v(vgp) + v(vgn)) / 2 - v(vocm)) * 1e3
let vout_cm_err_mv = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1e3
let vtail_mv = (v(vdd) - v(xota.tail)) * 1e3
let gate_leak_pa = -i(lbp) * 1e12
echo "vg_cm_err_mv = $&vg_cm_err_mv"
echo "vout_cm_err_mv = $&vout_cm_err_mv"
echo "vtail_mv = $&vtail_mv"
echo "gate_leak_pa = $&gate_leak_pa"
.endc
.end
