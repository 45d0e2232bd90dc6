korbist noise: input-referred noise at 5 kHz with the choppers static, and TG on-resistance
.include ../circuits/korbist_top.spice
.param vdd=1.2
.option abstol=1e-15 gmin=1e-15

* SUPPLY AND BRIDGE
VSUP VDD 0 {vdd}
VSS VSS 0 0
VEXC EXC 0 {vdd}
RB1 EXC BP 5k
RB2 BP 0 5k
RB3 EXC BN 5k
RB4 BN 0 5k
VSIG INP BP dc 0 ac 1
RSIGN BN INN 0.001

* CONTROL PINS
* CLK held low, so the choppers stay in their crossed phase.
RCLK CLK 0 1k
RTEST TEST 0 1k
RPHASE PHASE 0 1k
RHALF HALF 0 1k

XDUT VDD VSS INP INN OUTP OUTN CLK TEST PHASE HALF OSC korbist_top
CLP OUTP 0 2p
CLN OUTN 0 2p

* TG ON-RESISTANCE
* One input chopper with static gates. Path A runs through the isolation TG and A1, both with both
* halves on. Path B runs through the isolation TG and B1 with its PMOS half alone, as in test mode.
* Each path carries 1 uA from a source at VIN.
XTG VDD VSS TGA TGB STHI STLO TA TB VDD VSS VSS VDD VSS VDD VDD VSS VSS VSS VSS VDD VSS VDD
+ korbist_chopper_in
VIN VINS 0 {vdd/2}
VSTHI STHI 0 {vdd/2}
VSTLO STLO 0 {vdd/2}
VTGA VINS TGA 0
VTGB VINS TGB 0
ITA TA 0 1u
ITB TB 0 1u

.control
save all
op
let vg_cm_err_mv = ((v(xdut.vgp) + v(xdut.vgn)) / 2 - v(xdut.vocm)) * 1e3
echo "vg_cm_err_mv = $&vg_cm_err_mv"

* NOISE
noise v(outp, outn) vsig dec 20 1k 10k
setplot noise1
let vn = inoise_spectrum
meas noise vn5k find vn at=5k
let vn_nv = vn5k * 1e9
echo "vn_nv = $&vn_nv"
setplot const

* RON AGAINST INPUT VOLTAGE
* Sweep the source node of each path. Ron is the drop over the carried 1 uA.
dc vin 0.2 1.0 0.01
let ron_both = (v(vins) - v(ta)) / 1u
let ron_single = (v(vins) - v(tb)) / 1u
let half = v(vdd)[0] / 2
meas dc ronmid find ron_both when v(vins)=half
meas dc ronsingle find ron_single when v(vins)=half
let tg_ron_kohm = ronmid / 2e3
let tg_ron_pmos_kohm = (ronsingle - ronmid / 2) / 1e3
echo "tg_ron_kohm = $&tg_ron_kohm"
echo "tg_ron_pmos_kohm = $&tg_ron_pmos_kohm"
.endc
.end
