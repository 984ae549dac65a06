<!-- ====================================================================== -->
<!-- agc.md : AGC detector and loop, design and runs                        -->
<!-- ====================================================================== -->

# AGC mode: detector and loop

## 1. Operation

With AGC_MODE high the stages' cascode gates (node vci inside the IP) are driven by an
integrator of the detector's error, and the VC pin is switched off. The loop acquires only
while ACQ is high. At the first clock of every ACQ, AGC_START forces vci to the start value
vst, and the loop then settles the amplitude at the pins to the target while the offset loop
acquires. In HOLD the loop's output is disconnected and vci holds on its capacitor. With
AGC_MODE low the VC pin drives vci through a T-switch, as the manual mode of the release.

The cells are `ip/detector.spice` (detector, on the pins) and `ip/agc_loop.spice` (error
OTA, hold node, switches, guard follower, start value), wired in `ip/begal.spice`.

## 2. Detector

Each pin is coupled through 2 pF (cap_cmim, bottom plate on the gate side) to a gate of a
PMOS min-selector (160/0.5 a side, 20 uA tail, wells on the common source). Its source node
rect follows the lower gate, so its mean falls with the amplitude, and a differential offset
at the pins does not reach it. The gates are biased at vg (about 1.0 V, from an NMOS
follower) through 40 k, and held on vg while INT_RST is high, so the pins' move at wake-up
leaves no charge on the couplings. A replica min-selector, identical, has its gates at
cmg + I_t R_t/2 and cmg - I_t R_t/2 (I_t = 5 uA, R_t/2 about 10 k of rppd), where cmg is the
gates' own common mode, taken through 20 k from each gate. A common-mode move of the pins
therefore moves rect and repl together. Both nodes are filtered (1 k of rppd and 0.2 pF with
the OTA's gates, about 100 MHz) to err_p and err_n. err_p - err_n is positive below the
target and crosses zero at it.

Both pairs run in weak inversion, where the min is sharpest for the 90 mV peaks a side that
the target gives at the gates. The detector's curve is square-law near zero amplitude, so
its full scale below the target is small (section 4).

## 3. Loop

| Part | Devices | Reason |
|---|---|---|
| Error OTA | symmetrical, NMOS pair 100/2 at 15 uA a side, B = 1 | gm about 0.4 mS, pair sigma 0.7 mV; output +-30 uA, io from 0.3 V to VDDA - 0.4 V |
| Hold node vci | 5.4 pF cap_cmim plus 0.36 pF of cascode gates | the loop's crossing near 5 MHz at the steepest slope (section 6); leakage allows far less (section 4) |
| Loop switch | TG on the io side, PMOS 2u/0.6u on vci, half-size dummy | io runs to a rail in HOLD; the dummy takes back the switch's charge at release |
| Pin switch | TG on the pin side, PMOS 8u/0.6u on vci | about 5 k at VC_MIN, slow_cold |
| Start switch | TG 10u/20u on the vst side, PMOS 12u/0.6u on vci | one clock (8 ns); on the 5.8 pF of vci it moves VC only part of the way to the start value |
| Guard follower | two-stage, NMOS input, PMOS output | g copies vci; every well and middle node on vci's switches sits on g |
| Start value | VDDA divider and IREF x rppd, half each, buffered | about 1.42 V at every corner |

Every device on vci is a hv PMOS whose well is on g, and whose far side is driven to g by a
third switch when it is off, so in HOLD each sees only the guard's offset. The switch gates
come from two NAND gates on VDDA (AGC_MODE with ACQ, AGC_MODE with AGC_START), so neither the
loop nor the start value reaches vci in manual mode.

The start value is mid-window. Below the target the error is at most the detector's full
scale (30 to 37 mV, section 4.1), so a climb is slow; above it the error grows with the amplitude and the
OTA runs at its current limit. A start at VC_MIN took 280 ns to climb 0.4 V, and a start at
VC_MAX put 0.52 V of offset at the pins (the 20 mV input offset at full gain), which the
offset loop then had to remove (`doc/failures.md`, AGC mode).

## 4. Budget

### 4.1 Detector curve

The detector alone (`benches/detector_curve.sp`: bias cell, inputs through 50 ohm, 622 MHz
sine, the error OTA's pair as load) gives the error below at each corner, schematic
(`signoff sim signoff/begal.toml detector_curve`, runs build/q_detector_curve_CORNER).
Amplitudes are peak-to-peak differential at the pins.

| Corner | err at 0 | err at 280 mVppd | err at 400 mVppd | err at 560 mVppd | Slope at target |
|---|---|---|---|---|---|
| typical | 33.5 mV | 17.2 mV | 2.2 mV | -22.0 mV | 56.6 mV/Np |
| slow_cold | 37.1 mV | 19.1 mV | 2.8 mV | -22.8 mV | 60.5 mV/Np |
| fast_hot | 29.5 mV | 15.2 mV | 1.7 mV | -20.7 mV | 51.8 mV/Np |

The error's full scale below the target is 30 to 37 mV, and above it the error keeps growing,
so the loop approaches from above fast and from below at Gm x 30 mV / C_vci (about
7 V/us).

### 4.2 Loop gain

At the target the amplitude moves by ln(10)/20 x S nepers per volt of VC, so the loop gain
from vci back to itself is Gm K / (s C_vci) with K = slope x 0.1151 x S. Gm is a hand
estimate (weak inversion, 15 uA a side: about 0.43 mS). C_vci is the agc_hold bench's
(1.79 pF typical, 1.64 pF fast_hot; typical's value is used at slow_cold). S is the 20 MHz
gain bench's slope at each input's settled VC (section 5). The crossings below are estimates
from these figures, not a stability run.

| Corner | Input | Settled VC | S | K | Crossing (estimate) |
|---|---|---|---|---|---|
| typical | 32 mVppd | 1.533 V | 86 dB/V | 0.56 | 22 MHz |
| typical | 100 mVppd | 1.432 V | 110 dB/V | 0.72 | 27 MHz |
| typical | 320 mVppd | 1.331 V | 103 dB/V | 0.67 | 26 MHz |
| typical | 1000 mVppd | 1.195 V | 85 dB/V | 0.56 | 21 MHz |
| slow_cold | 32 mVppd | 1.491 V | 108 dB/V | 0.75 | 29 MHz |
| slow_cold | 100 mVppd | 1.402 V | 118 dB/V | 0.82 | 32 MHz |
| slow_cold | 320 mVppd | 1.306 V | 108 dB/V | 0.75 | 29 MHz |
| slow_cold | 1000 mVppd | 1.175 V | 93 dB/V | 0.64 | 25 MHz |
| fast_hot | 32 mVppd | 1.616 V | 50 dB/V | 0.30 | 12 MHz |
| fast_hot | 100 mVppd | 1.482 V | 97 dB/V | 0.58 | 24 MHz |
| fast_hot | 320 mVppd | 1.372 V | 97 dB/V | 0.58 | 24 MHz |
| fast_hot | 1000 mVppd | 1.233 V | 81 dB/V | 0.48 | 20 MHz |

These estimates were made with the first hold capacitor (1.5 pF). The stability bench's
composed loop (section 6) measured lower crossings, 11 to 15 MHz, and too little margin
against the detector's 39 MHz pole and the error OTA's own lag, so the hold capacitor was
raised to 5.4 pF; section 6 gives the margins.

### 4.3 Hold leakage

The droop allowed is C_vci x 10 mV / 125 us, which is 130 pA for 1.64 pF. The devices on vci
leak 10 to 22 fA (agc_hold, section 5), so the hold capacitor is sized by the loop's speed
and the switches' charge at release, not by leakage.

### 4.4 Mismatch of the target

From the kit's mismatch figures (sigma of Vth 7 mV um/sqrt(WL) for hv NMOS, 4.5 for hv
PMOS), referred to err:

| Source | Devices | Sigma at err |
|---|---|---|
| error OTA pair | NMOS 100/2 | 0.70 mV |
| OTA loads and mirrors | PMOS 8/2 (x gm 91 uS / 400 uS), NMOS 8/4 (x 115 / 400) | 0.70 mV |
| detector pairs, main against replica | PMOS 160/0.5, 0.50 mV a device | 0.61 mV |
| detector tails | PMOS 10/1 at 20 uA, 0.95% a tail, x n Ut | 0.46 mV |
| total | | 1.26 mV |

At 57 mV/Np that is 0.022 Np, 0.19 dB. The sink that sets the target (NMOS 6u/6u) adds 0.8%
of I_t, 0.07 dB, so the target's sigma is about 0.2 dB. No mismatch run of the AGC mode was
made.

## 5. Runs

Every run below is `signoff sim signoff/begal.toml BENCH --corner CORNER`: whole IP with the
sequencer, stage 1 extracted from its layout, every other block schematic.

### 5.1 The agc bench

The first runs below were made on the AGC cells alone, before the offset loop's repairs of
R38 and R40 (acquisition resistors behind a shunt, offset_gm2 doubled) and the output's
power-down switches joined them. On the merged circuit, still with the 1.5 pF hold capacitor,
the same deck gave every AGC row met: agc_settle 255 / 255 / 285 ns, agc_level 0.21 / 0.20 /
0.22 dB, agc_target +0.32 / +0.45 / +0.22 dB and agc_release 0.08 / 0.07 / 0.09 dB at typical /
slow_cold / fast_hot (`signoff sim signoff/begal.toml agc`, then a deck bench, at commit
9e1b43c). With the 5.4 pF that the stability row needs (section 6) the first burst is no
longer steady by the end of ACQ (doc/failures.md, AGC mode).

`benches/agc.sp` at the three corners before the repairs (run folders build/agc_typ,
build/agc_sc, build/agc_fh of the cells' own tree; the typical run was made before the pin
switch on vci was widened from 4 to 8 um, a switch that is off in AGC mode). At every corner
measure/agc.py stops at its steadiness check. The offset at
the pins still moves by more than 2 mV over ACQ's last 100 ns of the 320 mVppd burst (chain
a, burst 2; fast_hot chain a, burst 1): 3.82 mV at typical, 3.93 mV at slow_cold, 2.07 mV at
fast_hot. The amplitude over the same span moves by 0.006 to 0.012 dB. The offset loop's
acquisition time constant at these VCs is about 170 ns in hand runs at typical (the review's
R40), and each burst starts with the offset left by the previous burst's VC (about 80 mV at
the pins after 1.53 V to 1.33 V).

