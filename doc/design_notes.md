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

## Layout

Failures met while drawing the choppers with layout/korbist_core.tcl; the floor plan and the own rule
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
- **LVS, ideal elements.** The schematics' cparasitic wire loads can't be drawn, so the LVS runs used
  the chopper schematics without them. The committed schematics keep them, because the models
  configuration still simulates the choppers from their schematics.
- **cap_cmim.** Magic's generator clamps a plate to 30 um, while the kit allows 5625 um2 per device
  (MIM.g). The script passes wmax and lmax of 75 um, so the 57.74 um plates are drawn as specified.
- **rhigh.** The generator's snake option drew every leg at the full length, so Rf is built from
  straight segments in series. Magic also writes rhigh without EXTBlock (111/0) and nSD (7/0).
  `finish.py` adds both as the resistor's poly grown by 0.18 um.
- **Stale cells.** Magic loads an existing .mag of the same name in place of a new cell, and then
  fails to name the generated instances. `make layout` starts from an empty folder and fails when the
  log holds a Tcl error, because Magic itself exits 0.

## Revised input stage, not in this design yet

A revised input stage for the noise row was built and checked one bench at a time on the schematic:
a 200u/8u pair (1600 um2 per device), Cin of 66 and Cf of 2 units per side, thick-oxide gate-current
sinks set by a common-mode loop and swapped on every chopper or OSC edge, and stage-1 loads swapped
every second chopping period. The static benches took the operating point that a reset leaves, held by
DC-only inductors, because Newton did not converge through the pseudo-resistor chains. It read 54 to
70 nV/rtHz at every corner (noise bench), a phase margin of 82 to 94 degrees (loop bench) and a gain of
32.57 (tt), 32.20 (ff_hot), 31.50 (ss_hot) and 31.03 (ss_cold) in the channel bench. A full sign-off
run of it, stopped before the end, showed rows that this design meets failing there: the residual
offset read up to 256 uV over the mismatch run with four runs stopped, the system bench stopped with
"timestep too small" at the bridge node at 55 us (the choppers were simulated from their layouts in
that run), and the test mode did not oscillate at ss in any window. The mode-edge reset of that stage
also oscillated near 400 kHz with Cin doubled, until a switch shorted the two virtual grounds during
reset. It is kept out of this design until those rows are mended, and the row noise stays open.

- **Test-mode fixes that failed the system bench.** Two causes of the test-mode spread were found in
  single-bench runs: the stimulus switch groups were break-before-make, so each LIM edge kicked the
  ladder taps by up to 140 mV at ff_hot and the limiter fired twice in the PMOS-half windows; and the
  slow reset ramps let a chopper switch open before the Cf reset did, which stored 30 to 50 mV. Making
  the stimulus groups switch together, a keeper on the limiter and ramps that snap to VDD gave all four
  windows within 0.858 and 1.144 of typical. In the clean-clone CI run that followed, the system bench
  counted 6 and 10 edges against the band 9 to 13 (obist_typ 1, met before), and one offset run stopped
  with "timestep too small" at node inp, so those changes are not in this design either.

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
  Attempt 4 (recorded, on the revised input stage, which is not in this design): with Cin 66 and Cf 2
  units the channel at ss_cold read 31.03, and a scratch copy with both chains replaced by ideal
  100 GOhm resistors held the OTA output at 0.3247 V flat over the half period, where the chains let it
  fall from 0.345 to 0.311 V, so the chains are the whole of the loss there. Each shared-well pair of
  elements got a gate of its own, coupled to its shared well by a 0.1 pF cmim and set to VPR by a
  thick-oxide switch during every reset, so that no charge carries from one window into the next.
  Channel deck at ss_cold in a scratch copy: 31.11 against 31.03, output at power-up 2.35 %. Cause: in
  a pair of elements on one well, the element that conducts has the outer terminal as its source, and
  that terminal is the one that swings, so a gate that follows the shared well does not hold its Vsg.
  Not kept. Next: a gate for each element that follows that element's own outer terminal.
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

## Loop bench

- **Phase margin read past 180 degrees.** The planted fault that swaps the Miller capacitors onto the
  other stage-2 gate gave a loop phase of +129 degrees at the unity-gain frequency, and the bench read
  180 + 129 = 309 degrees as a met margin. Cause: ngspice's continuous phase grows upwards for a pole in
  the right half plane, and the margin took it as it came. Fix: the phase at the crossing is taken into
  (-360, 0] before 180 is added, so that case reads -51 degrees (loop bench at tt, this session), and
  feedback that is positive at 1 Hz reads -180. The fault-free figure is unchanged at 63.7 degrees.

## Benches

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
  point to choose; the loop, noise, highpass and startup benches keep the default solver.
- **Test-mode run stopped at ss_cold.** The testmode bench at ss_cold (-40 C, 1.08 V) stopped at 68.7 us
  with "timestep too small, trouble with node inp", in the first window. Scratch copies of that run:
  100 Ohm between the pad capacitance and the pin stopped at 85.4 us (node padp); no pad capacitance
  stopped at 130.9 us (node inp); a largest step of 20 ns instead of 50 ns ran all four windows
  (172.5 kHz lowest). Fix: 20 ns largest step in the testmode deck.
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
  same failure still stops some runs at other corners (channel at ss_hot at 34.8 us, testmode at ss_cold
  at 113.5 us, channel_slow near 8.7 ms; sign-off run of 2026-12-25); those rows are open.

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

## Open observations

- **Twice the frequency in the PMOS-half windows at ff_hot.** The testmode bench at ff_hot read 462 and
  447 kHz in the two windows with HALF = 1, against 234 and 238 kHz with HALF = 0 (this session, after
  the latch detector). The rows take the lower window of each phase, so they read 234 and 238 kHz. Not
  analysed yet; a fault that doubled the frequency in one half would pass unseen at this corner.

- **Mismatch against the count band.** Over ten fixed-seed mismatch samples at tt and 1.2 V (make
  mismatch, 2026-12-25) every window oscillated, from 170.8 to 226.6 kHz. The lowest would count 8 or 9
  in a 1024-cycle window at 20 MHz, against the band 9 to 13 that the system bench uses; at that clock a
  count is only 11 edges, so the band's integer edges sit inside +-25 %. The datasheet's band and clock
  are not set yet.

## Limiter

- **Limiter delay.** With 1 uA tails and 1 um loads the limiter took 44 to 46 ns at tt, over 2% of
  the half period. Fix: 2 uA tails and 0.5 um mirror and gain devices, 17 to 30 ns over the corners.
- **Ladder switch leakage.** An 80u/0.13u switch leaked 1.2 uA at ff_hot in normal mode. Fix:
  120u/0.3u, 0.42 uA at the same on-resistance.
