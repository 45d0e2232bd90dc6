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
     - ``make mismatch``, testmode over ten fixed-seed samples at tt: all 10 samples oscillate in all four windows, 170.8 to 226.6 kHz (sigma 13.9 kHz over the windows); the lowest, 170.8 kHz, would count 8 or 9 against the band's 9 at a 20 MHz tester clock; ``make mismatch`` of 2026-12-25, schematic, ``runs/testmode_mismatch.txt``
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
built. The figures come from the sign-off run named in the README, on the schematics with the
choppers extracted from their layouts.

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
     - noise row at every corner: 58.3 (tt), 54.1 (ss_cold), 67.1 (ff_hot), 69.9 (ss_hot) nV/rtHz,
       met; own rows vg_cm_after_reset and dm_drop (below)
   * - R12
     - The pseudo-resistor chains follow the +-160 mV output swing at -40 C: gain 28.48 at ss_cold,
       droop 0.667 % at ff_hot in the first cut.
     - major
     - Each element's gate following its own terminals through a floating bias: not built. With the
       chains replaced by an ideal 100 GOhm, the OTA output held 0.3247 V flat over the half period
       at ss_cold, against 0.345 falling to 0.311 V with the chains (scratch runs of the channel deck),
       so the chains are the whole of the loss there. Cin of 66.25 units centres the gain between the
       corners instead.
     - gain and out_at_power_up: met at tt, ss_hot and ff_hot; at ss_cold 31.32 V/V and 1.41 % in
       one sign-off run, while the run named in the README stops at 0.62 ms; droop 1.04 % at ff_hot,
       *open* (signoff/pending)
   * - R13
     - The stage-1 loads set how the tail splits, and the gate current follows the split: 2 to 3 pA
       of mismatch at ff_hot, 0.14 to 0.35 V at the output.
     - critical
     - Stage-1 loads swapped at CLK/2 in normal mode (make before break), held in test mode.
     - own row dm_drop (dmdrop bench, ten samples): 4.6 mV at ss_cold, met; 219 mV at ff_hot, *open*:
       the average of the two arrangements still carries up to 2.3 pA, the input devices' own
       gate-current mismatch, which no swap reaches
   * - R14
     - In test mode the chopper holds, so the sinks' and pair's mismatch ramps the output by 16 to
       18 mV/ms at ff_hot and latches the channel some 3.5 ms after the mode edge.
     - minor
     - Sinks swapped on OSC edges in test mode.
     - make target holding a window 2 ms after the mode edge: not built yet, listed in
       signoff/pending
   * - R15
     - The budget counted the pair once and at 27 C.
     - critical
     - Pair sized by a noise sweep at ss_cold, tt and ff_hot, counting both devices.
     - make noise_sweep (runs/noise_sweep.txt, doc/noise_area.png, run before stage 2 was doubled
       and Cin trimmed): 54 to 67 nV/rtHz from 1200 to 2400 um2, minimum near 1600 um2 at ff_hot
   * - R16
     - Shot noise of the gate current and of the sinks, 32 to 50 nV/rtHz at ff_hot with Cin = 16 pF.
     - critical
     - Cin = 33 pF (66.25 units), pair at the lowest Vsg its current allows.
     - noise row at ff_hot, 67.1 nV/rtHz; runs/noise_sweep.txt prints the sinks' term, which the
       reset-state operating point leaves out: at most 17.2 nV/rtHz at ff_hot, about 69.3 in place of
       67.1 in quadrature
   * - R17
     - Beta without the pair's gate capacitance overstates the loop's speed.
     - major
     - The loop bench injects at the OTA outputs, so the virtual grounds carry the whole pair; Cc
       unchanged, because beta fell only from 1/34 to about 1/38; stage 2 at 2 uA per side.
     - phase_margin at every corner: 82.5 (tt) to 87.8 (ff_hot) degrees, crossover 319 to 437 kHz
