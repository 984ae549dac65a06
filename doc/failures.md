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

## Signal path

- **Bandwidth 612 MHz at typical, first cut.** The level shifter at 0.4 mA a side drove stage 2's
  300u triode pair through ~125 ohm, the chain's lowest pole (~0.9 GHz). Fix: 0.8 mA a side with
  120u followers; 695 MHz at typical, 663 MHz at slow_cold on the chain without the offset cell.
- **Maximum gain of the dB-linear window 15.8 dB at fast_hot.** Beta falls to x0.74 at 85 C and the
  top of each stage's window fell with it. A 100u output buffer bought 0.5 dB but cost 50 MHz at
  stage 2's output, so it was not kept. Fix: stage 1's load from 1.0 k to 1.15 k, which the
  slow_cold headroom line still allows (sinks keep ~55 mV of spare drop); 17.2 dB at fast_hot.
- **Bandwidth 599.9 MHz at the slow, hot crossing (bandwidth bench, ss, wcs, 3.0 V, 85 C).** The
  locked slow corner is cold, where beta is highest; at 85 C beta falls to x0.74, the followers'
  1/gm and each stage's output pole move down, and the same process and supply that give 629 MHz
  at -20 C (`signoff run`, slow_cold) give 599.9 MHz at 85 C (`make crossings`). Fix: not made yet, as the signal path is being
  revised; the case is listed in `signoff/pending`, and a row for it (slow_cold at 85 C) goes in
  with the revision. The margin asked before drawing (660 MHz on the schematic) must hold at this
  crossing, not at slow_cold alone.
- **Level-shifter CM 6.3 mV below the gate CM.** The servo's first error amplifier was an NMOS
  pair with a PMOS mirror; its output sat 1.3 V from the mirror diode, and the Vds mismatch gave a
  systematic offset. Fix: PMOS pair with an NMOS mirror whose diode sits near the sinks' gate
  voltage; error 0.7 to 1.2 mV.

## Offset loop

- **Gm cell returns starved at slow_cold.** The first cascodes on the current returns
  (6u/0.6u, gate on ref) needed 1.4 V of Vsg at 75 uA, which left the returns 0.13 V of Vsd at
  3.0 V, ss, -20 C; they fell to 58 uA and the gate CM moved 2 mV. Fix: 30u/0.6u cascodes
  (Vsg about 1.1 V), CM error 0.03 to 0.55 mV over the corners, 17 fF a side on the gates.
- **OTA phase margin 54 deg in hold at fast_hot.** With the light hold load the first OTA
  (0.75 pF, second stage 10u/2u at 0.29 mS) crossed at 37 MHz too near its output pole. The
  first ota_loop had hidden it: it took VDDA for acqb from an AC plot, so "hold" ran with the
  PMOS acquisition switches on. Fix: second stage 20u/1u (0.55 mS) with the mirror at 12u/2.4u
  to keep the systematic offset under 0.1 mV; 79 deg or more in acquisition, hold and reset,
  and the bench now sets each mode by parameter and prints it.
- **Acquisition tail from vref.** At the start of acquisition C_p took 8 pF times (pins CM -
  vref) through vref; with the bias block's 38 k divider vref jumped by up to 0.23 V
  (fast_hot) and recovered over 0.3 us, and the OTA's tracking error while out followed it
  kept the pins 1 mV off for 280 to 345 ns at slow_cold and fast_hot. A faster second stage
  (acquisition crossover 14 to 24 MHz) brought it to 148 to 230 ns; the next entry removed the
  cause.
- **Offset loop unstable in the chain.** In the whole IP the loop had 17 deg of margin in
  acquisition at typical and oscillated at slow_cold. Returned to vref, C_p made vref follow the
  pins' n side from about 300 kHz up, the OTA could not make out follow it, and the loop gain
  near crossover rose fourfold; the chain's DC gain to the pins at VC_MAX is also 16 to 35, not
  the 10 assumed, so hold crossed at 134 to 361 kHz. Fix: C_p returned to the rails (5 pF
  each, plate switches so that reset still draws no charge from vref) and RC set for the
  chain's gain (44 ns and 4.3 us, 10 pF): 3.6 to 8 MHz at 74 to 80 deg in acquisition, 49 to
  99 kHz at 89 deg in hold, in the whole IP.
- **Plate switches threw vp at release.** The logic shifter's rst and rstb are 0.7 ns apart;
  with one plate switched by each, one plate reached its rail first and kicked vp (and vref,
  through the reset switch still half on) by up to 1.4 V, and ctl dipped 0.66 V below vref.
  Fix: both plates key off rst, the lower one through a local inverter; the dip is now 0.17 V.
