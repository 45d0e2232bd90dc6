korbist hold_window: test-mode oscillation held for 2 ms after its mode edge
.include ../circuits/korbist_top.spice
.param vdd=1.2

* SUPPLY AND BRIDGE
* As in the testmode bench: no .ic, power-up in normal mode, TEST rises inside the transient.
VSUP VDD 0 pwl(0 0 10u {vdd})
VSS VSS 0 0
VREF REF 0 {vdd}
VEXC EXC 0 pwl(0 0 10u {vdd})
RB1 EXC INP 5k
RB2 INP 0 5k
RB3 EXC INN 5k
RB4 INN 0 5k

* CONTROL PINS
* One window, PHASE 0 and HALF 0, held from the TEST edge at 40 us to the end of the run
RCLK CLK 0 1k
VTEST TESTS 0 pwl(0 0 40u 0 40.01u {vdd})
RTEST TESTS TEST 100
RPHASE PHASE 0 1k
RHALF HALF 0 1k

* DEVICE AND LOADS
CPADP INP 0 2p
CPADN INN 0 2p
XDUT VDD VSS INP INN OUTP OUTN CLK TEST PHASE HALF OSC korbist_top
CLP OUTP 0 2p
CLN OUTN 0 2p
COSC OSC 0 20f

.control
save v(ref) v(osc) v(xdut.op) v(xdut.on)
tran 10n 2.07m 0 50n
let half = v(ref)[0] / 2
let vota = v(xdut.op) - v(xdut.on)

* FREQUENCY AT THE START AND 2 MS AFTER THE EDGE
* Two periods each, timed from 72 us after the edge, once its wait and reset are over, and from 2 ms
* after it. A window that has stopped reads 0.
let f_start_khz = 0
let f_late_khz = 0
let t1 = -1
let t3 = -1
meas tran t1 when v(osc)=half rise=1 td=112u
meas tran t3 when v(osc)=half rise=3 td=112u
if t1 > 0 & t3 > t1 & t3 < 136u
  let f_start_khz = 2 / (t3 - t1) / 1e3
end
let t1 = -1
let t3 = -1
meas tran t1 when v(osc)=half rise=1 td=2.04m
meas tran t3 when v(osc)=half rise=3 td=2.04m
if t1 > 0 & t3 > t1 & t3 < 2.07m
  let f_late_khz = 2 / (t3 - t1) / 1e3
end
echo "f_start_khz = $&f_start_khz"
echo "f_late_khz = $&f_late_khz"

* Mean OTA output difference over the last 30 us, the drift that the sinks' and the pair's mismatch
* leave against (r - 1) VH
meas tran vota_late avg vota from=2.04m to=2.07m
let vota_late_mv = vota_late * 1e3
echo "vota_late_mv = $&vota_late_mv"
.endc
.end