The same measure, with only its offset steadiness bound raised from 2 to 5 mV (its own code,
read on the same files), gives the figures below. They are not the rows' figures.

| Figure | typical | slow_cold | fast_hot | Limit of the row |
|---|---|---|---|---|
| agc_settle_ns (worst burst) | 350.2 | 354.5 | 352.7 | at most 400 |
| agc_level_db | 0.246 | 0.240 | 0.247 | at most 1 |
| agc_target_db | +0.30 | +0.44 | +0.26 | -1.5 to +1.5 |
| agc_release_db | 0.69 | 0.73 | 0.76 | at most 0.5 |
| end-of-ACQ amplitudes | 402.6 to 414.2 mVppd | 409.5 to 420.9 mVppd | 400.4 to 411.9 mVppd | |

VC reaches its band within about 100 ns of each burst's start, and the settling figure is
set by the offset. The release step is the chain's own gain step at the end of acquisition
(R38), which the offset loop's cells carry. VC itself moves by at most 1.6 mV from the end of
ACQ to 100 ns after release (fast_hot, vc_release_mv), 0.08 dB at that input's slope.

At the end of AGC_START's one clock (fast_hot), VC is within 1 to 22 mV of vst on the REACQ
bursts, but vst itself is pulled toward vci's previous value by the charge they share (1.356
V and 1.458 V on the two copies, against about 1.42 V settled). At the first ACQ after
wake-up vst had reached only 1.27 V, and VC was 40.7 mV from it (start_gap_mv). Either way the
loop takes over from there within the band's 100 ns.

