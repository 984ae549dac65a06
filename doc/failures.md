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

- **Reset test counted every sample as unknown.** In Icarus 13, `$isunknown` of a
  concatenation returns 1 whatever its bits, so the first seq_rtl run counted 4163 unknown
  outputs that were all 0 or 1. Fix: the bench tests the outputs' XOR reduction for X.
- **seq_rtl failed two EN pulses that the sequencer handles.** The first monitor accepted
  OFF to SETTLE only with EN high, but an EN pulse seen by one synchroniser edge gives a
  one-clock SETTLE after EN has already fallen. Fix: the monitor checks the edge count since
  the EN rise (three) and not EN's level.
- **System check failed at READY on the load (seq_rtl with the model).** The load read
  -24.4 mV at READY against the offset row's 15 mV. The model's output is the load behind the
  100 pF coupling: while the loop pulled the pins from 238 mV to 1.8 mV during ACQ the coupling
  followed, and it recovers with a time constant of about 87 ns. The pins were settled.
  Fix: the offset at READY is read at the pins, where the offset row is measured, and the load
  is held to 15 mV from 600 ns after EN (2.2 mV). With ACQ_CYCLES 2 the pins read 171 mV at
  READY and the check fails, while the load reads only 13.6 mV there.

- **seq_bench failed in the clean-clone CI run of 030acd5 (1 failure).** The testbench's system
  check read the pins' largest offset over the first microsecond of HOLD, 126.8 mV against
  15 mV: the model now carries the release kick of the transistors (their glitch as ACQ falls,
  model/release_block.sp), which lies inside the wake-up row's 600 ns. Fix: the pins are
  checked from EN + 600 ns on, as the load already was; seq_rtl then gives failures 0 (1.66
  mV), and the fault seq_release_early 166 failures (hand runs of benches/seq_rtl.sh). The
  whole CI was not run again after this fix.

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

