Design review
=============

The plan of korbist was reviewed once before any design work, by reading and hand calculation
against the specification and the kit's corner files. Each finding below was fixed in the plan and
then in the first transistor cut, and each names the bench or test that covers it. Figures are from
the runs named in the last column; a figure marked *open* is not met yet and stands in
``signoff/pending``.

A second reading of the plan raised four more cases (S1 to S4). They are listed after the first
table, with what the first cut does about each.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, with this run's figure
   * - R1
     - Virtual grounds settle near the bridge CM after a supply ramp, leaving the PMOS tail no headroom.
     - critical
     - Reset switches across each Cf, closed until the bias runs and pulsed on every TEST, PHASE or
       HALF edge.
     - channel bench from a ramp with no .ic: virtual-ground common-mode error 9.2 mV at tt, 78.1 mV at ss_cold (channel); tail headroom 164.6 mV at ss_cold, 348.6 mV at tt (loop); full sign-off run of 2026-12-25 03:56 UTC, schematic
   * - R2
     - A pseudo-resistor sized for 64 GOhm at 125 C carries only aA at -40 C against the input pair's
       gate current.
     - critical
     - Pseudo-resistor gates from a replica in the bias block, R between 70 GOhm (ff_hot) and about
       300 GOhm (ss_cold), at most 0.15 pA into each virtual ground.
     - loop and highpass benches, operating point with abstol and gmin of 1e-18: gate current into each virtual ground 0.11 pA (ss_cold) to 1.70 pA (ff_hot), so the 0.15 pA bound is *open* at tt, ss_hot and ff_hot; chain 111.5 to 115.3 GOhm at 125 C; full sign-off run of 2026-12-25 03:56 UTC, schematic
   * - R3
     - With no reset, 34 times the OTA offset sits at the OTA output and can stop the test-mode
       oscillation.
     - major
     - The reset of R1 leaves one times the offset.
     - ``make mismatch``, testmode over ten fixed-seed samples at tt and 1.2 V: all 10 samples oscillate in all four windows, 206.3 to 259.9 kHz (sigma 14 to 15 kHz), against 249.3 kHz without mismatch; ``runs/testmode_mismatch.txt`` of this design, schematic
   * - R4
     - Stimulus lag and limiter delay take 3 to 25% of the half period and move with the MOS corner.
     - major
     - Test mode slows the loop four times; part of Cc is MOS gate capacitance.
     - testmode bench at 27 C, tt, ss and ff at 1.08, 1.20 and 1.32 V (``lag_ns``): lag 6.4 ns (tt, 1.32 V) to 13.6 ns (ss_hot), against half-periods of 2 to 3 us; full sign-off run of 2026-12-25 03:56 UTC, schematic
   * - R5
     - Gain error at ss reaches 2.6 to 2.8% with the source resistance in front of Cin.
     - major
     - A_OL of at least 80 dB, TGs at most 1 kOhm at ss_cold, Rs Cin under 0.1 us.
     - channel bench at ss_cold and ss_hot (row gain): gain 31.63 tt, 31.45 ff_hot, 28.48 ss_cold (*open*, the pseudo-resistor under the output swing, design notes), ss_hot run stopped; A_OL 81.6 dB ff_hot to 102.5 dB ss_cold; full sign-off run of 2026-12-25 03:56 UTC, schematic
   * - R6
     - Minimum-width TGs are tens of kOhm at VDD/2 at ss_cold.
     - critical
     - TGs of 80 um NMOS and 160 um PMOS at minimum length.
     - noise bench, Ron against input voltage (own row tg_ron at ss_cold): 0.784 kOhm at ss_cold; full sign-off run of 2026-12-25 03:56 UTC, schematic
   * - R7
     - A test-mode bench started from a TEST-high operating point never oscillates and scores every
       fault as caught.
     - major
     - Test-mode benches start in normal mode with INP = INN and raise TEST in the transient; a
       window that does not oscillate reads 0 kHz.
     - testmode bench and faults command, which stops when the fault-free run does not oscillate in
       every window: all four windows oscillate at tt, ss_hot and ff_hot and at 27 C for every process and supply; the ss_cold run (-40 C) stopped after its first window (179.2 kHz), *open*; the faults command's fault-free run read 213.6, 212.2, 208.0 and 212.4 kHz; full sign-off run of 2026-12-25 03:56 UTC, schematic
   * - R8
     - An open NMOS in a held TG is carried by its PMOS, so the count passes.
     - major
     - Pin HALF enables one TG half in test mode; four windows per test.
     - faults command, drain opens of every TG device, misses printed: a fixed subset of 7 of the 365 faults scored, all 7 caught, among them NMOS and PMOS drain opens of input-chopper and stimulus TGs; the full list runs with KORBIST_FAULTS=all and was not run; full sign-off run of 2026-12-25 03:56 UTC, schematic
   * - R9
     - About 280 faults in one serial command take 25 to 80 minutes.
     - major
     - One ngspice per core, four short windows per fault.
     - faults command timing: 8 ngspice runs in parallel, 628 s wall for the command; full sign-off run of 2026-12-25 03:56 UTC, schematic. On 2 cores (``.ci/run`` on a clean clone of commit 707d0ee pinned by taskset, 2026-12-25 08:21 UTC), with the reference run in the first round: about 18 minutes for the command and 1 h 18 min 35 s for the whole of CI, against 120 minutes
   * - R10
     - At cap bcs Cf is 0.45 pF, so 64 GOhm gives a 5.5 Hz corner.
     - minor
     - R at least 70 GOhm at ff_hot.
     - highpass bench at ff_hot (rows hp_corner, droop): corner 2.58 to 3.06 Hz; droop 0.667 % at ff_hot, *open*; full sign-off run of 2026-12-25 03:56 UTC, schematic

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Id
     - Case
     - Outcome
     - Covered by
   * - S1
     - Reset stores the applied input as zero, so the test loop never starts and normal mode clips.
     - Held for the plan. During every reset the clock generator turns on both chopper TGs of input A
       and neither of input B, so both Cin plates see one node (the bridge output in normal mode, the
       selected tap in test mode).
     - own row out_at_power_up (channel bench, +10 mV from power-up against 320 mV) and system bench:
       1.05 % at tt, 1.71 % at ff_hot, 9.32 % at ss_cold (*open*, same cause as R5); system bench 1.80 %; full sign-off run of 2026-12-25 03:56 UTC, schematic
   * - S2
     - A slow supply ramp latches the OTA with its virtual grounds at VDD.
     - Held for the plan, and also for the first cut: a 10 ms ramp at ss_cold ended latched, because
       the supply detector released the reset at 0.83 V, below what the OTA needs there. Reset starts
       with RSTLO pulling both OTA outputs, and through the reset switches both virtual grounds, low; a
       0.05 uA bleed keeps the stage-1 outputs off VSS with the pair off; and a latch detector on the
       CMFB restarts the power-on reset while both outputs stay high.
     - own row gain_slow_ramp (channel_slow bench, 10 ms ramp at ss_cold): *open*: the run stops with "timestep too small" near 8.7 ms, while the latch detector restarts the reset every 150 us (design notes); full sign-off run of 2026-12-25 03:56 UTC, schematic
   * - S3
     - A window counter that samples ``osc`` with the tester clock aliases an 800 kHz faulty
       oscillation into the pass band at 1 MHz.
     - Held for the plan. The edge counter is clocked by ``osc`` and read after the window closes.
     - tests/test_counter.py, 800 kHz and 1.2 MHz at a 1 MHz tester clock: 819 and 1228 counts, no
       PASS.
   * - S4
     - The PMOS half of the output chopper cannot conduct near VOCM at ss_cold, so HALF = 1 stops a good
       channel.
     - Held for the plan. The output chopper is NMOS only and HALF acts on the input chopper and the
       stimulus TGs alone. Each phase's figure is the lower of its two HALF windows.
     - testmode bench at every corner (rows test_osc_ph1, test_osc_ph2): tt 212.2 and 208.0 kHz, ff_hot 233.5 and 237.8 kHz, ss_hot 175.8 and 170.7 kHz; ss_cold *open* (run stopped); full sign-off run of 2026-12-25 03:56 UTC, schematic

