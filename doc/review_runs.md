# BEGAL review findings and the runs that show them

Each finding of the plan's design review (R1 to R11) is listed with the bench run or test that
shows it and what that run shows now. Figures are from the schematic (`signoff sim` or
`signoff run` on `signoff/begal.toml`), at the corner named; where a run has not been made yet,
the row says so.

| finding | run or test | what it shows now |
|---|---|---|
| R1 stage gain from gm/Id, beta at 85 C | `gain` bench at typical and fast_hot; burst at fast_hot | max_gain_db 17.8 at fast_hot, 23.7 at slow_cold; burst eye 486 mV at fast_hot (`signoff run`) |
| R2 THD at 400 mVppd | `thd` bench | -23.8 to -21.6 dBc over the corners, missed; three attempts in `doc/failures.md`; the amplitude step (200, 400, 600 mVppd) is not run yet |
| R3 no header, servo sinks at stage 1 | `ratings` bench (operating point: LS CM minus gate CM, sink currents); `gain` at slow_cold | LS CM - gate CM = -1.4 mV (slow_cold), +0.75 mV (typical), +2.4 mV (fast_hot); sinks 406 uA a side at typical; range 39.4 dB at slow_cold; the 3.0 V, 85 C crossing is not run yet |
| R4 bandwidth from the product of poles | `bandwidth` bench at slow_cold | 629 MHz at slow_cold, 668 MHz at best (`signoff run`) |
| R5 model with cascode degeneration | model bench | not built yet (listed in `signoff/pending`) |
| R6 window rule, 2 mV steps | `tests/test_gainfit.py` (compressive top in both sweep orders, highest-topped valid window) | passes |
| R7 AC reference in hold, 20 MHz | `tests/test_bandwidth.py` (two poles behind a 1.5 MHz high-pass); AC benches run in hold | test passes; the bandwidth bench with ACQ high is not run yet |
| R8 gate CM with matched returns | `ratings` bench: gate_cm_v | +0.03 to +0.12 mV from 1.400 V over the corners after the returns were trimmed (was +1.1 mV); the wake-up with a 20 mV input offset is not run yet |
| R9 SETTLE before ACQ, last exit from the band | `wakeup` bench (prints the integrator's excursion); `tests/test_wake.py` (early entry then exit) | 394 ns at every corner, integrator excursion -0.18 to -0.08 V at VC_MAX (typical); the runs with pins at 0 V and with a second EN are not made yet |
| R10 a planted fault that can fail | `[[fault]] servo_no_pulldown` on `spec:pd_current` | caught: 1591 uA in power-down at fast_hot on the patched copy (`signoff run` faults check) |
| R11 gate-oxide rating at 3.6 V | `ratings` bench at fast_hot (worst \|VGS\|, \|VDS\|); `shifter_cross` | 3.6 V settled at fast_hot, only on devices with L = 0.6u; the shifter's latch overshoots to 3.91 V at fast_hot in transients (hand run); stated in the README |
