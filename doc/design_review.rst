.. ==========================================================================
.. design_review.rst : design review of the BEGAL plan, cases and fixes
.. ==========================================================================

BEGAL design review
===================

The plan was reviewed by reading it against the specification. The first review's findings
(R1 to R11) were fixed in the plan before any circuit was drawn; the cases S1 and S2 came
after the first circuits. The first circuit's own review and the reading of the plan's
revision 2 gave R12 to R21. The distortion repair that followed (a narrow stage-1 pair, a
stronger stage 2, the fixed-gain stage post_amp and a wider control window) had one reading
review of its own (T1 to T5), and the second offset injection that came out of it
(offset_gm2) another (U1 onwards). A review of the release, with op points and short runs at
slow_cold and fast_hot, gave R22 to R38; the plan's revision 3 (the AGC mode) was read once
more (R39 to R43), and the AGC's detector and loop had one reading review of their cell plan
before they were built (V1 to V5). Faults found later in the project's own benches, model
and documents are F1 onwards. The runs that cover each case, and what they show now, are
kept in ``doc/review_runs.md``.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Square-law gm overestimated the stage gain; max gain 8 dB at fast_hot
     - High
     - gm from gm/Id, stage top gain gm x R_L >= 4 at fast_hot
     - gain bench at typical and fast_hot
   * - R2
     - THD about -28 dBc at 400 mVppd, mid-range gain
     - High
     - I_tail x R_L >= 2.5 x swing, stage 2 a scaled copy; not enough (see failures)
     - thd bench
   * - R3
     - A rail header has no headroom at 3.0 V, slow, cold
     - High
     - Loads to VDDA, servo sinks at stage 1's outputs
     - ratings bench (CM error, sink currents), gain at slow_cold
   * - R4
     - Bandwidth budget mis-added, 585 MHz at slow_cold
     - High
     - Product of real poles with each node's capacitance
     - bandwidth bench at slow_cold
   * - R5
     - Model of two ideal stages cannot agree within 0.5 dB
     - Medium
     - Cascode degeneration and tail resistance in the model, fitted per corner
     - model bench, row model_agreement at every corner
   * - R6
     - Window choice reads a lower top than a valid window gives
     - Medium
     - Highest-topped valid window, 2 mV steps
     - gain-fit tests
   * - R7
     - AC reference on the coupling high-pass
     - Medium
     - AC benches in hold, 20 MHz reference; with ACQ high the offset loop raises the response up to 3.0 dB near 50 MHz (its phase passes -180 deg above its 6.3 MHz crossing), only while READY is low
     - bandwidth-measure test; bandwidth_acq review run (doc/review_runs_record.md); stability bench's peak_db_offset_acq_max
   * - R8
     - Offset cell's DC shifts both curves
     - Medium
     - Matched current returns, servo senses at the gates
     - ratings bench (gate CM)
   * - R9
     - Integrator released while the chain still wakes
     - High
     - SETTLE state with INT_RST held, last exit from each band
     - wakeup bench, wake-measure test
   * - R10
     - Planted fault could not fail
     - Medium
     - Fault on the servo's sink gate pull-down
     - faults check on pd_current
   * - R11
     - Gate oxide sees 3.6 V at fast_hot
     - Low
     - L >= 0.6u where a gate sees the supply; worst voltages printed
     - ratings bench at fast_hot
   * - S1
     - The logic shifters were sized only at the locked slow_cold corner (VDDL 1.08 V with
       VDDA 3.0 V); at VDDL 1.08 V with VDDA 3.6 V and -20 C the PMOS loads are a third
       stronger, and a marginal shifter would never flip, so PD_N would stay low
     - High
     - Pull-downs sized at VDDL 1.08 V, VDDA 3.6 V, -20 C against slow and fast PMOS
       (3.8 times the load's current with slow NMOS and fast PMOS)
     - shifter_cross bench; row shifter_crossing (ss, VDDA 3.6 V, -20 C) in
       ``signoff/begal.toml``; the slow-N, fast-P case is a hand run (the tool sets one
       process per corner)
   * - S2
     - The offset acquired at VC_MIN, where the loop is 36 dB slower, reappears amplified
       (about 118 mV) when VC is raised in HOLD, with READY still high, and only a full
       power-down could acquire again
     - High
     - REACQ input: in HOLD a rising REACQ returns to ACQ for ACQ_CYCLES clocks with READY
       low, without power-down; the user pulses it after raising VC
     - seq_smoke bench (REACQ timing); reacquire bench and row reacquired_offset: woken at
       VC_MIN with a 10 mV input offset, VC raised to VC_MAX, the pins show 225 mV until REACQ
       and 4.5 mV after it (typical)
   * - R12
     - THD 13 dB short: -21.6 dBc at fast_hot, the stage-1 pair at 112 mV a side against 0.155 V of overdrive
     - High
     - Narrow stage-1 pair (28u), stage 2 at 1.45 mA, degenerated fixed-gain stage post_amp before the buffer
     - thd bench at every corner with each stage's HD3; ``make thd-map`` (doc/thd_map.md) and ``make thd-step`` (doc/thd_step.md)
   * - R13
     - Gain error pinned near 1.0 dB by the highest-topped window
     - Medium
     - gain_error_db is the least error of windows topping 16 dB; max_gain_db the highest valid top
     - tests/test_gainfit.py (curves whose windows differ, both sweep orders, a curve topping under 16 dB)
   * - R14
     - Stability figure read the OTA's own loop, and a failed measure kept the last loop's value
     - Medium
     - Offset loop broken at the gm cells' ctl, OTA and servo as loops of their own, measures cleared, a missing crossing fails
     - stability bench, each loop printed
   * - R15
     - Bandwidth margin 4.9% before stage 1 was drawn
     - Medium
     - Narrow stage-1 pair and the degeneration zero of post_amp: >= 660 MHz on the schematic
     - bandwidth bench at every corner with stage 1 extracted; stage1_bandwidth row in signoff/gain_stage.toml
   * - R16
     - A held (regulated-cascode) drain removes the dB range
     - High
     - Not built; the repair works on swing against drop
     - gain bench guards any repair
   * - R17
     - The named boosters could not drive the cascode gate
     - Medium
     - Moot with R16
     - none: not built
   * - R18
     - The boosters' common-mode loop is stronger than the differential one
     - Medium
     - Moot with R16; a new loop is broken in both modes
     - stability bench
   * - R19
     - The overdrive rule did not fit the headroom: tail near 0.28 V at VC_MIN, slow_cold
     - Medium
     - Condition: both pair devices in triode at the input peak with 20 mV spare, tail Vds >= 0.2 V at VC_MIN, slow_cold. The pair condition holds (118 mV spare); the tail does not quite (T3)
     - ratings bench; hand run of the operating point (T3)
   * - R20
     - Stage 1 cannot carry half the gain within its drop
     - High
     - Gain moved after the VGA stages (post_amp), stage 1 at a narrow pair
     - thd bench, each stage's HD3
   * - R21
     - The gain measure's figures could vanish for a curve topping under 16 dB
     - Medium
     - Fallbacks of revision 2
     - tests/test_gainfit.py, curve topping at 15.5 dB
   * - T1
     - With mismatch the offset loop rails at mid-range: stage 2's offset stays in the path, THD -34.8 dBc on one of six seeds at fast_hot
     - High
     - offset_gm2: a second steering pair from ctl into stage 2's outputs, +-72 mV of reach there
     - row thd_mismatch (30 samples at typical); hand runs at fast_hot (U-series)
   * - T2
     - The stability bench's include was stale; regenerated, the OTA loop has 63 deg at slow_cold
     - Medium
     - make_loops.py --check first in the stability bench (benches/stability.py), so a stale include fails the run
     - stability bench at every corner
   * - T3
     - VC_MIN = 1.17 V leaves stage 1's tail at 0.186 V at slow_cold, 58 mV out of saturation, -10% current
     - Medium
     - Tail line vbt at 1.6 uA/um, tails 400u and 900u: Vdsat 0.17 V, so stage 1's tail is in saturation at VC_MIN, slow_cold (6 mV to spare, 583 uA against 629 at VC_MAX). R19's 0.2 V of Vds is still not met (0.175 V); lowering VC_MIN further would trade it against T4
     - hand run of the operating point at slow_cold, VC 1.13 to 1.17 V
   * - T4
     - dB-linear range 37.9 dB at fast_hot, under the design aim of 38 (limit 36)
     - Medium
     - Open: 37.5 dB with the tail line (gain bench, fast_hot); a lower VC_MIN widens it but puts stage 1's tail out of saturation at slow_cold (T3)
     - gain bench at fast_hot
   * - T5
     - At VC_MIN about 1.8 mV at post_amp's input rails the loop; the integrator winds up and a later VC step leaves the chain saturated for > 10 us
     - Medium
     - offset_gm2 (as T1)
     - hand runs with an offset at post_amp's input (U-series)
   * - U1
     - offset_gm2's path does not fall with VC: in acquisition at VC_MAX, slow_cold, the offset loop had 52 deg at 26 MHz and the OTA loop 52 deg
     - High
     - Acquisition resistors 4.1 k to 10.2 k, hold resistors 426 k to 596 k a side
     - stability bench at every corner
   * - U2
     - Hold crossing 132 kHz at VC_MAX, slow_cold, against the plan's high-pass of at most 100 kHz
     - Medium
     - Hold resistors to 596 k (as U1)
     - stability bench, ugf_offset_hold_max_khz
   * - U3
     - THD -37.2 dBc on one of six mismatch seeds at fast_hot: offset_gm2 corrects after stage 2's pair, whose own imbalance gives HD2
     - Medium
     - Not changed: the row's limit (-35) holds on every seed run; injecting at stage 2's inputs would lose reach at VC_MIN
     - row thd_mismatch at typical; hand runs at fast_hot
   * - U4
     - Acquisition at VC_MIN crosses at 1.5 to 1.8 MHz: 240 ns is under three time constants there
     - Low
     - Not changed: at VC_MIN the offsets left at release are small at the pins, and hold goes on removing them; the wake-up row is run at VC_MIN and VC_MAX
     - wakeup bench (both VC), stability bench (ugf_offset_acq_min_mhz)
   * - R22
     - One sigma of stage-2 cascode mismatch leaves -111 mV at the pins 100 ns after VC steps from VC_MIN to VC_MAX in HOLD (slow_cold): the correction's split between the gates and stage 2's outputs is right at one VC only
     - High
     - In AGC mode VC is frozen in HOLD and both loops acquire together at each REACQ; in manual mode REACQ after a VC change stays the rule and the datasheet gives the figure
     - agc bench (REACQ per burst); ``make vc-step-hold`` (30 samples, slow_cold, manual mode), recorded
   * - R23
     - THD at 400 mVppd holds only from about 0 dB of gain up: -21.5 dBc at VC 1.20 V, typical
     - High
     - The datasheet gives THD against VC at every corner and the largest input for -35 dBc; the gain-cell redesign is the next work
     - ``make thd-vc`` at three corners, recorded
   * - R24
     - Every wake-up drives the load's CM about 1 V below ground: in power-down the pins float up and charge the couplings
     - Medium-high
     - Pins high-impedance in power-down and SETTLE (switches between the output followers and the pins), so the couplings keep their charge; the first power-up after the supply still charges them
     - sleep_wake bench, figure load_cm_mv after a 10 us sleep, row wake_load_cm (<= 50 mV, every corner); the wakeup bench prints the first power-up's figure
   * - R25
     - The CM servo's sinks give 46% of the output noise and burn 5.9 mW at fast_hot
     - Medium
     - Not in this revision: the servo's redesign comes with the gain-cell redesign
     - noise bench at fast_hot (stretch row)
   * - R26
     - The input CM has about +-50 mV of room at slow_cold
     - Medium
     - Not in this revision (as R25); the datasheet states 1.4 V
     - none yet
   * - R27
     - Stage 1's own bandwidth row passed without the servo and stage 2 on its outputs
     - Medium
     - The bench loads the stage as the chain does; the miss stands pending with its figure, the limit kept
     - row stage1_bandwidth of signoff/gain_stage.toml (pending: 1200 MHz at slow_cold)
   * - R28
     - No single VC window meets 36 dB at every corner
     - Medium
     - The datasheet gives each corner's window and the span of the window common to all
     - gain bench's vc_low_v and vc_high_v at three corners
   * - R29
     - Glitches at the pins as INT_RST and ACQ fall
     - Low-medium
     - Not in this revision
     - none yet
   * - R30
     - Devices see 3.6 V against the model's 3.3 V maximum drain-source voltage
     - Low-medium
     - Not in this revision; the datasheet's ratings section gives the figures
     - ratings bench
   * - R31
     - The gain fit accepted a falling curve
     - Low
     - Only windows rising with VC count; a sweep with none fails
     - tests/test_gainfit.py (falling curve, falling part)
   * - R32
     - The model's bandwidth is 19 to 23% low: one real pole a block
     - High
     - Second-order sections fitted from the block runs
     - row model_bandwidth (within 5%, every corner)
   * - R33
     - The model's wake-up is 95 to 287 ns early, its bias time constant a constant
     - High
     - Bias settling and acquisition gain from block runs
     - row model_wake (within 10%, every corner)
   * - R34
     - The THD and loop-gain arithmetic in the decks has no known-answer test
     - Medium
     - The THD arithmetic in one include, benches/thd_harmonics.inc, which benches/thd.sp and a deck with known HD2, HD3 and HD5 share; Tian's loop gain, the last crossing, the margin's wrap and the peaking in benches/loop_margin.inc, which benches/stability_loops.sp and a two-pole loop of known margin share
     - tests/test_known_answers.py (tests/cases/thd_known.sp, tests/cases/loop_known.sp: margins of three loops, a positive-feedback loop 180 deg off, a loop with no crossing failing)
   * - R35
     - The datasheet's layout picture predated the drawn stage
     - Medium
     - ``make layout-picture`` draws it from the GDS
     - that target
   * - R36
     - The routed sequencer gets no DRC of its own
     - Low
     - Not in this revision
     - none yet
   * - R37
     - Smaller points: unknown EN, one parameter file, trunk asymmetry, stale size comments
     - Low
     - Not in this revision
     - none yet
   * - R38
     - The output sits about 1 dB low through acquisition and steps up at release
     - Medium
     - Cause: in acquisition the pins' signal passed the integrator's resistor and capacitor onto ctl and back through both gm cells (-19 dB of loop gain at 622 MHz). The acquisition resistors now come first at the sense inputs, split by 1 pF to VSS, so the switches sit behind them (doc/failures.md)
     - wakeup bench's release_step_db; row agc_release
   * - R39
     - The lowest input is out of reach at fast_hot; the loop's slope spread is 18 to 119 dB/V
     - High
     - Inputs from 32 mVppd, loop range to 1.75 V, margin read at each input's settled VC, target reference within +-1 dB
     - agc bench (agc_level, agc_target at every corner); agc_range bench (rows agc_range_high, agc_range_low); stability bench, the AGC loop composed from the chain's slope, the detector's curve and pole and the loop's AC at each input's settled VC (measure/agc_margin.py, tests/test_agc_margin.py)
   * - R40
     - agc_settle as first written could not fail, and hid a 200 ns offset loop
     - High
     - Every settling figure measured inside a long ACQ against its end value, with a steadiness check; the offset loop's acquisition time constant at VC 1.25 V brought from 180 to 209 ns to 75 to 87 ns by doubling offset_gm2, whose path does not fall with VC
     - measure/agc.py and tests/test_agc.py; row agc_settle; stability bench's case at VC 1.25 V
   * - R41
     - The droop limit was below the simulator's shunt and one switch's leakage
     - Medium
     - A leakage budget; T-switches keep <= 0.1 V across every device on VC; the figure from device currents with the shunt excluded. At build the budget's arithmetic was found 1000 times too small: C x 10 mV / 125 us is 0.8 nA for 10 pF, not 0.8 pA, so leakage does not size the hold capacitor; the simulator's shunt also sits on 11 internal nodes tied to VC, so the bench extrapolates it out from two shunt values
     - row agc_hold (fast_hot): the devices give about -20 fA
   * - R42
     - AGC_EN bypassed the sequencer, so a mode change moved VC in HOLD
     - High
     - AGC_EN through begal_seq, a change while enabled starts ACQ; AGC_MODE changes only on entry to ACQ; AGC_START on every ACQ entry
     - seq_rtl bench (AGC_EN toggled in every state); mode-change bench, row agc_mode_change
   * - R43
     - The first draft's benches would have taken CI to about 80 minutes
     - Medium
     - Two chains of bursts a corner, hold leakage from an operating point, mismatch runs as recorded make targets
     - CI time in the closing note
   * - V1
     - The planned PMOS rectifier is square-law at 100 mV peaks (20u/1u at 0.24 V overdrive): 7 mV full scale and 15 mV per neper, so the loop would be 4 to 5 times slower than planned and climb from VC_MIN in about 1.5 us
     - High
     - A wide rectifier pair in weak inversion (160/0.5) and the loop budgeted from a measured detector curve (52 to 60 mV per neper). The envelope pole came out at 39 MHz, not 100: with the error OTA's own lag it forced the hold capacitor up to 5.4 pF for the stability row, and the AGC rows stand pending (doc/failures.md, AGC mode)
     - detector_curve bench (doc/agc.md); stability bench's AGC margins; row agc_settle
   * - V2
     - Target accuracy: rppd alone spreads +-0.83 dB, and the error path's offsets, read against the detector's small slope, add about 2 dB sigma
     - High
     - Large rectifier, tail and error-amplifier pairs; the rppd spread is accepted inside the row's +-1.5 dB
     - row agc_target at every corner; mismatch arithmetic in doc/agc.md
   * - V3
     - A differential offset reads as amplitude in a square-law detector: 20 mV input offset at 22 dB parks the output 6 dB low until the offset loop has acted
     - Medium-high
     - Rectifier gates AC-coupled through cap_cmim, biased from an internal network shared with the replica
     - agc bench (20 mV input offset)
   * - V4
     - A hold-safe start switch cannot pull the VC capacitor to the start value within the one clock of AGC_START, and an I x R reference has about 100 k of source resistance
     - Medium
     - Start reference buffered by a follower, the switch's width on the side away from the VC node, and the start value moved to mid-window (about 1.42 V): a VC_MIN start climbed too slowly (280 ns), a VC_MAX start put 0.52 V of offset at the pins (doc/failures.md)
     - agc bench (vc_k and vst_k at each start)
   * - V5
     - Hold leakage per device: an off 20u/0.4u hv PMOS leaks 82 fA at 10 mV from its guard (ff, 85 C), over a per-device share of about 50 fA
     - Medium
     - Every device on the VC node small (about 4u/0.6u), guard follower offset <= 3 mV by size
     - row agc_hold (fast_hot)
   * - F1
     - Guard and start-value followers left out of the stability bench: 29 and 28 deg at fast_hot
     - High
     - Second stages at 60 and 120 uA; start follower 2 pF with a degenerated 40 uA tail
     - stability bench
   * - F2
     - Datasheet's crossings table from the release circuit; section 8's load common mode contradicted section 4's row
     - Low
     - Table withdrawn; section 8 points to row wake_load_cm and its quiet input
     - doc/datasheet.md sections 3, 8
   * - F3
     - The model's built-in set came from its first fits: 0.56 dB from the typical chain, and no check compared it with the model bench's fit
     - Medium
     - One generated block, regenerated from the model bench at typical
     - rows model_builtin, model_builtin_gain
