korbist offset: chopped residual input offset with a balanced bridge
.include ../circuits/korbist_top.spice
.param vdd=1.2
* Default sparse solver. KLU was taken for an earlier cut, whose runs stopped at chopper edges with
* the default one; with the revised input stage it was KLU that stopped on the first small step after
* a quiet stretch (design notes, Benches).

* SUPPLY AND BRIDGE
* The supply drives the pins directly: with 1 Ohm in series, Newton could not settle node VDD at the
* input-chopper edges (design notes, Benches).
VSUP VDD 0 pwl(0 0 10u {vdd})
VSS VSS 0 0
VEXC EXC 0 pwl(0 0 10u {vdd})
RB1 EXC INP 5k
RB2 INP 0 5k
RB3 EXC INN 5k
RB4 INN 0 5k

* CONTROL PINS
VCLK CLKS 0 pulse(0 {vdd} 20u 10n 10n 99.99u 200u)
RCLK CLKS CLK 100
RTEST TEST 0 1k
RPHASE PHASE 0 1k
RHALF HALF 0 1k

* Bond pad, ESD and board load on each input pin
CPADP INP 0 2p
CPADN INN 0 2p
XDUT VDD VSS INP INN OUTP OUTN CLK TEST PHASE HALF OSC korbist_top
CLP OUTP 0 2p
CLN OUTN 0 2p

.control
save v(outp) v(outn) v(xdut.op) v(xdut.on)
tran 50n 0.82m 0 100n

* Average over two whole chopping periods from a rising CLK edge, 0.4 ms after the reset, referred to
* the input by the nominal gain. The stage-1 loads swap on every second rising edge, and the OTA's
* offset changes with them, so the residual repeats over two periods; one period, or a window across a
* swap, reads part of that square wave as offset (design notes, Benches).
let vout = v(outp) - v(outn)
meas tran vavg avg vout from=0.42m to=0.82m
let offset_uv = abs(vavg) / 32 * 1e6
echo "offset_uv = $&offset_uv"

* Unchopped OTA offset at its output in the same window, for comparison
let vota = v(xdut.op) - v(xdut.on)
meas tran vota_pp pp vota from=0.42m to=0.82m
let ota_pp_mv = vota_pp * 1e3
echo "ota_pp_mv = $&ota_pp_mv"
.endc
.end