### 5.2 Hold, mode change, power

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| agc_hold droop over 125 us, rshunt excluded | 0.00097 mV | | 0.0017 mV | at most 10 mV (fast_hot) |
| device current into vci (worst of 1.17, 1.4, 1.62 V) | -13.8 fA | | -22.1 fA | |
| guard follower offset | -0.027 mV | | 0.011 mV | |
| mode change, vci's move before the next ACQ | 1.68 mV | 0.80 mV | 0.15 mV | at most 5 mV |
| supply power, manual mode, VC_MAX | 31.50 mW | | | at most 38 mW |
| power-down current | | | 0.283 uA | at most 2 uA |

The mode change's figure at typical is vci still settling onto the VC pin after wake-up in
manual mode (1.168 V against the pin's 1.17 V when AGC_EN rises). The AGC's cells add about
0.23 mA at typical (detector 70 uA, loop 160 uA), 0.74 mW against the release's 30.76 mW.

### 5.3 Loop range

`benches/agc_range.sp` holds err_p - err_n at +60 mV and -60 mV on agc_loop alone (bias cell,
AGC mode, ACQ high) and reads vci at the operating point (run folders
build/q_agc_range_CORNER). The integrator reaches 3.21 V and 0.06 V at typical, 2.93 V and
0.00 V at slow_cold, 3.49 V and 0.08 V at fast_hot, against the rows' 1.75 V and 1.12 V. These
are DC limits. Near 0.9 V the PMOS on vci conducts weakly, and the first hand run, whose
detector fault drove vci down, took about 360 ns to fall from 0.97 V to 0.70 V.

### 5.4 Manual mode

With AGC_MODE low the locked rows were run on the circuit with the AGC cells (run folders
build/man_BENCH_CORNER and build/q_BENCH_CORNER). The release's figures are those of the
datasheet's generated table (whole sign-off run of commit d2989f3) and, for the bandwidth at
each corner, of doc/review_runs_record.md.

| Figure | Corner | With the AGC cells | Release | Limit |
|---|---|---|---|---|
| gain error | typical / slow_cold / fast_hot | 0.759 / 0.678 / 0.808 dB | 0.678 to 0.808 dB | at most 1 dB |
| dB-linear range | typical / slow_cold / fast_hot | 39.55 / 41.39 / 37.53 dB | 37.53 to 41.39 dB | at least 36 dB |
| maximum gain | typical / slow_cold / fast_hot | 25.49 / 28.72 / 21.41 dB | 21.47 to 28.78 dB | at least 16 dB |
| -3 dB bandwidth | typical / slow_cold / fast_hot | 798.3 / 772.7 / 783.6 MHz | 826.7 / 795.6 / 823.0 MHz | at least 600 MHz |
| noise at 100 MHz | typical | 7.66 nV/rtHz | 5.57 to 10.23 nV/rtHz | at most 15 (stretch) |
| THD, mid-range gain | typical | -44.94 dBc | -47.8 to -42.86 dBc | at most -35 dBc |
| supply power | typical | 31.50 mW | 30.76 mW | at most 38 mW |
| power-down current | fast_hot | 0.283 uA | 0.265 uA | at most 2 uA |
| offset, 30 samples | typical | 5.27 mV (sample 9) | 4.64 mV | at most 15 mV |
| wake-up | typical | 397.3 ns | 397.3 to 399.7 ns | at most 600 ns |
| least phase margin | typical | 74.2 deg | 72.3 to 80 deg | at least 60 deg |

Every row is met. The bandwidth falls by 23 to 39 MHz: the detector's couplings (2 pF in
series with the min-selector's gates) load the pins. THD, noise, offset, wake-up and
stability were run at typical only.

## 6. Loop margin

The AGC loop closes through the amplitude at the pins, which an AC analysis at a quiet
operating point cannot see. The stability bench (`benches/stability.py`) therefore measures
three pieces, each a deck of its own run beside the circuit loops' (`stability_chain.sp`,
`stability_detector.sp` with `stability_pins.sp` for its CM, `stability_integrator.sp`), and
`measure/agc_margin.py` composes the return ratio

    T(f) = -G_env x D x P(f) x H(f),   G_env = ln(10)/20 x S

