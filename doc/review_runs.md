# BEGAL review findings and the runs that show them

Each finding of the plan's design review (R1 to R11) is listed with the bench run or test that
shows it and what that run shows on the present circuit (stage 1 drawn; the distortion repair,
the tail line and offset_gm2 in). The later cases (R12 to R21, T1 to T5, U1 to U4) carry their
run or test in the review table itself, `doc/design_review.rst`.

Sources of the figures, all on the present circuit, with stage 1 extracted from its layout
(capacitance only) and the other blocks as schematics with estimated wire loads:

- the whole sign-off run of `signoff/begal.toml` on 2026-12-23 (the README's results table);
- `make review-runs` (`doc/review_runs_record.md`, generated) and `make crossings`
  (`doc/crossings.md`, generated);
- a run of the ratings bench at the three locked corners, `signoff sim signoff/begal.toml
  ratings --corner typical,slow_cold,fast_hot` on 2026-12-23 at commit 2a112e2 (not recorded
  by a make target; its figures are typed in below);
- a run of the stability bench at typical with the peaking figures, `signoff sim
  signoff/begal.toml stability --corner typical` at commit 6813bcb, and a hand run of the same
  deck at slow_cold (the deck of the whole run with the peaking lines added) that gave the
  slow_cold figures of R7.

| finding | run or test | what it shows now |
|---|---|---|
| R1 stage gain from gm/Id, beta at 85 C | gain bench at every corner; burst at every corner | max_gain_db 21.5 dB at fast_hot (limit 16); 21.3 dB at ff, 3.0 V, 85 C (crossing fast_hot_low); burst eye 496 mV at fast_hot |
| R2 THD at 400 mVppd | thd bench at every corner, each stage's HD3; row thd_mismatch | -42.9 dBc worst of the locked corners (fast_hot); -41.5 dBc worst of the crossings (fast_hot_low); -40.3 dBc worst of 30 mismatch samples; the amplitude step is `make thd-step` (`doc/thd_step.md`, made before the tail line and offset_gm2) |
| R3 no header, servo sinks at stage 1 | ratings bench (LS CM minus gate CM, sink currents); gain at 3.0 V, 85 C | LS CM - gate CM = -1.41 mV (slow_cold), +0.70 mV (typical), +2.32 mV (fast_hot); sinks 48 uA (slow_cold), 393 uA (typical), 811 uA (fast_hot) a side: the servo is in control at every locked corner, with least room at slow_cold (48 uA) and slow_hot (46 uA, crossings); gain at 3.0 V and 85 C: range 38.2 dB, error 0.61 to 0.79 dB, top 21.3 to 23.7 dB (review runs, R3) |
| R4 bandwidth from the product of poles | bandwidth bench at every corner and crossing | 796 MHz at slow_cold, 744 MHz at slow_hot (least of all cases) |
| R5 model with cascode degeneration | model bench (`model` in `signoff/begal.toml`) | model_error_db 0.087 / 0.100 / 0.065 dB at typical / slow_cold / fast_hot (`doc/model.md`) |
| R6 window rule, 2 mV steps | `tests/test_gainfit.py` | passes |
| R7 AC reference in hold, 20 MHz | `tests/test_bandwidth.py`; bandwidth bench with ACQ high (review runs); stability bench's peaking | In acquisition the response at VC_MAX peaks 2.2 dB (typical) and 3.0 dB (slow_cold) above the hold reference near 50 MHz, the 20 MHz gain rises 0.7 to 1.7 dB, and the -3 dB point falls to 384 MHz at slow_cold. The offset loop in acquisition crosses 0 dB at 6.3 MHz with 91 deg at slow_cold, but its phase passes -180 deg above that crossing while its gain is not yet small: -20 log\|1 + T\| reaches +2.8 dB at 79 MHz at slow_cold and +2.0 dB at typical (stability bench, peak_db_offset_acq_max). This holds only while ACQ is high (READY low, 240 ns); in hold the loop's peaking is 0.05 dB and the bandwidth row is met. Not changed: no row reads the response during acquisition, and wake-up settles in 400 ns at every corner |
| R8 gate CM with matched returns | ratings bench (gate_cm_err_mv); wake-up with 20 mV input offset | gate CM within +0.03 to +0.12 mV of 1.400 V at the locked corners and -0.04 to +0.28 mV at the crossings; with 20 mV of input offset wake-up takes 397 to 400 ns, final offset 0.35 to 1.45 mV |
| R9 SETTLE before ACQ, last exit from the band | wakeup bench; `tests/test_wake.py`; wake-up from pins at 0 V and from a second EN | 397 to 400 ns in CI; from pins at 0 V 397 to 400 ns (the pins reach 1.6 to 2.2 V CM by EN); from a second EN after 200 ns asleep 402 to 403 ns |
| R10 a planted fault that can fail | `[[fault]]` servo_no_pulldown on spec:pd_current | caught in each sign-off run's faults check |
| R11 gate-oxide rating at 3.6 V | ratings bench at fast_hot; shifter_cross | worst settled \|VGS\| and \|VDS\| 3.60 V at fast_hot, only on devices with L = 0.6u; the logic shifter's latch reaches 3.86 V of VGS in its transients at the 3.6 V crossings (shifter_cross) |
