korbist testmode: oscillation frequency in both phases and both TG halves, from a normal-mode start
.include ../circuits/korbist_top.spice
.param vdd=1.2

* SUPPLY AND BRIDGE
* No .ic. The channel powers up in normal mode with a balanced bridge, and TEST rises inside the transient.
VSUP SUP 0 pwl(0 0 10u {vdd})
RSUP SUP VDD 1
VSS VSS 0 0
VREF REF 0 {vdd}
VEXC EXC 0 pwl(0 0 10u {vdd})
RB1 EXC INP 5k
RB2 INP 0 5k
RB3 EXC INN 5k
RB4 INN 0 5k

* CONTROL PINS
* Windows (PHASE, HALF) = (0, 0), (0, 1), (1, 0), (1, 1), each opened by a pin edge and its reset pulse.
RCLK CLK 0 1k
VTEST TESTS 0 pwl(0 0 100u 0 100.01u {vdd})
RTEST TESTS TEST 100
VPHASE PHASES 0 pwl(0 0 280u 0 280.01u {vdd})
RPHASE PHASES PHASE 100
VHALF HALFS 0 pwl(0 0 190u 0 190.01u {vdd} 280u {vdd} 280.01u 0 370u 0 370.01u {vdd})
RHALF HALFS HALF 100

* DEVICE AND LOADS
XDUT VDD VSS INP INN OUTP OUTN CLK TEST PHASE HALF OSC korbist_top
CLP OUTP 0 2p
CLN OUTN 0 2p
COSC OSC 0 20f

.control
save v(ref) v(osc) v(xdut.lim) v(xdut.cp) v(xdut.cn) v(vdd)
tran 10n 460u 0 20n
let half = v(ref)[0] / 2
let vcp = v(xdut.cp) - v(xdut.cn)

* FOUR WINDOWS
* Each window skips 30 us after its edge for the reset pulse and the start of the oscillation, then
* times three periods within 58 us. A window that does not oscillate reads 0.
let f_w = vector(4)
let lag_w = vector(4)
let starts = vector(4)
let starts[0] = 130u
let starts[1] = 220u
let starts[2] = 310u
let starts[3] = 400u
let k = 0
while k < 4
  let ts = starts[k]
  let t1 = -1
  let t4 = -1
  let tcp = -1
  meas tran t1 when v(osc)=half rise=1 td=$&ts
  meas tran t4 when v(osc)=half rise=4 td=$&ts
  if t1 > 0 & t4 > t1 & t4 < ts + 58u
    let f_w[k] = 3 / (t4 - t1)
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
* Each phase reads the lower of its two TG halves.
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
echo "f_khz = $&f_ph1_khz"
echo "f_khz = $&f_ph2_khz"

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