from them, as follows.

| Piece | Run in the bench | Figure |
|---|---|---|
| S, the chain's gain slope | AC of one copy of the top at 622 MHz (the 1010 preamble's fundamental) from VC_MIN - 50 mV to 1.8 V in 20 mV steps, manual mode, ACQ | agc_slope_<in>_db_per_v |
| A_t, D, the detector's balance and slope | transient of the detector alone on its own bias, loaded by an agc_loop, a 622 MHz sine at the pins' CM stepping through 0.8 to 1.25 x 400 mVppd, 40 ns a level | det_balance_mvpp, det_slope_mv_np |
| P, the detector's envelope pole | the same run: the area under each step's normalised residue, worst step | det_pole_mhz |
| H = vci / v_inj | AC of one copy of the top a run, the four side by side, in AGC mode and ACQ, broken between the detector's outputs and agc_loop's inputs (`make_loops.py`), the injection's DC cancelling the no-signal error, vci held at the settled VC through 1 MH | ugf_agc_<in>_mhz, pm_agc_<in>_deg |

Each input (32, 100, 320 and 1000 mVppd) settles at the lowest VC where the chain's
fundamental at the pins, G(VC) x 4/pi x V_in, equals A_t (agc_vc_<in>_v). H is run at exactly
that VC. pm_min_deg is the least of the circuit loops' margins (pm_min_circuit_deg) and the
four AGC margins. The circuit loops, each broken by Tian's probe in `stability_loops.sp`, are
the offset loop, the offset OTA with its capacitor, the CM servo and agc_loop's two followers,
each follower at its feedback gate: the guard follower (g) in manual mode at VC_MIN and VC_MAX
and in AGC mode with AGC_START high, and the start-value follower (vst) with AGC_START low and
with AGC_START high, when it drives vci.

