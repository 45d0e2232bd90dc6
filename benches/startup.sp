korbist startup: bias start-up from fast and slow supply ramps
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_ota.spice
.include ../circuits/korbist_capnet.spice
.param vdd=1.2
.param tramp=10u

* SUPPLY
* No .ic: the operating point is taken at zero supply, so every node starts at zero.
VSUP SUP 0 pwl(0 0 {tramp} {vdd})
RSUP SUP VDD 1
VSS VSS 0 0

* BIAS AND ITS LOADS
* The OTA and the capacitor network load VBP, VOCM and VPR as in the channel, held in reset.
XBIAS VDD VSS VBP VOCM VPR FOLD korbist_bias
XOTA VDD VSS VGP VGN OP ON VBP VOCM TEST TESTB LATCH LSA LSB korbist_ota
XCAP VDD VSS CP CN VGP VGN OP ON VPR VBP FOLD RST RSTLO QA QB korbist_capnet
CLP OP 0 1p
CLN ON 0 1p

* Bridge at half supply behind its 2.5 kOhm, from its own source so that idd is the channel's alone
VBRG BRGS 0 pwl(0 0 {tramp} {vdd/2})
RCP CP BRGS 2.5k
RCN CN BRGS 2.5k

RRST RST VDD 1k
RRSTLO RSTLO 0 1k
RTEST TEST 0 1k
RTESTB TESTB VDD 1k
RLSA LSA VDD 1k
RLSB LSB 0 1k
RQA QA VDD 1k
RQB QB 0 1k

* MIRROR PROBE
* Stands for the limiter and clock generator taps and reads the unit current.
XPROBE PROBE VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
VPROBE PROBE 0 0.5

.control
save v(vdd) i(vprobe) i(vsup) v(vocm) v(vpr) v(xbias.su)
let settle_worst = 0

* FAST RAMP
tran 20n 200u 0 100n
let ibias = i(vprobe)
meas tran ibias_end avg ibias from=180u to=200u
meas tran idd_end avg i(vsup) from=180u to=200u
let band = abs(ibias - ibias_end) - 0.05 * ibias_end
meas tran t_in when band=0 cross=last
* Zero when the current is already in its band as the supply passes 90%
let settle_fast = max((t_in - 0.9 * 10u) * 1e6, 0)
let idd_ua = -idd_end * 1e6
let bias_ua = ibias_end * 1e6
meas tran vocm_v find v(vocm) at=200u
meas tran vpr_v find v(vpr) at=200u
meas tran su_v find v(xbias.su) at=200u
echo "settle_fast_us = $&settle_fast"
echo "idd_ua = $&idd_ua"
echo "bias_ua = $&bias_ua"
echo "vocm_v = $&vocm_v"
echo "vpr_v = $&vpr_v"
echo "startup_node_v = $&su_v"

* SLOW RAMP
alterparam tramp=10m
reset
tran 1u 10.2m 0 2u
let ibias = i(vprobe)
meas tran ibias_end avg ibias from=10.15m to=10.2m
let band = abs(ibias - ibias_end) - 0.05 * ibias_end
meas tran t_in when band=0 cross=last
let settle_slow = max((t_in - 0.9 * 10m) * 1e6, 0)
echo "settle_slow_us = $&settle_slow"

let settle_us = tran1.settle_fast
if settle_slow > tran1.settle_fast
  let settle_us = settle_slow
end
echo "settle_us = $&settle_us"
.endc
.end
