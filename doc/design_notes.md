# Design notes

Design failures met while building korbist, each with its cause and fix, and the recorded attempts at
rows that are still missed.

## Window counter

- **Fast faulty oscillation counted as good.** A counter that samples `osc` with the tester clock
  assumes `osc` is at most clk/4, which only a good channel guarantees. An 800 kHz oscillation sampled
  at 1 MHz aliases to 200 kHz and lands in the pass band. Fix: the edge counter is clocked by `osc`
  itself, gated by the window, and read in the tester-clock domain through a Gray-coded two-flop
  synchroniser after the window has closed. tests/test_counter.py keeps the 800 kHz and 1.2 MHz cases
  at a 1 MHz tester clock; both now read 819 and 1228 counts and fail the band.
- **Runt edge when the window opens.** Gating `osc` with a plain AND of the window gives a short
  clock pulse when the window opens while `osc` is high. Fix: the window passes a latch that is
  transparent only while `osc` is low, as in a clock-gating cell.

## Co-simulation

- **Short window in d_cosim.** An `adc_bridge` with `in_low` below `in_high` passes through the
  unknown state on an analog edge, and Icarus takes 0 to X and X to 1 as two rising edges. The window
  of 1024 tester cycles closed about 5% early in a first co-simulation of the counter alone. Fix: both
  thresholds at VDD/2 in the system bench.

## Input stage

The input stage was rebuilt for the noise row. The pair is 200u/8u per device (1600 um2), Cin is
66.15 units and Cf 2 units per side, the gate current leaves each virtual ground through a thick-oxide
sink that a common-mode loop sets, the sinks trade sides on every QA/QB edge, and the stage-1 loads
trade sides every second chopping period. Noise bench in the clean-clone run of c39be05, with the
unit-matched OTA and Cin of 66.15 units: 55.7 nV/rtHz at tt, 51.3 at ss_cold, 63.5 at ff_hot and 66.5
at ss_hot, against 1460 to 2254 in the first cut.

- **Pair area.** make noise_sweep (runs/noise_sweep.txt, doc/noise_area.png) gives 54 to 67 nV/rtHz
  from 1200 to 2400 um2 per device over ss_cold, tt and ff_hot, with the minimum near 1600 um2: beyond
  it the gate current's shot noise and the gate capacitance in the noise gain outweigh the pair's 1/f
  noise at ff_hot (74.6 nV/rtHz at 3200 um2). The pair stays at 1600 um2.
