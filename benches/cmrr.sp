korbist cmrr: common-mode rejection from a 100 mV common-mode step on a balanced bridge
.include ../circuits/korbist_top.spice
.param vdd=1.2
* Default sparse solver. KLU was taken for an earlier cut, whose runs stopped at chopper edges with
* the default one; with the revised input stage it was KLU that stopped on the first small step after
* a quiet stretch (design notes, Benches).

* SUPPLY AND BRIDGE
* A whole 50 Hz period takes over an hour per sample at 5 kHz chopping, so the 50 Hz figure is taken
* from a step. 50 Hz lies far above the 3 Hz high-pass corner and far below the chopping frequency,
* and the 0.5 ms after the step stand for it. VCMP and VCMN move both bridge outputs together.
* The supply drives the pins directly: with 1 Ohm in series, Newton could not settle node VDD at the
* input-chopper edges (design notes, Benches).
VSUP VDD 0 pwl(0 0 10u {vdd})
VSS VSS 0 0
VEXC EXC 0 pwl(0 0 10u {vdd})
RB1 EXC BP 5k
RB2 BP 0 5k
RB3 EXC BN 5k
RB4 BN 0 5k
VCMP INP BP pwl(0 0 500u 0 510u 0.1)
VCMN INN BN pwl(0 0 500u 0 510u 0.1)

* CONTROL PINS
* 1 ns clock edges, as in the offset bench: with 10 ns edges sample 4 stopped on the CLK breakpoint at
* 0.62 ms.
VCLK CLKS 0 pulse(0 {vdd} 20u 1n 1n 99.999u 200u)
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
save v(outp) v(outn)
tran 50n 1m 0 100n

* Whole chopping periods before and after the step
let vout = v(outp) - v(outn)
meas tran vbefore avg vout from=0.1m to=0.5m
meas tran vafter avg vout from=0.6m to=1.0m
let leak = abs(vafter - vbefore)
let cmrr_db = 20 * log10(32 * 0.1 / leak)
echo "cmrr_db = $&cmrr_db"
.endc
.end
