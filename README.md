# korbist

korbist is a chopper-stabilised, capacitively coupled instrumentation amplifier for a 5 kOhm
Wheatstone bridge on IHP SG13G2. It amplifies a +-10 mV bridge signal by 32, set by the ratio of
cmim capacitors, from a 1.08 to 1.32 V supply over -40 to 125 C on about 12 uW. The bridge signal is
chopped at 5 kHz ahead of the input capacitors, amplified by a fully differential two-stage Miller OTA,
demodulated after it and smoothed by an RC ripple filter, so the OTA's offset and 1/f noise are moved
to 5 kHz.

In test mode the input and output are isolated, the chopper holds one phase, and a Schmitt-trigger
limiter closes a second loop through a small stimulus from a resistor ladder. The channel then runs
as a relaxation oscillator near 200 kHz, whose frequency follows the closed-loop gain and bandwidth.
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

Every figure below comes from one full `signoff run signoff/korbist.toml` of 2026-12-25 (started
03:56 UTC, 8 cores, 26 min 46 s wall, 10,800 s of CPU), on the schematic netlists: nothing is drawn or
extracted yet. Its verdict was SIGNOFF FAIL, because the open rows below were not all in `signoff/pending` yet;
they are now, each with its reason.

| Row | Limit | Figure (worst, where) | Status |
|---|---|---|---|
| gain | 31.2 to 32.8 V/V | 31.63 tt, 31.45 ff_hot, 28.48 ss_cold; ss_hot run stopped | open |
| offset | at most 50 uV | 47.2 uV (tt, 125 C, sample 9 of 10) | met |
| power | at most 24 uW | 9.32 uW (tt) | met |
| noise | at most 80 nV/rtHz | 1460 (tt) to 2254 (ss_cold) | open |
| phase_margin | at least 55 deg | 63.65 (ss_hot) to 65.01 | met |
| startup_time | at most 100 us | 3.42 us (ss_cold) | met |
| startup_current | at least 2 uA | 5.28 uA (ss_cold) | met |
| hp_corner | at most 5 Hz | 3.06 Hz (ff_hot, 125 C) | met |
| droop | at most 0.5 % | 0.667 % (ff_hot, 125 C); 0.26 to 0.33 % elsewhere | open |
| test_osc_ph1, test_osc_ph2 | at least 50 kHz | 170.7 to 237.8 kHz at tt, ss_hot, ff_hot; ss_cold run stopped | open |
| test_f_typ | at least 50 kHz | 212.2 kHz (tt) | met |
| test_f_low, test_f_high | 50 kHz to 100 MHz | 145.5 to 244.3 kHz (27 C, 1.08 to 1.32 V) | met |
| goal test_spread_low / high | at least 0.75 / at most 1.25 | 0.686 / 1.151 | low open |
| function_typ | at most 2.5 % | 1.80 % (tt) | met |
| obist_typ | at least 2 | 2 (counts 11 and 11, band 9 to 13) | met |
| cmrr (stretch) | at least 90 dB | 58.4 dB (sample 3 of 4) | missed, stretch |
| fault_coverage (stretch) | at least 90 % | 100 % of a fixed subset of 7 of 365 faults | met, stretch |
| out_at_power_up (own) | at most 2.5 % | 1.05 % tt, 1.71 % ff_hot, 9.32 % ss_cold | open |
| gain_slow_ramp (own) | 31.2 to 32.8 V/V | run stops near 8.7 ms | open |
| tg_ron (own) | at most 1 kOhm | 0.784 kOhm (ss_cold) | met |
| model_gain, rtl_*, flow_* | | not built yet | open |

Time of each bench in that run, summed over its runs (each run one ngspice on one core):

| Bench | Runs | Sum | Longest run |
|---|---|---|---|
| channel | 4 | 920 s | 587 s (ff_hot) |
| channel_slow | 1 | 177 s | 177 s |
| offset | 20 | 1664 s | 100 s |
| noise | 4 | 403 s | 271 s |
| loop | 4 | 5 s | 2 s |
| startup | 4 | 32 s | 9 s |
| highpass | 4 | 24 s | 8 s |
| testmode | 13 | 4821 s | 510 s |
| system | 1 | 590 s | 590 s |
| cmrr | 4 | 445 s | 117 s |
| faults | 8 ngspice runs in parallel | 628 s wall | |