- **Gate current against pair shape.** A single-device sweep (1.5 uA, gate at VDD/3, scratch decks on
  the kit's corner files) gave 17 to 33 nV/rtHz at 5 kHz for 1200 to 1600 um2 whatever the shape, but
  a gate current from -1.35 nA to +200 pA: wide short devices (600u/2.5u) sit at Vsg = 0.1 V at ff_hot
  and their drain overlap then draws current out of the gate. 200u/8u keeps the current flowing into
  the virtual ground at every corner (30 to 550 pA) as long as the drain sits 0.1 to 0.2 V above the
  gate, which the cascodes hold.
- **Thin-oxide sinks leak at ff_hot.** A 1u/4u lv NMOS sink carried 16 nA at zero gate bias at ff and
  125 C, and a 0.15u/20u stack still 2 nA, above the gate current it must match; the common-mode loop
  then held the virtual grounds 60 mV below the outputs. Fix: sg13_hv_nmos sinks and diode, 4 pA at zero
  bias at ff_hot and 0.1 nA near 0.53 V at ss_cold.
- **Common-mode sense on the outputs.** A weak-inversion pair with its gates on the two outputs follows
  the lower one under the chopped +-160 mV swing (the sum of two exponentials), so the loop would have
  held the virtual grounds up to 130 mV low. Fix: two 20 MOhm rhigh resistors average the outputs.
- **Cascode noise with the pair in triode.** With the pair at low Vsg its drain sat 88 mV below its
  source at ss_hot (4 VT is 137 mV there), and the cascodes' noise reached the output: 133 nV/rtHz at
  ss_hot. Fix: 16u/0.5u cascodes, which lower the drains by some 90 mV, and stage-1 loads of 22 um2
  (2.7u/8u) for their 1/f noise: 70 nV/rtHz at ss_hot.
- **Common-mode ringing after a step.** Loads of 49 um2 (4.05u/12u) doubled the gate capacitance on
  VCF, and the output common mode rang at 40 to 60 kHz, growing, after the 10 mV step of the highpass
  bench (tt, 125 C). Fix: loads of 22 um2 and the CMFB degeneration raised from 1 to 2 MOhm. The CMFB
  gain is now low, so the diode's width sets the output common mode at 650 mV per um (loop bench, tt):
  1.1u gives -1 mV at tt, +58 mV at ss_cold and -51 mV at ff_hot, and the test-mode diode of 4.15u gives
  0, -44 and +42 mV.
- **Reset too short for Cin = 32 pF.** Stage 2 charges both virtual grounds through the reset switches
  from zero at about 25 mV/us, and the 15 us RST ended with their common mode 120 mV low (channel bench
  at tt); after the reset only the gate current can raise it, at a few mV per ms, and the channel at
  ss_hot read a gain of 26.7. First fix: RST lasts about 38 us after RSTLO, and the common mode then sat
  3 mV below the outputs' (scratch run of the channel deck at tt).
- **No test-mode oscillation at ss (rows test_osc_ph1, test_osc_ph2, test_f_low).** With that reset
  the testmode bench read 0 kHz in all four windows at ss_cold and at ss, 27 C, at all three supplies
  (sign-off run of the revised stage). A scratch copy at ss_cold with the clock generator's ramps saved
  showed the cause: every mode edge emptied the same power-on ramp, which then took about 46 us at
  ss_cold, and the next edge came 48 us after the last, so RST never fell. Fix, in two parts. Stage 2
  runs at 2 uA per side instead of 1, which charges the virtual grounds about twice as fast (phase
  margin 82 to 88 degrees, loop bench at the four corners). The mode edges empty a ramp of their own,
  about 15 us at tt, and only the power-on reset waits for the virtual grounds. A 15 us power-on RST
  with the faster stage 2 still ended early at ff_hot, where the ramp runs fastest: RST fell 8 us after
  RSTLO, with the virtual grounds 58 mV below the outputs and still rising at 31 mV/us, and the
  channel there read vg_cm_after_reset -47.8 mV and a gain of 31.60 (scratch copy of the channel deck
  with the reset nodes saved, and a sign-off run of the same netlist). The power-on RST is now about
  30 us at tt.
- **Reset loop oscillating in test mode.** With Cin doubled, every window after the first read 0 kHz
  (testmode bench at tt): during each mode-edge reset the OTA, in unity feedback through the reset
  switches onto some 40 pF per side, oscillated near 400 kHz with a growing amplitude (+-50 mV at the
  virtual grounds), and at the release that difference, times 34, latched the channel (scratch run
  with the limiter input and the virtual grounds saved). A reset switch of 0.6u/0.13u in place of
  0.15u/0.5u and twice the stage-2 current did not stop it. Fix: XMRSTD shorts the two virtual grounds
  during every reset, so the reset holds no differential loop; all four windows then read 257 to
  258 kHz at tt (scratch copy of the testmode bench). The OTA's offset now reaches its output 34 times
  after a reset: about 8 mV for one sigma, estimated from the pair's and the loads' areas and not
  simulated over mismatch yet, against (r - 1) VH = 53 mV.
- **Static benches without an operating point.** The noise bench's operating point came only from
  ngspice's transient fallback, and with the new stage that left the virtual grounds 90 mV high and the
  sinks at 10 nA, 50 times the gate current, so the sinks' noise read 64 nV/rtHz each. Newton did not
  converge through the pseudo-resistor chains with any of itl1, gminsteps, srcsteps, gmin or nodesets.
  A bisection on a common-mode offset between the virtual grounds and the outputs, to find where the
  sink loop balances, failed near the balance, because it runs the sink loop's amplifier open loop.
  Fix: in the noise, loop and highpass benches two inductors (1e12 or 1e15 H) join each virtual ground
  to its output at DC, as the reset switches do, which is the state that a reset leaves; nodesets start
  Newton there, and rshunt (1e12 in noise and loop, 1e13 in highpass) regularises the floating wells of
  the chains. The TG on-resistance sweep moved to a bench of its own (tg), because its op failed the
  noise bench's at ss_cold. In that state the sinks carry only what their loop gives at zero error, so
  the noise figure leaves out their own shot noise at the gate current. runs/noise_sweep.txt prints the
  term as an upper bound (Cin + Cf only): 17.2 nV/rtHz at ff_hot for the 1600 um2 pair, which raises
  67.4 to 69.6 nV/rtHz in quadrature.

- **Static DM drop of the gate-current mismatch (row dm_drop).** After the load swap the two
  arrangements' average still left up to 2.3 pA of DM current at ff_hot, 219 mV across the chains
  (dmdrop bench, ten samples, an earlier sign-off run). Scratch copies of
  sample 1 of that run with the nets of the pair, of the cascodes and of stage 2 exchanged between the
  two sides split the current into 1.33 pA from the cascodes, whose Vsg sets the pair's drain voltage
  and with it the drain-overlap tunnelling, 0.5 pA from the pair's own devices and 0.39 pA from the
  rest. The load swap did not reach the cascodes, because they stayed on their sides.
  Attempt 1 (kept): each cascode sits on its own load and trades sides with it, through PMOS switches at
  the pair's drains. With 4u/0.13u switches the drop at ss_cold moved the static benches into the
  latched state (noise 5892 nV/rtHz, phase margin 32 degrees), so they are 16u/0.13u, 1.5 mV below the
  pair's drain at ss_cold. dmdrop at ff_hot over ten samples: 0.66 to 59.3 mV, with up to 0.78 pA left,
  against 9.1 to 219.5 mV before (`signoff sim signoff/korbist.toml dmdrop --corner ff_hot --samples
  10`, old chains). Noise, phase margin and the channel at tt did not move (58.3 to 70.2 nV/rtHz,
  82.1 to 87.2 degrees, 32.72 V/V). The same exchange on sample 5 put 0.38 pA of what is left on stage
  2, whose offset sets the stage-1 output voltages and, through the loads' output resistance, a split
  of the tail that stays on its side; taking stage 2 into the swap as well (scratch copies, ten samples)
  left up to 0.65 pA, no better.
  Attempt 2 (built in the working tree, not kept): the whole OTA trades sides every 16 chopping periods,
  inputs and outputs together, which keeps the loop's sign and reverses every asymmetry inside it (2u/
  0.13u NMOS switches in series with the pair's gates, TGs at the outputs, a CLK/32 counter with a 25 us
  RC delay in the clock generator, and eight arrangements in the dmdrop bench). Exchanging the OTA's
  input and output nets in the dmdrop deck had predicted at most 0.38 pA over the ten samples. Built, it
  read -11.0 to +4.9 pA: each gate switch tunnels 85 pA at ff_hot (ige of the on switch at Vgs 0.94 V),
  and their mismatch, 9.8 pA that reverses with the orientation and 4.9 pA that does not, swamps what
  the swap removes. A thick-oxide switch does not turn on at ss_cold, and a thin one small enough to
  tunnel a few pA would put more than 20 nV/rtHz of thermal noise in series with the pair. This is
  review finding R22, measured; the swap was taken out.
  Attempt 3 (kept): a lower chain resistance, since the drop is the current times it and the corner
  only needs 35 GOhm at ff_hot with Cf at bcs. The replica step went from 12 to 10 core-resistor units,
  which puts each chain at 49 to 57 GOhm at all four corners (prchain), where the split chains read 113
  to 188. The corner rose from 1.45 to 2.37 Hz and the droop from 0.093 to 0.105 % at ff_hot, and the
  crossed corners read at most 3.43 Hz and 0.27 % (ff, 125 C, 1.08 V). dmdrop at ff_hot, read from a
  probe chain's I-V at the averaged current: 3.4 to 69.2 mV, four samples over 50 mV, with up to
  0.90 pA left (`signoff sim signoff/korbist.toml dmdrop --corner ff_hot --samples 10`). The row stays
  open. What is left is the pair's own mismatch and stage 2's, and reaching them needs switches on the
  virtual grounds (attempt 2) or a larger Cf and Cin, the plan's first way, which the schedule of this
  step did not allow.
  Attempt 4 (built, not kept): a larger Cf and Cin, the plan's first way. The drop is the DM current
  times the chains' resistance, and the corner needs R Cf, so with Cf raised n times and n chains in
  parallel per side the corner stays and the drop falls about n times. With Cf 4 units, Cin 132.5 units
  and two chains per side the bench read 0.22 to 48.1 mV at ff_hot (single solutions, side resistance
  36 to 49 GOhm), too close to the row. With Cf 6 units (3 pF), Cin 198.75 units and three chains per
  side it read 0.48 to 28.9 mV, and after the walked, averaged bench below 1.07 to 28.65 mV at ff_hot and
  0.26 to 3.44 mV at ss_cold, so dm_drop was met. The corner read 1.93 to 2.20 Hz and the droop 0.09 to
  0.16 % at 125 C, the noise 49.4 to 63.6 nV/rtHz and the phase margin 88 to 100 degrees, all met
  (`signoff sim signoff/korbist.toml dmdrop --corner ff_hot --samples 10`, and highpass, noise and
  loop without a corner). The channel at tt read 32.57 V/V with the old ratio and 32.65 with
  199.25 units, and the test mode 233.8 to 269.4 kHz over ten samples (`make mismatch`). Two things
  sank it. The Rs Cin settling term tripled, which costs about 0.6 % of gain at ss_cold against 0.3 % at
  tt: the channel at ss_cold read 31.07 V/V with 198.75 units (a scratch copy with the kit's well
  junctions on the OTA's wells, Benches), against 31.2, and the ratio can't centre a spread of 1.5 V/V
  in the row's 1.6 with margin. And the channel at ss_cold, which ran through before, stopped at
  10.3 us, when the input chopper's A switches close in the power-on reset and the larger Cin carries the
  step onto the virtual grounds. The network went back to 66.25 against 2 units with one chain per side.
  This way needs an OTA that settles faster at ss_cold (more stage-1 current, with the loads and the
  CMFB diode scaled, or less Cc, whose share of MOS capacitance sets the test-mode spread), and the
  stops mended first. The bench, walked and averaged, read 5.6 to 73.4 mV at ff_hot and 0.23 to
  5.2 mV at ss_cold with that OTA and network (`signoff sim signoff/korbist.toml dmdrop --corner CORNER
  --samples 10 -j 2`), so the row stayed open at ff_hot until the unit-matched OTA (below).
- **dmdrop's operating point at ss_cold.** Each `op` of the bench started afresh from the nodesets,
  and at ss_cold sample 3 the two load-swapped arrangements and the probe sweep, and sample 9 the
  fourth arrangement, came only from ngspice's transient fallback. Sample 3's probe then read -7.7 pA
  at zero drop and neither measure found its crossing (`signoff sim signoff/korbist.toml dmdrop
  --corner ss_cold --samples 10 -j 2 --out build/dm_sc`, before this change). A second `op` with
  nothing altered took the same gmin stepping, so ngspice does not reuse a solution between analyses.
  Scratch copies of samples 3 and 9 reached every arrangement by Newton at 1.2 V and -40 C. Fix: the
  bench is now two DC sweeps of one source (WALK), one for each load arrangement. Each starts at 1.2 V
  with nodesets taken there, walks the supply to the corner's value, holds the first sink arrangement,
  swaps the sinks and holds the second, and the second sweep then runs the probe. The loads are not
  swapped within a sweep: halfway through the swap stage 1 has no differential gain and the outputs
  railed (0.61 and 0.04 V in scratch sample 3), and Newton lost the path on the way back.
  Scratch runs then showed that a single solution's DM current is not repeatable. With the arrangement
  held and nothing else moving, 160 successive solutions of ff_hot sample 5 scattered over 0.61 pA
  while every node stayed within 6 nV. Each inductor carries some 517 pA there, and reltol 1e-6 with
  vntol 1e-12, abstol 1e-14, pivrel 1 or KLU did not reduce the scatter. The old figure at ff_hot was
  one such solution for each arrangement, and the same samples read 0.60 (sample 5) and -1.24 pA
  (sample 7) in place of 1.06 and -1.07 pA when reached through the walk. Each arrangement is now held
  for 41 solutions and its current averaged. The average moved by at most 0.03 pA when the Newton path
  was changed (reltol 1e-5 on ff_hot samples 1 and 5), and the runs without mismatch read 0.044 pA at
  tt and -0.030 pA at ss_hot, where the circuit is symmetric.
  Results with the capacitor network of attempt 4 (Cf 6 units, three chains per side), with no
  transient fallback in any run (dynamic gmin stepping in ss_cold sample 7 and ff_hot sample 9 only):

  | Corner | Samples | dm_drop (mV) | Worst sample |
  |---|---|---|---|
  | ss_cold | 10 | 0.26 to 3.44 | 9 |
  | ff_hot | 10 | 1.07 to 28.65 | 7 |
  | tt | 10 | 0.95 to 5.86 | 9 |
  | ss_hot | 10 | 0.17 to 3.66 | 8 |
  | tt, ss_hot | none | 0.92, 0.64 | |

  The commands were `signoff sim signoff/korbist.toml dmdrop --corner CORNER --samples 10 -j 2` for
  ss_cold and ff_hot, `-j 1` without `--samples` for tt and ss_hot (the row's ten samples), and
  `--samples 0 -j 1` for the runs without mismatch. At ff_hot the worst sample moved from 5 (28.90 mV in
  the single-solution bench) to 7 (28.65 mV), and sample 1 from 14.75 to 25.15 mV.
- **dm_drop met with the unit-matched loads.** The OTA change for the gain at 1.08 V and 125 C (OTA)
  gave each stage-1 load six fingers of 5.4u over 1.35u, 65 um2 of gate in all against 22 um2 of the
  old lower device, and the test-mode diode left VCF. With the network back at 66.25 against 2 units
  and one chain per side, `make signoff` on the working tree (started 17:55 UTC) read dm_drop 0.79 to
  39.3 mV at ff_hot (sample 2) and 0.08 to 7.1 mV at ss_cold, every sample under 50 mV, where the
  committed OTA read up to 73.4 mV. The output ripple that the same runs print reached 47.6 mV peak to
  peak at ff_hot and 30.5 mV at ss_cold. The clean-clone run of c39be05, with Cin at 66.15 units, read
  the same figures.

## Layout

Failures met while drawing the choppers (layout/korbist_core.tcl); the floor plan and the own rule
checks are described in the layout notes.

- **pSD.i and pSD.j.** Without the bottom gate contact the generator moved the guard ring to within
  0.3 um of the gate's implant edge. We keep both gate contacts and take source and drain out on
  Metal3 bars over the strips instead of below the device.
- **M2.d.** The unused bottom gate pad of a single-finger device is under the Metal2 minimum area. A
  short Metal2 stub is added to it.
- **M2.b.** On a device with an even number of fingers the gate riser sat on the centre column,
  between two gate stubs. It now sits on a finger's own stub.
- **M3.d and M4.d.** Via pads at the crossover ends stood alone, because the crossed bars ended short
  of them. The bar ends were corrected and the Metal4 pads enlarged to 0.4 um.
- **LVS, two extra nets.** The same bar error left STHI and CP one TG short on side B. The right-hand
  bar of each crossed pair now ends at the other net's via.
- **LVS, ideal elements.** The schematics' cparasitic wire loads can't be drawn. They are removed from
  both chopper schematics now that the cells are drawn and matched.
- **cap_cmim.** Magic's generator clamps a plate to 30 um, while the kit allows 5625 um2 per device
  (MIM.g). The script passes wmax and lmax of 75 um, so the 57.74 um plates are drawn as specified.
- **rhigh.** The generator's snake option drew every leg at the full length, so Rf is built from
  straight segments in series. Magic also writes rhigh without EXTBlock (111/0) and nSD (7/0).
  `finish.py` adds both as the resistor's poly grown by 0.18 um.
- **Stale cells.** Magic loads an existing .mag of the same name in place of a new cell, and then
  fails to name the generated instances. `make layout` starts from an empty folder and fails when the
  log holds a Tcl error, because Magic itself exits 0.

Failures met while drawing korbist_ota, each found with `make layout` and then
`signoff run signoff/korbist_core.toml --only drc,lvs`:

- **M2.b on long gates.** For l above 0.13 um the generator runs the source and drain strips to 0.15 um
  of the gate pads' Metal2, which gave 384 M2.b errors on the first run. Devices with long gates are
  now generated with 80 % via coverage on source and drain, which ends the strips 0.21 um or more
  short of the pads.
- **M2.d, M3.d and M4.d.** Lone via pads (gate landings, ring ties, risers, resistor ends, the
  inverters' pins) were under the minimum area: 60, 135 and 113 errors. Each now gets a 0.4 um square
  patch, or 0.5 by 0.3 um where the tracks are 0.6 um apart.
- **V2.c1.** On the 1u minimum-length switches the strips are w/2 - 0.135 um long, shorter than on
  long gates, and Via2 at 0.25 um from the middle lacked its end cap (10 errors). The cuts sit at
  0.15 um.
- **M1.b.** The Metal1 bridge from a ring-tie via stack to the ring came within 0.165 um of the bottom
  gate pad (18 errors). It now ends 0.05 um inside the ring.
- **XMLH, 0.5 um wide.** Its strips stand too close to the gate pads for any Metal2 on them (M2.b at
  full via coverage, and still 8 M2.b errors at half coverage). It is generated without Via1 on its strips, and each
  strip gets one Via1 with Metal2 running outwards; that Metal2 must also reach 0.15 um inwards, or the
  via lacks its end cap (M2.c1 and V2.c1, two each).
- **XMLU2, 0.75 um wide.** Its strips are under the Metal2 minimum area. They are widened outwards by
  0.5 um.
- **Inverter hooks.** The input and output hooks of each kit inverter were 0.3 um apart, and the
  input's x lay 2.5 nm off the 5 nm grid (6 M3.b and M4.b, 3 M4.a). The output hook is moved up to
  2.9 um and the input onto the grid.
- **Finger counts.** The first cut split the stage-1 loads into interdigitated units (two 5.4u units
  for XMLAT and XMLBT, two 1.35u for XMLAB and XMLBB), stage 2's XMOPT and XMONT into four 6u fingers,
  XMDTT into four 5.25u fingers, and the 16u cascodes and switches into two 8u fingers. LVS compares
  only total width and length, so it matched. With that OTA extracted, `signoff sim
  signoff/korbist.toml loop --corner tt -j 1` read the output common mode 76 mV below VOCM and 94.9 dB
  of open-loop gain, against -1.2 mV and 100.7 dB on the schematic. Scratch copies of the bench's
  schematic netlist, with ng changed one group at a time, gave -29 mV for the upper loads, -50 mV for
  the lower loads, -76 mV for both, 2.7 dB less gain for stage 2 in four fingers, and +47 mV of
  test-mode common mode for XMDTT in four fingers; the cascodes and switches changed nothing. Narrower
  fingers shift the devices' threshold, and the weak CMFB turns the load-to-diode current error into
  tens of mV. Every device now keeps the schematic's finger count, so the loads are one finger each,
  mirrored about the axis between dummies, and are not interdigitated. Extracted, the loop bench then
  reads -1.18 mV, 100.69 dB and a phase margin of 84.2 deg at tt, with the unity-gain frequency at
  351 kHz against 413 kHz on the schematic.
- **Coupling on the compensation nets.** With every net rising beyond the rows, the extracted loop
  bench (`signoff sim signoff/korbist.toml loop --corner tt -j 1`) read a unity-gain frequency of
  351 kHz against 413 kHz on the schematic. Scratch copies of that run's netlist, each with one net's
  wiring capacitors taken out, gave 401 kHz without those of AP and AN and 389 kHz without those of ZP
  and ZN: AP had 38 fF to ZP from the neighbouring riser, in parallel with Cc, and 12 fF to LSA, and
  DP had 14 fF to LSBN from the neighbouring track. AP, ZP and OUTP and their twins now rise at gaps
  among their devices, the swap controls' tracks and risers are kept away from the signal nets, and
  VSS separates their risers from the bias nets'. AP now carries 64 fF, 16 fF of it to ZP in and
  around XMCP and Cc, and the loop bench reads 371 kHz and a phase margin of 83.9 deg at tt.
- **core_gain on the drawn OTA (open, not mended).** Each drawing was simulated with `signoff sim
  signoff/korbist_core.toml core_gain --corner CORNER -j 1`, with the OTA's `layout = ""` row taken
  out of the configuration in the working tree (31.2 to 32.8 V/V; 31.25 at ss_cold and 32.66 at tt
  with the OTA on its schematic):

  | Drawing | tt | ss_cold | ss_hot | ff_hot |
  |---|---|---|---|---|
  | first cut, risers beyond the widest row | stops at 620 us | 31.262 | not run | not run |
  | risers of the other nets moved in | 32.549 | 31.277 | not run | not run |
  | schematic's finger counts | 32.629 | 31.213 | not run | not run |
  | compensation risers among the devices (as committed) | 32.649 | stops at 620 us | 31.553 | 32.392 |

- **The drawn OTA in the configurations (tried, not kept).** With the schematic's four wire loads taken
  out, `signoff run signoff/korbist_core.toml --only drc,lvs` passed DRC and LVS for all three cells.
  The OTA was then extracted in both configurations and `make signoff` run on this tree. The channel
  read 31.234 V/V at ss_cold and 32.65 at tt, the loop bench 83.9 to 89.4 degrees and the cmrr bench
  ran all four samples (67.1 to 81.8 dB), but offset sample 4 at tt and 27 C, which ran before, stopped
  at the 0.62 ms CLK breakpoint, core_gain at ss_cold stopped there too, and the planted Miller fault,
  a patch to the OTA's schematic, could no longer be judged because the models configuration no longer
  simulates that schematic. The OTA went back out of both configurations with its wire loads, until
  the stops are mended and the planted circuit fault sits in a cell simulated from its schematic.

  Both stops are "timestep too small" at the CLK breakpoint at 620 us, naming node bp: the stop under
  Benches, which comes and goes with small changes of the netlist. The extracted OTA has no node that
  only capacitors reach. The row can't be signed on the drawn OTA until that stop is mended. Where the
  ss_cold run went through, the third drawing read only 0.013 V/V above the lower limit.
- **rhigh with b = 2.** signoff reads the bias divider's 1 MOhm units (l=122u b=2) as three legs of
  l plus two bends, 368.36 um each, so each unit is three straight 122.785 um segments.
- **LVS, ideal elements.** The schematic's four cparasitic wire loads (XCPAP, XCPAN, XCPOP, XCPON)
  can't be drawn, and LVS stops on them. Against a copy of the schematic without them, in a scratch
  configuration run with `--only lvs`, the cell matches (74 devices and 13 ports). The schematic is
  unchanged, so the core's configuration keeps the OTA's `layout = ""` and `make extracted` leaves it
  out.

## Bias

- **Pseudo-resistor too low at 125 C.** A 0.3 um wide element's junction conducts like about 20 GOhm
  at 125 C, so two elements in series top out near 40 GOhm. Fix: six 0.15 um elements per side, paired
  on shared wells.
- **Pseudo-resistors conduct under the output swing at ss_cold (row gain, open).** The channel bench at
  ss_cold read a gain of 28.6 (29.6 after the stage-1 bleed), against 31.2 at least. A scratch copy of
  that run with the OTA outputs saved showed the output decaying within each chopper half-period from
  +-163 to +-133 mV per side, a time constant near 0.5 ms, where R Cf should be over 20 ms. Cause: each
  pseudo-resistor chain sees the whole output swing, +-160 mV per side, and its gates sit at a fixed VPR.
  With one end lifted by the swing, the element there conducts exponentially more (about e^6 for 160 mV
  at -40 C), so the chain's current follows the swing instead of its small-signal R. Gate current of the
  input pair also holds both virtual grounds 53 to 76 mV above VOCM at ss_cold, which turns on the
  elements nearest the virtual grounds further.
  Attempt 1 (recorded, this session): a filter node between the chain and the output, 1 pF to VSS, with
  six elements on the virtual-ground side and two on the output side. Channel bench at ss_cold in a
  scratch copy: gain 31.16 with a stage-1 bleed in the OTA, 31.10 without. Attempt 2: four elements on
  the output side, 31.39 with 1 pF and 30.97 with 2 pF, where the filter node settles more slowly after
  the reset. Attempt 3: two elements and 2 pF, 31.64, met. The droop at ff_hot read 0.64 % with
  attempts 2 and 3 (highpass bench), as without the filter node. In the full sign-off run that followed,
  attempt 3 stopped the test mode: the first window oscillated at every corner, but later windows read
  0 kHz (at tt, windows 2 to 4), and obist_typ read 0. The likely cause, not analysed further, is charge
  that the filter nodes carry from one window into the next. The filter node
  was taken out again, and the row gain stays open at ss_cold. Next: a chain whose gates follow its own
  middle node (a balanced pseudo-resistor), which limits the current of the exponential element itself
  and adds no stored state.
  With the revised input stage (Cin 66 and Cf 2 units) the channel at ss_cold read 31.03. A scratch copy
  of that run with both chains replaced by ideal 100 GOhm resistors held the OTA output at 0.3247 V flat
  over the half period, where the chains let it fall from 0.345 to 0.311 V, so the chains are the whole
  of the loss there. Attempt 4 (recorded): each shared-well pair of elements got a gate of
  its own, coupled to its shared well by a 0.1 pF cmim and set to VPR by a thick-oxide switch during every
  reset, so that no charge carries from one window into the next. Channel deck at ss_cold in a scratch
  copy: 31.11 against 31.03, output at power-up 2.35 %. Cause: in a pair of elements on one well, the
  element that conducts has the outer terminal as its source, and that terminal is the one that swings,
  so a gate that follows the shared well does not hold its Vsg. Not kept. Next: a gate for each element
  that follows that element's own outer terminal. With stage 2 at 2 uA per side and Cin of 66.25 units
  the channel at ss_cold read 31.32 (an earlier sign-off run), inside the row by
  0.12, while tt read 32.72; the chains still cost some 4 % at ss_cold against tt.
- **Replica could not raise R.** A diode replica with its source at VOCM cannot push R above its
  Vsg = 0 value, 0.5 GOhm at ff_hot. Fix: the replica source is lifted above VOCM by a PTAT step (a
  share of the core current on copies of the core rppd). A first step left the replica diode out of
  saturation at ff_hot (0.02 V across it). Fix: 12 resistor units and 5 replica fingers.
- **Bias core in strong inversion.** A first PMOS-pair core ran at about twice its target current.
  Fix: NMOS-pair core with K = 8 and 1u/2u PMOS mirrors at 0.25 uA per branch. At W/L 5 its diode sat
  at 0.03 V at ff_hot and the mirrors were 30% off. Fix: W/L 1.
- **Start-up current.** A gate-grounded pull-up drew 0.29 uA and a short start-up device leaked
  22 nA at ff_hot. Fix: pull-up gate on a VDD/2 tap with L = 40 um (13 nA), start-up device 0.15u/10u.
- **VOCM pulled by the replica step.** Returning the step current through VOCM moved it by 60 to
  85 mV. Fix: a folded copy takes the same current back out, leaving VOCM within 9 mV of VDD/3.
- **Pseudo-resistor chains split (attempt 5, kept).** Each chain (korbist_prchain in the capacitor
  network's file) keeps the three elements at the virtual-ground end on VPR, and the three at the output
  end take their gates from a copy of the bias replica whose resistor string ends on that chain's OTA
  output, so their gate bias is VPR + (VOUT - VOCM). The chain from VGP ends on OUTN, beside its Cf.
  The copy's step current (45 to 105 nA over the corners, scratch operating point of the chain bench)
  returns into the OTA output, which stage 2 and its CMFB hold, so it has no folded sink as VOCM has.
  The prchain bench holds the virtual-ground end at VOCM and sweeps the output end
  (`signoff sim signoff/korbist.toml prchain --corner tt,ss_cold,ss_hot,ff_hot -j 2`):

  | Corner | R at 0 V | I at +160 mV | I at -160 mV | Earlier chain, +160 / -160 mV |
  |---|---|---|---|---|
  | tt | 188 GOhm | 0.38 pA | -0.39 pA | 29.3 / -0.19 pA |
  | ss_cold | 148 GOhm | 0.40 pA | -0.36 pA | 131.9 / -0.17 pA |
  | ss_hot | 113 GOhm | 1.25 pA | -1.22 pA | 10.8 / -0.73 pA |
  | ff_hot | 113 GOhm | 1.67 pA | -0.92 pA | 7.8 / -0.35 pA |

  The earlier chain's column comes from `make pseudo_r_iv`, which also draws doc/pseudo_r_iv.png. At
  zero volts the chain puts 0.35 pA on the virtual ground at ff_hot, as the earlier chain did, so the
  copy adds no current there. The channel at ss_cold read 31.27 V/V, 1.58 % at power-up and 9.4 mV of
  virtual-ground common mode (`signoff sim signoff/korbist.toml channel --corner ss_cold -j 1`), against
  31.32 V/V in the sign-off run before the last options change. The droop at ff_hot did not move (1.05 %
  against 1.04 %, highpass bench), which led to the entry after next. With this first cut the channel
  at tt stopped with "timestep too small, trouble with node bp" at 0.62 ms, a CLK edge, where it had run
  through before; with the reset switches below it ran through at tt and at ss_cold.
- **Chains no longer cost gain at ss_cold.** A scratch copy of the channel at ss_cold with both chains
  replaced by ideal 150 GOhm resistors read 31.33 V/V, against 31.27 with the split chains, so the
  chains now cost 0.2 % there. The 4 % between ss_cold and tt comes from elsewhere in the channel and
  was not traced further. The Cin trim stays. The split channel read 31.27 at ss_cold and 32.68 at tt,
  centred within 0.03 of the row's middle, and without the quarter unit both would fall by 0.38 %, which
  takes ss_cold below 31.2 (estimated from the ratio, not simulated).
- **Droop at ff_hot came from the reset switches (row droop).** Scratch copies of the highpass bench at
  ff_hot: without XMRSTP and XMRSTN the droop read 0.097 % (split chains) and 0.072 % (earlier chains),
  while ideal 100 GOhm chains with the switches read 1.15 %, and taking out XMRSTD changed nothing. Cause:
  an open NMOS from the virtual ground to the output rectifies the swing, as the chain did. With the
  output 160 mV below the virtual ground, the output is its source, and a 0.15u/0.5u switch carried
  -6.56 pA at -160 mV and -0.09 pA at +160 mV at ff_hot (scratch copy of the prchain bench). The same
  cause made the ff, 125 C, 1.08 V crossing read 16.1 Hz and 3.81 % (0.20 % without the two switches),
  where the outputs sit at 293 mV (highpass bench), further below VOCM than at ff_hot. Fix: each reset
  switch is two 0.15u/0.25u halves in series (korbist_rstsw) whose middle a small PMOS holds at the
  outputs' common mode (OCM) while RST is low, so the half on the virtual ground has almost no voltage
  across it. The on-resistance is that of the single switch. The prchain bench prints the open switch's
  current at the virtual ground: -0.16 pA at ff_hot, flat from -160 to +160 mV (the N+ junction). Highpass
  bench (`signoff sim signoff/korbist.toml highpass --corner tt,ss_cold,ss_hot,ff_hot -j 2`): 1.45 Hz and
  0.093 % at ff_hot, 0.018 to 0.037 % elsewhere. Crossing
  (`signoff sim crossings/korbist_crossings.toml highpass --corner ff_hot_lo -j 1`): 2.73 Hz and 0.20 %.
  Channel at tt: 32.68 V/V, 2.19 % at power-up, -1.7 mV; at ss_cold as above. A scratch copy of the
  testmode bench oscillated in all four windows at tt (248 kHz) and at ss_cold (185 to 201 kHz); the
  runs at 27 C and the other supplies were not run. The dmdrop bench (ff_hot, no samples) now reads
  162 GOhm where it read 70, because the switches no longer shunt the chains, so the static DM of the
  pair's mismatch (row dm_drop) should grow by about that ratio (not run over samples).
- **Static benches lost their operating point with the split chains.** The noise bench at ss_cold read
  6103 nV/rtHz, and its log showed the noise analysis's operating point coming from ngspice's transient
  fallback, with the OTA outputs following the virtual grounds. The loop bench's operating point at
  ss_cold failed outright. Cause: the output halves now conduct least at ss_cold, and the 1 TOhm shunts
  of the benches pulled their inner nodes some 15 mV low. Fix: noise and loop shunt at 10 TOhm, and
  the static benches start every inner chain node, and the reset switches' middles, at the virtual
  grounds' level; the loop bench also starts the replica copies at VPR. Noise then read 54.1 to
  69.9 nV/rtHz and the phase margin 84.7 to 90.7 degrees at the four corners, with no fallback
  (`signoff sim signoff/korbist.toml noise loop --corner tt,ss_cold,ss_hot,ff_hot -j 2`). The dmdrop
  bench at ss_cold still converges only by the fallback, as before.

## OTA

- **Latched operating point.** The closed loop has a second DC solution with both outputs and both
  virtual grounds at VDD and the pair off, because the virtual grounds follow the outputs through the
  pseudo-resistors. Fix: the CMFB steers the whole stage-1 load, and RSTLO pulls the outputs low at
  power-up. Benches start from a supply ramp.
- **Common-mode loop unstable.** An undegenerated CMFB pair (about 40 uS, and no 1/34 feedback factor)
  crossed over above the second pole. Fix: CMFB pairs degenerated by 1 MOhm of rhigh.
- **50 dB open-loop gain.** The short input pair and weak-inversion NMOS loads gave too little output
  resistance. Fix: gate-grounded PMOS cascodes on the pair, self-cascoded NMOS loads and stage 2
  (80 dB at tt; still short when hot, see the rows below).
- **Floating test-mode capacitors.** Their inner plates floated in normal mode and the OTA stopped
  converging. Fix: TESTB switches tie them to the stage-1 outputs in normal mode.
- **Gate tunnelling against 1/f noise.** Round one measured, in scratch decks, about 0.3 pA/um2 of gate
  current for a PMOS at tt and 3.3 pA/um2 at ff_hot, and 0.94 uV/rtHz of 1/f noise at 5 kHz for a
  1u/0.13u device. A pair with 30 nV/rtHz needs about 240 um2 per device, which would put tens of pA on
  each virtual ground, against the 0.15 pA that the pseudo-resistor carries with a 50 mV drop. Both the
  leakage bound and the noise row cannot be met with a thin-oxide input pair in this kit.

- **Latch on a slow supply ramp (second review, case 2).** A 10 ms ramp at ss_cold (channel_slow
  bench, this session) gave a gain of 0.016 with both virtual grounds 0.54 V above VOCM. A scratch run of
  that deck showed the cause: the supply detector let the reset go at 0.83 V, where the OTA has no
  headroom at ss_cold; both outputs rose to 0.54 V, the pseudo-resistors, whose gates sit near VSS there,
  carried the virtual grounds up after them, the input pair went off, and the state held as the supply
  rose to 1.08 V. First try: a 0.05 uA bleed into each stage-1 output, to keep the common-mode loop alive
  with the pair off. It did not free the loop (AP stayed at 0.41 V, the outputs at 0.66 V), it moved the
  test-mode common mode by 107 mV, and it raised the droop at ff_hot from 0.67 to 1.18 % (highpass bench,
  scratch copies with and without it); it was taken out. Fix: a latch detector on the VOCM sides of the
  CMFB pairs restarts the power-on reset while both outputs stay high.
- **Latch detector reset the channel all the time.** Its first threshold, 1.75 tail units, sat below the
  2 units that the CMFB returns at balance (each pair has two tails), so the reset restarted every 15 to
  20 us and the test mode never oscillated (testmode bench at tt, all windows 0 kHz; scratch run with
  the reset nets saved). Fix: 2.75 units.
- **Latch detector sat at its threshold.** On the slow ramp LATN crept down with the supply and stayed
  near the inverter's threshold, LATCH came out at mid-level, and the run stopped there with "timestep
  too small" (8.76 ms; scratch run with LATN saved). Fix: hysteresis, a switch that drops part of the
  reference once LATCH rises. The run then reached 9.5 ms and stopped again while LATCH rose, after
  resets every 150 us from 8.6 ms: at ss_cold the OTA returns to the latched state within each reset
  below about 1.03 V (scratch run, RST, RSTLO, LATCH and the outputs saved). The row gain_slow_ramp stays
  open.

- **Gain at 1.08 V and 125 C (rows gain_low_supply_hot and core_gain_low_supply_hot).** The channel
  read 30.4 V/V at tt and 28.2 at ff with bcs passives at 1.08 V and 125 C, because both stages ran out
  of drain voltage there. The new rows read 30.42 and 28.34 V/V on the OTA as it was (`signoff sim
  signoff/korbist.toml channel --corner tt,ff_hot --at vdd=1.08 --at temp=125`, worktree of the
  previous commit with the rows added). A scratch DC bench (the OTA and bias alone, virtual grounds held at the
  outputs' common mode, an ideal beta of 1/38, output stepped to +-320 mV) read the secant gain error as
  5.0 % at tt and 12.1 % at ff there, 1.9 % at ss_hot and 0.04 % at tt. The cause was in two parts:
  - The output common mode sat 41 to 51 mV below VOCM when hot and 28 mV above it at ss_cold, on the
    same side as the headroom it took away. The CMFB's balance rested on ratios that moved with the
    corner: the 2u tail units carried 1.89 times a 1u CMFB tail unit rather than 2, and the loads'
    self-cascodes (10.8u over 2.7u) against the diode's (4.67u over 1.1u) gave a current ratio of 2.61
    to 3.02 over the corners, while the degenerated CMFB turns each percent into some 7 mV. Fix: twelve
    tail units of the CMFB tail's own 1u/2u, the test-mode switch on their drains rather than at VDD
    (in series with the source it took 1 to 4 % of their current), and loads of six fingers of the
    diode's finger, with the diode two fingers. The DC bench then read the common mode within -13 to
    +5 mV of VOCM at nine corners and crossings (its tenth, ss_cold, fell back to the transient op),
    and the loop bench -9.4 to +6.2 mV at ten, every one by Newton.
  - The self-cascode mid node of stage 2 sat at 0.26 to 0.28 V when hot, so the output falling 160 mV
    below the common mode left the upper device in triode. Its lower device went from 2u to 3u; 4u and
    5u lowered AP far enough to cost the stage-1 loads their headroom (worst error 0.94 and 1.49 %
    against 0.69 %).
  - Tried and not kept (DC bench): plain stage-1 loads and a plain stage-2 device, worst secant gain
    58 to 70 dB, because the self-cascodes carry the gain; a PMOS self-cascode on the stage-2 loads,
    which left the worst corner where it was (0.485 against 0.486 %); moving the cascode gate divider
    to 0.9 or 1.1 of its ratio, within 0.02 % of the present one.
- **Gain centring after the OTA change.** With the unit-matched OTA and 66.25 input units, the channel
  read 32.81 V/V at ss, -40 C, 1.32 V with bcs passives (make crossings, channel part, working tree),
  over 32.8, with out_at_power_up at 2.55 %, and 32.77 at ff_hot, 32.67 at tt and 31.34 at ss_cold
  (make signoff, working tree). The ss_cold figure is low because the bench reads before the ripple
  filter has settled at -40 C, not because the channel is. With 66.15 units the same four read 32.76,
  32.72, 32.62 and 31.29 V/V, and tt and ff at 1.08 V and 125 C read 32.50 and 32.52 (`signoff sim
  crossings/korbist_crossings.toml channel --corner ss_cold_hi,ss_cold,ff_hot,tt --samples 0`).
- **Common-mode loop margin.** A scratch copy of the OTA with the CMFB pairs' gates taken to their own
  pins, driven from the outputs through a series source in the loop bench, gave the common-mode loop
  gain. On the committed design it crossed at 0.6 to 0.8 MHz with 25 to 45 degrees (six corners). With
  the new loads and 2 MOhm of degeneration it kept only 14 to 39 degrees; 4 MOhm gives 45 to 74
  degrees at the four corners and six crossings (tt, ss and ff at 1.08 V and 125 C, ff with wcs
  passives there, ss at -40 C and 1.32 V, ff at -40 C, tt at -40 C and 1.08 V), where the rhigh's own
  capacitance adds a lead near 200 kHz. The common mode's accuracy now rests on the unit counts, so the lower CMFB gain
  costs little.
- **Test-mode common mode.** With the tail at a sixth and the old scheme of a test-mode diode beside
  the CMFB diode, the diode ran at a sixth of its normal current density. Its upper device then had
  only about 0.1 V across it, the loads conducted 8 % more than it at the same gate voltage, and the
  test-mode common mode sat 60 to 160 mV high when hot (loop bench, test mode, scratch runs). Turning
  five of each load's six fingers off at their gates kept the density but the off fingers leaked 40 nA
  at ff_hot, a tenth of the test-mode current (+103 mV). Fix: the five fingers leave at their drains
  through a minimum-length switch, which leaks 3 nA; the test-mode common mode then read -16 to
  +0.3 mV at the same ten points, with the tail's test-mode switch at 1u (it is 2u now, Benches). The
  test-mode diode is gone.
- **Operating points at ss_cold.** With the new OTA the loop bench's operating point at ss_cold (and at
  tt, -40 C, 1.08 V) fell back to ngspice's transient op and read the common mode 26 mV high. Two
  nodesets were missing: the pair's drains and the cascodes' sources sit near VDD/6 + 0.4 V, not VDD/2,
  and the latch detector has a second DC solution at its own threshold, where its hysteresis switch
  holds it half on (LATN 0.54 V, LATCH 0.61 V at ss_cold); the reset and a supply ramp never reach it.
  With both set, every corner and crossing converged by Newton and ss_cold read -9.4 mV. The same
  nodesets went into the noise, highpass and dmdrop benches.
- **Channel run at ss_cold with the new OTA.** The first two netlists stopped with "timestep too small,
  trouble with node bp" at 62.6 us, on a quiet stretch, and at 1.02 ms, a CLK edge (channel bench,
  scratch configuration). Scratch copies of the second: 1 fF or 5 fF of wire load on the new nodes
  stopped at 10.3 us, a 2u XMTS or 2u XMQA ran through (31.34 and 31.33 V/V). XMTS is 2u wide. This is
  the stop described under Benches, which comes and goes with small changes to the netlist.

## Loop bench

- **Phase margin read past 180 degrees.** The planted fault that swaps the Miller capacitors onto the
  other stage-2 gate gave a loop phase of +129 degrees at the unity-gain frequency, and the bench read
  180 + 129 = 309 degrees as a met margin. Cause: ngspice's continuous phase grows upwards for a pole in
  the right half plane, and the margin took it as it came. Fix: the phase at the crossing is taken into
  (-360, 0] before 180 is added, so that case reads -51 degrees (loop bench at tt, this session), and
  feedback that is positive at 1 Hz reads -180. The fault-free figure is unchanged at 63.7 degrees.
- **Voltage injection overstated the margin.** The bench took the loop gain as -v(oap)/v(outp) from
  one series source at each OTA output, with CP and CN on ideal sources, and read 84.3 degrees at tt.
  That ratio is the loop gain only where the OTA's output impedance is small against its load, and near
  the 400 kHz crossover it is not, because the nulling resistor sits in series with Cc. Fix: Middlebrook's
  double injection, a voltage run and a current run through the same break, combined in
  `korbist/loopgain.py`, with CP and CN driven through the input chopper from the 5 kOhm bridge and the
  OTA outputs loaded by the capacitor network, the output chopper, the ripple filter, the limiter and
  1 pF. A known loop (`tests/cases/known_loop.sp`, driver impedance equal to the load's near crossover)
  reads 48.8 degrees by double injection, as its element values give, and 84.7 degrees by the voltage
  run alone. With CP and CN on ideal sources the new deck reads 56.5 degrees at 488 kHz at tt. As the
  channel sees it, through the bridge, it reads 67.9 (tt), 75.5 (ss_cold), 68.3 (ff_hot) and 71.0
  (ss_hot) degrees, crossover 356 to 504 kHz (`signoff sim` of the loop bench at the four corners,
  OTA on its schematic, choppers extracted). The margin falls as the source impedance falls, so it is
  stated with the bridge as source. The planted Miller fault reads -180 to -22 degrees. With the
  unit-matched OTA, in the clean-clone run of c39be05: 67.86 (tt), 75.85 (ss_cold), 67.75 (ff_hot) and
  69.48 (ss_hot) degrees, crossover 422 to 553 kHz, and the planted Miller fault -34.2 to -28.7 degrees.
- **Test-mode operating point.** With the OTA and the limiter both in test mode and CP and CN on the
  stimulus taps, Newton failed at tt and ngspice's transient fallback landed in the latched state
  (outputs 0.87 V). With the limiter off and the OTA alone in test mode it converged at 27 C, but not at
  ss_cold or at tt, -40 C, 1.08 V once the OTA had its new loads. No row reads the test-mode loop, so
  the bench measures normal mode only. The limiter's floating nodes stopped Newton at ss_cold until
  they were given nodesets.

## Benches

- **Stops with the unit-matched OTA (truncation tolerance).** `make signoff` on the working tree with
  the OTA of the gain fix (started 17:55 UTC) stopped three runs with "timestep too small": offset
  sample 8 at 27 C at the 0.62 ms CLK breakpoint, the startup bench's slow ramp at ss_cold at 6.94 ms,
  and testmode at ss_cold at 10.31 us, in the power-on reset; every cmrr sample ran (69.0 to 83.5 dB).
  Scratch copies of the three (testmode to 14 us, offset to 0.64 ms, the startup deck whole): itl4 of
  200 or 300 and xmu 0.4 stopped at the same instant; trtol 1 or 3, maxord 1 and reltol 1e-3 ran
  through. reltol 1e-3 is too coarse for the offset bench's microvolts, and maxord 1 took four to five
  times as long. trtol 3 took 1.1 to 1.6 times as long and tightens the truncation-error control, so
  the steps into each edge are shorter and the first Newton attempt starts closer to its solution.
  Fix: trtol = 3 in the options of both configurations. The system run in that sign-off timed out at
  30 minutes with the cores shared with scratch runs; its bench now allows 60.
- **Offset stops with trtol 3 (1 ns clock edges).** The clean-clone CI run of 71df29a, with trtol 3
  and the 66.15-unit network, ran everything else through but stopped offset samples 1, 4 and 6 at
  27 C on the 0.62 ms CLK breakpoint (cmrr sample 4 stopped there too). Scratch copies of the four
  offset samples that had stopped (1, 4, 6 and 8) to 0.64 ms: trtol 5 stopped sample 4, the default
  trtol ran sample 4 through, a 2 fF load on each new OTA node, the load swap held, or itl4 150 still
  stopped it, and a smooth tanh clock with no breakpoints stopped all four earlier, at 20 to 520 us.
  With 1 ns clock edges in place of 10 ns all four ran through. After a PULSE breakpoint ngspice's
  first step is a tenth of the edge, 1 ns with 10 ns edges, and that step spans the clock generator's
  switching; with 1 ns edges it is 0.1 ns. The channel bench at ss_cold with 1 ns edges stopped at
  62.6 us instead, so the channel decks keep 10 ns. Fix: the offset and cmrr benches drive CLK with
  1 ns edges; `signoff sim signoff/korbist.toml offset --corner tt -j 8` then ran all twenty samples
  through (0.03 to 4.29 uV, worst 27 C sample 8), and the cmrr bench all four (69.0 to 83.4 dB).
- **core_gain at ss_cold stops at 62.6 us (row core_gain, open).** In the clean-clone run of c39be05
  the core's configuration stopped its ss_cold run with "timestep too small" at 62.6 us, the instant
  at which the channel deck with 1 ns clock edges stopped (bullet above), while the models
  configuration's channel run at ss_cold, the same deck on Magic's netlist with the parallel fingers
  merged, ran through (31.29 V/V). The two netlists differ only in how the choppers' fingers are
  written; the cause is not traced. Not mended; listed in signoff/pending.
- **Timestep too small at chopper edges.** Whole-channel runs stopped with "timestep too small" at
  CLK edges (20, 120, 220 or 620 us, changing with every option) and the test-mode runs crawled.
  Options did not cure it: a smooth tanh clock with no breakpoints, xtrtol 7, itl4 100, abstol 1e-10,
  vntol 1e-4, reltol 1e-3, default chgtol, gmin 1e-10, rshunt 1e12, cshunt, newtrunc, maxord 1 and the
  KLU solver all failed within 620 us (scratch runs of the system deck at tt, this session). Bisection
  in scratch decks: holding the input-chopper gates still cured it, and a small deck of bias, clock
  generator and input chopper alone failed in 9 s with "trouble with node vdd", also with the chopper
  gates driven by ideal sources; the same deck with the 1 Ohm supply resistor removed ran 700 us
  clean, as did the whole system deck. Cause: the series resistor makes VDD a node that Newton must
  solve, and the bulk terminals of the large PMOS switches, all on VDD, kept it from settling at each
  switching edge. Fix: the benches drive the VDD pins from the supply source directly. The same
  failure then moved to the bridge node ("trouble with node bp" at 1.42 ms, channel bench at tt) and
  to INP in test mode; a 2 pF pad and ESD load on each input pin, which the real pins have, let the
  same run finish (scratch copy of the channel deck at tt, 2 ms).

- **Stops on the first small step after a quiet stretch.** With the revised stage, runs stopped with
  "timestep too small, trouble with node bp" or "inp" at the power-on release (channel at tt, 38.6 us,
  with the choppers schematic or extracted; offset at tt, 125 C, samples 5 and 10 near 41 us) and at
  CLK breakpoints (offset at tt, 27 C, sample 8, at 0.62 ms), in every case while the circuit itself
  was quiet: the saved nodes showed only the ramp inverter starting to switch, or nothing at all before
  the breakpoint. Removing the ramp snap (Clock generator) did not change that. Scratch copies of the
  extracted channel run at tt: KLU with the configuration's options (chgtol 1e-17 C) stopped at
  38.6 us, and so did trap integration and itl4 = 50; a charge tolerance of 1e-14 or 1e-16 C,
  cshunt = 1e-16 F or the default solver ran through, and the last three also let the offset run at
  0.62 ms through. First fix: chgtol = 1e-16 C, cshunt = 1e-16 F (0.1 fF on every node, below any wire)
  and rshunt = 1e14 Ohm. The sign-off run that followed still stopped twice with KLU: the channel at
  ss_cold at 0.52 ms and offset sample 2 at 27 C at 0.62 ms, both CLK breakpoints. Scratch copies of
  both: gmin = 1e-10 stopped at the same instants; the default solver, or rshunt = 1e12 Ohm, ran
  through, with the same outputs to 0.1 mV. Second fix: the whole-channel decks use the default
  solver. rshunt = 1e12 Ohm was not taken, because it would hang 1 TOhm on every inner node of the
  pseudo-resistor chains, whose elements reach that at ss_cold. The next sign-off run stopped twice
  more, channel at ss_cold at 1.22 ms (a CLK breakpoint) and testmode at ss_cold at 160 us. Scratch
  copies of the channel run: vntol 1e-5 V with abstol 1e-11 A stopped at 1.22 ms as before, KLU with
  rshunt 1e12 Ohm at 0.62 ms; reltol 1e-3, rshunt 1e12 Ohm on the default solver, and cshunt 1e-15 F
  ran through. Third fix: cshunt = 1e-15 F, 1 fF on every node, less than any drawn net with wiring
  carries. The next sign-off run still stopped three times: offset at 125 C, sample 5, and at 27 C,
  sample 9, both at 0.62 ms, and testmode at ss_cold at 135.6 us. Scratch copies of both offset runs:
  reltol 1e-3 let one through and stopped the other at 42.8 us; rshunt 1e12 Ohm let both through, as
  it had the channel run at ss_cold. The dmdrop bench puts the chains at 3 to 124 GOhm at ss_cold, so
  1 TOhm on each inner node moves them by a few percent at most, less than the first rejection of
  rshunt 1e12 above assumed. Fix: rshunt = 1e12 Ohm as well, which the noise and loop benches
  already used.
- **Stops at CLK breakpoints with the present options (rows gain, core_gain, cmrr and gain_slow_ramp,
  open, not mended).** We took the channel run at ss_cold apart, using scratch copies of the netlist that
  `signoff sim signoff/korbist.toml channel --corner ss_cold` writes, run with ngspice directly. The
  run stops on the CLK breakpoint at 0.62 ms itself. The last accepted point is 620.000 us, reached by a
  28.6 ns step after 100 ns steps. Every attempt after it fails, down to 1.25e-19 s, while CLK is still
  at 0 V and no saved node of the channel moves (copy with every node saved from 0.61 ms). Raising itl4
  to 13 or to 40 does not change the trajectory up to that point, and both runs stop there. With 200,
  the first accepted step is 41.8 ps, a length that only the truncation-error estimate of a converged
  attempt gives (the first attempt after a breakpoint is 1 ns here). So Newton needs between 40 and 200
  iterations for the first step after a breakpoint, from a quiet state. As ngspice's transient loop
  reads, a failed attempt is not rolled back to the last accepted solution, and the next, smaller
  attempt starts from the failed iterate, so once one attempt fails the step is cut all the way down.
- **The node in the message is not the cause.** "Trouble with node" names the first node in ngspice's
  order that is not set by a source, and any node that has not converged can produce it. With the XDUT
  line moved ahead of the bridge the message names xdut.xbias.vbn. With the bridge's series sources
  removed (the signal in the lower arms, the same 0.6 V +- 5 mV behind 2.5 kOhm at each pin) it names
  inp. With itl4 = 500 and the same pauses (see the pause note below) both decks stopped at
  220.003 us. This fits the earlier stops that named vdd, bp or inp.
- **Other observations at the breakpoint and the edge.** At 620 us every node is inside the rails
  except two floating stack nodes of the load-swap divider, xldiv.net9 at -104 mV and xlb.net1 at
  -89 mV. In the run with itl4 = 200, the phase-2 turn-off at 620 us lifts CP and CN by 21 mV, both
  virtual grounds by 20 mV in common mode, and INA and INB by 22 mV. The chopper gate nets overshoot the
  rails by up to 21 mV, and the supply current peaks at 0.92 mA. Each TG's PMOS is twice as wide as
  its NMOS, so its turn-off leaves a net positive charge. The stage-1 load swap, the sink swap and the
  phase-2 turn-off all switch within 1.5 ns of each other.
- **Pause and resume give no evidence.** A `stop when` pause before 620 us let the stopping run through.
  Resuming after a CLK edge also stopped decks that had no stop before, including one that kept only
  the clock generator (ideal bias sources, with no core, capnet or limiter). A deck of a few inverters,
  NAND gates and a flip-flop resumed cleanly. So we drew no conclusion from any ablation that used a pause:
  input-chopper gates held, either TG half held, sink swap or load swap held, NMOS widened to 160u, or
  parts of the clock generator removed.
- **Next.** The cause has to be found from runs with no pauses. One way is to measure the first step
  after a breakpoint (itl4 found by bisection, as above) with one block at a time made ideal, where the
  model allows it. The clock generator's standard cells, the load-swap flip-flop with its nodes below
  VSS, and the three switching events that coincide at each CLK edge are the first candidates.
- **Stops near breakpoints: the attempt that never converges (rows gain, core_gain, cmrr and
  gain_slow_ramp, open, not mended).** We used scratch copies of the netlist that `signoff sim
  signoff/korbist.toml channel --corner ss_cold -j 1` writes, run with `ngspice -b`, with the control
  block cut down to one saved node, the tran line (stop time changed only) and `rusage all`. With this tree that command
  runs the bench through (gain 31.25 V/V, 7.19 uW). The netlist it wrote before the ladder rest level
  (Limiter) was merged stops at 10.298 us, in 12 s for a 10.5 us run, and served as the reproduction.
  That stop is not on the breakpoint. At 10.298 us RSTLATER crosses its buffer's threshold, and about
  20 ns later the A switches of the input chopper close in reset, which lifts CP and CN and, through
  Cin, both virtual grounds by about 0.39 V within 50 ns.
- **itl4 has a floor of 100.** ngspice raises any itl4 below 100 to 100 before each Newton loop, so
  the runs above with itl4 = 13 and 40 ran with 100, and the first step after a breakpoint needed
  more than 100 iterations, not more than 40. itl4 = 10 and 100 give the same run to the iteration (8644).
- **The failed attempt poisons the retries.** On the reproduction, itl4 = 120 to 300 run through, while
  400 and 1000 stop at the same 10.298 us after the same 669 accepted points. With 1000 the last time
  point takes 13013 iterations, 13 attempts that each used all 1001, so the first attempt does not
  converge at all. After the stop every MOS device reads NaN for vds and vgs (`show all : vds vgs vsb
  ide` after the tran, itl4 100, 400 and 1000). ngspice does not restore the last accepted solution
  after a failed attempt, and the OSDI models (every MOS device and resistor here) are evaluated at the
  failed iterate, not at a prediction, so once that iterate is no longer finite every shorter attempt
  fails as well, down to 1.25e-19 s. The kit's devices give finite currents at +-1e4 V (DC operating
  points of one device of each kind), so the NaN comes from a diverging Newton sequence, not from a
  single evaluation.
- **Measure.** A run whose totals do not change between itl4 = 100 and 1000 had no attempt that needed
  100 iterations. A run that stops with itl4 = 1000 had an attempt that never converges, which is the
  kind that ends runs. The rows below are at ss_cold. "Main" is this tree, "pre-merge" the
  reproduction, "GT load" the reproduction with 50 fF from GT to VSS.

| Netlist and change | Span | itl4 = 100 | itl4 = 1000 |
|---|---|---|---|
| main | 1.4 ms | through (bench run) | stops at 10.303 us |
| pre-merge, GT load | 150 us | stops at 10.298 us | stops at 10.298 us |
| main, resistors as linear R at their ss_cold values | 40 us | through, 8598 iterations | stops at 11.116 us |
| main, no cshunt | 150 us | through, 16596 | stops at 61.2 us |
| main, no rshunt | 150 us | through, 16573 | same run |
| pre-merge, no rshunt | 150 us | through, 16683 | stops at 10.300 us |
| main, largest step 20 ns | 150 us | through, 28816 | stops at 10.314 us |
| main, reltol 1e-3 | 150 us | through, 10318 | through, 10291 |
| main, chain elements as linear 8.3 GOhm | 1.4 ms | through, 76889 | through, 76874 |
| pre-merge, chain elements linear | 1.4 ms | same as 1000 at 150 us (16424) | through, 78134 |
| GT load, chain elements linear | 150 us | through, 16602 | through, 16656 |
| main, input chopper at a tenth of its width | 1.4 ms | same as 1000 at 150 us (16393) | through, 76139 |
| pre-merge and GT load, chopper at a tenth | 150 us | through, 16414 and 16275 | through, 16680 and 16275 |
| main, 20 fF from each chain well (WA, WM, WD) to VSS | 1.4 ms | same as 1000 at 150 us (16487) | stops at 1.32 ms |
| GT load, same well loads | 150 us | stops at 10.298 us | stops at 10.298 us |

- **Reading.** The resistors' r3_cmc model is not the cause: the kit sets sw_et = 0, so each thermal
  node is held by 1 MS, and linear resistors still leave an attempt that never converges. cshunt,
  rshunt, reltol, a shorter largest step and a load on GT (which dips to -235 mV during bias start-up,
  since the model has no well junction there) each move the stop without removing it. Only two changes
  removed the non-converging attempt from every netlist we tried: linear pseudo-resistor elements, and
  an input chopper of a tenth the width, whose higher on-resistance spreads the step on the virtual
  grounds over several time steps. We read this as a fast step that the input chopper puts on the
  virtual grounds landing on the chain's subthreshold elements, whose inner nodes carry about 1 fF and
  no linear path to anything, in a model without voltage limiting. At CLK edges the OTA outputs swing
  across the chain's output half in the same way, but that part is not shown by a run yet. Neither
  change is a mend: the chain is what sets the high-pass corner and the chopper width is set by the
  row tg_ron. The well loads (the well-to-substrate capacitance the schematic leaves out) helped in two
  netlists and not in the third, and moved the main netlist's stop to a CLK edge at 1.32 ms.
- **Next.** A deck of one chain with a 0.4 V step in 50 ns on VG and on OUT, run with itl4 = 1000, should
  show which inner node diverges. A physical element there, such as the chain wells' junctions to the
  substrate (with their leakage printed at ff_hot, as for any path on a picoamp node), or a reset
  sequence that closes the A switches with CP and CN already near the inputs, are the candidates.
- **Slow-ramp run at ss_cold still stops (row gain_slow_ramp, open).** With those options the
  channel_slow bench at ss_cold stops at 6.875 ms, when the power-on ramp's inverter starts to switch at
  a 0.742 V supply. Scratch copies with trap integration, the default solver, chgtol 1e-14 or 1e-16 C,
  cshunt, or both, all stopped there within 2 us; the bias and clock generator alone on the same ramp
  (scratch deck, ss_cold) released at 7.3 ms without a stop. Not solved; the supply detector
  releasing the reset at 0.74 V, below any supply the channel works at, is the next thing to change.
- **Stops after the capacitor network at three times its size (rows gain, gain_slow_ramp, cmrr,
  crossings).** On the tree with Cin at 198.75 units and three chains per side, the channel run at
  ss_cold (`signoff sim signoff/korbist.toml channel --corner ss_cold -j 1`), which ran through before,
  stops at 10.327 us, where the A switches close in the power-on reset. channel_slow at ss_cold stops
  at 5.719 ms (supply 0.618 V), where RSTLATE closes the A switches while the bias is not yet running
  and the steps sit at their 1 us maximum. The startup bench at ss, -40 C, 1.32 V (`signoff sim
  crossings/korbist_crossings.toml startup --corner ss_cold_hi --samples 0 -j 1`) stops at 6.013 ms
  (0.794 V), and cmrr sample 4 at tt still stops at the CLK breakpoint at 0.62 ms (samples 1 to 3 read
  67.9, 64.1 and 81.0 dB). Scratch copies of the channel run and of the startup bench's slow ramp
  stop at the same instants with itl4 = 1000, with 13013 and 14014 iterations on the last time point,
  and channel_slow with itl4 = 1000 stops at 5.719 ms with 13028, so each is an attempt that never
  converges. The cmrr sample was not repeated with itl4 = 1000. The network has since gone back to
  66.25 against 2 units (Input stage, attempt 4), where the channel run at ss_cold runs through again.
- **The chain alone does not diverge.** A deck of one korbist_prchain with korbist_bias at ss_cold,
  and one of three chains behind 99 pF from a 2.5 kOhm source with 11 pF on VG, took steps of -0.4 to
  +0.4 V on VG and on OUT in 1 ns to 1 us, at 0.62 and 1.08 V, with the largest step 100 ns or 1 us.
  All 52 runs went through with itl4 = 1000, in 394 to 2070 iterations for 50 us.
- **The chain wells' junctions cannot be added as they are.** The kit's ddnwpsub, sized for the well
  of one element pair (1.5u by 12u), leaks 110 pA at 125 C and 0.44 V (DC deck of one junction, dio_ff).
  With one on each of WA, WM and WD, the prchain bench (scratch copies of its run at each corner) read
  -108.3 pA at zero volts and 25000 GOhm at ff_hot, against 0.28 pA and 52.2 GOhm without, and -2.1 pA
  and 1369 GOhm at tt. At tt and ss_cold most of that is ngspice's gmin across each of the four diodes
  of a junction (1.76 pA at 0.44 V), not the kit's leakage. At 125 C, though, the kit's model puts
  some 100 pA into the substrate from each floating chain well, forty times what a chain carries at
  160 mV, which the schematic hides. That is a question for the chain's design and is not mended here.
- **Ablations at each stop (scratch copies, itl4 = 1000).** Channel at ss_cold over 40 us: the chains
  as linear 8.3 GOhm, the chain well junctions, the input pair at a tenth of its width, or junctions
  on the OTA's wells each ran through (8579 to 8908 iterations, the same with itl4 = 100). Two halves
  of the OTA set also ran through 40 us, and one of them stopped at 61.3 us of the full run, so passing
  one event proves little. channel_slow to 6.0 ms: linear chains, chain well junctions and the pair's
  well junction alone all stopped at 5.719 ms, while the pair at a tenth of its width (13259
  iterations) or junctions on the wells of the OTA, the sink loop and the replicas (13333) ran
  through. On the startup bench's slow ramp every one of these still stopped, between 6.01 and
  6.06 ms.
- **Startup stop at 0.79 V: stage 1 oscillates in reset.** From 0.765 V on, at ss and -40 C, LDA and
  LDB swing together between 0.30 and 0.70 V with a period near 13 us, SA, DP, SB and DN follow by
  0.18 V and the cascode gate VKC by 22 mV, while the outputs move 10 mV and the virtual grounds drift
  slowly (scratch copy with every node saved), so it is a common-mode oscillation of stage 1. Each cycle
  has a slow sag of some 19 mV/us, where the steps grow to 1.6 us, and a fall of 0.37 V in about 1.5 us.
  The run stops on an attempt that spans such a fall. The loop was not identified and no mend was
  tried. channel_slow at ss_cold reaches 0.79 V at 7.31 ms, where the last CI run stopped.
  A scratch copy of the crossed-corner run (66.25-unit network, 5.3 to 5.88 ms saved) shows how it
  starts. At 0.74 V the pair is off (tail at VDD, 0.37 V of Vsg), the loads are off (VCF 0.10 V),
  and the virtual grounds sit 77 mV below the outputs, so the reset switches, NMOS with their gates on
  VDD, do not conduct at these levels. As the CMFB pulls the outputs down past the virtual grounds
  (5.70 ms), the sink loop turns fully on (VSK from 0.05 to 0.63 V in 40 us), the virtual grounds fall,
  the pair starts, and stage 1 relaxes from there. Below about 1 V at ss and -40 C neither the reset
  nor the loops can hold, so a power-on reset that keeps the OTA's tail off until the supply clears
  the switches' thresholds is the mend this points to; it is not built. A scratch copy of the CI's
  channel_slow run at ss_cold with the OTA's tail fed through an ideal switch that closes at 0.95 V (a
  diagnostic stand-in, not a circuit) ran past 7.31 ms and stopped at 8.89 ms instead, just after the
  switch closed, so any such gate must turn the tail on slowly, or the stop moves to its edge.
- **Well junctions on the OTA, bias and sink loop (tried, not kept).** PSP has no junction from a PMOS
  well to the substrate, so every well not on VDD (the pair's tail, SA, SB, DP, DN, ZP, ZN and the
  CMFB sources, GT of the sink loop and SREP of each replica) has no capacitance or leakage to ground.
  We gave each the kit's junction, sized from the well its devices need (the pair's 60u by 60u, down to
  2.5u by 3.5u for one 1u/2u device), the chain wells left out as above. signoff refuses ddnwpsub in a
  schematic, so the committed form would have been the kit's isolbox with its p-well on the well, which
  gives the same current and charge (DC and transient deck of one of each at 125 C). At ff_hot the
  replica copy's well took 99.7 pA from SREP against 112.7 nA there, and r_gohm read 51.99 GOhm
  against 52.21 (prchain bench). Bench runs with the isolbox form, and scratch copies with ddnwpsub:

| Run | Without | With the junctions |
|---|---|---|
| channel, ss_cold | stops at 10.327 us | 31.07 V/V, 2.205 %, 7.405 uW, 4.74 mV |
| channel, tt | 32.573 V/V, 1.867 %, 12.37 uW, -5.47 mV | stops at 0.62 ms (ddnwpsub copy: 32.571 V/V) |
| channel_slow, ss_cold | stops at 5.719 ms | stops at 6.517 ms |
| startup, ss_cold_hi | stops at 6.013 ms | stops at 6.060 ms |
| cmrr, tt, samples 1 to 3 | 67.89, 64.10, 80.97 dB | 67.90, 64.10, 81.01 dB |
| cmrr, tt, sample 4 | stops at 0.62 ms | stops at 0.62 ms |
| dmdrop, ff_hot, ten samples | 0.48 to 28.90 mV | 3.08 to 21.11 mV |
| dmdrop, ss_cold, ten samples | samples 3 and 9 fail their operating point | samples 3, 8 and 9 fail |
| testmode, ss_cold and 27 C at 1.08 to 1.32 V | 155.93 to 229.25 kHz | 155.92 to 229.11 kHz |

- **Commands.** The bench runs were `signoff sim signoff/korbist.toml BENCH --corner CORNER -j 1`
  (channel at ss_cold and tt, channel_slow and testmode at ss_cold, cmrr at tt, prchain at ff_hot, tt
  and ss_cold, dmdrop at ff_hot and ss_cold with the ten samples of its row) and the crossings command
  above for startup. The "without" column is this tree as committed.
- **Reading.** With the junctions, a scratch copy of the channel run at ss_cold in the ddnwpsub form
  with itl4 = 1000 gave the same figures as the bench run (78257 iterations), so on that netlist it had
  no attempt that needs more than 100 iterations, and it misses the gain row (31.07 against 31.2). A
  scratch copy without the junctions at reltol 1e-3 read the +10 mV level within 10 uV of that (2.204 %,
  7.406 uW) before it stopped at 720 us, so the low gain belongs to the larger network, not to the
  junctions. But the same junctions in isolbox form stop the channel run at tt, which runs through
  without them, on the CLK breakpoint at 0.62 ms, and channel_slow moves on to the next edge, the
  power-on ramp's inverters switching at 0.704 V after a stretch of 1 us steps. The two forms differ
  only by the isolbox's inner diodes, which have no voltage across them, yet one passes the run at tt
  and the other stops it, with itl4 = 1000 as well (scratch copies: the isolbox form stops at 0.62 ms,
  the ddnwpsub form runs through with 71794 iterations against 71321 at itl4 = 100, so it too meets an
  attempt beyond 100 iterations). The junctions move the stops and do not mend them. Every stop seen
  here is a fast edge met by a long step in models without voltage limiting (neither PSP 103 nor r3_cmc
  in the kit calls $limit), after which the diverged iterate poisons every retry. We found no element in
  the circuit that removes that, and the junctions were not committed. The remaining candidates are a
  simulator that restores the last accepted solution after a failed attempt, and a power-on sequence
  that keeps the clock generator's edges away from the lowest supplies.
- **Offset read across a load swap.** The offset bench averaged one chopping period from 0.5 ms, which
  straddles the CLK edge at 0.62 ms. The stage-1 loads swap on every second rising CLK edge, and the
  OTA's offset changes with them (virtual grounds 580 uV apart with one arrangement and -145 uV with the
  other, sample 4 at 125 C), so the output carries a square wave at a quarter of the clock whose average
  over any one period depends on where the window sits: -183 to +174 uV in consecutive periods, and 98
  and 148 uV in two sample runs (scratch copy of the deck with the OTA and chopper nodes saved). Over the
  two periods of a swap cycle it averages out. Fix: the bench averages two whole periods from a rising
  CLK edge, 0.42 to 0.82 ms; the same four samples then read 4.1 to 28.9 uV at 125 C.
