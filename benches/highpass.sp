korbist highpass: pseudo-resistor corner and droop of the chopped signal, closed loop
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_ota.spice
.include ../circuits/korbist_capnet.spice
.param vdd=1.2
.param vstep=10m

* Leakage into the virtual grounds is far below the default abstol and gmin.
.option abstol=1e-18 gmin=1e-18

* SUPPLY AND CONTROL
VSUP VDD 0 {vdd}
VSS VSS 0 0
RRST RST 0 1k
RRSTLO RSTLO 0 1k
RTEST TEST 0 1k
RTESTB TESTB VDD 1k

* INPUT
* Full-scale 10 mV differential step for 120 us, behind the bridge and TG resistance of each side
VCM CM 0 {vdd/2}
VINP SP CM dc 0 ac 0.5 pulse(0 {vstep/2} 10u 100n 100n 120u 1)
VINN SN CM dc 0 ac -0.5 pulse(0 {-vstep/2} 10u 100n 100n 120u 1)
RSP SP CP 2.7k
RSN SN CN 2.7k

* CHANNEL
XBIAS VDD VSS VBP VOCM VPR korbist_bias
XOTA VDD VSS VGP VGN OP ON VBP VOCM TEST TESTB korbist_ota
XCAP VDD VSS CP CN VGP VGN OP ON VPR RST RSTLO korbist_capnet
CLP OP 0 1p
CLN ON 0 1p

* PSEUDO-RESISTOR PROBE
* A copy of one six-element chain on the same VPR, held at the operating point of the VGP side
EPA PA 0 VGP 0 1
EPB PB 0 ON 0 1
VPAC PA PAC dc 0 ac 1
XPR1 PAC VPR QA QA sg13_lv_pmos w=0.15u l=5u ng=1
XPR2 QB VPR QA QA sg13_lv_pmos w=0.15u l=5u ng=1
XPR3 QB VPR QM QM sg13_lv_pmos w=0.15u l=5u ng=1
XPR4 QC VPR QM QM sg13_lv_pmos w=0.15u l=5u ng=1
XPR5 QC VPR QD QD sg13_lv_pmos w=0.15u l=5u ng=1
XPR6 PB VPR QD QD sg13_lv_pmos w=0.15u l=5u ng=1

.control
save v(op) v(on) v(vgp) v(vgn) v(vocm) v(vpr) i(vpac)

* OPERATING POINT
op
let vg_offset_mv = (v(vgp) - v(on)) * 1e3
let vg_cm_err_mv = ((v(vgp) + v(vgn)) / 2 - v(vocm)) * 1e3
let out_cm_err_mv = ((v(op) + v(on)) / 2 - v(vocm)) * 1e3
echo "vg_offset_mv = $&vg_offset_mv"
echo "vg_cm_err_mv = $&vg_cm_err_mv"
echo "out_cm_err_mv = $&out_cm_err_mv"

* HIGH-PASS CORNER
* Only the probe sees an AC drive in the first sweep, so its current gives the resistance alone.
alter VINP ac=0
alter VINN ac=0
ac dec 10 1 10
let rps = 1 / abs(i(vpac))
meas ac rps_ohm find rps at=1
let rps_gohm = rps_ohm / 1e9
let ileak_pa = vg_offset_mv * 1e-3 / rps_ohm * 1e12
echo "rps_gohm = $&rps_gohm"
echo "ileak_pa = $&ileak_pa"
alter VINP ac=0.5
alter VINN ac=-0.5
alter VPAC ac=0
ac dec 20 10m 100k
let gain = abs(v(op) - v(on))
meas ac gain_mid find gain at=1k
let gain_rel = gain / gain_mid - 1 / sqrt(2)
meas ac f_hp_hz when gain_rel=0 rise=1
echo "gain_mid = $&gain_mid"
echo "f_hp_hz = $&f_hp_hz"

* DROOP
tran 20n 130u 0 100n
let vout = v(op) - v(on)
meas tran v_start find vout at=15u
meas tran v_end find vout at=115u
let droop_pct = (v_start - v_end) / v_start * 100
echo "droop_pct = $&droop_pct"
.endc
.end
