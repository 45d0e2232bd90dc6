# korbist

korbist is a chopper-stabilised, capacitively coupled instrumentation amplifier for a 5 kOhm
Wheatstone bridge on IHP SG13G2. It amplifies a +-10 mV bridge signal by 32, set by the ratio of
cmim capacitors, from a 1.08 to 1.32 V supply over -40 to 125 C, on about 12 uW at typical. The bridge signal is
chopped at 5 kHz ahead of the input capacitors, amplified by a fully differential two-stage Miller OTA,
demodulated after it and smoothed by an RC ripple filter, so the OTA's offset and 1/f noise are moved
to 5 kHz. The input pair is large (1600 um2 per device) for the noise row; its gate current leaves
the virtual grounds through thick-oxide sinks on a common-mode loop, which trade sides on every chopper
edge, and the OTA's stage-1 loads trade sides with their cascodes every second chopping period. The
OTA's tail, its stage-1 loads and its CMFB diode are counts of equal units, so the output common mode
stays within about 10 mV of its target at every corner and the stages keep their headroom at 1.08 V
and 125 C. Each
virtual ground is biased by a split pseudo-resistor chain of about 50 GOhm, whose output half takes its
gate bias from a replica that follows the OTA output, so the chain does not rectify the output swing.

In test mode the input and output are isolated, the chopper holds one phase, and a Schmitt-trigger
limiter closes a second loop through a small stimulus from a resistor ladder. The channel then runs
as a relaxation oscillator near 250 kHz, whose frequency follows the closed-loop gain and bandwidth.
A tester judges the channel by one count of a window counter (SystemVerilog) in each of four windows:
two chopper phases, each with the NMOS and then the PMOS halves of the input TGs.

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

