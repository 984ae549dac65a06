<!-- ====================================================================== -->
<!-- agc.md : AGC detector and loop, design and runs                        -->
<!-- ====================================================================== -->

# AGC mode: detector and loop

## 1. Loop margin

The AGC loop closes through the amplitude at the pins, which an AC analysis at a quiet
operating point cannot see. The stability bench (`benches/stability.sp`) therefore measures
three pieces, and `measure/agc_margin.py` (the bench's post) composes the return ratio

    T(f) = -G_env x D x P(f) x H(f),   G_env = ln(10)/20 x S

from them, as follows.

| Piece | Run in the bench | Figure |
|---|---|---|
| S, the chain's gain slope | AC at 622 MHz (the 1010 preamble's fundamental) from VC_MIN - 50 mV to 1.8 V in 20 mV steps, manual mode, ACQ | agc_slope_<in>_db_per_v |
| A_t, D, the detector's balance and slope | transient of the detector alone on its own bias, loaded by an agc_loop, a 622 MHz sine at the pins' CM stepping through 0.8 to 1.25 x 400 mVppd, 40 ns a level | det_balance_mvpp, det_slope_mv_np |
| P, the detector's envelope pole | the same run: the area under each step's normalised residue, worst step | det_pole_mhz |
| H = vci / v_inj | AC of a copy of the top in AGC mode and ACQ, broken between the detector's outputs and agc_loop's inputs (`make_loops.py`), the injection's DC cancelling the no-signal error, vci held at the settled VC through 1 MH | ugf_agc_<in>_mhz, pm_agc_<in>_deg |

Each input (32, 100, 320 and 1000 mVppd) settles at the lowest VC where the chain's
fundamental at the pins, G(VC) x 4/pi x V_in, equals A_t (agc_vc_<in>_v). H is run at exactly
that VC. pm_min_deg is the least of the circuit loops' margins (pm_min_circuit_deg) and the
four AGC margins.

The figures below were read on the schematic (stage 1 extracted), with
`signoff sim signoff/begal.toml stability --corner C` into build/stab_t4 (typical),
build/stab_s4 (slow_cold) and build/stab_f4 (fast_hot).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| A_t (mVppd) | 415.3 | 418.3 | 413.0 |
| D (mV/Np) | -59.9 | -63.9 | -54.8 |
| detector pole (MHz) | 39.3 | 39.4 | 38.4 |
| settled VC, 32 / 100 / 320 / 1000 mVppd (V) | 1.538 / 1.439 / 1.343 / 1.236 | 1.495 / 1.407 / 1.317 / 1.216 | 1.623 / 1.488 / 1.383 / 1.271 |
| S (dB/V) | 82.9 / 107.4 / 100.7 / 85.3 | 104.2 / 115.7 / 105.9 / 90.7 | 45.8 / 93.6 / 94.3 / 81.0 |
| crossing (MHz) | 11.4 / 13.9 / 13.2 / 11.6 | 14.3 / 15.5 / 14.5 / 12.8 | 6.1 / 11.4 / 11.5 / 10.1 |
| margin (deg) | 41.7 / 30.9 / 33.6 / 40.5 | 31.7 / 27.1 / 31.0 / 37.5 | 63.0 / 38.5 / 38.1 / 44.3 |
| circuit loops' least margin (deg) | 68.5 | 66.9 | 66.9 |

The AGC loop misses the stability row (60 deg) at every corner run: least margins 30.9 deg at
typical, 27.1 at slow_cold and 38.1 at fast_hot, each at the steepest settled slope. Only
32 mVppd at fast_hot, where the window's top flattens to 46 dB/V, keeps 63 deg.

At typical and 100 mVppd the crossing is 13.9 MHz. There, the integrator's -90 deg has two
additions. The detector's pole at 39 MHz takes 19.5 deg, because it is only 2.8 times the
crossing against the plan's 5 times. H itself takes 39.6 deg beyond the integrator, while |H| x
f stays within 10% of its 1 MHz value up to 14 MHz. Two poles near 40 MHz inside the error OTA,
its switch or the hold node would give both (38 deg and 11%). One pole above 90 MHz, which
agc_loop's mirrors are sized for, would take about 9 deg. At slow_cold the figures are 21.5 and
41.5 deg at 15.5 MHz. The source inside H was not isolated in these runs.

Two remedies are open: a crossing near 5 MHz at the steepest slope (a larger hold
capacitor or a smaller OTA gm), paid for in agc_settle at the flattest slope, or the error
OTA's internal poles and the detector's pole moved above about 5 times the crossing. Either
one changes ip/agc_loop.spice or ip/detector.spice and has to be run again on the agc bench.
