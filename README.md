# korbist

korbist is a chopper-stabilised, capacitively coupled instrumentation amplifier for a 5 kOhm Wheatstone
bridge on IHP SG13G2. It amplifies a +-10 mV bridge signal by 32, set by the ratio of cmim capacitors,
from a 1.08 to 1.32 V supply over -40 to 125 C, on about 12 uW at typical. The bridge signal is chopped
at 5 kHz ahead of the input capacitors, amplified by a fully differential two-stage Miller OTA,
demodulated after it and smoothed by an RC ripple filter, so the OTA's offset and 1/f noise are moved
to 5 kHz. The input pair is large (1600 um2 per device) for the noise row; its gate current leaves the
virtual grounds through thick-oxide sinks on a common-mode loop, which trade sides on every chopper
edge, and the OTA's stage-1 loads trade sides with their cascodes every second chopping period. The
OTA's tail, its stage-1 loads and its CMFB diode are counts of equal units, so the output common mode
stays within about 10 mV of its target at every corner and the stages keep their headroom at 1.08 V and
125 C. Each virtual ground is biased by a split pseudo-resistor chain of about 50 GOhm, whose output
half takes its gate bias from a replica that follows the OTA output, so the chain does not rectify the
output swing.

In test mode the input and output are isolated, the chopper holds one phase, and a Schmitt-trigger
limiter closes a second loop through a small stimulus from a resistor ladder. The channel then runs as a
relaxation oscillator near 265 kHz at typical, whose frequency follows the closed-loop gain and
bandwidth. A tester judges the channel by one count of a window counter (SystemVerilog) in each of four
windows: two chopper phases, each with the NMOS and then the PMOS halves of the input TGs. Each pin edge
starts a reset that stores the OTA's balance on the virtual grounds. TEST's edge first waits
until the OTA has settled on its test-mode tail, because its output common mode falls far while the tail
follows (a wait of 9.3 us at ff, 1.08 V, 125 C to 28.9 us at ss_cold in scratch copies of the testmode
deck on ef39310). A count may start 72 us after TEST's edge and 24 us after a PHASE or HALF edge.

```
            TEST, HALF          PHASE, CLK, reset pulses
             |                       |
 INP -[iso]-+-[chop_in]-Cin-+-[OTA]-+-[chop_out]-+-Rf-+-[iso]- OUTP
 INN -[iso]-+-[chop_in]-Cin-+  |  |  +-[chop_out]-+-Rf-+-[iso]- OUTN
            |       Cf||Rps||reset|  |           |   Crf
       [stimulus taps]<--LIM--[Schmitt limiter]<-+ (DP, DN)
                         |
                        OSC -> window counter (rtl/korbist_counter.sv)
 [bias: beta multiplier, start-up, VOCM, pseudo-resistor replica]   [clkgen: phases, resets]
```

## Results