The stability bench prints each follower's margin, crossing and peaking under its own name
(pm_guard_manual_max, pm_guard_manual_min, pm_guard_start, pm_start_idle, pm_start_drive and
their ugf_ and peak_db_ lines) in the command log of the sign-off run that the datasheet
names; the stability row of the datasheet's section 4 gives the least over every loop.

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

With the first hold capacitor (1.5 pF, the table above) the AGC loop missed the stability row
(60 deg) at every corner: least margins 30.9 deg at typical, 27.1 at slow_cold and 38.1 at
fast_hot, each at the steepest settled slope. At typical and 100 mVppd the crossing is
13.9 MHz. There the detector's pole at 39 MHz takes 19.5 deg, only 2.8 times the crossing
against the plan's 5 times, and H takes 39.6 deg beyond its integrator while |H| x f stays
within 10% of its 1 MHz value, as two poles near 40 MHz would (the error OTA's 100/2 pair
drains against its 8/2 diode loads). Over the corners the lag beyond the integrator grows
about 4 deg per MHz of crossing.

The hold capacitor is therefore 5.4 pF in the present circuit. The same bench then gave
crossings of 2.0 to 5.7 MHz and AGC margins of 66.8 to 81.3 deg (least 66.8 deg at
slow_cold, 100 mVppd), so the stability row holds with the AGC loop in it; 4.0 pF gave
59.6 deg at slow_cold. The sign-off run named by the datasheet gives the present figures.
The price is speed at the flattest slope: with 5.4 pF the agc bench's first burst at fast_hot
is not steady by the end of ACQ, and the AGC rows stand pending (doc/failures.md, AGC mode).
The remedy left open is in the poles: the detector's envelope pole and the error OTA's drain
poles raised to about five times a 15 MHz crossing would keep both the speed of 1.5 pF and the
margin.
