korbist testmode: oscillation frequency in both phases and both TG halves, from a normal-mode start
.include ../circuits/korbist_top.spice
.param vdd=1.2
* Default sparse solver. KLU was taken for an earlier cut, whose runs stopped at chopper edges with
* the default one; with the revised input stage it was KLU that stopped on the first small step after
* a quiet stretch (design notes, Benches).

* SUPPLY AND BRIDGE
* No .ic. The channel powers up in normal mode with a balanced bridge, and TEST rises inside the transient.
* The supply drives the pins directly: with 1 Ohm in series, Newton could not settle node VDD at the
* input-chopper edges (design notes, Benches).
VSUP VDD 0 pwl(0 0 10u {vdd})
VSS VSS 0 0
VREF REF 0 {vdd}
VEXC EXC 0 pwl(0 0 10u {vdd})
RB1 EXC INP 5k
RB2 INP 0 5k
RB3 EXC INN 5k
RB4 INN 0 5k

* CONTROL PINS
* Windows (PHASE, HALF) = (0, 0), (0, 1), (1, 0), (1, 1), each opened by a pin edge and the reset that
* the edge starts. TEST rises at 40 us, at the end of the power-on reset, which at tt, ss_hot and ss_cold
* is still running; its window lasts 96 us, because TEST's reset waits for the OTA to settle on its
* test-mode tail. The others last 48 us.
RCLK CLK 0 1k
VTEST TESTS 0 pwl(0 0 40u 0 40.01u {vdd})
RTEST TESTS TEST 100
VPHASE PHASES 0 pwl(0 0 184u 0 184.01u {vdd})
RPHASE PHASES PHASE 100
VHALF HALFS 0 pwl(0 0 136u 0 136.01u {vdd} 184u {vdd} 184.01u 0 232u 0 232.01u {vdd})
RHALF HALFS HALF 100

* DEVICE AND LOADS
* Bond pad, ESD and board load on each input pin
CPADP INP 0 2p
CPADN INN 0 2p
XDUT VDD VSS INP INN OUTP OUTN CLK TEST PHASE HALF OSC korbist_top
CLP OUTP 0 2p
CLN OUTN 0 2p
COSC OSC 0 20f

.control
save v(ref) v(osc) v(xdut.lim) v(xdut.cp) v(xdut.cn) v(vdd)
* Largest step 50 ns. A first cut stopped at ss_cold with 50 ns and ran with 20 ns; with the
* configuration's charge tolerance and node shunts it runs with 50 ns, which takes about a tenth off each
* run (design notes, Benches).
tran 10n 280u 0 50n
let half = v(ref)[0] / 2
let vcp = v(xdut.cp) - v(xdut.cn)

* FOUR WINDOWS
* Each window times two periods within its last 24 us, so it reads down to about 83 kHz; a window that
* does not oscillate, or oscillates slower than that, reads 0. The first skips 72 us after TEST's edge
* for the wait, the reset and the start of the oscillation, the others 24 us for their reset.
let f_w = vector(4) * 0
let lag_w = vector(4) * 0
let starts = vector(4)
let starts[0] = 112u
let starts[1] = 160u
let starts[2] = 208u
let starts[3] = 256u
let k = 0
while k < 4
  let ts = starts[k]
  let t1 = -1
  let t3 = -1
  let tcp = -1
  meas tran t1 when v(osc)=half rise=1 td=$&ts
  meas tran t3 when v(osc)=half rise=3 td=$&ts
  if t1 > 0 & t3 > t1 & t3 < ts + 24u
    let f_w[k] = 2 / (t3 - t1)
    let tl = t1
    meas tran tlim when v(xdut.lim)=half rise=1 td=$&tl
    meas tran tcp when vcp=0 cross=1 td=$&tlim
    let lag_w[k] = tcp - tlim
  end
  let k = k + 1
end

let f_w00_khz = f_w[0] / 1e3
let f_w01_khz = f_w[1] / 1e3
let f_w10_khz = f_w[2] / 1e3
let f_w11_khz = f_w[3] / 1e3
echo "f_w00_khz = $&f_w00_khz"
echo "f_w01_khz = $&f_w01_khz"
echo "f_w10_khz = $&f_w10_khz"
echo "f_w11_khz = $&f_w11_khz"

* PHASE FIGURES
* Each phase reads the lower of its two TG halves, for the oscillation rows. The spread rows take every
* window, so that a half that runs at twice the frequency of the others shows as a high figure.
let f_ph1_khz = f_w00_khz
if f_w01_khz < f_ph1_khz
  let f_ph1_khz = f_w01_khz
end
let f_ph2_khz = f_w10_khz
if f_w11_khz < f_ph2_khz
  let f_ph2_khz = f_w11_khz
end
echo "f_ph1_khz = $&f_ph1_khz"
echo "f_ph2_khz = $&f_ph2_khz"
echo "f_khz = $&f_w00_khz"
echo "f_khz = $&f_w01_khz"
echo "f_khz = $&f_w10_khz"
echo "f_khz = $&f_w11_khz"

* STIMULUS LAG
* From the limiter edge to the sign change of the chopped stimulus at the Cin plates, worst window
let lag_ns = 0
let k = 0
while k < 4
  if lag_w[k] * 1e9 > lag_ns
    let lag_ns = lag_w[k] * 1e9
  end
  let k = k + 1
end
echo "lag_ns = $&lag_ns"
.endc
.end