The figures below come from `.ci/run` on a clean clone of commit ef39310 with shared/ beside it and an
empty HOME, on 8 cores (started 2026-12-27 09:01 UTC), unless a row names another run. That run failed.
`make test` gave 38 passed and `signoff/korbist_core.toml` ended SIGNOFF OPEN, but
`signoff/korbist.toml` ended SIGNOFF FAIL on two kinds of run that gave no figure. The three testmode
runs at ff and 27 C timed out at 30 minutes while `make crossings` shared the cores, and the system run
was voided by the co-simulation's "time reversal" error when its first count window closed. The next
commit, eb617bd, gives the testmode bench 60 minutes and moves the system bench's first count window.
The rows that those runs feed (test_f_low, test_f_high, the spread goals, function_typ, obist_typ) come
from the runs named in the table. In the models configuration the two choppers are simulated from their
extracted layouts (Magic's netlist with the parallel fingers merged, `make extracted`), everything else
from the schematics; the core's configuration simulates Magic's netlist of the choppers as it is and the
OTA's schematic, since the drawn OTA is not in either configuration yet (Layout).

| Row | Limit | Figure (worst, where) | Status |
|---|---|---|---|
| gain | 31.2 to 32.8 V/V | 31.29 ss_cold, 32.22 ss_hot, 32.62 tt, 32.72 ff_hot; at -40 C the bench's window ends before the ripple filter has settled, so ss_cold reads low | met |
| gain_low_supply_hot (own) | 31.2 to 32.8 V/V | 32.50 tt and 32.52 ff, both at 1.08 V and 125 C | met |
| offset | at most 50 uV | 2.32 uV (tt, 27 C, sample 6 of 10); 1.12 uV at 125 C (sample 10) | met |
| power | at most 24 uW | 12.42 uW (tt) | met |
| noise | at most 80 nV/rtHz | 55.7 tt, 51.3 ss_cold, 63.5 ff_hot, 66.5 ss_hot | met |
| phase_margin | at least 55 deg | 67.86 tt, 75.85 ss_cold, 67.75 ff_hot, 69.48 ss_hot; crossover 422 to 553 kHz; by double injection with the 5 kOhm bridge as source | met |
| startup_time | at most 100 us | 4.01 us (ss_cold) | met |
| startup_current | at least 2 uA | 7.09 uA (ss_cold) | met |
| hp_corner | at most 5 Hz | 3.47 Hz (ff_hot, 125 C); 2.65 to 2.89 Hz at the other corners | met |
| droop | at most 0.5 % | 0.126 % (ff_hot, 125 C) | met |
| test_osc_ph1, test_osc_ph2 | at least 50 kHz | 195.6 and 195.3 kHz (ss_cold, the PMOS halves); the four windows agree within 0.5 % at tt, ss_hot and ff_hot, and the first window after TEST rises reads 199.4 kHz at ss_hot | met |
| test_osc_low_supply_hot, test_osc_ph2_low_supply_hot (own) | at least 50 kHz | 233.9 and 233.2 kHz at tt, 266.9 kHz at ff, both at 1.08 V and 125 C | met |
| test_f_typ | at least 50 kHz | 266.8 kHz (tt) | met |
| test_f_low, test_f_high | 50 kHz to 100 MHz | 211.1 kHz (ss, 1.08 V) to 324.3 kHz (ff, 1.32 V) over all four windows at 27 C; the three ff runs from `signoff sim` of the testmode bench on eb617bd | met |
| goal test_spread_low / high | at least 0.75 / at most 1.25 | 0.791 / 1.215, from the figures above | met |
| function_typ | at most 2.5 % | 1.19 % (tt), from a copy of that run's system deck with the first count at 0.664 ms, as on eb617bd | met |
| obist_typ | at least 2 | 2 (counts 13 and 13, band 10 to 16), same run | met |
| cmrr (stretch) | at least 90 dB | 75.1 to 99.1 dB (three of four samples under 90) | missed, stretch |
| fault_coverage (stretch) | at least 90 % | 100 % of a fixed subset of 7 faults | met, stretch |
| out_at_power_up (own) | at most 2.5 % | 2.25 % ff_hot, 2.02 % tt, 1.56 % ss_cold, 0.82 % ss_hot | met |
| vg_cm_after_reset (own) | -20 to 20 mV | 10.9 mV ss_hot, 0.1 to 6.5 mV elsewhere | met |
| dm_drop (own) | at most 50 mV | 39.3 mV (ff_hot, sample 2 of 10); 0.08 to 7.1 mV at ss_cold | met |
| gain_slow_ramp (own) | 31.2 to 32.8 V/V | run stops at 6.42 ms (ss_cold) | open |
| tg_ron (own) | at most 1 kOhm | 0.784 kOhm (ss_cold) | met |
| prchain_r (own, stretch) | at least 32 GOhm | 48.8 (ss_cold) to 56.8 GOhm (tt) | met, stretch |
| core_gain, core_gain_low_supply_hot (core configuration) | 31.2 to 32.8 V/V | 32.22 ss_hot to 32.72 V/V ff_hot, and 32.50 to 32.52 V/V at 1.08 V and 125 C, with the OTA on its schematic; the ss_cold run stops with "timestep too small" at 0.62 ms | open (OTA drawn, not in the configuration; ss_cold stops) |
| model_gain, rtl_*, flow_* | | not built yet | open |

The power row binds at typical. At ff_hot the channel run reads 42.7 uW with the input at +10 mV, the
only sign at which the bench reads power; at 125 C the power depends on the input's sign, because the
disabled limiter leaks current with one sign of its input (found in a whole-channel run at both
signs that is not one of this project's benches).

The phase margin falls as the source impedance falls, so the figures above hold with the 5 kOhm bridge
as source: the loop bench drives the virtual grounds through the input chopper from 2.5 kOhm per side,
loads each OTA output with its next stage and 1 pF, and combines a voltage and a current injection at
the same break (Middlebrook's double injection, `korbist/loopgain.py`).

The dmdrop bench also prints the output ripple at full scale that the static drop and 34 times the
OTA offset leave after the ripple filter, an upper bound right after a reset: 9.0 to 47.6 mV peak to
peak at ff_hot and 7.5 to 30.5 mV at ss_cold over the ten samples.

The core's configuration also gave no kit DRC error and an LVS match for both choppers (the drawn OTA
is not in it), and its planted layout fault (a demodulator gate on the wrong phase bus) failed LVS as
it should; the models configuration's planted fault (the Miller capacitors on the wrong stage-2 gate)
failed phase_margin as it should, at -34.2 to -28.7 deg.

Outside CI: `make crossings` was rerun on eb617bd (runs/crossings.txt, `signoff/pending` row crossings),
with the models configuration's views: the choppers extracted, everything else on its schematic. At the
three crossed corners every row is met except the supply power, 25.8 uW at ff, 125 C, 1.08 V, which the
specification binds at typical only; gain 31.31 to 32.76 V/V, noise at most 65.3 nV/rtHz, phase margin
66.5 to 70.1 deg. The first test-mode window reads 324.9, 200.8 and 206.3 kHz at ss_cold_hi, ff_hot_lo
and ff_cold, where it read 0 at the last two before the TEST wait, and every window of the 27 C runs
lies between 227.6 and 316.2 kHz. `make mismatch`, `make hold_window` and `make noise_sweep` were last
run on earlier designs, before the unit-matched OTA, and were not rerun on this one;
runs/testmode_mismatch.txt, runs/hold_window.txt and runs/noise_sweep.txt still hold those runs (206.3
to 259.9 kHz over ten mismatch samples at tt; 260.5 kHz 2 ms after the mode edge at ff_hot; 54 to 67
nV/rtHz from 1200 to 2400 um2 per device).

Time of each bench in that run, from the times its deck and its log were written (each run one ngspice
on one core, on 8 cores; `make crossings` ran beside it at the lowest priority from 09:01 UTC until
10:37, and the whole CI took 93 min):

| Bench | Runs | Sum | Longest run |
|---|---|---|---|
| channel | 6 | 2786 s | 676 s (tt, 1.08 V, 125 C) |
| channel_slow | 1 | 133 s (stops) | |
| offset | 20 | 4421 s | 234 s |
| noise, loop, highpass, startup, tg, prchain, dmdrop | 41 | 139 s | 26 s |
| testmode | 12 that finished | 13618 s | 1430 s (tt, 1.08 V, 125 C); three more timed out at 1800 s |
| system | 1 | 2531 s (voided) | 2531 s |
| cmrr | 4 | 1161 s | 350 s |
| faults (command) | 8 | 8235 s | 1709 s (the fault-free run) |
| core_gain (core configuration) | 6 | 4915 s | 925 s (tt) |

The system run, all twelve finished testmode runs, five of the eight fault runs, five of the six
core_gain runs and two channel runs are over the 10 minutes allowed for one run, and the whole CI took
93 min against the 30 minutes it aims at (signoff/pending, run_time).

## Layout

The OTA and the input and output choppers are drawn by a Magic script of our own
(`layout/korbist_core.tcl`, `make layout`) from the kit's device generators, with the TGs of each pair
mirrored about the differential axis. The OTA's input pair is eight 5-finger units in two rows, A B B A
over B A A B with dummies; each stage-1 load is a fixed finger next to the axis and a five-finger
device beyond it, mirrored about the axis; the twelve tail units stand in mirrored pairs; and the kit's
inverters come from its standard-cell GDS. `signoff/korbist_core.toml` (kind analog) checks the drawn
choppers with the kit's KLayout deck and with Magic and netgen, and runs the core_gain bench, the whole
channel with both choppers as Magic extracts them. The models configuration simulates the same
extraction with each device's parallel fingers merged (`make extracted`, `layout/merge_fingers.py`).
The OTA is not in either configuration yet. Its schematic keeps four estimated wire loads, which LVS
can't match, and with the previous drawing of the OTA extracted in both configurations one offset
sample at 27 C and core_gain at ss_cold stopped with "timestep too small" (signoff/pending); the
present drawing has not been simulated extracted. With the wire loads left out, `signoff run
signoff/korbist_core.toml --only drc,lvs` in a scratch configuration that lists the OTA gave no DRC
error and an LVS match for all three cells, on the present drawing.
`make rules` measures LU.b and the wide-metal spacing on the drawn GDS (`layout/rules.py`). The layout
notes give the floor plan and the extracted loads.

| Cell | Area | DRC | LVS | Worst LU.b distance (limit 20 um) |
|---|---|---|---|---|
| korbist_chopper_in | 3,898 um2 | no violation | match | 2.94 um |
| korbist_chopper_out | 54,867 um2 | no violation | match | 0.62 um |
| korbist_ota | 80,829 um2 | no violation | match without its four wire loads (not in CI) | 3.14 um |

![Drawn core: OTA and both choppers](doc/korbist_core_layout.png)

## Blocks

| Block | File |
|---|---|
| input chopper, isolation and stimulus TGs | circuits/korbist_chopper_in.spice |
| Cin and Cf array, split pseudo-resistor chains with their replica copies, reset switches, gate-current sinks and their CM loop | circuits/korbist_capnet.spice |
| two-stage Miller OTA with CMFB, stage-1 load swap and test-mode slowdown | circuits/korbist_ota.spice |
| output chopper, ripple filter, output isolation | circuits/korbist_chopper_out.spice |
| Schmitt limiter, stimulus and threshold ladder | circuits/korbist_limiter.spice |
| beta-multiplier bias, start-up, VOCM, replica | circuits/korbist_bias.spice |
| clock phases, test-mode holds, reset pulses, sink and load swap phases | circuits/korbist_clkgen.spice |
| OTA and both choppers (the drawn core) | circuits/korbist_core.spice |
| whole channel | circuits/korbist_top.spice |
| window counter | rtl/korbist_counter.sv |
| drawn core (Magic script), finger merging of its extracted netlists, own checks of LU.b and wide-metal spacing | layout/ |

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | bridge outputs, CM near VDD/2, +-10 mV |
| OUTP, OUTN | output | 32 x input around VOCM = VDD/3, about 2 MOhm per side |
| CLK | input | 5 kHz chopping clock, 50% duty |
| TEST | input | 1 selects test mode |
| PHASE | input | chopper phase held in test mode (0 straight, 1 crossed) |
| HALF | input | TG half used in test mode (0 NMOS, 1 PMOS) |
| OSC | output | limiter output, to the window counter |

## Running it

Sign-off needs the `signoff` command, which is installed on the machine image with ngspice 45,
Icarus Verilog 13, Magic, KLayout (its Python module in `$PYTHON_EXE`) and the IHP SG13G2 kit under
`$PDK_ROOT`. Only SIGNOFF PASS, the last line of
`signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items in `signoff/pending`, which CI prints.

On a fresh machine, from the repository's root:

```
make channel CORNER=tt        # whole channel at typical: gain, power, output at +10 mV
make test                     # pytest: measurement code and the window counter in Icarus
```

`make BENCH CORNER=NAME` runs any bench of `signoff/korbist.toml` at one corner, `make signoff` runs
`signoff run` on every configuration in `signoff/` (each log in `build/signoff-NAME.log`), and
`make mismatch` runs the test mode over ten fixed-seed mismatch samples at typical and writes
`runs/testmode_mismatch.txt`. `make layout` draws the OTA and both choppers into `build/layout/` with Magic,
`make extracted` extracts the choppers and merges each device's parallel fingers into `build/merged/`,
`make rules` measures LU.b and the wide-metal spacing on all three cells, `make crossings` runs each block's
shortest bench at the crossed corners of `crossings/korbist_crossings.toml` and writes
`runs/crossings.txt` (its misses are listed in `signoff/pending`), `make hold_window` holds one test-mode
window 2 ms after its mode edge at ff_hot and writes `runs/hold_window.txt`, `make pseudo_r_iv` redraws
`doc/pseudo_r_iv.png` (one pseudo-resistor chain's current against its voltage, as split and as it was,
at the four corners), `make picture` redraws
`doc/korbist_core_layout.png`, and `make noise_sweep` writes `runs/noise_sweep.txt` and
`doc/noise_area.png` (input-pair area against noise at ss_cold, tt and ff_hot). CI runs `.ci/run`,
which installs the Python packages of `requirements.txt` into a venv, runs `make test` and then
`make signoff` (which draws and extracts the layout first), and fails unless the verdict of every
configuration is PASS or OPEN.