Review of the first cut and of the revised input stage
------------------------------------------------------

The first transistor cut missed the noise row by a factor of 18 to 28, and two of its misses traced
back to the plan's budgets. The plan's input stage was revised, and a reading of the revision by hand
calculation found five more faults (R13 to R17), which were fixed in the plan before the stage was
built. The figures come from the sign-off run named in the README, of the present design (the
unit-matched OTA), on the schematics with the choppers extracted from their layouts, unless a row
names an earlier run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, with this run's figure
   * - R11
     - An lv PMOS tunnels 0.55 pA/um2 at 27 C, and a pair with 30 to 45 nV/rtHz at 5 kHz needs
       hundreds of um2, so the leakage bound and the noise budget can't hold together; the first cut
       read 1460 to 2254 nV/rtHz.
     - critical
     - 200u/8u pair (1600 um2 per device), gate current taken out of each virtual ground by a
       thick-oxide sink set by a common-mode loop, sinks swapped on every QA/QB edge.
     - noise row at every corner: 55.7 (tt), 51.3 (ss_cold), 63.5 (ff_hot), 66.5 (ss_hot) nV/rtHz,
       met; own rows vg_cm_after_reset and dm_drop (below)
   * - R12
     - The pseudo-resistor chains follow the +-160 mV output swing at -40 C: gain 28.48 at ss_cold,
       droop 0.667 % at ff_hot in the first cut.
     - major
     - Each chain is split: the half at the virtual ground keeps its gates on VPR, the half at the
       output takes them from a replica copy that follows that output. The droop that stayed came from
       the off reset switch, which rectified the same swing; it is now two halves with their middle
       held at the outputs' common mode.
     - prchain at ff_hot: +2.62 and -1.99 pA at +-160 mV, 52 GOhm small-signal (the chain as it was:
       7.8 and -0.35 pA, doc/pseudo_r_iv.png); highpass: droop 0.126 % and corner 3.47 Hz at ff_hot,
       met; gain at ss_cold 31.29 V/V and out_at_power_up 1.56 % there, met
   * - R13
     - The stage-1 loads set how the tail splits, and the gate current follows the split: 2 to 3 pA
       of mismatch at ff_hot, 0.14 to 0.35 V at the output.
     - critical
     - Stage-1 loads swapped at CLK/2 in normal mode (make before break), held in test mode.
     - own row dm_drop (dmdrop bench, ten samples): 219 mV at ff_hot before this step; with the
       cascodes swapped with the loads and the chains near 50 GOhm, 69.2 mV on the earlier OTA and
       39.3 mV, met, with the unit-matched one (R20 and R21 below)
   * - R14
     - In test mode the chopper holds, so the sinks' and pair's mismatch ramps the output by 16 to
       18 mV/ms at ff_hot and latches the channel some 3.5 ms after the mode edge.
     - minor
     - Sinks swapped on OSC edges in test mode.
     - ``make hold_window`` (runs/hold_window.txt): one window held 2 ms after its mode edge at
       ff_hot reads 260.5 kHz at its start and 260.5 kHz 2 ms later, with 1.18 mV of mean OTA output
       difference against (r - 1) VH, about 53 mV
   * - R15
     - The budget counted the pair once and at 27 C.
     - critical
     - Pair sized by a noise sweep at ss_cold, tt and ff_hot, counting both devices.
     - make noise_sweep (runs/noise_sweep.txt, doc/noise_area.png, run before stage 2 was doubled
       and Cin trimmed): 54 to 67 nV/rtHz from 1200 to 2400 um2, minimum near 1600 um2 at ff_hot
   * - R16
     - Shot noise of the gate current and of the sinks, 32 to 50 nV/rtHz at ff_hot with Cin = 16 pF.
     - critical
     - Cin = 33 pF (66.15 units), pair at the lowest Vsg its current allows.
     - noise row at ff_hot, 63.5 nV/rtHz; runs/noise_sweep.txt, on an earlier design, prints the
       sinks' term, which the reset-state operating point leaves out: at most 17.2 nV/rtHz at ff_hot,
       about 69.3 in place of 67.1 in quadrature there
   * - R17
     - Beta without the pair's gate capacitance overstates the loop's speed.
     - major
     - The loop bench injects at the OTA outputs, so the virtual grounds carry the whole pair; Cc
       unchanged, because beta fell only from 1/34 to about 1/38; stage 2 at 2 uA per side.
     - phase_margin at every corner, by double injection with the 5 kOhm bridge as source: 67.75
       (ff_hot) to 75.85 (ss_cold) degrees, crossover 422 to 553 kHz (the README's sign-off run, OTA on
       its schematic)

