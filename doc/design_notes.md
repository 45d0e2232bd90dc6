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
