known loop: a fully differential loop whose driver impedance is comparable to its load at crossover
* Driver per side: a transconductance behind a single pole, into Ro || Co. Load per side: CL, and Cf to
* the opposite virtual ground, which has Cin and Rb to ground. Node and source names follow the loop
* bench, so korbist.loopgain reads the same columns.
.param gm=6.8m tau=15.9u ro=200k co=0.5p cl=1p cf=1p cin=32p rb=1g

* DRIVER
EIN XD 0 VGP VGN 1
RPOLE XD YD {tau/1n}
CPOLE YD 0 1n
GP 0 OAP YD 0 {gm/2}
GN OAN 0 YD 0 {gm/2}
ROP OAP 0 {ro}
RON OAN 0 {ro}
COP OAP 0 {co}
CON OAN 0 {co}

* LOOP BREAK
VBRP OP OAP dc 0 ac 0
VBRN ON OAN dc 0 ac 0
IINJP 0 OP dc 0 ac 0
IINJN 0 ON dc 0 ac 0

* LOAD AND FEEDBACK
CLP OP 0 {cl}
CLN ON 0 {cl}
CFP VGP ON {cf}
CFN VGN OP {cf}
CINP VGP 0 {cin}
CINN VGN 0 {cin}
RBP VGP 0 {rb}
RBN VGN 0 {rb}

.control
op
alter vbrp ac = 0.5
alter vbrn ac = -0.5
ac dec 40 1 1e9
wrdata loop_v.txt v(op) v(on) v(oap) v(oan) v(vgp) v(vgn) i(vbrp) i(vbrn)
alter vbrp ac = 0
alter vbrn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = -0.5
ac dec 40 1 1e9
wrdata loop_i.txt v(op) v(on) v(oap) v(oan) v(vgp) v(vgn) i(vbrp) i(vbrn)
.endc
.end
