korbist cmrr: 50 Hz common mode on a balanced bridge
.include ../circuits/korbist_top.spice
.param vdd=1.2

* SUPPLY AND BRIDGE
* VCM moves both bridge outputs together by 100 mV peak at 50 Hz.
VSUP SUP 0 pwl(0 0 10u {vdd})
RSUP SUP VDD 1
VSS VSS 0 0
VEXC EXC 0 pwl(0 0 10u {vdd})
RB1 EXC BP 5k
RB2 BP 0 5k
RB3 EXC BN 5k
RB4 BN 0 5k
VCMP INP BP sin(0 0.1 50 1m)
VCMN INN BN sin(0 0.1 50 1m)

* CONTROL PINS
VCLK CLKS 0 pulse(0 {vdd} 20u 10n 10n 99.99u 200u)
RCLK CLKS CLK 100
RTEST TEST 0 1k
RPHASE PHASE 0 1k
RHALF HALF 0 1k

XDUT VDD VSS INP INN OUTP OUTN CLK TEST PHASE HALF OSC korbist_top
CLP OUTP 0 2p
CLN OUTN 0 2p

.control
save v(inp) v(bp) v(outp) v(outn)
tran 100n 21m 0 500n
let vcm = v(inp) - v(bp)
let vout = v(outp) - v(outn)
linearize vcm vout
wrdata cmrr.txt vcm vout
.endc
.end