- **Plate switches still threw vp at the start of acquisition.** In the whole IP with the
  sequencer, vp rose from 1.67 V to 2.25 V as INT_RST fell: the two plates still moved at
  different times, and the reset switch, not yet off, passed the kick into vref. The loop
  then saturated (0.44 V at the pins), the coupling capacitors of the load took a differential
  charge, and its 100 ns decay through the output followers gave a 5 to 7 mV offset after
  release that the hold loop removed only over microseconds (offset bench, typical, no
  mismatch: 5.2 mV at 1.5 us). Fix: no plate switches; C_p returns to vref again, and vref
  comes from a 2 x 2.4 k divider (1.2 k, with 2.4 pF) that stays stiff at the loop's
  crossing: 0.003 mV at 1.5 us, and 73 deg of margin in acquisition at typical.

## Power-down

- **8 to 14 uA in power-down at typical.** The output followers' gates rise to VDDA when the
  stages' tails stop, so they hold the pins near VDDA - Vth; the integrator's resistors then
  carried current from the pins into vref's divider and into the OTA's output. Fix: sense
  switches at the integrator's inputs, open while INT_RST is high (power-down and SETTLE).
- **A slow tail read as power-down current.** With the pins floating up, the followers charge
  the load's 100 pF coupling capacitors in subthreshold for tens of microseconds: 3 uA at
  2.5 us. The pdown bench now reads the current from 28 to 30 us, once the tail is under
  0.3 uA: 0.20 uA at typical.

## Distortion

- **THD -23 dBc at typical against -35 (thd bench, schematic).** At mid-range gain each stage's
  output swing is a large part of its load drop, and the triode pair's Vds, set through the
  cascode, moves with the signal; the large-signal gain expands. Three attempts, on the chain
  without the offset loop at typical, at 400 mVppd and the mid-range gain the bench defines:
  1. Stage 2 as a 1.5x copy with 1.33 k loads, so that I_tail x R_L is 4.9 times its peak
     swing (the plan's rule of 2.5): -21.9 to -23.3 dBc. The rule does not hold for a triode
     pair under a cascode.
  2. Cascodes twice as wide (80u and 120u): -33.4 dBc at the unchanged control window, but
     only because the curve moved left and mid-range gain rose to +6.3 dB; with the window
     moved to match (mid-range gain -0.6 to +0.6 dB), -23.3 to -25.5 dBc. Not kept.
  3. A fixed-gain stage between stage 2 and the buffer (resistively loaded NMOS pair,
     +5 to +8 dB), so both VGA stages swing less: -31.2 to -34.6 dBc, but the bandwidth at
     slow_cold fell to 541 to 587 MHz (limit 600). Not kept.
  The row stays open with -23.2 dBc (thd bench, whole IP, typical).

## Bias and common mode

- **Stage-1 gate CM 1.1 mV high at every corner (ratings bench).** The offset cell's current
  returns come from the PMOS line, whose NMOS mirror in the bias block runs at 2.3 V of Vds,
  while the cell's tail runs at 0.6 V; the returns were 10% above half the tail and 7 uA a side
  flowed through R_IN and the source. Fix: returns 34u in place of 37.5u; 0.03 to 0.12 mV over
  the corners.

## Benches

- **Operating point lost in power-down (burst at slow_cold, one offset sample).** The wake-up,
  burst and offset benches start with the IP powered down, where the OTA's nodes, the
  integrator and its resistor chain hang on subthreshold leakage; gmin and source stepping
  failed and the transient fallback stopped on a too-small timestep. Fix: the sign-off's
  ngspice options add rshunt = 1e12 (1 Tohm from every node to ground, ~1 nA in all at 3.6 V);
  the operating point now converges by gmin stepping.
- **Wake-up bench ran the co-simulated sequencer twice.** A d_cosim instance cannot run a
  second analysis in one session ("This VVP simulation has already run"), so the second
  transient (VC_MIN) ran with no sequencer. Fix: one transient with two copies of the IP, at
  VC_MAX and VC_MIN, woken by the same sequencer.
- **Figures missing from signoff sim's summary.** The summary line of `signoff sim` lists at most
  30 figures with five digits, so seq_smoke's `missing_edges` and `level_errors` did not appear in
  it. Fix: `crossings/runs.py` takes figures from each run's `run.log` and `post.log`, and uses the
  summary only to tell a finished run from a failed one.
