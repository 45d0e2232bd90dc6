korbist channel_slow: gain after a 10 ms supply ramp, +10 mV then -10 mV
.include ../circuits/korbist_top.spice
.param vdd=1.2
* Default sparse solver. KLU was taken for an earlier cut, whose runs stopped at chopper edges with
* the default one; with the revised input stage it was KLU that stopped on the first small step after
* a quiet stretch (design notes, Benches).

* SUPPLY
* No .ic and no operating point. The clock starts once the supply is up, to keep the ramp cheap to
* simulate.
* The supply drives the pins directly: with 1 Ohm in series, Newton could not settle node VDD at the
* input-chopper edges (design notes, Benches).
VSUP VDD 0 pwl(0 0 10m {vdd})
VSS VSS 0 0
VEXC EXC 0 pwl(0 0 10m {vdd})

* BRIDGE
* 5 kOhm arms; VSIG adds the differential signal behind each output's 2.5 kOhm.
RB1 EXC BP 5k
RB2 BP 0 5k
RB3 EXC BN 5k
RB4 BN 0 5k
VSIGP INP BP pwl(0 5m 10.7m 5m 10.7001m -5m)
VSIGN BN INN pwl(0 5m 10.7m 5m 10.7001m -5m)

* CONTROL PINS
VCLK CLKS 0 pulse(0 {vdd} 10.02m 10n 10n 99.99u 200u)
RCLK CLKS CLK 100
RTEST TEST 0 1k
RPHASE PHASE 0 1k
RHALF HALF 0 1k

* DEVICE AND LOADS
* Bond pad, ESD and board load on each input pin
CPADP INP 0 2p
CPADN INN 0 2p
XDUT VDD VSS INP INN OUTP OUTN CLK TEST PHASE HALF OSC korbist_top
CLP OUTP 0 2p
CLN OUTN 0 2p
COSC OSC 0 20f

.control
save v(vdd) v(outp) v(outn) i(vsup) v(xdut.vgp) v(xdut.vgn) v(xdut.vocm) v(xdut.op) v(xdut.on)
tran 100n 11.4m 0 1u
let vout = v(outp) - v(outn)
let pwr = -i(vsup) * v(vdd)
meas tran vpos avg vout from=10.5m to=10.7m
meas tran vneg avg vout from=11.2m to=11.4m
meas tran pavg avg pwr from=10.5m to=10.7m
let vgcm = (v(xdut.vgp) + v(xdut.vgn)) / 2 - v(xdut.vocm)
meas tran vgerr avg vgcm from=10.5m to=10.7m
let gain = (vpos - vneg) / 20m
let out_pos_err_pct = abs(vpos - 0.32) / 0.32 * 100
let power_uw = pavg * 1e6
let vg_cm_err_mv = vgerr * 1e3
echo "gain = $&gain"
echo "out_pos_err_pct = $&out_pos_err_pct"
echo "power_uw = $&power_uw"
echo "vg_cm_err_mv = $&vg_cm_err_mv"
.endc
.end
