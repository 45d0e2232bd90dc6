# korbist

korbist is a chopper-stabilised, capacitively coupled instrumentation amplifier for a 5 kOhm
Wheatstone bridge on IHP SG13G2. It amplifies a +-10 mV bridge signal by 32, set by the ratio of
cmim capacitors, from a 1.08 to 1.32 V supply over -40 to 125 C on about 12 uW. The bridge signal is
chopped at 5 kHz ahead of the input capacitors, amplified by a fully differential two-stage Miller OTA,
demodulated after it and smoothed by an RC ripple filter, so the OTA's offset and 1/f noise are moved
to 5 kHz. The input pair is large (1600 um2 per device) for the noise row; its gate current leaves
the virtual grounds through thick-oxide sinks on a common-mode loop, which trade sides on every chopper
edge, and the OTA's stage-1 loads trade sides with their cascodes every second chopping period. Each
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

The figures below come from one `make signoff` of commit d469678, whose circuits, benches and
configuration options are those of this tree (started 2026-12-25 18:33 UTC on 8 cores; `signoff run`
of `signoff/korbist.toml` and then of `signoff/korbist_core.toml`); the clean-clone CI run below gave
the same figures. In
the models configuration the two choppers are simulated from their extracted layouts (Magic's netlist
with the parallel fingers merged, `make extracted`), everything else from the schematics; the core's
configuration simulates Magic's netlist of the choppers as it is and the OTA's schematic, which is not
drawn yet.

| Row | Limit | Figure (worst, where) | Status |
|---|---|---|---|
| gain | 31.2 to 32.8 V/V | 32.72 tt, 32.35 ff_hot, 31.72 ss_hot; the ss_cold run stops at 0.62 ms | open |
| offset | at most 50 uV | 65.0 uV (tt, 125 C, sample 7 of 10); 0.4 to 2.6 uV at 27 C | open |
| power | at most 24 uW | 11.83 uW (tt) | met |
| noise | at most 80 nV/rtHz | 58.3 tt, 54.1 ss_cold, 67.1 ff_hot, 69.9 ss_hot | met |
| phase_margin | at least 55 deg | 82.5 (tt) to 87.8 | met |
| startup_time | at most 100 us | 3.83 us (ss_cold) | met |
| startup_current | at least 2 uA | 6.78 uA (ss_cold) | met |
| hp_corner | at most 5 Hz | 2.54 Hz (ff_hot, 125 C) | met |
| droop | at most 0.5 % | 1.04 % (ff_hot, 125 C); 0.03 to 0.26 % elsewhere | open |
| test_osc_ph1, test_osc_ph2 | at least 50 kHz | 185.4 (ss_hot) to 265.3 kHz; every window oscillates at every corner | met |
| test_f_typ | at least 50 kHz | 252.2 kHz (tt) | met |
| test_f_low, test_f_high | 50 kHz to 100 MHz | 202.0 to 299.0 kHz over all four windows (27 C, 1.08 to 1.32 V) | met |
| goal test_spread_low / high | at least 0.75 / at most 1.25 | 0.801 / 1.185 | met |
| function_typ | at most 2.5 % | 1.50 % (tt) | met |
| obist_typ | at least 2 | 2 (counts 13 and 12, band 10 to 16) | met |
| cmrr (stretch) | at least 90 dB | 76.1 dB (sample 4 of 4); samples 1 and 3 stop at 0.62 ms | missed, stretch |
| fault_coverage (stretch) | at least 90 % | 100 % of a fixed subset of 7 of 405 faults | met, stretch |
| out_at_power_up (own) | at most 2.5 % | 2.32 % tt, 1.03 % ff_hot, 0.76 % ss_hot; ss_cold run stops | open |
| vg_cm_after_reset (own) | -20 to 20 mV | -1.4 mV tt, 4.8 ff_hot, 3.5 ss_hot; ss_cold run stops | open |
| dm_drop (own) | at most 50 mV | 4.6 mV ss_cold, 219 mV ff_hot (ten samples each) | open |
| gain_slow_ramp (own) | 31.2 to 32.8 V/V | run stops at 6.36 ms (ss_cold) | open |
| tg_ron (own) | at most 1 kOhm | 0.784 kOhm (ss_cold) | met |
| core_gain (core configuration) | 31.2 to 32.8 V/V | 32.72 tt, 32.35 ff_hot, 31.72 ss_hot; the ss_cold run stops at 0.92 ms | open |
| model_gain, rtl_*, flow_* | | not built yet | open |

