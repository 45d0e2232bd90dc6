korbist noise: input-referred noise at 5 kHz with the choppers static, and TG on-resistance
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_chopper_in.spice
.include ../circuits/korbist_capnet.spice
.include ../circuits/korbist_ota.spice
.include ../circuits/korbist_chopper_out.spice
.include ../circuits/korbist_core.spice
.param vdd=1.2
* The whole channel's operating point did not converge (clock generator ramps, limiter ladder and the
* pseudo-resistor loops together), so this bench takes the signal path alone: bias, input chopper,
* capacitor network, OTA and output chopper, with every switch gate held at a rail. A 1 TOhm shunt on
* each node lets the pseudo-resistor loops converge, as in the loop bench.
.option rshunt=1e12
* The closed loop also balances with both virtual grounds high and the input pair off, and at ss_hot the
* operating point found that state (721 mV of virtual-ground error). The channel leaves it through its
* reset and latch detector, which a static bench does not have, so the search starts near the balanced
* state instead.
.nodeset v(vgp)={vdd/3} v(vgn)={vdd/3} v(op)={vdd/3} v(on)={vdd/3}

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

* SIGNAL PATH
* Chopper phase 1 (A1 and B1 on, A2 and B2 off), isolation on, stimulus off, no reset, normal mode.
XBIAS VDD VSS VBP VOCM VPR korbist_bias
XCORE VDD VSS INP INN STLO STLO CP CN VGP VGN OP ON DP DN OUTP OUTN VBP VOCM VSS VDD
+ VDD VSS VSS VDD VSS VDD VDD VSS VDD VSS VSS VDD VSS VDD VDD VSS LATCH korbist_core
XCAP VDD VSS CP CN VGP VGN OP ON VPR VSS VSS korbist_capnet
RSTLO STLO 0 1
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
let vg_cm_err_mv = ((v(vgp) + v(vgn)) / 2 - v(vocm)) * 1e3
echo "vg_cm_err_mv = $&vg_cm_err_mv"

* NOISE
* One frequency point at 5 kHz: ngspice's meas does not read noise plots.
noise v(outp, outn) vsig lin 1 5k 5k
setplot noise1
let vn_nv = inoise_spectrum * 1e9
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
