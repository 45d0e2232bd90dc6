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
RB1 EXC BRP 5k
RB2 BRP 0 5k
RB3 EXC BRN 5k
RB4 BRN 0 5k
VMP BRP INP 0
VMN BRN INN 0

* CONTROL PINS
* 1 ns clock edges: with 10 ns edges three samples at 27 C stopped with "timestep too small" on the
* CLK breakpoint at 0.62 ms, where ngspice's first step after a breakpoint, a tenth of the edge, spans the
* clock generator's switching (design notes, Benches).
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
save v(outp) v(outn) v(xdut.op) v(xdut.on) v(inp) v(inn) i(vmp) i(vmn) v(xdut.sthi) v(xdut.stlo)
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

* STIMULUS SWITCHES AT REST
* Average current that each bridge output loses into the chip in the same window. Each input also
* returns the n-well junction leakage of its TGs' PMOS to the bridge (some 80 nA at 125 C), alike on
* both sides, so the difference of the two sides is taken as the off stimulus switches' share, and
* through the bridge's 2.5 kOhm as the offset they make. The difference also holds what the chopped
* charge on Cin leaves in the average, about 0.1 nA, which is all it reads at 27 C.
meas tran ipin_p avg i(vmp) from=0.42m to=0.82m
meas tran ipin_n avg i(vmn) from=0.42m to=0.82m
let in_leak_na = abs(ipin_p) * 1e9
if abs(ipin_n) > abs(ipin_p)
  let in_leak_na = abs(ipin_n) * 1e9
end
let stim_leak_na = abs(ipin_p - ipin_n) * 1e9
let stim_offset_uv = stim_leak_na * 2.5
meas tran vrest avg v(xdut.sthi) from=0.42m to=0.82m
let stim_rest_mv = vrest * 1e3
echo "in_leak_na = $&in_leak_na"
echo "stim_leak_na = $&stim_leak_na"
echo "stim_offset_uv = $&stim_offset_uv"
echo "stim_rest_mv = $&stim_rest_mv"
.endc
.end