Review of the revised virtual-ground bias
-----------------------------------------

The sign-off run of the revised input stage met the noise row at every corner but read 1.04 % of droop
at ff_hot and 219 mV of static DM drop, and one reader of the plan's next revision found five faults in
its ways out of the gate-current mismatch (R18 to R22). The plan took the split chain and left three
ways open; this step built the split chain, swapped each stage-1 cascode with its load, lowered the
chains' resistance, tried a slow swap of the whole OTA, which R22 ruled out, and tried the plan's first
way, Cf of 3 pF and Cin three times as large, which cost the gain at ss_cold and was taken out. Figures are from
single-bench runs of this tree (``signoff sim``, named in the design notes) unless the README's
sign-off run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, with this run's figure
   * - R18
     - A swap of the pair is a switched capacitor of about 40 MOhm across the virtual grounds, which
       pumps a DC DM current.
     - critical
     - No pair swap is built, so nothing is pumped. A slow swap of the whole OTA every 16 periods, a
       fixed 12 to 23 us after a clock edge, was built and measured (design notes, Input stage,
       attempt 2) and taken out for R22.
     - not built; dmdrop bench prints the averaged DM current of the four sink and load arrangements
   * - R19
     - A fast swap adds switched-capacitor noise that .noise can't see.
     - major
     - Moot without a pair swap. For the whole-OTA swap the gate switches alone would have added
       thermal noise in series with the pair; its sampled noise term was not built.
     - not built
   * - R20
     - A swap of the pair alone leaves the load-driven share as DC.
     - critical
     - The stage-1 loads keep their swap, and each cascode now trades sides with its own load, because
       the cascode's Vsg sets the pair's drain voltage and the drain-overlap tunnelling follows it.
     - dmdrop over ten samples at ff_hot: averaged DM current 0.78 pA at most against 2.3 pA with the
       cascodes fixed (old chains); with the present chains and the unit-matched OTA, 39.3 mV at worst
       (row dm_drop, met, the README's sign-off run); 28.65 mV with Cf at 3 pF and three chains per side
       on the earlier OTA (not kept, design notes)
   * - R21
     - Averaging the operating points of a bounded chain reads near zero on every die.
     - major
     - dmdrop averages the DM currents of the four arrangements and reads the drop from a probe
       chain's I-V at that current.
     - dmdrop over ten samples: 0.79 to 39.3 mV at ff_hot, met, and 0.08 to 7.1 mV at ss_cold (the
       README's sign-off run), every operating point reached by Newton along a walked supply (design
       notes, Input stage)
   * - R22
     - New thin-oxide gates on the virtual grounds or chain nodes tunnel picoamps there.
     - major
     - The split chain's replica copies load only the OTA outputs. The reset switch became two halves
       with their middle held at the outputs' common mode. The gate switches of the whole-OTA swap
       tunnelled 85 pA each at ff_hot and were taken out.
     - prchain at ff_hot: the chain puts 0.28 pA on its virtual ground at zero volts and the open reset
       switch -0.16 pA; dmdrop with the gate switches read -11.0 to +4.9 pA (design notes)

Findings from later runs
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, with this run's figure
   * - R23
     - Voltage injection at the OTA outputs read 84.3 degrees at tt, where the nulling resistor makes the
       output impedance comparable to the load.
     - major
     - Double injection, bridge and next stage on the loop.
     - loop bench and tests/test_loopgain.py (a known loop)
   * - R24
     - At 1.08 V and 125 C the gain fell to 30.4 (tt) and 28.3 V/V (ff): CMFB errors put the
       outputs 40 mV low, starving both stages.
     - major
     - Unit-matched tail, loads and diode; wider stage-2 lower device.
     - rows gain_low_supply_hot, core_gain_low_supply_hot
   * - R25
     - Reset during the OTA's common-mode fall at TEST's edge left the virtual grounds low; the first
       window stalled at ff, 1.08 V, 125 C.
     - major
     - Reset waits for the OTA.
     - row test_osc_low_supply_hot; make crossings