- **Offset at 125 C from the stimulus TGs' leakage (row offset).** The sign-off run with the bench
  averaging two periods read 0.3 to 2.7 uV at 27 C but 61.8 and 65.1 uV at 125 C (samples 6 and 7 of
  10). A scratch copy of sample 7 with the chopper nodes saved put INP 441 uV and INN 377 uV below the
  bridge's 0.6 V, some 176 and 151 nA through its 2.5 kOhm. With TEST low the limiter's ladder rested at
  VSS, so each off stimulus NMOS (80u/0.13u) had 0.6 V across it and 0 V on its gate, and the mismatch
  of those currents set INP and INN 64.5 uV apart. The same scratch run with STHI and STLO held at 0.6 V
  read INA = INB to 1 uV. A longer stimulus NMOS was not taken, because the input chopper is drawn and a
  longer lv NMOS leaks more in this kit at 125 C. Fix: in normal mode the ladder now rests on a diode
  about 420 mV above VSS (Limiter, ladder rest level), where each off stimulus NMOS carries tens of
  picoamps. The bench now also prints the rest level (stim_rest_mv), the average current each bridge
  output loses into the chip (in_leak_na) and the difference of the two sides (stim_leak_na, with
  stim_offset_uv, the same through 2.5 kOhm). The ten samples at 125 C then read 0.007 to 0.75 uV
  (worst sample 4; sample 7 0.27 uV), with stim_leak_na 0.125 to 0.161 nA, in_leak_na 80.7 nA and the
  rest level 418.5 to 422.5 mV (`signoff sim signoff/korbist.toml offset --corner tt --at temp=125
  -j 1`, ten samples as the row sets), and the ten at 27 C read 0.50 to 2.80 uV (worst sample 5), with
  stim_leak_na 0.086 to 0.122 nA and the rest level 413.0 to 417.9 mV (`signoff sim signoff/korbist.toml
  offset --corner tt --at temp=27 --samples 10 -j 1`). At 27 C the residue follows the OTA's own offset
  (ota_pp_mv 74 mV in sample 5, 12 mV in sample 10 at 0.50 uV), not the input currents. Two samples
  at ff_hot, outside the row, read 0.75 and 2.06 uV at 125 C with stim_leak_na 0.22 and 0.29 nA, in_leak_na
  95.3 nA and the rest level 418 and 423 mV (`signoff sim signoff/korbist.toml offset --corner ff_hot
  --samples 2 -j 1`, which also ran 27 C: 0.23 and 0.71 uV, rest level 390 and 392 mV).