The times are wall-clock times of runs that shared the 8 cores, so they overstate CPU time a little.
The channel run at ff_hot and the system run come within 10 % of the 10-minute bound for one run. `.ci/run` on a clean
clone of commit e6617b6 with an empty HOME, on 8 cores, ended SIGNOFF OPEN with the same figures:
25 min 52 s wall for the whole of CI, 10,259 s of CPU, 1535 s for `make signoff`. A second `.ci/run` on a
clean clone of commit 527179b, which changed documents and the mismatch target only, ended SIGNOFF OPEN
in 29 min 23 s wall (11,286 s of CPU, 1746 s for `make signoff`); its faults command ran 12 to 14
minutes, the fault-free reference run and then the seven faults. CI is therefore just inside the
30 minutes it aims at on 8 cores. Since then the faults command runs its fault-free reference in the
first round beside the faults, one ngspice per core of its affinity. `.ci/run` on a clean clone of
commit 707d0ee with an empty HOME, pinned to 2 cores by `taskset -c 0,1` (started 2026-12-25 08:21
UTC), ended SIGNOFF OPEN with the same figures in 1 h 18 min 35 s wall, against the 120 minutes
allowed on a 2-core machine: 9,384 s of CPU, 4,703 s for `make signoff`. Its faults command ran about
18 minutes, with two ngspice runs at a time and the channel_slow run sharing the cores for the first
8 minutes.

`.ci/run` on a clean clone of commit 757bb08, which adds the drawn choppers and the own rule checks
and keeps the circuits, benches and configuration of bb1de6c, with shared/ beside it and an empty
HOME, on 8 cores (started 2026-12-25 15:12 UTC), ended SIGNOFF OPEN with the same figures (offset
47.2 uV, obist_typ 2, gain 28.48 at ss_cold, the ss_hot channel run stopped at 34.8 us) in 22 min 58 s
wall: 9,941 s of CPU, 1,360 s for `make signoff`, and `make test` gave 28 passed.


## Layout

The input and output choppers are drawn by a Magic script of our own (`layout/korbist_core.tcl`,
`make layout`) from the kit's device generators, with the TGs of each pair mirrored about the
differential axis; the OTA is not drawn yet. Single `signoff` runs of a configuration of kind analog
checked the drawn cells with the kit's KLayout deck and with Magic and netgen; that configuration is
not part of CI yet, because the whole channel with both choppers extracted stopped with "timestep too
small" (signoff/pending). `make rules` measures LU.b and the wide-metal spacing on the drawn GDS
(`layout/rules.py`). The layout notes give the floor plan and the extracted loads.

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
| Cin and Cf array, pseudo-resistors, reset switches | circuits/korbist_capnet.spice |
| two-stage Miller OTA with CMFB and test-mode compensation | circuits/korbist_ota.spice |
| output chopper, ripple filter, output isolation | circuits/korbist_chopper_out.spice |
| Schmitt limiter, stimulus and threshold ladder | circuits/korbist_limiter.spice |
| beta-multiplier bias, start-up, VOCM, replica | circuits/korbist_bias.spice |
| clock phases, test-mode holds, reset pulses | circuits/korbist_clkgen.spice |
| OTA and both choppers (the core to be drawn) | circuits/korbist_core.spice |
| whole channel | circuits/korbist_top.spice |
| window counter | rtl/korbist_counter.sv |
| drawn choppers (Magic script), finishing step, own rule checks | layout/ |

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
`runs/testmode_mismatch.txt`. `make layout` draws the choppers into `build/layout/`, `make rules`
checks LU.b and the wide-metal spacing on them, and `make picture` redraws
`doc/korbist_core_layout.png`. CI runs `.ci/run`, which installs the Python packages of
`requirements.txt` into a venv, runs `make test` and then `make signoff`, and fails unless the
verdict is PASS or OPEN.
