.. ==========================================================================
.. design_review.rst : design review of the BEGAL plan, cases and fixes
.. ==========================================================================

BEGAL design review
===================

The plan was reviewed twice by reading it against the specification. The first review's
findings (R1 to R11) were fixed in the plan before any circuit was drawn; the second review's
cases (S1, S2) came after the first circuits. Each case below held for the plan. The runs
that cover them, and what they show now, are kept in ``doc/review_runs.md``.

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
     - model bench (not built yet)
   * - R6
     - Window choice reads a lower top than a valid window gives
     - Medium
     - Highest-topped valid window, 2 mV steps
     - gain-fit tests
   * - R7
     - AC reference on the coupling high-pass
     - Medium
     - AC benches in hold, 20 MHz reference
     - bandwidth-measure test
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