- **Junction leakage at the inputs.** Each input returns some 80 nA to the bridge at 125 C (in_leak_na
  above), which is the n-well junction leakage of the input TGs' PMOS, about 20 nA for each 160u
  device with both junctions on the node (scratch DC deck of one device at VDD/2, tt, 125 C). It is
  alike on both sides in simulation, because the models give junction leakage no mismatch. On silicon
  a 10% mismatch of it would be 20 uV of offset at 125 C, so it belongs in the datasheet's offset
  budget.
- **Input TG width against Rs Cin.** The bridge's 2.5 kOhm and Cin (66.25 units, 36.4 pF at ss_cold
  with wcs capacitors) make 91 ns, and the isolation and chopper TGs in series at 0.784 kOhm each (row
  tg_ron, ss_cold) raise that to 148 ns, so settling to 16 bits takes 1.6 us of the 100 us half period.
  Settling alone would allow TGs of several kOhm. The width is set by the own row tg_ron (at most
  1 kOhm at VDD/2 at ss_cold), which leaves room for about a fifth less width, and the drawn chopper was
  not changed. What the TGs' edge spikes leave in the offset is not separated from the other terms. It
  is inside the 27 C offset above (at most 2.80 uV with the OTA's residue), where the input currents
  account for 0.3 uV or less.
  A later check split the 27 C figure by the source resistance, with scratch copies of the worst
  sample's run (tt, 27 C, sample 5, 2.144 uV in the sign-off run) in which the four bridge resistors
  were 2.5 kOhm and 10 kOhm instead of 5 kOhm: 2.065, 2.144 and 2.365 uV at 1.25, 2.5 and 5 kOhm per
  pin, close to a line of 1.97 uV plus 0.080 uV per kOhm. So what the TGs' edges and the off stimulus
  switches leave through the bridge is about 0.20 uV at 2.5 kOhm, and 1.94 uV does not depend on the
  source: the OTA's residue and whatever edge charge lands on the Cin side, which this check can't
  split.
- **Crossed corners (make crossings, open).** The first run of runs/crossings.txt found three
  failures, none mended yet. At ff, 125 C, 1.08 V with the resistors and capacitors at wcs the channel
  read 28.17 V/V and 12.5 % at power-up, and the highpass bench 15.9 Hz and 4.2 % droop, so the
  pseudo-resistor chains sit far below their value at ff_hot there; the bias that sets them at the
  lowest supply is the likely cause and was not looked at yet. The
  highpass bench runs at 125 C at every corner, so its ff_cold case (ff, 125 C, 1.2 V, wcs) read 6.4 Hz
  and 2.9 % as well. At ss, -40 C, 1.32 V the loop bench's operating point put both OTA outputs at
  1.28 V, 843 mV above their common-mode target, and read 17 degrees; the channel there, which starts
  from the supply ramp with its reset, read 32.59 V/V, so the static bench found the latched state
  that the reset avoids. The noise bench read 79.1 nV/rtHz at ff, 125 C, 1.08 V, inside the row by
  0.9, and every test-mode window oscillated at all three crossed corners (198 to 312 kHz). make
  crossings exits non-zero while any row misses at a crossed corner.
- **Gain at ff, 125 C, 1.08 V (crossings, open).** The loop bench's operating point there (scratch copy
  of the crossings run) puts the tail at 504 mV and both virtual grounds at 294 mV, 55 mV below VOCM,
  so the pair has 96 mV across it and its cascode 78 mV, both below 4 UT at 125 C, and the open-loop
  gain falls to 63 dB (101 dB at tt). The output common mode follows the CMFB's systematic error,
  -50 mV at ff_hot and +59 mV at ss_cold, because the degenerated CMFB pairs have about 1 uS between
  them. Two scratch variants of the CMFB diode (loop bench at the four corners and the three crossed
  ones): the loads' exact geometry over three raised the common mode by 110 to 170 mV everywhere and
  gave 88 dB at ff, 125 C, 1.08 V, which shows that the stage wants a higher input common mode there;
  the same geometry over 2.4 left the spread of the error as it was (-62 to +47 mV). The spread is
  therefore not the diode's own ratio. A higher VOCM at the low supply, or a CMFB with more gain, is
  the way left; both change the OTA and the bias, and neither is built yet.