The figures below come from `.ci/run` on a clean clone of commit 29ff8a5 with shared/ beside it and an
empty HOME, on 8 cores (started 2026-12-26 06:33 UTC): `make test` gave 32 passed, and `signoff run`
of `signoff/korbist.toml` and then of `signoff/korbist_core.toml` ended SIGNOFF OPEN for both, with
every failing item on the list in `signoff/pending`. A second clean-clone run, of c68f610 (started
07:34 UTC, 54 min 50 s), gave the same verdicts and the same text for every row of the models
configuration; the commits after 29ff8a5 change documents, pending rows, a Makefile comment and the
layout script's code, whose GDS is unchanged (XOR of all three cells). In the models configuration the two choppers are simulated from their extracted
layouts (Magic's netlist with the parallel fingers merged, `make extracted`), everything else from the
schematics; the core's configuration simulates Magic's netlist of the choppers as it is and the OTA's
schematic, since the drawn OTA is not in either configuration yet (Layout). Every figure that the
earlier clean-clone run of c627936 also made came out the same, since the netlists of every bench but
dmdrop are unchanged.

| Row | Limit | Figure (worst, where) | Status |
|---|---|---|---|
| gain | 31.2 to 32.8 V/V | 31.25 ss_cold, 31.59 ss_hot, 32.42 ff_hot, 32.66 tt | met |
| offset | at most 50 uV | 2.14 uV (tt, 27 C, sample 5 of 10); 1.37 uV at 125 C (sample 4) | met |
| power | at most 24 uW | 12.03 uW (tt) | met |
| noise | at most 80 nV/rtHz | 58.3 tt, 54.2 ss_cold, 67.2 ff_hot, 70.2 ss_hot | met |
| phase_margin | at least 55 deg | 84.3 (tt) to 90.2 (ff_hot) | met |
| startup_time | at most 100 us | 4.00 us (ss_cold) | met |
| startup_current | at least 2 uA | 6.87 uA (ss_cold) | met |
| hp_corner | at most 5 Hz | 2.37 Hz (ff_hot, 125 C) | met |
| droop | at most 0.5 % | 0.105 % (ff_hot, 125 C) | met |
| test_osc_ph1, test_osc_ph2 | at least 50 kHz | 178.7 (ss_hot) to 260.5 kHz; every window oscillates at every corner | met |
| test_f_typ | at least 50 kHz | 249.3 kHz (tt) | met |
| test_f_low, test_f_high | 50 kHz to 100 MHz | 200.3 to 295.2 kHz over all four windows (27 C, 1.08 to 1.32 V) | met |
| goal test_spread_low / high | at least 0.75 / at most 1.25 | 0.803 / 1.184 | met |
| function_typ | at most 2.5 % | 1.33 % (tt) | met |
| obist_typ | at least 2 | 2 (counts 13 and 12, band 10 to 16) | met |
| cmrr (stretch) | at least 90 dB | 63.1 to 79.2 dB (samples 1 to 3); sample 4 stops at 0.62 ms | missed, stretch |
| fault_coverage (stretch) | at least 90 % | 100 % of a fixed subset of 7 faults | met, stretch |
| out_at_power_up (own) | at most 2.5 % | 2.15 % tt, 1.66 % ss_cold, 1.22 % ff_hot, 1.18 % ss_hot | met |
| vg_cm_after_reset (own) | -20 to 20 mV | 9.5 mV ss_cold, -1.6 to 5.1 mV elsewhere | met |
| dm_drop (own) | at most 50 mV | 73.4 mV (ff_hot, sample 10 of 10, five samples over); 0.23 to 5.2 mV at ss_cold | open |
| gain_slow_ramp (own) | 31.2 to 32.8 V/V | run stops at 7.31 ms (ss_cold) | open |
| tg_ron (own) | at most 1 kOhm | 0.784 kOhm (ss_cold) | met |
| prchain_r (own, stretch) | at least 32 GOhm | 48.8 (ss_cold) to 56.8 GOhm (tt) | met, stretch |
| core_gain (core configuration) | 31.2 to 32.8 V/V | 31.25 ss_cold to 32.66 tt, OTA on its schematic | open (OTA not drawn) |
| model_gain, rtl_*, flow_* | | not built yet | open |

The dmdrop bench also prints the output ripple at full scale that the static drop and 34 times the
OTA offset leave after the ripple filter, an upper bound right after a reset: 25.5 to 106.2 mV peak to
peak at ff_hot and 3.2 to 32.5 mV at ss_cold over the ten samples.

The core's configuration also gave no kit DRC error and an LVS match for both choppers (the drawn OTA
is not in it), and its planted layout fault (a demodulator gate on the wrong phase bus) failed LVS as
it should; the models configuration's planted fault (the Miller capacitors on the wrong stage-2 gate)
failed phase_margin as it should.

Outside CI, on this design: `make mismatch` ran the test mode over ten fixed-seed samples at tt and
1.2 V, and every window of every sample oscillated (206.3 to 259.9 kHz, runs/testmode_mismatch.txt);
`make hold_window` held one window 2 ms after its mode edge at ff_hot, where it still read 260.5 kHz
(runs/hold_window.txt); `make noise_sweep` rewrote runs/noise_sweep.txt (54 to 67 nV/rtHz from 1200
to 2400 um2 per device).

Time of each bench in that run, from the times its deck and its log were written (each run one ngspice
on one core, the runs sharing the 8 cores with a few scratch ngspice runs outside CI, two of them for
about five minutes):

| Bench | Runs | Sum | Longest run |
|---|---|---|---|
| channel | 4 | 1232 s | 325 s (tt) |
| channel_slow | 1 | 148 s (stops) | |
| offset | 20 | 2900 s | 203 s |
| noise, loop, highpass, startup, tg, prchain, dmdrop | 41 | 89 s | 8 s |
| testmode | 13 | 6492 s | 704 s (ff, 27 C, 1.2 V) |
| system | 1 | 1363 s | 1363 s |
| cmrr | 4 | 804 s | 293 s |

The system run and several testmode runs are over the 10 minutes allowed for one run, and the whole
CI took 52 min 33 s against the 30 minutes it aims at (signoff/pending, run_time). The run pinned to 2
cores was not repeated for this design.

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
