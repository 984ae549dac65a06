<!-- ====================================================================== -->
<!-- failures.md : design failures, each with cause and fix                  -->
<!-- ====================================================================== -->

## Sequencer and logic shifter

- **seq_smoke refused at slow_cold and fast_hot.** The deck kept its own `.temp 27`, which
  came after the corner's temperature and overrode it, so signoff refused the run. Fix: decks
  carry no `.temp`; the run sets it (hand runs add it to their copy).
- **seq_smoke passed with no sequencer.** A wrong d_cosim path only prints "Unable to open input
  file" and the run goes on; failed measures kept old values or printed empty figures. Fix:
  every edge time starts at -1, a missed edge is counted in `missing_edges`, and it adds to
  `level_errors`.
- **Shifter latch nodes kicked past the rails.** At each input edge x and y overshoot by
  0.2 to 0.3 V (pull-down gate-drain overlap, load gate charge), so the transient |VGS| of the
  loads and first inverters reaches VDDA + 0.3 V (3.91 V at fast_hot). Loads cut from
  0.5u/1.0u to 0.3u/0.6u (same strength, less gate charge) and pull-downs from 12u to 8u:
  undershoot 0.33 V to 0.24 V at the crossing; the rest is inherent and stated (settled
  |VGS| = VDDA).
