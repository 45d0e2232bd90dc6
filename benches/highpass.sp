korbist highpass: pseudo-resistor corner and droop of the chopped signal, closed loop
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_ota.spice
.include ../circuits/korbist_capnet.spice
.param vdd=1.2

* Leakage into the virtual grounds is far below the default abstol and gmin.
.option abstol=1e-18 gmin=1e-18

* SUPPLY
VSUP VDD 0 {vdd}
VSS VSS 0 0

* RESET SEQUENCE
* The closed loop also balances with every node at VDD and the input pair off, and the operating point
* finds that state at some corners. The bench therefore starts from the reset, as the channel does:
* outputs pulled low, then the virtual grounds tied to the outputs until 25 us.
VRSTLO RSTLOS 0 pwl(0 {vdd} 5u {vdd} 5.1u 0)
VRST RSTS 0 pwl(0 {vdd} 25u {vdd} 25.1u 0)
RRSTLO RSTLOS RSTLO 1k
RRST RSTS RST 1k
RTEST TEST 0 1k
RTESTB TESTB VDD 1k

* INPUT
* Full-scale 10 mV differential step at 40 us for 120 us, behind the bridge and TG resistance of each side
VCM CM 0 {vdd/2}
VINP SP CM pulse(0 5m 40u 100n 100n 120u 1)
VINN SN CM pulse(0 -5m 40u 100n 100n 120u 1)
RSP SP CP 2.7k
RSN SN CN 2.7k

* CHANNEL
XBIAS VDD VSS VBP VOCM VPR korbist_bias
XOTA VDD VSS VGP VGN OP ON VBP VOCM TEST TESTB LATCH korbist_ota
XCAP VDD VSS CP CN VGP VGN OP ON VPR RST RSTLO korbist_capnet
CLP OP 0 1p
CLN ON 0 1p

* PSEUDO-RESISTOR PROBE
* A copy of one six-element chain on the same VPR, both ends at VOCM, where the reset leaves the
* virtual grounds. It carries no DC current and is driven only in the AC sweep.
VPAC VOCM PA dc 0 ac 1
XPR1 PA VPR QA QA sg13_lv_pmos w=0.15u l=5u ng=1
XPR2 QB VPR QA QA sg13_lv_pmos w=0.15u l=5u ng=1
XPR3 QB VPR QM QM sg13_lv_pmos w=0.15u l=5u ng=1
XPR4 QC VPR QM QM sg13_lv_pmos w=0.15u l=5u ng=1
XPR5 QC VPR QD QD sg13_lv_pmos w=0.15u l=5u ng=1
XPR6 VOCM VPR QD QD sg13_lv_pmos w=0.15u l=5u ng=1

* FEEDBACK CAPACITOR PROBE
* One Cf unit, read at the same corner
VCFAC CFA 0 dc 0 ac 1
XCFPROBE CFA 0 cap_cmim w=18.26u l=18.26u

.control
save v(op) v(on) v(vgp) v(vgn) v(vocm) v(vpr) i(vpac) i(vcfac)

* HIGH-PASS CORNER
* The closed-loop operating point can land in the all-high state, so the corner is taken from the
* chain's resistance and Cf, as a first-order pole with at least 80 dB of loop gain.
ac lin 1 1 1
let rps = 1 / abs(i(vpac))
let cf = abs(i(vcfac)) / (2 * pi)
let rps_gohm = rps / 1e9
let cf_pf = cf * 1e12
let f_hp_hz = 1 / (2 * pi * rps * cf)
echo "rps_gohm = $&rps_gohm"
echo "cf_pf = $&cf_pf"
echo "f_hp_hz = $&f_hp_hz"

* STEP RESPONSE
* The transient runs with ordinary tolerances, because it needs none of the leakage resolution.
option abstol=1e-15 gmin=1e-15
tran 20n 170u 0 100n
let vout = v(op) - v(on)
let vgcm = (v(vgp) + v(vgn)) / 2 - v(vocm)
meas tran vg_cm_err avg vgcm from=35u to=39u

* Droop of the full-scale step
meas tran vl_base avg vout from=30u to=39u
meas tran vl_start find vout at=45u
meas tran vl_end find vout at=145u
let droop_pct = (vl_start - vl_end) / (vl_start - vl_base) * 100
let gain_step = (vl_start - vl_base) / 10m

let vg_cm_err_mv = vg_cm_err * 1e3
echo "droop_pct = $&droop_pct"
echo "gain_step = $&gain_step"
echo "vg_cm_err_mv = $&vg_cm_err_mv"
.endc
.end