- **Crossed corners after the chain and reset-switch repairs (open).** Single benches at the crossed
  corners on this design (`signoff sim crossings/korbist_crossings.toml highpass prchain channel
  --corner ff_hot_lo,ss_cold_hi,ff_cold`): the highpass bench reads 2.05 to 3.43 Hz and 0.045 to
  0.27 % droop, and each chain 49 to 57 GOhm, so the corner and droop misses above are mended; they
  came from the reset switches and the unsplit chains (Bias), not from the bias at low supply. The
  channel still reads 28.08 V/V and 13.1 % at power-up at ff, 125 C, 1.08 V, with the virtual grounds
  53 mV below VOCM, and the highpass bench's step gain there is 28.4 against an AC gain of 32.0. The
  OTA outputs sit some 55 mV below VOCM there (the CMFB's gain is low, Input stage), which leaves
  stage 2's self-cascoded NMOS too little drain voltage; the loop bench read 63 dB of open-loop gain
  there in the first run. Not mended; a CMFB with more gain brought back the common-mode ringing
  before. ss, -40 C, 1.32 V reads 32.76 V/V and ff, -40 C 31.34 V/V. The whole of make crossings,
  rerun on this design (runs/crossings.txt), also found the startup bench's slow ramp at ss, -40 C,
  1.32 V stopping with "timestep too small, trouble with node vdd" at 5.88 ms, which it had run
  through before; the loop bench there no longer finds the latched state (82.4 degrees), noise at
  ff, 125 C, 1.08 V reads 79.5 nV/rtHz, and every test-mode window oscillates at all three crossed
  corners (193.8 to 307.5 kHz).
- **Window verdicts from an index vector.** A system run that stopped at 20 us still printed
  phases_passed = 1. Cause: ngspice's `vector(4)` holds 0, 1, 2 and 3, not zeros, and the verdicts of
  windows that never closed kept those values, so windows 3 and 4 read as passed. The test-mode bench
  had the same start for its frequencies. Fix: every result vector starts as `vector(4) * 0`.

- **Noise bench found the latched state.** With the stage-1 bleed taken out, the noise bench's operating
  point at ss_hot landed with both virtual grounds high (721 mV of error) and read 6.6 mV/rtHz. Fix: a
  nodeset near VDD/3 on the virtual grounds and outputs, standing in for the reset and latch detector
  that the static bench lacks; ss_hot then read 1893 nV/rtHz.
- **KLU moved the operating point.** With the KLU solver set for all simulations, the loop bench at tt
  read a tail headroom of 563 mV, 62.6 dB of open-loop gain and 89.5 degrees, against 348.6 mV, 96.7 dB
  and 63.7 degrees with the default solver on the same netlist (scratch worktree, this session): its
  operating point found another DC solution. With a stage-1 bleed in the OTA (since taken out, see OTA) normal mode agreed, but
  test mode still read 58 dB against 97 dB. Fix: KLU only in the whole-channel transient decks (channel,
  channel_slow, offset, cmrr, testmode, system), which start from a supply ramp and have no operating
  point to choose; the loop, noise, highpass and startup benches keep the default solver. (With the
  revised input stage all decks are back on the default solver, see "Stops on the first small step".)
- **Test-mode run stopped at ss_cold.** The testmode bench at ss_cold (-40 C, 1.08 V) stopped at 68.7 us
  with "timestep too small, trouble with node inp", in the first window. Scratch copies of that run:
  100 Ohm between the pad capacitance and the pin stopped at 85.4 us (node padp); no pad capacitance
  stopped at 130.9 us (node inp); a largest step of 20 ns instead of 50 ns ran all four windows
  (172.5 kHz lowest). Fix: 20 ns largest step in the testmode deck. With the revised stage's options
  and solver the deck is back at 50 ns, which takes about a tenth off each run: each LIM edge costs
  some 370 time points down to 1 ps, and between edges the largest step sets the count (scratch copy
  at ff_hot with the time points written out).
- **System bench too slow.** The system bench at tt took 15.5 minutes of CPU (over the 10-minute bound
  for one run). Cause: the 20 MHz tester clock, an analog pulse with 2 ns edges, ran from 0.55 ms to the
  end; in a small scratch deck such a clock cost about 23 analog steps per cycle (89,000 steps in 190 us),
  with 5 or 10 ns edges still 20 or 18. An XSPICE d_osc clock cost almost nothing there, but in the
  system bench the run stopped with "time reversal in Icarus Shim VPI" when the first window closed: an
  analog step that spanned clock events was rejected after Icarus had run past them. Fix: the clock
  stays analog and runs only around each window (two pulse trains of 1100 cycles).
- **Count read as 4.5.** A system run printed count_ph1 = 4.5 and count_ph2 = 5 with PASS high for the
  band 9 to 13. The bench added each bit's voltage over the supply; see the next two notes for what the
  bits carried and how they are read now.

- **Counter never reset in co-simulation.** With the tester clock gated on only around the windows, DONE
  never rose. A scratch deck of the counter alone in d_cosim showed the cause: RSTN was low from the
  start, Icarus took that first value as no edge, and without clock edges during reset the asynchronous
  reset never acted; a clock running from before RSTN rose had hidden it. Fix: RSTN starts high and falls
  at 0.5 ms. The same deck read 11 and 11 counts for a 212.8 kHz pulse source with PASS high in both
  windows.
- **Count bits read at half the supply.** In that deck the count bits that should be 1 came over from
  Icarus as U (an eprint of the digital nodes), which the dac_bridge shows at half the supply, while PASS
  and DONE came over as 1. The bench reads each count bit against a quarter of the supply. Not explained
  yet; the RTL's own tests in Icarus read the count directly and see 0 and 1.
- **Channel runs stopped at reset release.** With the latch detector in, the channel bench at tt stopped
  at 37 us ("timestep too small, trouble with node bp") with a 200 ns largest step and ran through with
  100 ns (channel bench at tt, this session). Fix: 100 ns in the channel, offset and cmrr decks. The
  same failure still stopped some runs at other corners (channel at ss_hot at 34.8 us, testmode at ss_cold
  at 113.5 us, channel_slow near 8.7 ms; sign-off run of 2026-12-25). The testmode stop had a circuit
  cause (Limiter), the channel stop was mended in its deck (next note), and channel_slow is still open.
- **Channel run at ss_hot stopped at the power-on release (rows gain and out_at_power_up).** The
  channel bench at ss_hot stopped at 34.8 us with "timestep too small, trouble with node bp", while the
  reset was still on and RAMPPOR was crossing its inverter's threshold (scratch copy with the clock
  generator nodes saved). Scratch copies of the deck showed that the options move the stop: KLU with the
  1e-17 C charge tolerance of the configuration stopped at 34.8 us, the default solver with 1e-17 C at
  34.8 us, KLU with 1e-14 C at a CLK edge (620 us), and the default solver with 1e-14 C ran through.
  With the ramp snap (Clock generator) the run went through with the configuration's options: gain
  31.33 V/V, output at power-up 1.93 %, 9.90 uW (`signoff sim signoff/korbist.toml channel --corner
  ss_hot`). Two later changes showed how narrow that is. Taking RSTLATE from RST stopped it again at
  34.1 us, so that change was taken out. The default solver with 1e-14 C in the channel deck let ss_hot
  through but stopped ff_hot at 16.2 us and ss_cold at 52.8 us, so the deck keeps its options. The stop
  at ff_hot came from the supply detector (Clock generator), which oscillated there.