The core's configuration also gave no kit DRC error and an LVS match for both choppers (the OTA is
not drawn), and its planted layout fault (a demodulator gate on the wrong phase bus) failed LVS as
it should.

In the sign-off run before this one, which differed only in the node shunt to ground (100 TOhm where
this one has 1 TOhm) and was stopped once its offset and testmode runs had ended, the channel at
ss_cold ran through and read 31.32 V/V, 1.41 % at power-up and 11.1 mV of virtual-ground common mode,
while two offset runs and the testmode run at ss_cold stopped instead; the design notes (Benches)
give every option that was tried.

Time of each bench in that run, summed over its runs (each run one ngspice on one core, the runs
sharing the 8 cores, so these are wall-clock times):

| Bench | Runs | Sum | Longest run |
|---|---|---|---|
| channel | 4 | 626 s | 185 s (tt) |
| channel_slow | 1 | 87 s (stops) | |
| offset | 20 | 2107 s | 114 s |
| noise, loop, highpass, startup, tg, dmdrop | 37 | 85 s | 9 s |
| testmode | 13 | 6026 s | 644 s (ff, 27 C, 1.32 V) |
| system | 1 | 1183 s | 1183 s |
| cmrr | 4 | 619 s | 237 s |
| faults | 8 ngspice runs in parallel | 498 s wall | |

The system run and three testmode runs are over the 10 minutes allowed for one run (signoff/pending,
run_time).

`.ci/run` on a clean clone of commit 33d462c with shared/ beside it and an empty HOME, on 8 cores
(started 2026-12-25 19:15 UTC), ended with SIGNOFF OPEN for both configurations and the same figures
as above: `make test` gave 32 passed, `make signoff` took 2,484 s, and the whole of CI 41 min 42 s wall
with 13,694 s of CPU, over the 30 minutes it aims at. The run pinned to 2 cores was not repeated for
this design.

## Layout

The input and output choppers are drawn by a Magic script of our own (`layout/korbist_core.tcl`,
`make layout`) from the kit's device generators, with the TGs of each pair mirrored about the
differential axis; the OTA is not drawn yet. `signoff/korbist_core.toml` (kind analog) checks the
drawn cells with the kit's KLayout deck and with Magic and netgen, and runs the core_gain bench, the
whole channel with both choppers as Magic extracts them. The models configuration simulates the same
extraction with each device's parallel fingers merged (`make extracted`, `layout/merge_fingers.py`).
`make rules` measures LU.b and the wide-metal spacing on the drawn GDS (`layout/rules.py`). The layout
notes give the floor plan and the extracted loads.

| Cell | Area | DRC | LVS | Worst LU.b distance (limit 20 um) |
|---|---|---|---|---|
| korbist_chopper_in | 3,898 um2 | no violation | match | 2.94 um |
| korbist_chopper_out | 54,867 um2 | no violation | match | 0.62 um |
| korbist_ota | not drawn | | | |

![Drawn choppers](doc/korbist_core_layout.png)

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
| OTA and both choppers (the drawn core; the choppers are drawn, the OTA not yet) | circuits/korbist_core.spice |
| whole channel | circuits/korbist_top.spice |
| window counter | rtl/korbist_counter.sv |
| drawn choppers (Magic script), finger merging of their extracted netlists, own checks of LU.b and wide-metal spacing | layout/ |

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
`runs/testmode_mismatch.txt`. `make layout` draws the choppers into `build/layout/` with Magic,
`make extracted` extracts them and merges each device's parallel fingers into `build/merged/`,
`make rules` measures LU.b and the wide-metal spacing on them, `make crossings` runs each block's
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
