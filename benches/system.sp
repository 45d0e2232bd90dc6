korbist system: whole channel from power-up with the window counter in co-simulation
.include ../circuits/korbist_top.spice
.param vdd=1.2
* Default sparse solver. KLU was taken for an earlier cut, whose runs stopped at chopper edges with
* the default one; with the revised input stage it was KLU that stopped on the first small step after
* a quiet stretch (design notes, Benches).
* The code models would cut trtol to 1 for the whole circuit; the bridges' 1 ns edges need no more than
* the analog default.
.option xtrtol=7

* SUPPLY AND BRIDGE
* No .ic. The bridge carries +10 mV from the start, so a reset that stored it would show here.
* The supply drives the pins directly: with 1 Ohm in series, Newton could not settle node VDD at the
* input-chopper edges (design notes, Benches).
VSUP VDD 0 pwl(0 0 10u {vdd})
VSS VSS 0 0
VEXC EXC 0 pwl(0 0 10u {vdd})
RB1 EXC BP 5k
RB2 BP 0 5k
RB3 EXC BN 5k
RB4 BN 0 5k
VSIGP INP BP 5m
VSIGN BN INN 5m

* CHANNEL PINS
* Normal mode up to 0.6 ms. Then two windows: phase 1 with the NMOS halves (PHASE = 0, HALF = 0) and
* phase 2 with the PMOS halves (PHASE = 1, HALF = 1), so each phase and each TG half is counted once.
* The first START comes 64 us after TEST's edge, once the wait and the reset that the edge starts are
* over (32 us at tt) and the loop oscillates, the second 24 us after the PHASE and HALF edges. The
* testmode bench times all four combinations. With the first START at 0.66 ms the co-simulation
* reported "time reversal" as that window closed, which voids the run; at 0.66037, 0.66113 and 0.664 ms
* it ran through, with counts of 13 or 14 in the first window and 13 in the second.
VCLK CLKS 0 pulse(0 {vdd} 20u 10n 10n 99.99u 200u)
RCLK CLKS CLK 100
VTEST TESTS 0 pwl(0 0 0.6m 0 0.60001m {vdd})
RTEST TESTS TEST 100
VPHASE PHASES 0 pwl(0 0 0.72m 0 0.72001m {vdd})
RPHASE PHASES PHASE 100
VHALF HALFS 0 pwl(0 0 0.72m 0 0.72001m {vdd})
RHALF HALFS HALF 100

* Bond pad, ESD and board load on each input pin
CPADP INP 0 2p
CPADN INN 0 2p
XDUT VDD VSS INP INN OUTP OUTN CLK TEST PHASE HALF OSC korbist_top
CLP OUTP 0 2p
CLN OUTN 0 2p

* TESTER
* 20 MHz tester clock, so a window of 1024 cycles lasts 51.2 us and a 253 kHz channel counts 12 or 13.
* The band is 10 to 16, the typical count +-25% (the datasheet's band, from the testmode figure at tt).
* The clock runs only around each window, 1100 cycles from 2 us before its START, with 10 ns edges: each
* cycle costs about 20 analog steps, and a clock with 2 ns edges kept running from 0.55 ms made the run
* take 15.5 minutes. It stays an analog source because its edges must be analog time points: a digital
* d_osc clock let an analog step that spanned clock events be rejected after Icarus had run past them
* ("time reversal").
VTCLK1 TCLK TCLKM pulse(0 {vdd} 0.662m 10n 10n 15n 50n 1100)
VTCLK2 TCLKM 0 pulse(0 {vdd} 0.742m 10n 10n 15n 50n 1100)
* RSTN starts high and falls at 0.5 ms: Icarus takes its first value as no edge, and with RSTN low from
* the start and no clock during it, the counter was never reset and DONE never rose (design notes).
VRSTN RSTN 0 pwl(0 {vdd} 0.5m {vdd} 0.50001m 0 0.56m 0 0.56001m {vdd})
VSTART START 0 pwl(0 0 0.664m 0 0.66401m {vdd} 0.6645m {vdd} 0.66451m 0
+ 0.744m 0 0.74401m {vdd} 0.7445m {vdd} 0.74451m 0)
VHI HI 0 {vdd}
VLO LO 0 0

* Both bridge thresholds at the midpoint: with a gap between them the input passes through X and the
* counter sees two rising edges.
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model tovolt dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/korbist_counter.vvp"]

* band_lo = 10, band_hi = 16
ABITS [TCLK RSTN START OSC LO LO LO LO LO LO LO LO HI LO HI LO LO LO LO LO LO LO LO HI LO LO LO LO]
+ [dclk drstn dstart dosc bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
+ bh11 bh10 bh9 bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1 bh0] tobit
ACOUNT [dclk drstn dstart dosc bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
+ bh11 bh10 bh9 bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1 bh0]
+ [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 dpass ddone] counter
AOUT [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 dpass ddone]
+ [C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 PASS DONE] tovolt

.control
save v(hi) v(outp) v(outn) v(osc) v(pass) v(done) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 50n 0.798m 0 100n
let supply = v(hi)[0]
let half = supply / 2

* NORMAL MODE
* Whole chopping periods, after the ripple filter has settled
let vout = v(outp) - v(outn)
meas tran vpos avg vout from=0.4m to=0.6m
let out_err_pct = abs(vpos - 0.32) / 0.32 * 100
let vout_mv = vpos * 1e3
echo "vout_mv = $&vout_mv"
echo "out_err_pct = $&out_err_pct"

* WINDOW TEST
* The Icarus shim hands each 1 bit of the count vector over as unknown (U, strong), which the
* dac_bridge shows at half the supply, while PASS and DONE come over as 0 and 1 (an eprint of the
* digital nodes in a scratch run of the counter alone). Each count bit is therefore read as 1 above a
* quarter of the supply, so a bit can't add a fraction.
let quarter = supply / 4
let word = (v(c11) gt quarter) * 2048 + (v(c10) gt quarter) * 1024 + (v(c9) gt quarter) * 512 + (v(c8) gt quarter) * 256 + (v(c7) gt quarter) * 128 + (v(c6) gt quarter) * 64 + (v(c5) gt quarter) * 32 + (v(c4) gt quarter) * 16 + (v(c3) gt quarter) * 8 + (v(c2) gt quarter) * 4 + (v(c1) gt quarter) * 2 + (v(c0) gt quarter) * 1
let passes = vector(2) * 0
let counts = vector(2) * 0
let n = 1
while n <= 2
  let tdone = -1
  meas tran tdone when v(done)=half rise=$&n
  if tdone > 0
    let tread = tdone + 0.2u
    meas tran passed find v(pass) at=$&tread
    meas tran counted find word at=$&tread
    let passes[n - 1] = passed gt half
    let counts[n - 1] = counted
  end
  let n = n + 1
end
let phases_passed = passes[0] + passes[1]
let count_ph1 = counts[0]
let count_ph2 = counts[1]
echo "count_ph1 = $&count_ph1"
echo "count_ph2 = $&count_ph2"
echo "phases_passed = $&phases_passed"
.endc
.end