- **Slow-ramp run at ss_cold still stops (row gain_slow_ramp, open).** With the ramp snap in, the
  channel_slow bench at ss_cold stopped at 9.006 ms instead of 8.6 ms (scratch copy with the reset and
  latch-detector nodes saved, `--corner ss_cold`). From 8.7 ms on, at 0.94 to 0.97 V, the channel cycles
  every 40 us: RSTLO pulls both outputs to VSS, and once it lets go they rise to 0.43 to 0.67 V while the
  virtual grounds stay near 0.45 V, LATCH rises and RSTLO starts again. RST stays high all the while, yet
  the reset switches (NMOS 0.15u/0.5u, gate at VDD, source near 0.45 V) have about 0.5 V of gate drive,
  below their threshold at ss and -40 C, so they no longer tie the virtual grounds to the outputs. The
  run stops during one of the LATCH edges, where LATN (0.5 pF, about 0.2 uA) crosses its inverter's
  threshold slowly, the same pattern as the power-on ramps. With the supply detector fix as well, the
  bench stops at 8.56 ms (`signoff sim signoff/korbist.toml channel_slow --corner ss_cold`). Not mended
  here, because both the reset switches and the latch detector belong to the OTA and capacitor network
  that are being redesigned.
- **Spread rows blind to one TG half.** The testmode bench gave the spread rows the lower window of each
  phase, so a half that oscillated at twice the frequency (as the PMOS half did at ff_hot, see Clock
  generator) passed. Fix: `f_khz` carries all four windows.