- **Load amplitude about 1.1 dB low throughout acquisition (R38).** AC from the input to the
  load with ACQ high against ACQ low (hand runs, schematic, typical) read -1.11 dB at 622 MHz
  at VC_MAX and -0.32 dB at VC 1.25 V, the figures of the wake-up waveforms. The offset loop's
  gain in acquisition did not keep falling above its 3.9 MHz crossing: it sat at -14 dB from
  50 to 320 MHz and at -19.4 dB at 622 MHz, where the chain's delay had turned its phase to
  about -360 deg. Past the OTA's bandwidth the pins' signal went through R_acq into vm, across
  the 10 pF onto ctl (5.6% of the pins' differential swing at 622 MHz) and back into the chain
  through offset_gm2 and offset_gm. A second, smaller part was the acquisition switches'
  channel capacitance on the pins (-0.65 dB at 1866 MHz, the preamble's third harmonic).
  Fix: the acquisition resistors come first at the pins, as two 5.1 k halves with 1 pF to VSS
  between them, so the switches sit behind them and the midpoint shunts the feedthrough: the
  loop's gain at 622 MHz falls to -44 dB, and ACQ high against low reads +0.006 dB at 622 MHz
  and VC_MAX, -0.045 dB at VC_MIN, under 0.25 dB at 1866 MHz (hand runs, schematic, three
  corners). The OTA loop in acquisition at VC_MAX lost 8 deg with the midpoint load (78.8 to
  70.5 deg, typical); its Miller capacitor went from 0.75 to 1.0 pF. Wakeup bench (stage 1
  extracted, runs build/r1_wake_*): release_step_db 0.032 / 0.114 dB (VC_MAX / VC_MIN) at
  typical, 0.024 / 0.105 at slow_cold, 0.022 / 0.014 at fast_hot, against 1.07 / 0.34 dB at
  typical before; t_wake_ns 402 / 402 / 399.
- **Rows rerun with both repairs (stage 1 extracted, `signoff sim ... --corner C`, runs
  build/r1_*).** Bandwidth 811 / 784 / 825 MHz (typical / slow_cold / fast_hot; 828 / 796 /
  825 before, offset_gm2's wider pair on stage 2's outputs), gain error 0.75 / 0.68 / 0.83 dB,
  range 39.5 / 41.4 / 37.6 dB, max gain 25.4 / 28.6 / 21.4 dB, power 31.0 mW at typical,
  offset 0.90 mV at typical on the nominal run alone (`--samples 0`); the offset row's 30
  mismatch samples were not run with these changes.
- **Acquisition time constant about 200 ns at low gain (R40).** At VC 1.25 V, the lowest VC at
  which the AGC settles, the offset loop in acquisition crossed at 0.76 to 0.89 MHz: 180 ns
  at slow_cold, 189 ns at typical, 209 ns at fast_hot (hand runs of the stability bench's
  probe, schematic). There offset_gm's path is attenuated by the VGA stages and offset_gm2
  carries the loop. Raising R_acq's share or C would move every VC alike, and the crossing at
  VC_MAX, slow_cold, was already 6.3 MHz. Fix: offset_gm2's pair from 4u to 16u and its tail
  from 80 to 160 uA, which adds the same loop gain at every VC: 74.6 / 78.5 / 86.6 ns
  (slow_cold / typical / fast_hot) at VC 1.25 V, the crossing at VC_MAX 8.5 MHz at slow_cold,
  least margin 66.9 deg (stability bench, `signoff sim ... stability --corner C`, stage 1
  extracted, runs build/r1_stab_*). The offset loop's peaking in acquisition at VC_MAX, which
  gates nothing, rose from 2.8 to 4.0 dB at slow_cold (near 23 MHz).

## Power-down

- **8 to 14 uA in power-down at typical.** The output followers' gates rise to VDDA when the
  stages' tails stop, so they hold the pins near VDDA - Vth; the integrator's resistors then
  carried current from the pins into vref's divider and into the OTA's output. Fix: sense
  switches at the integrator's inputs, open while INT_RST is high (power-down and SETTLE).
- **A slow tail read as power-down current.** With the pins floating up, the followers charge
  the load's 100 pF coupling capacitors in subthreshold for tens of microseconds: 3 uA at
  2.5 us. The pdown bench now reads the current from 28 to 30 us, once the tail is under
  0.3 uA: 0.20 uA at typical.

- **Pins float up in power-down, and every wake-up drives the load's common mode below ground
  (R24).** In power-down post_amp's loads pull the output followers' gates to VDDA and the pins
  rise towards VDDA - Vth, charging the 100 pF couplings; at wake-up the load's common mode
  swings by the difference to the enabled pins' CM: 962 / 951 / 941 mV at typical / slow_cold /
  fast_hot (wakeup bench, stage 1 extracted, runs build/r1_wake_*), and 829 mV after a 10 us
  sleep at typical (sleep_wake bench, run build/sw0_typ). Holding the pins at the enabled CM
  (VDDA - 2.07 to 2.21 V over the corners) would need a replica of post_amp's drop inside the
  power-down current, about 1 uA from VDDA into a 925 k rppd replica load. The repair makes the
  pins high-impedance instead, so the couplings keep the charge of the enabled pins; the first
  power-up after the supply comes up still charges them (wakeup bench, load_cm_mv 953 mV at
  typical, run build/r_wake_typ). Three attempts, all schematic except stage 1 (extracted),
  sleep_wake bench:
  1. An NMOS header on the followers' drains and switches in the sinks' drains, both on
     INT_RST's complement, so the pins open in OFF and SETTLE. The pins held through the sleep,
     but the second wake-up read 516 mV at typical (run build/sw1_typ). Closing the switches
     took the sinks' drains from 0 V to the pins' level, which kicked vbn up 47 mV through the
     sinks' gate-drain capacitance; post_amp's tails share vbn, so its outputs fell 0.4 V and
     the followers took the pins down with them. Fix: the followers and sinks run whenever the
     bias does, and switches in series between the followers' sources and the pins open the
     pins.
  2. Series switches 160u/0.6u with a 30 ns slow-on driver: 32.5 mV at typical (run
     build/sw2_typ). At the start of ACQ the integrator's sense switches close, and 47 uA of
     sense current (its inputs sit at vref, the pins about 0.5 V lower) went into the 1 k loads
     before the pin switches conducted. Fix: the integrator senses the followers' sources,
     which carry the pins' DC (no DC flows through the switches), so that current goes into
     the followers.
  3. With that, 11.7 / 24.7 / 13.7 mV at typical / slow_cold / fast_hot (runs build/sw3_*), but
     the bandwidth at typical fell from 811 to 724 MHz (bandwidth bench; 811 MHz on commit
     aea9ee1, before the repair, run build/base/build/bw): the switches' channel and junction
     capacitance load the followers. Fix: 80u switches (32 to 50 ohm), 778 MHz. The 30 ns driver
     then read 62.5 mV at slow_cold (run build/x_sw_48_slow_cold): the switches began to conduct
     about 15 ns into ACQ, in the offset loop's differential kick at the start of ACQ (about
     +-0.23 V at the followers' sources at slow_cold), and the lower side conducted first. Fix:
     50 k rppd into 0.5 pF cmim and the gates (about 40 ns).

  Result: 3.7 / 4.1 / 2.8 mV at typical / slow_cold / fast_hot (runs build/r_sw_typical,
  build/r_sw_slow_cold, build/r_sw_fast_hot), row wake_load_cm met at every corner. During
  the sleep the pins' CM drifts by -1.2e-5 / -0.8e-5 / -1.8e-5 mV/us, and most of that is the
  simulator's 1e12 shunt (1.5 pA on a pin at 1.53 V, fast_hot); the devices' own leakage is
  below it. The switches' channel charge at turn-off pulls the load's CM down by 96 / 98 / 107
  mV for about a nanosecond at sleep entry (figure sleep_cm_mv) and leaves about 2 mV on the
  couplings. The switches cost 0.3 to 0.4 dB of gain at VC_MAX and 27 to 41 MHz of bandwidth:
  757 MHz at slow_cold against 784 MHz on commit aea9ee1 (runs build/r_bw_slow_cold and
  build/base/build/bw_slow_cold).
  The first power-up after the supply comes up now charges the couplings from the start of ACQ
  rather than in SETTLE: in the wakeup bench at typical the load's CM reaches -0.95 V about 60
  ns into ACQ, and the release step grows from 0.03 / 0.11 dB to 0.17 / 0.27 dB (VC_MAX /
  VC_MIN copies) with t_wake unchanged at 394 / 402 ns (runs build/base/build/wake_typ on
  aea9ee1 and build/r_wake_typ). Closing the switches from PD_N instead, with 1 pF on the
  driver, keeps that charge in SETTLE but reads 18 / 13 / 26 mV on wake_load_cm at typical /
  slow_cold / fast_hot (runs build/y_pdb_25.8_*), because the switches then close while the
  bias is still settling; the switches stay on INT_RST.

- **Power-down current 147 uA at fast_hot (pdown bench).** The bench did not drive the two new
  control inputs, AGC_MODE and AGC_START, so their logic shifters sat on floating inputs: 60 uA
  from VDDL and 87 uA from VDDA (run build/r1_pdown). Fix: both tied low through kit buffers,
  as in every other deck; 0.28 uA (run build/r2_pdown).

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
  The row stayed open with -23.2 dBc (thd bench, whole IP, typical).
- **Stage 1's HD3 set by its input, not by its place on the curve (map, typical).** With the
  input held at 356 mVppd at the gates, stage 1's HD3 was -26.6 dBc at VC 1.48 V and -28.1 at
  1.40 V, though its gain differed by 14 dB, and it fell 10.5 to 12.5 dB when the input was
  halved. The input at mid-range gain is fixed by the output and the total gain, so no gain
  distribution or post-gain could help stage 1; its pair had too little overdrive for the
  input. Narrowing the pair at the same tail current raises the overdrive: at the same input,
  HD3 -35 dBc at 100u and -47 dBc at 50u. The curve stretches over more VC (about 100 dB/V
  against 185) with the same dB range.
- **Stage 2 then limited, at its output swing over its drop.** With stage 1 at 50u, stage 2
  (300u) gave -23.6 dBc at 552 mVppd out at typical, whatever its pair width (150u: -24.6). Its
  output swing is set by the output and the gain after it, so a fixed-gain stage was added
  before the buffer: +11 dB (resistive pair, 0.8 mA) took THD to -41.3 dBc at typical, at
  662 MHz. Cutting stage 2's load to 0.9 k for bandwidth cost 5 dB of HD3 (I_tail x R_L fell),
  so stage 2's tail went to 1.45 mA at 0.9 k.
- **Bandwidth and fast_hot THD against each other.** More post-gain raised the mid-range gain
  at fast_hot (THD -36.9 to -39.1 dBc) but took the bandwidth at slow_cold to 640 MHz,
  because stage 2's output pole (0.9 k into its cascode drains and the new pair) and the new
  stage's output fall together. Fix: the fixed-gain stage degenerated by ~210 ohm with
  1.35 pF across it (ip/post_amp.spice), whose zero near 560 MHz lifts the top of the band:
  slow_cold from 690 to 740 MHz at the same 20 MHz gain, with no peaking.
- **Tail headroom sets VC_MIN.** The narrower pairs need a wider VC window; at VC = 1.04 V the
  stage tails sat at 0.11 V (slow_cold) and lost a third of their current. The window's low
  end is 1.17 V; the fast_hot range then reads 37.9 dB (gain bench), above the limit of 36
  and under the design aim of 38. At 1.17 V, slow_cold, stage 1's tail still sat at 0.186 V
  against a Vdsat of 0.244 V on the 5 uA/um line (-10% current, hand run of the operating
  point). Fix: a tail line at 1.6 uA/um (vbt, in the bias block) with tails three times as
  wide (400u and 900u at L = 1u), so that Vdsat is about 0.15 V and both tails stay in
  saturation at VC_MIN, slow_cold.
- **Offset loop out of reach behind the VGA stages (mismatch).** With the gain moved behind
  the VGA stages, the loop's +-22 mV at stage 1's gates reached only +-14 mV at stage 2's
  output at mid-range gain. In hand runs with the kit's mismatch library the loop railed in
  11 of 30 samples at mid-range gain and 29 of 30 at VC_MIN (pins up to 123 mV), and THD at
  fast_hot fell to -34.8 dBc on one of six seeds, the HD2 of stage 2's own imbalance. Fix: a
  second steering pair from the same ctl into stage 2's outputs (ip/offset_gm2.spice,
  +-72 mV there); in 20 samples each at typical and fast_hot the loop no longer railed
  (pins within 3.3 mV), and the worst seed at fast_hot gave -37.2 dBc. The row thd_mismatch
  (30 samples, typical) now holds it.
- **Offset loop margin 52 deg with the second injection.** offset_gm2's path does not fall with
  VC, so at VC_MAX it added about 60% to the loop gain: in acquisition at slow_cold the offset
  loop crossed at 26 MHz with 52 deg, the OTA loop had 52 deg, and the hold crossing rose to
  132 kHz (hand runs of the stability bench). Fix: acquisition resistors from 4.1 k to 10.2 k
  and hold resistors from 426 k to 596 k a side (105 ns and 6 us).
- **Result (signoff sim gain bandwidth thd, three corners, stage 1 extracted, the rest
  schematic):** THD -43.9 / -46.2 / -40.5 dBc (typical / slow_cold / fast_hot), bandwidth 828 /
  796 / 825 MHz, range 40.0 / 41.9 / 37.9 dB, max gain 24.7 / 28.1 / 20.3 dB.

## Bias and common mode

- **Stage-1 gate CM 1.1 mV high at every corner (ratings bench).** The offset cell's current
  returns come from the PMOS line, whose NMOS mirror in the bias block runs at 2.3 V of Vds,
  while the cell's tail runs at 0.6 V; the returns were 10% above half the tail and 7 uA a side
  flowed through R_IN and the source. Fix: returns 34u in place of 37.5u; 0.03 to 0.12 mV over
  the corners.

## Measures

- **Gain error pinned near 1.0 dB (gain bench, every corner).** The fit took gain_error_db
  and max_gain_db from the highest-topped window spanning 36 dB within 1.0 dB; a higher top
  spends the error up to the limit, so the figure read 0.94 to 0.99 dB and showed no margin,
  and a curve topping under 16 dB printed no gain_error_db. Fix: gain_error_db is the least
  error of the windows spanning 36 dB whose top reaches 16 dB (of all of them when none
  does), max_gain_db the highest top of a window within 1.0 dB (the least-error window's top
  when none is), so both rows pass exactly when one window meets both. Gain bench,
  schematic (`signoff sim signoff/begal.toml gain --corner C`): 0.73 dB and 21.0 dB at
  typical, 0.77 and 23.7 at slow_cold, 0.74 and 17.8 at fast_hot.

## Benches

- **Stability bench read the OTA's own loop as the offset loop.** The offset loop was broken
  at the OTA's output, where the OTA's loop through its integrating capacitor closes too; the
  figure was that loop's crossing, 29 to 57 MHz in every mode, and a failed measure kept the
  loop before's value. Fix: the offset loop is broken at the gm cell's ctl gate
  (`benches/make_loops.py` finds it by instance type), the OTA-output break and the servo are
  loops of their own, each measure is cleared before it runs, a missing crossing ends the run
  with an error, and the sweep starts at 1 Hz, since the hold loop at VC_MIN crosses at 95 to
  131 Hz. Stability bench, schematic (`signoff sim signoff/begal.toml stability --corner C`),
  offset loop at VC_MAX: 3.6 to 12.7 MHz at 81 to 88 deg in acquisition, 49 to 99 kHz at
  89.5 deg in hold.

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

- **Power-down bench drew 147 uA (pd_current, fast_hot).** The analog top gained AGC_MODE and
  AGC_START, and benches/pdown.sp, which drives its controls itself rather than through
  benches/hold.inc, left them floating: the two new logic shifters' input inverters sat
  half-on. Fix: the bench drives both low through kit buffers, as every other deck; 0.28 uA
  (`signoff sim signoff/begal.toml pdown --corner fast_hot`, schematic).
- **Stage 1's own bandwidth bench without its real loads (R27).** benches/stage1_alone.sp
  loaded the stage with the level shifter only. Loaded as in the chain (the servo's sinks and
  senses, the level shifter driving stage 2), the extracted stage gives 1273 MHz at typical,
  1200 at slow_cold and 1330 at fast_hot against the row's 1400 (`signoff sim
  signoff/gain_stage.toml stage1 --corner C`). Not mended in this revision: the row stands in
  signoff/pending with its figure, and the chain's own bandwidth row holds.
- **AGC rows unmeasured on the branch without the offset loop's repairs.** The AGC circuits
  were first tuned on a tree with the offset loop's 170 to 200 ns acquisition at low gain:
  the pins' offset still moved 2.1 to 3.9 mV over ACQ's last 100 ns, the agc measure's
  steadiness check stopped every run, and the release step (R38) read 0.69 to 0.76 dB. With the
  repairs of R38 and R40 merged (75 to 87 ns, no gain step), the same bench gives at typical
  agc_settle 255 ns, agc_level 0.21 dB, agc_target +0.32 dB and agc_release 0.08 dB
  (`signoff sim signoff/begal.toml agc --corner typical`, stage 1 extracted, the rest
  schematic).

- **thd_loud's first runs read mid-range (signoff sim of the thd bench, thd_under = 15).** The
  deck read v(tunder) after the first AC run, where a DC source's node reads its AC value, 0:
  the gain target stayed at mid-range and the row read -44.3 dBc. Fix: the offset is read
  with the window's ends, right after the operating point.
- **The loop known-answer deck read no loop (tests/cases/loop_known.sp).** Its sign parameter
  was named sgn, which ngspice's expressions take as the sign function: the transconductor
  {sgn*1e-3} came out 0 and Tian's formula divided by zero. Fix: the parameter is fb.

- **The gain bench grew to 4.7 GB (a hand run of four gain runs side by side, 2026-12-24).**
  Each of its 226 AC runs kept a plot of every node; three corners side by side took 14 GB of
  the machine's 24, and four more at other input CMs would have run it out of memory. Fix: the
  sweep destroys each point's plot once its gain is written: 111 MB, every figure as before at
  typical (range 39.5216 dB, gain error 0.750655 dB; `signoff sim signoff/begal.toml gain
  --corner typical`, 4 min 26 s).

## Layout

Stage 1 (`layout/gain_stage.py`, `signoff/gain_stage.toml`).

- **LVS refused the schematic (lvs).** ip/gain_stage.spice held the wire estimates cw_outp,
  cw_outn, cw_srcp, cw_srcn and cw_tail, ideal capacitors that no layout can hold. Fix: removed;
  the extraction now gives the wiring (183 fF in all, C only).
- **Cnt.g, Gat.a, Gat.b on the mirrored pair units (drc, 8 + 20 + 20).** The script took a
  PCell's fingers in the PCell's own order, which the x mirror reverses, so the gate bar of each
  mirrored unit ran from its rightmost finger's left edge to its leftmost finger's right edge:
  narrow poly corners at the fingers, and contacts 0.07 um beyond the bar's ends. Fix: fingers
  sorted by x after placement.
- **V1.c1 on every source and drain via (drc, 600).** The nmosHV PCell draws its stripes'
  Metal1 only as wide as the contacts (0.16 um, M1.c = 0), too narrow for a 0.19 um Via1 with
  0.01 um each side. Fix: Metal1 widened to 0.27 um under each via column.
- **Pair asymmetric in its wiring (extraction).** Row 2 first had its straps in the mirror order
  of row 1 without swapping the nets, so srcn lay next to the gate lines in both rows: inn-srcn
  7.1 fF against inp-srcp 4.9 fF, srcp-tail 21.3 against srcn-tail 17.5 fF. Fix: row 2's
  straps mirror row 1's with srcp and srcn exchanged (now 5.00 / 4.98 fF and 19.44 / 19.33 fF).
- **Stage-1 gain at fast_hot (stage1_gain row).** 11.64 dB against the architecture's 12 dB at
  VC_MAX, on the schematic too: the circuit's sizes set it, not the drawing. With the narrow
  pair and the fixed-gain stage that budget no longer applies (stage 1 now gives 4.8 to 8 dB at
  VC_MAX and the chain's max_gain row holds the gain), so the stage's own row is its -3 dB
  bandwidth alone, the figure that the drawing can move (1476 MHz at slow_cold, extracted).
- **LU.b and M1.b with the wider tail (drc).** The tail at 400u in 10u fingers made the stage
  60 um wide, and the pair's middle lay more than 20 um from any substrate tie (LU.b, 6
  places); 20 fingers of 20u gave a Metal1 notch at the ring's corners (M1.b). Fix: 25
  fingers of 16u, 39.9 x 65.0 um.

## Runs outside CI

- **Figures missing from signoff sim's summary.** The summary line of `signoff sim` lists at most
  30 figures with five digits, so seq_smoke's `missing_edges` and `level_errors` did not appear in
  it. Fix: `crossings/runs.py` takes figures from each run's `run.log` and `post.log`, and uses the
  summary only to tell a finished run from a failed one.

- **Crossings' THD runs over 30 mismatch samples (make crossings, thd-map).** Once the row
  thd_mismatch (samples 30) fed on the thd bench, `signoff sim ... thd` ran the 30 samples as
  well as the nominal run, so each THD case of the crossings took 30 runs and its folder held
  31 runs, which crossings/runs.py refuses. The same held for benches/thd_sweeps.py. Fix: both
  pass `--samples 0` (nominal runs only), as does `make thd-vc`; the crossings were run again.
- **Stability figures not read at the crossings (make crossings).** crossings/runs.py still
  listed the stability bench's loop names of the first circuit (pm_acq_max and so on), which
  the bench no longer prints since the loops were broken apart (R14): every stability case gave
  "not printed". Fix: the names of the present bench (pm_offset_acq_max, ... pm_servo_min, and
  the peaking peak_db_*), and the crossings run again.

## AGC mode

Hand runs of benches/agc.sp's chain b (100, 1000 mVppd) and chain a (32, 320 mVppd) at typical
(one copy each, 1.5 us), then `signoff sim ... agc` runs.

- **Detector gates pulled 1.5 V low at wake-up.** The first cut biased the coupled gates from
  an NMOS diode fed by a 10 uA mirror. In power-down the pins float near 2.7 V; at wake-up they
  fall about 1.5 V and the two 2 pF couplings pull the gates and vg with them, which the
  mirror recharges at 10 uA. rect started at 0 V and needed about 1 us to reach its level, the
  error read -170 mV throughout the first ACQ and the loop drove vci to 0.68 V. Fix: vg from an
  NMOS follower, and the gates held on vg while INT_RST is high, so the couplings take the
  pins' move during SETTLE.
- **The pins' common-mode drift read as amplitude.** With the replica's gates around vg, the
  error sat at -9 to -15 mV for 150 ns after ACQ began with only 34 mVppd at the load, and the
  loop moved VC the wrong way by 0.18 V. The pins' CM still falls from 1.31 V to 1.16 V over
  300 ns after wake-up; behind the couplings a CM move reaches both gates, and a min-selector
  passes it at unit gain. Fix: the replica's gates ride on the gates' own CM (cmg, 20 k from
  each gate), so rect and repl move together.
- **Climb from VC_MIN too slow (attempt 1 of the start value).** Below the target the error is
  at most the detector's full scale, 20 to 26 mV, so the loop climbed from 0.78 V to 1.17 V in
  280 ns (2.2 V/us on 2.4 pF). From above the error grows with the amplitude and the OTA runs
  at its 30 uA limit.
- **VC_MAX start kicked the offset loop (attempt 2 of the start value).** Starting at 1.69 V,
  VC settled within 100 ns, but in the first burst's first clocks the 20 mV input offset at
  full gain put 0.52 V at the pins (chain a), and the offset was still 4.7 mV off at 500 ns.
  Fix: the start value at mid-window (1.42 V at typical), so the climb from below is at most
  about 0.15 V and the kick is that of about +8 dB of gain.
- **Target 0.8 dB off twice.** 365 mVppd at the load with R_t/2 of 40 um (replica on vg), 437
  mVppd with 44 um once the replica moved onto cmg. Fix: 40 um, 402 to 414 mVppd at typical.
- **Hold droop figure dominated by the simulator.** With vforce on vci, the current read at
  rshunt = 1e12 was -18.2 pA at 1.4 V, of which V(vci)/1e12 is only 1.4 pA: rshunt also sits
  on every internal node tied to vci through a gate or plate resistor (11 of them). Fix:
  benches/agc_hold.sp reads the current at rshunt = 1e15 and 2e15 and extrapolates to none;
  the devices give -15 fA at fast_hot.
- **agc.sp's traces refused by the measure.** Two solver steps 1e-14 s apart printed as one
  time, and measure/agc.py rejects a repeated time. Fix: the bench linearizes its traces onto
  the 20 ps grid before wrdata.

## Model

- **Stage law 0.38 and 0.41 dB from the stages (model fit, typical).** Eq. (6) with the cascode
  divider alone, fitted to each stage's VC sweep, missed stage 1 by 0.38 dB and stage 2 by
  0.41 dB, and adding the tail's current falling with VC still left 0.21 and 0.26 dB, over the
  0.25 dB allowed a stage. Cause: near VC_MAX the pair leaves triode and its gm stops
  following Vds. Fix: gm1 limited at beta Vov in the law (gm1 = beta Vds / sqrt(1 + (Vds/Vov)^2));
  0.006 and 0.087 dB. With that term the fit leaves the divider at 0 at typical, so the
  divider's share of the curve is taken by a and B there.
- **Six-parameter fit caught in a local minimum.** Started from one guess, stage 1's fit
  stopped at 0.16 dB with the divider large. Fix: the five other parameters first, from a grid
  of starts with the divider at 0, then all six from the best of them.
- **Model gain 0.055 dB low after large VC steps (model test).** After a 0.13 V step the load's
  100 pF coupling (87 ns) was still settling one period later. Fix: the Icarus bench settles
  `+settle=N` periods; the model bench's 4 mV steps need one, the test's large steps 20.
- **Model bandwidth 19 to 23% low (R32).** One real pole a block at its own -3 dB point gave
  611 to 667 MHz against the bandwidth bench's 796 to 827 MHz: the blocks are second order and
  flat in band, so one pole takes loss from the band that they do not have. Fix: one
  second-order section a block (pole pair with Q, and a zero), fitted to the block's response.
- **Section fit stopped at its start (fit test).** The first section fit worked in seconds, and
  the Levenberg-Marquardt steps of its Jacobian (1e-6 of max(1, |p|)) were ten thousand times
  the time constants, so every synthetic section came back as its starting guess. Fix: the
  time constants in ns; the synthetic sections fit back within 1e-6 dB.
- **Stage 1 is not a pole pair (model bench, typical).** Without a zero, stage 1's section
  missed its response by 0.19 dB over the band (0.43 dB up to 2 GHz), with its +0.06 dB of
  peaking at 300 MHz and a fall steeper than a pair's. Fix: every section may take one zero,
  and the fit leaves it out (fz = 0) when it lands over a hundred times above the band; stage 1
  then fits within 0.0013 dB, with its zero at 1.7 GHz.
- **The blocks' product 1.5% above the chain's bandwidth (model bench, typical).** The
  product of the five block responses gave 839.4 MHz against 826.7 MHz for the chain. Node
  by node, the chain's buffer lost 0.18 dB more at 800 MHz than in its block run: the
  integrator's sense switches (on in hold) and resistor ends load the pins. Fix: stage 2's
  block run loads the pins with the integrator and its OTA in hold.
- **Complex responses at f_pre read from the operating point (hand run).** `ac lin 1 {f_pre}
  {f_pre}` in a control section does not expand the braces, the analysis did not run, and
  `print` gave the operating point's real values with zero imaginary parts, without an error.
  Fix: f_pre goes in through a source (in GHz) read back after `op`, as the window's ends do.
- **Model wake-up 95 to 287 ns early (R33).** The model's bias time constant was a constant
  (20 ns, no delay), and it had no gain step in acquisition. The bias run shows nothing at the
  pins for about 80 ns after PD_N (the mirror lines charging from the 100 uA reference), then
  a rise of about 11 ns. In acquisition, the integrator's 10.5 k resistor passes the pins'
  signal to ctl at the data's frequencies (ctl over the pins -22.7 dB at 622 MHz against
  -91 dB in hold), and the gm cells return it: the loop composed from the block runs gives
  -1.09 dB at typical, the 1.07 dB that R38 found at the load. Fix: bias_delay and tau_bias
  from the bias run, acq_gain from the composed loop.
- **Detector read as a mean detector, 19.9 mV off (detector block run, typical).** The
  min-selector taken as instant (m = -n ln cosh(gates / 2n), the mean of m through the
  filter) missed the detector's error against 622 MHz sine amplitude by up to 19.9 mV, and
  the block's slope at large amplitude, -0.195 V/V against the peak-to-peak, lay between a
  mean detector's -gain/(2 pi) and a peak detector's -gain/4. Cause: the 20 uA tail cannot lift
  rect within a cycle of the sine, so rect rides near the lower gate's peaks. Fix: rect as a
  state, C rect' = I (1 - exp((rect - m)/n)), with det_slew = I/C fitted with n (1.6e8 V/s and
  55.5 mV at typical): 0.12 mV.
- **Release block ran ctl into its rail (hand run, typical).** With the sense inputs held at
  the pins' CM, the integrator in acquisition integrated the OTA's offset with the loop open,
  and ctl sat 1.02 V above ref before ACQ fell, where the OTA's response to the switches'
  charge is not the chain's. Fix: the bench closes the loop at DC (the sense inputs' difference
  is ctl - ref through a controlled source); ctl then rests 0.04 mV from ref.
- **Model wake-up 33% early after the offset-loop repairs (model bench, typical).** With the
  acquisition resistors moved ahead of the switches, acq_gain from the block runs is -0.013 dB
  and the model's wake-up ended with its offset loop, at 264.1 ns, against 394.1 ns for the
  transistors (wake_error_pct 33.0, `signoff sim ... model --corner typical --out
  build/model_t1`). The transistors' wake-up now ends at a glitch when ACQ falls: -36 mV and
  +30 mV of offset at the pins (means over two pattern periods) and 464 mVpp at the load for
  about 5 ns. Cause: the acquisition switches' channel charge, NMOS and then PMOS after the
  shifter's skew, kicks ctl by -94 and +51 mV within 3 ns (release block run). Fix: the kick
  as two charge packets from `model/release_block.sp`: 393.3 against 394.1 ns, wake_error_pct
  0.20 (`--out build/model_t2`, typical).
- **Closed-loop test read the settling time over a large step.** The model's AGC, slowed
  twentyfold, took 505 ns to come within 10% of a 30 mV step against 452 ns from the loop's
  time constant at its settled point (11.6%), since the detector's and the stages' slopes
  change over the step. Fix: the test fits the approach's time constant where the step is
  under 30% of its size, which is the linear loop's.
- **The model as shipped ran an earlier circuit.** Its built-in set, which a system
  simulation runs without +begal_params, was typed in from the first fits and never
  refreshed: bias_delay 0 and tau_bias 20 ns against the fitted 82 and 11 ns, agc_c 1.86 pF
  against 5.77, the start follower's sink 42 uA against 120. Run with it against the typical
  chain the model's gain was 0.56 dB off (builtin_error_db; the row allows 0.5), while the
  model bench's 0.10 dB held for the set it fits in its own run. No check compared the two.
  Fix: the set is one generated block (`model/builtin_params.py`) and the model bench sets it
  against its own fit at typical (rows model_builtin, model_builtin_gain); regenerated from
  the run at commit 6bff4b5: 4e-5 % and 0.101 dB (`signoff sim signoff/begal.toml model
  --corner typical`). A closed-loop test of the model's AGC had used the built-in capacitor
  and no longer settled within its run on 5.77 pF; it now sets its own.

## Datasheet records

- **ACQ_CYCLES search read no run (make acq-cycles, first start).** With `--at acq_cycles=N`
  signoff sim names the run folder `CORNER_acq_cycles_N.0`, not `CORNER`, so the search would
  have found no wake-up files after its first two runs. Fix: `crossings/acq_cycles.py` takes
  the one folder of the corner under `spec/wakeup/`, and fails on none or two; the two runs
  already made were kept.

## AGC mode

- **Stability bench's detector transient stalled at its third amplitude step.** With both
  copies of the top in the deck, the detector's PWL amplitude (50 ps ramps) stopped the
  transient at the breakpoint of its third level, at 120 ns, with a 2.5e-23 s timestep, on a
  different node each time (vc_a, vpin_d, the vci hold source). Moving the breakpoints by
  0.3 ns moved the stall with them; the detector alone ran through. Fix: the amplitude is a
  B source with 25 ps tanh edges, so the transient has no breakpoint there.
- **AGC loop margin 27 to 42 deg against the stability row's 60.** Stability bench, schematic
  (stage 1 extracted), composed by measure/agc_margin.py: least margin 30.9 deg at typical
  (100 mVppd, VC 1.439 V, 107 dB/V, crossing 13.9 MHz), 27.1 deg at slow_cold (100 mVppd,
  116 dB/V, 15.5 MHz), 38.1 deg at fast_hot (320 mVppd, 94 dB/V, 11.5 MHz). Cause: at the crossing the detector's 39 MHz pole takes 19.5 deg and
  the error OTA's path to vci (H) 39.6 deg beyond its integrator, as two poles near 40 MHz
  would. The plan's detector pole is 5 times the crossing, and agc_loop's mirrors are sized
  for poles above 90 MHz. That was attempt 1 (hold capacitor 1.5 pF), with which the AGC rows
  were met at every corner (agc_settle 255 / 255 / 285 ns at typical / slow_cold / fast_hot,
  agc_release 0.08 dB or less; deck bench agc, schematic, stage 1 extracted). The path's lag
  beyond the integrator grows about 4 deg per MHz of crossing at every corner.
- **AGC hold capacitor 5.4 pF: margin met, bursts not steady (attempt 2).** With 5.4 pF the
  crossings fell to 2.0 to 5.7 MHz and the AGC margins rose to 66.8 to 81.3 deg (stability
  bench at the three corners). But the agc bench stopped on its steadiness check: at fast_hot
  the first burst of chain a (32 mVppd, the flattest settled slope, 46 dB/V) still moved
  1.04 dB and 27 mV over ACQ's last 100 ns, and at typical 5.8 mV of offset (`signoff sim
  signoff/begal.toml agc --corner C`, the command bench). Below the target the loop climbs at
  Gm x 30 mV / C, about 2 V/us on 5.8 pF, from a start value 0.2 V under that input's settled
  VC at fast_hot, and the start switch's 40 uA sink moves the larger capacitor only about
  55 mV in AGC_START's clock.
- **AGC attempt 3: 4.0 pF and the start value at about 1.52 V, margin 59.6 deg.** The margin's 4
  deg per MHz put the steepest crossing at 6.7 MHz for about 63 deg at slow_cold, and the start
  value moved up by 0.1 V (IREF's share of the reference, 10 to 11.4 uA) so that the quietest
  input would climb at most about 0.1 V. The stability bench read 59.6 deg at slow_cold (100
  mVppd), 62.1 at typical and 66.2 at fast_hot, under the locked row at slow_cold, and the
  wake-up in AGC mode at fast_hot (wakeup_agc, ACQ_CYCLES 30) ended 5.5 dB under the target
  with 67 mV of offset at release, 1462 ns. The agc bench runs of this attempt were stopped
  unfinished. Kept: attempt 2 (5.4 pF, start value 1.42 V), the only one that keeps the locked
  stability row at every corner; its AGC rows stand pending with these figures. The way out
  is in the loop's poles, not its capacitor: the detector's envelope pole (39 MHz, the
  rectifier's tail current against the wells and junctions on its common source) and the
  error OTA pair's drain poles, raised to about five times a 15 MHz crossing, would give the
  speed of attempt 1 with the margin of attempt 2.

- **agc_loop's two followers: 28 to 50 deg of phase margin, and the stability bench read
  neither.** The guard follower (g) and the start-value follower (vst) are two-stage Miller
  amplifiers in unity feedback. Broken at their feedback gates in the stability bench's loops
  deck (Tian's probe), the guard read 39.8 / 50.2 / 29.2 deg at typical / slow_cold / fast_hot
  and the start-value follower driving vci (AGC_START high) 34.5 / 42.3 / 28.3 deg. Cause: the
  second stages ran 20 and 40 uA into what they drive (g carries the wells and middle nodes of
  every switch on vci, vst the 5.8 pF of vci through the start switch), so the output pole sat
  at the crossing; the start follower had been sized for the 1.5 pF hold capacitor. Attempts,
  hand runs of the loops deck at the three corners: (1) both second stages doubled at the
  mirror's density: guard 63.3 and start-value follower 36.9 deg at fast_hot; (2) with the
  start follower's Miller capacitor at 2 pF: 61.7 deg; (3) its second stage at 120 uA with
  2 pF: 69.9 deg, and the guard's capacitor at 1.3 pF: 70.0 deg, but the 10 uA tails then
  slewed the capacitors at 5 and 7.7 mV/ns: vst, which wakes from VDDA, was still at 3.1 V
  at the first AGC_START, 150 ns after the enable, and at 2.36 V after 300 ns (mode_change
  deck, typical; 1.42 V after about 200 ns before). Fix: the
  guard's second stage at 60 uA with its 1.0 pF kept (the wake's slew as before); the
  start-value follower's second stage at 120 uA with 2.0 pF, and a 40 uA tail with 5 k in each
  source of its pair, so the pair's gm stays near its 10 uA value while the tail slews the
  2 pF at 20 mV/ns; at the first AGC_START vst is now 0.1 V under its value (0.4 to 0.55 V
  over it before, mode_change deck, typical). Stability
  bench (`signoff sim signoff/begal.toml stability`, schematic): guard 82.6 / 90.4 / 74.4 deg,
  start-value follower 78.9 / 86.0 / 71.3 deg driving vci and 105 / 111 / 99 deg unloaded;
  the row's least margin is the OTA loop's again (66.87 deg at slow_cold). At the crossings
  fast_hot_low, slow_hot and fast_cold_high (`signoff sim crossings/crossings.toml stability`)
  the guard reads 74.3 / 84.6 / 79.2 deg and the start-value follower 72.9 / 81.8 / 75.4 deg
  driving vci. The guard's slow
  wake from VDDA still moves vci in the mode_change row (1.83 mV at slow_cold, 1.55 before).
  The pending row wakeup_agc (32 mVppd, whose settled VC is near the top of the window) moved
  from 1515 / 1603 / 394 ns to 1314 / 1595 / 703 ns at typical / slow_cold / fast_hot
  (`signoff sim signoff/begal.toml wakeup_agc`): its fast_hot figure had come from the start
  value standing far above its mid-window value at the first AGC_START. With the start
  reference itself made four times faster (divider and IREF share scaled, a hand trial) vst
  stood 50 mV under its value there and fast_hot read 799 ns, so a start value that is ready
  at wake-up does not by itself bring that corner under 600 ns.

## CI time

- **The section fit chose a mirrored solution (clean-clone CI of 3d476cd, pytest).** With NumPy
  2.4.6, which the clean clone installed, tests/test_model_fit.py's peaking section fitted
  back with t1 and t2 negative: the magnitude holds them only squared, so -t is the same fit
  as t, and the first of several starts with equal residual won; the sign check then called
  it unconverged. Fix: measure/modelfit.py takes the time constants' magnitudes before the
  check.

- **CI took 63 minutes against its 30.** Clean-clone CI of 030acd5 on 8 cores. Cause: the AGC
  benches added about 9000 CPU-seconds, and signoff starts the runs in the order of the rows,
  the specification's first, so the agc bench's two-copy transient (1574 s at typical, one
  ngspice thread) started late and ended last, with the planted faults' three model-bench
  runs (719 s each, their transistor runs one after another) after it. Single runs at typical
  (`signoff sim signoff/begal.toml BENCH --corner typical`, seven at a time): wakeup 1210 s,
  model 719, wakeup_agc 567, stability 467, gain 396, reacquire 361, burst 358, mode_change
  152, thd 127 (33 runs), offset 44 (30 runs). Three quarters of a transient's time is the
  devices' evaluation (offset bench: 33.6 of 40 s in matrix loads, 2.8 Newton iterations a
  point); each operating point takes about 1200 iterations of gmin stepping (plain Newton
  does not converge in 2000), so the gain sweep and the searches are bound by their
  operating points, and neither KLU (403 against 396 s, gain) nor rshunt, gminsteps or
  gminfactor changed that much. Fixes, each checked against the old figures at typical:
  - thd: steps of at most 50 ps in place of 10 ps (-44.317 against -44.311 dBc, 53 against
    127 s) and the mid-range VC by regula falsi to 0.002 dB in place of 18 halvings
    (-44.315 dBc, vc_mid 1.3876 V).
  - The long transients (wakeup, wakeup_agc, agc, burst, reacquire and the model bench's
    wake-up) at reltol 1e-3 with steps up to 1 ns: wakeup's t_wake 400.622 against 400.607
    ns, release step 0.370 against 0.380 dB, final offset -0.264 against -0.273 mV (55421
    points against 88888, 759 against 1210 s); burst eye 809.3 against 811.8 mV; reacquire
    5.467 against 5.464 mV; the model bench's transistor wake-up 394.10 against 394.10 ns.
    mode_change, which reads VC to a fraction of a millivolt in HOLD, keeps 1e-4. Steps of
    1 ns alone with reltol 1e-4 gave 88943 points, no fewer: the error, not the limit,
    sets the step there.
  - agc: one chain a run, chain a and chain b side by side in two ngspice processes, the
    block runs beside them: 523 s at typical in place of 1574. The two single-chain traces
    against the two-copy run: 4.8 and 4.0 mV rms at the load on about 1 V, 100 ns means at
    the pins within 0.16 mV; the first burst's steadiness 0.065 dB and 5.80 mV against
    0.034 dB and 5.81 mV.
  - model: its three transistor runs beside its block runs, 353 s in place of 719 at typical,
    every figure as before.
  - model (again, after the clean-clone CI of 3d476cd took 32 minutes, its last 395 s the
    planted model fault's three model-bench runs on a machine otherwise idle): the block runs
    side by side where no block waits for another's figure, and the chain's gain sweep in
    three parts of the window side by side; at typical 152 s in place of 353, every figure as
    before to the printed digit (model_error_db 0.10087, bw_error_pct 1.2821, rel_fit_mv
    21.303, wake_error_pct 0.19668; `signoff sim signoff/begal.toml model --corner typical`).
    A first cut started the release block before stage 2 had found the pins' CM and read
    rel_fit_mv 23.04: the release now waits for it.
  - The own rows ordered longest runs first, and the tests beside the sign-off in `make
    check`.
  Tried and left: a tanh-edged preamble in place of the pulse's 50 ps ramps (303 against
  389 s for chain a, but 3.4 mV on the pins' 100 ns means and up to 18% on a 5-period
  amplitude at the steps: another stimulus, not the bench's).
- **The stability bench simulated the whole top twice in every run: 358 CPU-seconds at
  typical.** One deck, one ngspice process, both copies of the top (for Tian's two
  injections) solved through the chain's 35 AC points, the detector-alone transient and the
  four integrator runs, which read copy a alone. Fix: a command bench (`benches/stability.py`)
  whose parts run side by side in folders of their own: the loops on two copies, the chain
  and each integrator run on one (`stability_one.inc`), the detector as its own small
  circuit. CPU-seconds at typical, the old deck at 3d476cd (read between its parts) against
  the new bench's parts (`stability_cpu.txt`, two runs): loops 52 against 32 and 46, chain
  134 against 37 and 41, detector with the pins' operating point 135 against 12 and 15,
  integrator 36 against 10 and 15; the whole `signoff sim signoff/begal.toml stability
  --corner C` 378 against 93 and 119 CPU-s (6:17 against 0:41 and 0:49) at typical and 310
  against 99 (5:09 against 0:45) at fast_hot. Every figure the same to its six printed
  digits at both corners (pm_min_deg 68.4955 and 66.9023 deg), the detector's trace within
  1e-11 V and the gain and H files within their last digit; slow_cold not run.
