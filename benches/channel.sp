korbist channel: gain and power from a supply ramp, +10 mV then -10 mV
* Each level is averaged over one whole chopping period, six ripple-filter time constants after its step.
.include ../circuits/korbist_top.spice
.param vdd=1.2
* Default sparse solver. KLU was taken for an earlier cut, whose runs stopped at chopper edges with
* the default one; with the revised input stage it was KLU that stopped on the first small step after
* a quiet stretch (design notes, Benches).

* SUPPLY
* No .ic and no operating point: every charge starts at zero, as at power-up.
* The supply drives the pins directly: with 1 Ohm in series, Newton could not settle node VDD at the
* input-chopper edges (design notes, Benches).
VSUP VDD 0 pwl(0 0 10u {vdd})
VSS VSS 0 0
VEXC EXC 0 pwl(0 0 10u {vdd})

* BRIDGE
* 5 kOhm arms; VSIG adds the differential signal behind each output's 2.5 kOhm.
RB1 EXC BP 5k
RB2 BP 0 5k
RB3 EXC BN 5k
RB4 BN 0 5k
VSIGP INP BP pwl(0 5m 0.7m 5m 0.7001m -5m)
VSIGN BN INN pwl(0 5m 0.7m 5m 0.7001m -5m)

* CONTROL PINS
VCLK CLKS 0 pulse(0 {vdd} 20u 10n 10n 99.99u 200u)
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
tran 50n 1.4m 0 100n
let vout = v(outp) - v(outn)
let pwr = -i(vsup) * v(vdd)
meas tran vpos avg vout from=0.5m to=0.7m
meas tran vneg avg vout from=1.2m to=1.4m
meas tran pavg avg pwr from=0.5m to=0.7m
let vgcm = (v(xdut.vgp) + v(xdut.vgn)) / 2 - v(xdut.vocm)
meas tran vgerr avg vgcm from=0.5m to=0.7m
let vgout = (v(xdut.vgp) + v(xdut.vgn) - v(xdut.op) - v(xdut.on)) / 2
meas tran vgouterr avg vgout from=0.5m to=0.7m
let gain = (vpos - vneg) / 20m
let out_pos_err_pct = abs(vpos - 0.32) / 0.32 * 100
let power_uw = pavg * 1e6
let vg_cm_err_mv = vgerr * 1e3
let vg_out_cm_mv = vgouterr * 1e3
echo "gain = $&gain"
echo "out_pos_err_pct = $&out_pos_err_pct"
echo "power_uw = $&power_uw"
echo "vg_cm_err_mv = $&vg_cm_err_mv"
echo "vg_out_cm_mv = $&vg_out_cm_mv"
.endc
.end