- **Test-mode runs timed out and a system run voided (clean-clone CI of ef39310).** The TEST wait (Clock
  generator) lengthened the testmode deck from 232 to 280 us. The three runs at ff and 27 C then passed
  the default 30 minutes while make crossings shared the cores, and gave no figure for test_f_low,
  test_f_high and the spread goals. Fix: the testmode bench has 60 minutes, as the system bench has. The
  system run, with its first count window moved to 0.66 ms for the wait, printed its counts (13 and 13)
  but ngspice also printed "time reversal in Icarus Shim VPI" as that window closed, which voids the
  run. Copies of its deck with the window at 0.66037, 0.66113 and 0.664 ms ran through with no such
  message (counts 13, 14 and 13 in the first window, 13 in the second). Fix: the first window starts at
  0.664 ms. The co-simulation can't step back, so another window time could meet the same error.

## Clock generator

- **Reset never released.** The supply detector's node could fall only to its diode node, near
  0.35 V, so the device clearing the power-on ramp stayed half on. Fix: that node is read by a PMOS
  referred to VDD and a pull-down whose source is the diode node, followed by an inverter.
- **Detector trip spread.** Weak-inversion threshold stacks tripped anywhere from 0.23 to 0.69 V over
  the corners. Fix: both NMOS run near their zero-temperature-coefficient current density
  (w=0.15u l=60u), which gives 0.68 to 0.98 V, below the 1.08 V minimum supply.
- **Ramp clear device leaked.** Long lv NMOS leak more than short ones at ff_hot (12.8 nA for
  0.3u/2u against a 28 nA ramp current). Fix: minimum length on the clear devices.
