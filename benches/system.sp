korbist system: whole channel from power-up with the window counter in co-simulation
.include ../circuits/korbist_top.spice
.param vdd=1.2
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
* Normal mode up to 0.6 ms. Then one window in each (PHASE, HALF) state, 130 us apart; each START comes
* 24 us after the pin edge, once the reset pulse that the edge starts is over and the loop oscillates.
VCLK CLKS 0 pulse(0 {vdd} 20u 10n 10n 99.99u 200u)
RCLK CLKS CLK 100
VTEST TESTS 0 pwl(0 0 0.6m 0 0.60001m {vdd})
RTEST TESTS TEST 100
VPHASE PHASES 0 pwl(0 0 0.86m 0 0.86001m {vdd})
RPHASE PHASES PHASE 100
VHALF HALFS 0 pwl(0 0 0.73m 0 0.73001m {vdd} 0.86m {vdd} 0.86001m 0 0.99m 0 0.99001m {vdd})
RHALF HALFS HALF 100

* Bond pad, ESD and board load on each input pin
CPADP INP 0 2p
CPADN INN 0 2p
XDUT VDD VSS INP INN OUTP OUTN CLK TEST PHASE HALF OSC korbist_top
CLP OUTP 0 2p
CLN OUTN 0 2p

* TESTER
* 10 MHz tester clock, so a window of 1024 cycles lasts 102.4 us. The band is the datasheet's.
VTCLK TCLK 0 pulse(0 {vdd} 0.55m 2n 2n 48n 100n)
VRSTN RSTN 0 pwl(0 0 0.56m 0 0.56001m {vdd})
VSTART START 0 pwl(0 0 0.624m 0 0.62401m {vdd} 0.625m {vdd} 0.62501m 0
+ 0.754m 0 0.75401m {vdd} 0.755m {vdd} 0.75501m 0
+ 0.884m 0 0.88401m {vdd} 0.885m {vdd} 0.88501m 0
+ 1.014m 0 1.01401m {vdd} 1.015m {vdd} 1.01501m 0)
VHI HI 0 {vdd}
VLO LO 0 0

* Both bridge thresholds at the midpoint: with a gap between them the input passes through X and the
* counter sees two rising edges.
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model tovolt dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/korbist_counter.vvp"]

* band_lo = 16, band_hi = 25
ABITS [TCLK RSTN START OSC LO LO LO LO LO LO LO HI LO LO LO LO LO LO LO LO LO LO LO HI HI LO LO HI]
+ [dclk drstn dstart dosc bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
+ bh11 bh10 bh9 bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1 bh0] tobit
ACOUNT [dclk drstn dstart dosc bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
+ bh11 bh10 bh9 bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1 bh0]
+ [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 dpass ddone] counter
AOUT [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 dpass ddone]
+ [C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 PASS DONE] tovolt

.control
save v(hi) v(outp) v(outn) v(osc) v(pass) v(done) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 50n 1.125m 0 100n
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
let word = (v(c11) * 2048 + v(c10) * 1024 + v(c9) * 512 + v(c8) * 256 + v(c7) * 128 + v(c6) * 64 + v(c5) * 32 + v(c4) * 16 + v(c3) * 8 + v(c2) * 4 + v(c1) * 2 + v(c0) * 1) / supply
let passes = vector(4) * 0
let counts = vector(4) * 0
let n = 1
while n <= 4
  let tdone = -1
  meas tran tdone when v(done)=half rise=$&n
  if tdone > 0
    let tread = tdone + 0.2u
    meas tran passed find v(pass) at=$&tread
    meas tran counted find word at=$&tread
    let passes[n - 1] = passed / supply
    let counts[n - 1] = counted
  end
  let n = n + 1
end
let phase1 = 0
let phase2 = 0
if passes[0] > 0.5 & passes[1] > 0.5
  let phase1 = 1
end
if passes[2] > 0.5 & passes[3] > 0.5
  let phase2 = 1
end
let phases_passed = phase1 + phase2
let count_w00 = counts[0]
let count_w01 = counts[1]
let count_w10 = counts[2]
let count_w11 = counts[3]
echo "count_w00 = $&count_w00"
echo "count_w01 = $&count_w01"
echo "count_w10 = $&count_w10"
echo "count_w11 = $&count_w11"
echo "phases_passed = $&phases_passed"
.endc
.end