- **Test-mode reset too short.** With a 4.5 us mode-edge pulse, the windows with HALF = 1 did not
  oscillate at tt and 1.2 V (testmode bench and a scratch run with every switch gate saved, this
  session). Cause: in test mode the OTA runs on a sixth of its tail and could not bring the virtual
  grounds to its own balance through 17 pF per side within the pulse; the reset ended with 5.8 mV
  between them, 0.19 V at the output, and the output settled at -38 mV, inside the limiter's
  thresholds. The channel bench showed the same cause as a 125 mV virtual-ground common-mode error
  after the power-up reset. First fix: the edge ramp capacitor made 4.6 times larger; then no reset
  came at all on a HALF edge at 1.2 V, because the edge pair, open for only 10 to 40 ns, could no
  longer empty it. Fix: the edge pulse stays short and also empties the second power-on ramp, now
  about 15 us, so every reset lasts about 20 us. The common-mode error after power-up fell to 8 mV
  (channel bench at tt).
- **Convergence at reset release and at clock edges.** Whole-channel transients stopped with
  "timestep too small, trouble with node vdd" when the reset ended (29 us at tt). A charge tolerance
  of 1e-17 C (`chgtol`) cured that one; later runs still stopped at some CLK breakpoints and not at
  others, and moving the edge by 0.37 us or halving the largest step avoided it.

- **Common-mode kick of the stimulus TGs (goal test_spread_low, and the ff_hot doubling).** At ff_hot
  the windows with HALF = 1 read 462 and 447 kHz against 234 and 238 kHz, and at ff, 27 C and 1.08 V
  the window PHASE 0, HALF 1 read 145.5 kHz against 187 to 229 kHz (testmode bench, scratch copy with
  the switch gates, taps and virtual grounds saved, `--corner ff_hot` with and without
  `--at temp=27 --at vdd=1.08`). The waveforms showed the cause. The SH and SL groups were
  break-before-make, so each LIM edge first turned one group off and, some nanoseconds later, the other
  on. The turn-off dumped the channel and overlap charge of the 160 um PMOS onto STHI, STLO, INA and INB
  with no turn-on to absorb it. The ladder taps rose by 140 mV and, through Cin and Cf, the virtual
  grounds and the OTA outputs by 70 and 50 mV in common mode. The limiter's references sit on the same
  ladder, and the kick pulled GAIN back across the inverter threshold within a nanosecond, so LIM gave
  two edges per period. The NMOS half kicks half as hard (80 um) and did not double at these corners.
  Fix: the SH and SL groups switch together and keep their break-before-make only against the isolation
  group. Each tap and chopper input then sees one TG turn on as another turns off. The common-mode swing
  of the virtual grounds in the window PHASE 0, HALF 1 fell from 108 mV to 2 mV at ff_hot, and the
  windows read 227, 205, 280 and 213 kHz (scratch run with the default solver and a minimum-length reset
  switch, see Open observations; the third window still fired twice now and then, see Limiter).
- **Reset release in the linear region.** RAMPPOR and RAMPLO charge at 16 nA and cross their
  inverters' thresholds at about 50 mV/us, so PORREQ, RUN, RST, RSTLATE and the chopper gates all passed
  slowly through their linear region together, and the reset switches and the chopper switched in an
  order set by where each gate happens to switch (next note). Fix: each of the three slow ramps (RAMPLO,
  RAMPPOR, RAMPEDGE) is lifted to VDD by a weak PMOS once its inverter has switched, which makes one fast
  edge. The clear devices and the edge pairs overpower it by far. The channel run at ss_hot, which
  stopped on this edge, is covered under Benches.
- **Ramp snap replaced by inverters.** The two stops of the revised stage examined at the power-on
  release (offset, 125 C, sample 5; channel_slow at ss_cold) came on the snap's regenerative edge, and
  the snap was taken out first. The stops stayed (they were cured
  by the simulator options, Benches), but the snap was not put back: PORREQ and the new mode-edge
  request each pass two more inverters before RUN, which sharpen the edge without a loop. The order
  that the next note needs (RSTLATE after RST) is checked again by the spread rows in the sign-off run.
- **Offset stored at the end of a mode-edge reset (goal test_spread_low).** After the stimulus fix the
  windows at ff, 27 C and 1.08 V still read 224, 180, 197 and 209 kHz, and every window after a PHASE or
  HALF edge had unequal halves (3.84 and 1.70 us in the window PHASE 0, HALF 1), while the window after
  the TEST edge did not (2.26 and 2.19 us). Each such window started with 30 to 50 mV of offset at the
  output. Cause: RSTLATE follows RUN through an NMOS that switches near 0.35 V, and RST through an
  inverter that switches near VDD/2. On the slow RUN edge RSTLATE fell 3.7 ns before RST, so A2 opened
  while the Cf reset still held the virtual grounds, and its charge was kept on Cf. The virtual grounds
  read 33 to 65 mV apart when RST crossed VDD/2. With the ramp snap, RSTLATE falls 0.4 ns after RST, the
  virtual grounds read under 0.1 mV apart there, and all four windows read 222.9 to 223.0 kHz with equal
  halves (testmode bench and a scratch copy with the gates saved, `--corner ff_hot --at temp=27 --at
  vdd=1.08`). Taking RSTLATE from RST through an inverter gave the same windows but stopped the channel
  run at ss_hot (Benches), so the order rests on the fast RUN edge.
- **Supply detector oscillated at ff_hot.** The pull-down of the detector's second stage took DETMID,
  the diode node of the threshold stack, as its source. At ff_hot its current lifted DETMID to 0.83 V,
  which weakened the stack, raised DETHI and turned the pull-down on further, and DETHI and DETOK
  oscillated near 2 MHz (DETOK between 0.83 and 1.26 V) for the whole run. SUPLOW stayed low, so it went
  unnoticed, but the channel run at ff_hot with the default solver stopped on it at 16.2 us (scratch
  copy with the detector nodes saved). The other corners were quiet. Fix: the second stage takes a copy
  of DETMID (DETREF, its own 20 nA and diode), so its current no longer acts on the stack. DETOK then
  sits at VDD once the supply is up, and at ff_hot the detector lets go at about 0.68 V (scratch run,
  60 us).

- **Reset during the OTA's test-mode transition (row test_osc_low_supply_hot).** The first window
  after TEST rises read 0 at ff, 1.08 V, 125 C (testmode bench) and 114.0 kHz at ss_hot against 199 kHz
  in the other windows. Cause: TEST's edge cuts the OTA's tail and stage-1 loads to a sixth and also
  started the reset. The loads drop at once, but the tail node, held by the input pair's gate area, needs
  some 8 us to follow, so the outputs' common mode fell to 163 mV and the reset switches took the
  virtual grounds with it. The reset ended with them 113 mV below the settled common mode, where the
  input pair sat 32 mV from its cascode and the output settled inside the limiter's thresholds. At
  ss_hot and tt the edge also fell inside the power-on reset, which ended the same way. Fix: a TEST edge
  stops any reset for a wait on a ramp of its own (9.3 us at ff, 1.08 V, 125 C, 28.9 us at ss_cold), and
  the mode reset follows it. All four windows then agree within 0.5 % at tt, ss_hot, ff_hot and at
  1.08 V, 125 C (266.9 kHz at ff), and the first reads 200.8 and 206.3 kHz at the two crossed ff
  corners where it read 0 (signoff sim of the testmode bench on ef39310).

## Open observations

- **Reset loop rings after a mode edge.** During a test-mode reset the OTA works in unity feedback
  through the reset switches onto Cin. After a PHASE or HALF edge, which starts the reset with the
  oscillation running, the virtual grounds ring at about 590 kHz (period 1.69 us) and decay with a time
  constant of 3.5 to 4.4 us, from 7 to 12 mV to about 1.5 mV peak at the end of the 20 us reset
  (testmode bench at ff_hot and at ff, 27 C, 1.08 V, scratch copies with the virtual grounds saved).
  What is stored depends on the phase of the ring when RST falls, up to about 50 mV at the output. At
  ff, 27 C, 1.08 V the release falls near a zero crossing and the four windows agree within 0.1 kHz; at
  ff, 27 C, 1.2 V they read 231.5, 188.9, 198.0 and 203.2 kHz, and at ff_hot 231.8, 217.1, 217.7 and
  204.7 kHz (testmode bench, `--corner ff_hot`). A reset switch of minimum length (0.15u/0.13u instead
  of 0.15u/0.5u) only moved the time constant from 4.4 to 3.5 us, so the switch resistance against Cin
  is not the main cause; the OTA's margin at unity feedback in test mode is the likely one. This belongs
  to the redesigned OTA and capacitor network.

- **Mismatch against the count band.** Over ten fixed-seed mismatch samples at tt and 1.2 V every
  window oscillated, from 206.3 to 259.9 kHz (sigma 14 to 15 kHz over the windows), against 249.3 kHz
  without mismatch, so the lowest sample sits at 0.83 of typical (make mismatch of this design,
  runs/testmode_mismatch.txt). The first cut's samples read 170.8 to 226.6 kHz. The datasheet's band
  and tester clock are not set yet; at 20 MHz and a 1024-cycle window a count is only 11 edges, so the
  product window must be longer (at least 200 edges of a good channel).

- **Test-mode window held 2 ms (review R14).** make hold_window held the window PHASE 0, HALF 0 from
  its mode edge to 2.07 ms at ff_hot: 260.5 kHz at the start and 260.5 kHz 2 ms later, and the OTA
  outputs 1.18 mV apart on average over the last 30 us (runs/hold_window.txt). The sinks' swap on OSC
  edges keeps the drift far below (r - 1) VH, so the datasheet can allow at least 2 ms from the mode
  edge to the end of a count window. The run took 89 minutes on one core, beside other runs.

## Limiter

- **Limiter delay.** With 1 uA tails and 1 um loads the limiter took 44 to 46 ns at tt, over 2% of
  the half period. Fix: 2 uA tails and 0.5 um mirror and gain devices, 17 to 30 ns over the corners.
- **Ladder switch leakage.** An 80u/0.13u switch leaked 1.2 uA at ff_hot in normal mode. Fix:
  120u/0.3u, 0.42 uA at the same on-resistance.
- **Double edges after a stimulus kick.** GAIN, the limiter's last analog node, crosses its inverter's
  threshold at the rate that the 2 uA stage allows, and with the stimulus groups switching together a
  residual kick still pulled it back now and then: at ff_hot the window PHASE 1, HALF 0 read 280 kHz
  against 227 kHz, with pulses under 10 ns on LIM (the same scratch run). The testmode run at ss_cold
  also stopped at 113.5 us on the first limiter edge of the window PHASE 0, HALF 1, where GAIN was
  crossing the threshold under that kick (scratch run with the limiter nodes saved). Fix: a weak keeper
  around the output inverter, 0.5 uA from VBP to hold GAIN high and a 0.15u/40u NMOS to hold it low,
  both well below the 2 uA stage current. No window of the scratch run at ff, 27 C and 1.08 V showed a
  double edge since (223.8, 180.5, 196.5 and 209.0 kHz), and the testmode bench at ss_cold ran all four
  windows (174.9, 168.4, 174.8 and 168.3 kHz, `signoff sim signoff/korbist.toml testmode --corner
  ss_cold`).
- **Ladder rest level.** With TEST low the ladder rested at VSS, and the off stimulus NMOS leaked from
  the bridge into it (Benches, offset at 125 C). The ladder now ends in an NMOS switch (XMLADB, on in
  test mode) instead of VSS, a PMOS diode (XMREST) holds it up when both switches are open, and a 16 nA
  source from VBP (XMRPU) defines the level when cold, where every leakage is below a picoamp. Scratch
  DC decks of single devices set the choice:

  | Off stimulus NMOS at 0.6 V, tap at | 0 V | 0.2 V | 0.3 V | 0.4 V |
  |---|---|---|---|---|
  | tt, 125 C | 127 nA | 0.69 nA | 0.035 nA | -0.018 nA |
  | ff, 125 C, 1.32 V | 524 nA | 3.2 nA | 0.22 nA | -0.023 nA |

  Of the diodes tried from 10 to 400 nA over ss at -40 C to ff at 125 C, an lv NMOS of 0.5u/5u spanned
  0.05 to 0.43 V, an hv NMOS of 1u/1u 0.32 to 0.73 V, and an lv PMOS of 1u/1u with its source on the
  ladder 0.29 to 0.57 V, so the PMOS was taken. The open bottom switch leaks at Vgs = 0, about 1.1 nA/um
  at tt and 4.5 nA/um at ff at 125 C, and 16u of it stays below what the top switch lets in (70 and
  210 nA), so the level cannot sink to VSS. An hv NMOS switch would leak a hundredth as much but needs
  about eight times the width at 1.08 V (462 against 46 Ohm for 16u at ss_cold). The lv switch is 40 Ohm
  at tt (46 to 60 Ohm over the corners, as XMLAD), so XRBOT gave up 6 units. The same limiter with the
  input chopper and bias block, in normal mode (scratch DC deck), rests at 473 mV (ss, -40 C), 416 mV
  (tt, 27 C), 421 mV (tt, 125 C), 429 mV (ss, 125 C), 420 mV (ff, 125 C) and 423 mV (ff, -40 C). In test
  mode the same deck gave VS and VH within 0.3% of the old ladder and the taps within 2 mV, with 32 VS /
  VH still 1.5 (1.4999 at 125 C in both). The testmode bench at tt read 252.27, 252.25, 252.58 and
  252.25 kHz in the four windows (252.2 kHz before), and 242.1 to 242.5 kHz at 1.08 V (`signoff sim
  signoff/korbist.toml testmode --corner tt -j 1`, stopped after those two of its four supply points);
  the channel bench at tt read 11.86 uW (11.83 before) and 32.72 V/V (`signoff sim signoff/korbist.toml
  channel --corner tt -j 1`).
