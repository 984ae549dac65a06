# Gain map: each stage and the chain against VC

`make gain-map` runs the gain_map bench of `signoff/begal.toml` (`benches/gain_map.sp`, no row) at
typical, slow_cold and fast_hot with `signoff sim ... --schematic`, and `doc/gain_map.py` writes the
generated block at the end of this page from the run. Three circuits sit side by side in the deck:
the whole IP in hold (as `benches/gain.sp`), stage 1 driven and loaded as `model/stage1_block.sp`
drives it, and stage 2 driven at stage 1's level-shifter common mode at each VC and loaded as
`model/stage2_block.sp` loads it. Each VC point (5 mV steps from 1.05 V to 1.75 V, past the control
window's 1.17 V to 1.62 V) gives the gains at 20 MHz and both stages' tail, pair and cascode Vds and
Vdsat from the operating point.

Every figure on this page comes from the schematic (stage 1 not extracted: the device parameters
need the schematic's names), run "make gain-map at a13ce5f". A window here is the chain's widest
run of points within +-1.0 dB of its least-squares line, the range_db of `measure/gainfit.py`; the
datasheet's windows are those of least error among the 36 dB spans, so their ends differ, while the
ranges agree (37.5 dB at fast_hot in both).

## Findings

| Corner | Chain's window | Range | Slope | Top gain | Common window 1.170 to 1.565 V |
|---|---|---|---|---|---|
| typical | 1.170 to 1.580 V | 39.5 dB | 101.0 dB/V | 25.0 dB | 38.5 dB |
| slow_cold | 1.170 to 1.565 V | 41.3 dB | 109.2 dB/V | 28.2 dB | 41.3 dB |
| fast_hot | 1.170 to 1.600 V | 37.5 dB | 91.4 dB/V | 20.9 dB | 35.3 dB |

- **Low end, every corner: VC_MIN, then stage 2's curvature.** Inside the control window the
  window runs down to VC_MIN; over the whole sweep it stops only 5 to 15 mV lower (1.165, 1.160,
  1.155 V). There stage 2 lies 1.30 to 1.45 dB over its line while stage 1 is within 0.37 dB of
  its own: stage 2's slope falls from its peak (74, 81, 67 dB/V near 1.47 V) to 45, 48, 41 dB/V at
  1.17 V, its pair deep in triode (Vds 16 to 24 mV, 0.05 to 0.06 x Vdsat). It is not tail
  headroom: a tail losing current pulls the gain under its line, not over it, and stage 2's tail
  current there is only 0.36 to 0.62 dB under its largest.
- **Top end, every corner: stage 1's pair nearing saturation.** Its Vds reaches 0.92 x Vdsat
  (typical, 1.585 V), 0.95 (slow_cold, 1.570 V) and 0.89 (fast_hot, 1.605 V); stage 1 is then
  1.07 to 1.44 dB under its line, stage 2 within 0.35 dB of its own.
- **Between: two curvatures that cancel.** Neither stage is dB-linear over the chain's window by
  itself (typical: stage 1 1.13 dB, stage 2 1.24 dB off their lines). Stage 1 is straight from
  1.05 V up (its own +-0.5 dB window starts at the sweep's start at every corner) and bends down
  as its pair saturates (slope 43 dB/V at 1.335 V, 4 dB/V at 1.75 V, typical); stage 2 bends up
  to 1.47 V, then down. The chain is straight where stage 2's upward bend meets stage 1's downward
  one. The rest of the chain is flat in VC (its gain moves 0.02 dB over the sweep at each corner).
- **Stage 1's tail is not a limit.** At slow_cold and 1.05 V its tail is 63 mV into triode (Vds
  0.106 V, Vdsat 0.169 V) with its current 1.7 dB down, and stage 1 is still within 0.81 dB of its
  line; inside the control window its current moves 0.6 dB at most (slow_cold).
- **Cascodes** keep 1.27 V or more of Vds over their Vdsat at every point of every corner.
- **Corners.** fast_hot is the binding corner: the lowest slopes (stage 1 33.9, stage 2 57.5,
  chain 91.4 dB/V against 41.8, 67.4 and 109.2 at slow_cold), the least range (37.5 dB) and the
  least rise across the common window (35.3 dB, under 36). Its top gain is 20.9 dB.

## Redesign plan

Aims: a range of 46 dB or more within +-1.0 dB at every corner, 20 dB or more of top gain at
fast_hot, and one VC window common to all corners spanning 36 dB or more. Each step is followed by
`make gain-map`.

1. **A VC stagger of about -100 mV between the stages: stage 2's cascode gates 100 mV under stage
   1's.** The map's estimate (stage 2's sweep read at VC + d, the rest of the chain being flat):
   at d = -100 mV the ranges are 45.9 dB (typical), 48.1 dB (slow_cold) and 43.0 dB (fast_hot),
   against 39.9, 42.2 and 38.9 dB at d = 0 over the same sweep; the common window becomes 1.155
   to 1.650 V, with the chain rising 40.6 dB or more across it (35.3 dB now), and fast_hot's top
   gain 21.5 dB. It works by laying stage 2's upward bend under stage 1's saturating top (at the
   top ends with d = -105 mV, the best common stagger, stage 1 is 2.0 to 2.5 dB under its line
   and stage 2 0.9 to 1.4 dB over). The
   best stagger differs by corner (-60 mV at slow_cold, 50.1 dB; -100 to -105 mV at typical and
   fast_hot), and 20 mV either side of -100 mV costs up to 1.4 dB at typical and 1.0 dB at fast_hot,
   so the stagger must track within about 20 mV: make it a Vgs difference of like devices, stage
   2's cascodes at a higher current density than stage 1's (both run at about 8 uA/um now), rather
   than a fixed level shift. The control window then moves up to about 1.15 to 1.70 V (fast_hot's
   window reaches 1.690 V), inside the AGC's reach (agc_range_high, 1.75 V).
   At d = -100 mV every corner's window starts at or next to the first VC where stage 2's sweep
   is known (1.15 V, stage 2 read at 1.05 V), so these ranges are lower bounds; the next map
   sweeps from 0.95 V.
2. **Stage 2's tail: headroom, not output resistance.** With the stagger, stage 2 works down to
   1.05 V, where its tail is at -3 mV (typical), -47 mV (slow_cold) and +40 mV (fast_hot) from
   Vdsat and its current 0.83, 1.44 and 0.58 dB under its largest. Lower its Vdsat: 900u to about
   1350u at L = 1u moves it from 185 mV to about 150 mV. A longer tail for more output resistance
   has no support in the map: inside the control window the tails' currents move 0.6 dB at most,
   stage 1 stays within 0.81 dB of its line with its tail 63 mV into triode, and the low ends are
   set by a gain over its line, the opposite of a lost tail current.
3. **Stage 1's pair: a higher Vdsat for the top end, for fast_hot's last 3 dB.** The top end is
   stage 1's pair saturating at every corner, and with the stagger fast_hot still reaches 43.0 dB.
   Stage 1's pair Vds rises about 0.6 V per V of VC (0.58 at fast_hot, 1.41 to 1.585 V), so 30 mV
   more Vdsat moves the top end about 50 mV up, about 4.5 dB at fast_hot's 91 dB/V. A narrower
   pair at the same tail current does it (28u to about 20u: overdrive x1.18, Vdsat from 0.30 V at
   fast_hot's top to about 0.35 V) and keeps the pair further into triode for THD, at about 2.9 dB
   less stage-1 gain at a given VC; fast_hot's 21.5 dB top in step 1 leaves 1.5 dB of that, the
   rest must come from the window's higher top, which the next map checks.
4. **Cascodes: only as the stagger's handle.** With 1.27 V or more of spare Vds everywhere, their
   size matters for the stagger (step 1) and the output pole, not for headroom.

<!-- generated by doc/gain_map.py from make gain-map at a13ce5f (signoff sim of the gain_map bench, schematic); do not edit by hand -->

Control window 1.170 V to 1.620 V, swept from 1.050 V to 1.750 V; gains at 20 MHz. The chain's window is its widest run of points within +-1.0 dB of its least-squares line.

| Corner | Chain's window | Range | Slope | Top gain | Low end | Top end | Whole sweep: window | Range | Low end | Top end |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1.170 to 1.580 V | 39.5 dB | 101.0 dB/V | 25.0 dB | the control window's end (VC_MIN) | stage 1's pair nearing saturation | 1.165 to 1.580 V | 39.9 dB | stage 2's curvature | stage 1's pair nearing saturation |
| slow_cold | 1.170 to 1.565 V | 41.3 dB | 109.2 dB/V | 28.2 dB | the control window's end (VC_MIN) | stage 1's pair nearing saturation | 1.160 to 1.565 V | 42.2 dB | stage 2's curvature | stage 1's pair nearing saturation |
| fast_hot | 1.170 to 1.600 V | 37.5 dB | 91.4 dB/V | 20.9 dB | the control window's end (VC_MIN) | stage 1's pair nearing saturation | 1.155 to 1.605 V | 38.9 dB | stage 2's curvature | stage 1's pair nearing saturation |

Window common to the three corners: 1.170 V to 1.565 V; the chain's gain rises 38.5 dB at typical, 41.3 dB at slow_cold, 35.3 dB at fast_hot across it.

Each stage's own widest window within +-0.5 dB of its line, over the whole sweep (two stages in step, each within +-0.5 dB, keep the chain within +-1.0 dB):

| Corner | Stage 1 window | Span | Slope | Stage 2 window | Span | Slope | Sum of spans |
|---|---|---|---|---|---|---|---|
| typical | 1.050 to 1.515 V | 17.9 dB | 39.9 dB/V | 1.285 to 1.585 V | 19.3 dB | 67.6 dB/V | 37.3 dB |
| slow_cold | 1.050 to 1.490 V | 19.3 dB | 44.8 dB/V | 1.295 to 1.570 V | 19.3 dB | 73.4 dB/V | 38.6 dB |
| fast_hot | 1.050 to 1.545 V | 16.7 dB | 35.2 dB/V | 1.275 to 1.605 V | 19.2 dB | 60.9 dB/V | 35.9 dB |

The rest of the chain (its gain less both stages' gains: offset_gm, level shifter, fixed-gain stage, buffer and load) over the whole sweep: 5.71 to 5.73 dB at typical, 6.43 to 6.45 dB at slow_cold, 4.61 to 4.63 dB at fast_hot.

Stage 2 driven at VC + d (a stagger d between the stages), from the same sweeps: the chain's gain chain(VC) - s2(VC) + s2(VC + d), its widest window within +-1.0 dB over the part of the sweep where s2(VC + d) is known, and the window common to the three corners:

| d (mV) | typical | slow_cold | fast_hot | Common window | Least rise across it |
|---|---|---|---|---|---|
| -200 | 41.4 dB (1.250 to 1.750 V, top 25.0 dB) | 43.8 dB (1.250 to 1.745 V, top 28.6 dB) | 38.3 dB (1.250 to 1.750 V, top 19.9 dB) | 1.250 to 1.745 V | 38.0 dB |
| -180 | 42.7 dB (1.230 to 1.740 V, top 25.5 dB) | 44.7 dB (1.230 to 1.725 V, top 28.5 dB) | 40.1 dB (1.230 to 1.750 V, top 21.0 dB) | 1.230 to 1.725 V | 38.6 dB |
| -160 | 43.4 dB (1.210 to 1.720 V, top 25.4 dB) | 45.5 dB (1.210 to 1.705 V, top 28.4 dB) | 41.5 dB (1.210 to 1.745 V, top 21.7 dB) | 1.210 to 1.705 V | 39.1 dB |
| -140 | 44.3 dB (1.190 to 1.705 V, top 25.6 dB) | 46.3 dB (1.190 to 1.685 V, top 28.3 dB) | 42.0 dB (1.190 to 1.725 V, top 21.6 dB) | 1.190 to 1.685 V | 39.6 dB |
| -120 | 45.0 dB (1.170 to 1.685 V, top 25.5 dB) | 47.0 dB (1.170 to 1.665 V, top 28.2 dB) | 42.8 dB (1.170 to 1.710 V, top 21.7 dB) | 1.170 to 1.665 V | 40.1 dB |
| -100 | 45.9 dB (1.150 to 1.670 V, top 25.6 dB) | 48.1 dB (1.150 to 1.650 V, top 28.4 dB) | 43.0 dB (1.155 to 1.690 V, top 21.5 dB) | 1.155 to 1.650 V | 40.6 dB |
| -80 | 44.5 dB (1.155 to 1.650 V, top 25.4 dB) | 49.1 dB (1.130 to 1.635 V, top 28.5 dB) | 42.0 dB (1.160 to 1.675 V, top 21.6 dB) | 1.160 to 1.635 V | 39.6 dB |
| -60 | 43.4 dB (1.160 to 1.635 V, top 25.5 dB) | 50.1 dB (1.110 to 1.620 V, top 28.7 dB) | 41.1 dB (1.160 to 1.655 V, top 21.4 dB) | 1.160 to 1.620 V | 39.0 dB |
| -40 | 41.9 dB (1.165 to 1.615 V, top 25.3 dB) | 45.7 dB (1.145 to 1.600 V, top 28.5 dB) | 39.7 dB (1.165 to 1.635 V, top 21.2 dB) | 1.165 to 1.600 V | 37.6 dB |
| -20 | 41.1 dB (1.165 to 1.600 V, top 25.3 dB) | 43.9 dB (1.155 to 1.585 V, top 28.5 dB) | 39.3 dB (1.160 to 1.620 V, top 21.2 dB) | 1.165 to 1.585 V | 36.8 dB |
| +0 | 39.9 dB (1.165 to 1.580 V, top 25.0 dB) | 42.2 dB (1.160 to 1.565 V, top 28.2 dB) | 38.9 dB (1.155 to 1.605 V, top 21.2 dB) | 1.165 to 1.565 V | 35.6 dB |
| +20 | 39.4 dB (1.160 to 1.565 V, top 25.0 dB) | 41.2 dB (1.160 to 1.550 V, top 28.2 dB) | 38.1 dB (1.150 to 1.585 V, top 20.8 dB) | 1.160 to 1.550 V | 35.1 dB |
| +40 | 38.8 dB (1.155 to 1.550 V, top 24.9 dB) | 40.6 dB (1.155 to 1.535 V, top 28.1 dB) | 37.6 dB (1.145 to 1.570 V, top 20.7 dB) | 1.155 to 1.535 V | 34.6 dB |
| +60 | 38.6 dB (1.145 to 1.535 V, top 24.8 dB) | 39.6 dB (1.150 to 1.515 V, top 27.7 dB) | 37.4 dB (1.135 to 1.555 V, top 20.6 dB) | 1.150 to 1.515 V | 33.6 dB |
| +80 | 37.6 dB (1.140 to 1.515 V, top 24.3 dB) | 40.2 dB (1.135 to 1.505 V, top 27.8 dB) | 37.5 dB (1.120 to 1.540 V, top 20.5 dB) | 1.140 to 1.505 V | 33.7 dB |
| +100 | 37.7 dB (1.125 to 1.500 V, top 24.1 dB) | 39.5 dB (1.125 to 1.485 V, top 27.3 dB) | 37.2 dB (1.110 to 1.525 V, top 20.3 dB) | 1.125 to 1.485 V | 33.4 dB |

Widest common window over the staggers tried (-200 to +100 mV in 5 mV steps): d = -105 mV, the chain's gain rising at least 40.8 dB across it; ranges 45.7 dB at typical (top 25.6 dB), 47.9 dB at slow_cold (top 28.4 dB), 43.2 dB at fast_hot (top 21.6 dB). What ends each corner's window there (stage 2's figures read at VC + d):

- typical, low end: the sweep's end: at 1.155 V the chain is +0.88 dB off its line, stage 2 +1.80 dB and the other stage -0.93 dB; stage 2's tail Vds - Vdsat -3 mV, its tail current 1370 uA (-0.83 dB from its largest, 1508 uA), its pair's Vds 15 mV = 0.04 x Vdsat.
- typical, top end: stage 1's pair nearing saturation: at 1.680 V the chain is -1.14 dB off its line, stage 1 -2.28 dB and the other stage +1.14 dB; stage 1's tail Vds - Vdsat 212 mV, its tail current 654 uA (-0.01 dB from its largest, 654 uA), its pair's Vds 313 mV = 1.22 x Vdsat.
- slow_cold, low end: the sweep's end: at 1.155 V the chain is +0.49 dB off its line, stage 2 +1.58 dB and the other stage -1.10 dB; stage 2's tail Vds - Vdsat -47 mV, its tail current 1223 uA (-1.44 dB from its largest, 1444 uA), its pair's Vds 12 mV = 0.03 x Vdsat.
- slow_cold, top end: stage 1's pair nearing saturation: at 1.660 V the chain is -1.10 dB off its line, stage 1 -2.53 dB and the other stage +1.43 dB; stage 1's tail Vds - Vdsat 169 mV, its tail current 623 uA (-0.01 dB from its largest, 623 uA), its pair's Vds 293 mV = 1.27 x Vdsat.
- fast_hot, low end: the sweep's end: at 1.155 V the chain is +0.98 dB off its line, stage 2 +1.75 dB and the other stage -0.77 dB; stage 2's tail Vds - Vdsat 40 mV, its tail current 1467 uA (-0.58 dB from its largest, 1567 uA), its pair's Vds 19 mV = 0.04 x Vdsat.
- fast_hot, top end: stage 1's pair nearing saturation: at 1.700 V the chain is -1.07 dB off its line, stage 1 -1.97 dB and the other stage +0.90 dB; stage 1's tail Vds - Vdsat 248 mV, its tail current 683 uA (-0.00 dB from its largest, 683 uA), its pair's Vds 335 mV = 1.16 x Vdsat.

### typical

Chain's window in the control window: 1.170 V to 1.580 V, 39.5 dB at 101.0 dB/V, top 25.0 dB; straight-line error there at most 0.95 dB (chain), 1.13 dB (stage 1, 38.0 dB/V), 1.24 dB (stage 2, 62.9 dB/V).

- Low end: the control window's end (VC_MIN): at 1.170 V the chain is +0.95 dB off its line, stage 2 +1.24 dB and the other stage -0.30 dB; stage 2's tail Vds - Vdsat 84 mV, its tail current 1439 uA (-0.41 dB from its largest, 1509 uA), its pair's Vds 21 mV = 0.06 x Vdsat.
- Top end: stage 1's pair nearing saturation: at 1.585 V the chain is -1.13 dB off its line, stage 1 -1.24 dB and the other stage +0.11 dB; stage 1's tail Vds - Vdsat 204 mV, its tail current 653 uA (-0.02 dB from its largest, 654 uA), its pair's Vds 241 mV = 0.92 x Vdsat.

Over the whole sweep the chain's widest window is 1.165 V to 1.580 V, 39.9 dB at 100.8 dB/V.

- Low end: stage 2's curvature: at 1.160 V the chain is +1.08 dB off its line, stage 2 +1.36 dB and the other stage -0.29 dB; stage 2's tail Vds - Vdsat 77 mV, its tail current 1435 uA (-0.44 dB from its largest, 1509 uA), its pair's Vds 20 mV = 0.06 x Vdsat.
- Top end: stage 1's pair nearing saturation: at 1.585 V the chain is -1.11 dB off its line, stage 1 -1.25 dB and the other stage +0.14 dB; stage 1's tail Vds - Vdsat 204 mV, its tail current 653 uA (-0.02 dB from its largest, 654 uA), its pair's Vds 241 mV = 0.92 x Vdsat.

Errors are against each gain's own line over the chain's window in the control window (marked w); slopes are local.

| VC (V) | chain (dB) | chain (dB/V) | chain err (dB) | s1 (dB) | s1 (dB/V) | s1 err (dB) | s2 (dB) | s2 (dB/V) | s2 err (dB) | s1 tail Vds (V) | s1 tail Vdsat (V) | s1 tail (uA) | s1 pair Vds / Vdsat (V) | s1 pair | s2 tail Vds - Vdsat (V) | s2 pair Vds / Vdsat (V) | s2 pair |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.050 | -24.03 | 79.0 | +3.53 | -13.54 | 38.6 | -0.26 | -16.21 | 40.5 | +3.77 | 0.150 | 0.185 | 581 | 0.049 / 0.424 | triode | -0.003 | 0.015 / 0.403 | triode |
| 1.070 | -22.46 | 78.4 | +3.08 | -12.77 | 38.0 | -0.26 | -15.40 | 40.5 | +3.32 | 0.162 | 0.185 | 592 | 0.051 / 0.416 | triode | 0.011 | 0.016 / 0.394 | triode |
| 1.090 | -20.89 | 78.3 | +2.63 | -12.02 | 37.5 | -0.26 | -14.59 | 40.9 | +2.88 | 0.174 | 0.185 | 601 | 0.054 / 0.407 | triode | 0.025 | 0.017 / 0.384 | triode |
| 1.110 | -19.32 | 78.7 | +2.18 | -11.27 | 37.3 | -0.28 | -13.77 | 41.5 | +2.44 | 0.187 | 0.185 | 608 | 0.056 / 0.399 | triode | 0.040 | 0.018 / 0.374 | triode |
| 1.130 | -17.74 | 79.7 | +1.74 | -10.52 | 37.4 | -0.29 | -12.93 | 42.3 | +2.02 | 0.199 | 0.185 | 614 | 0.059 / 0.390 | triode | 0.055 | 0.019 / 0.364 | triode |
| 1.150 | -16.13 | 81.0 | +1.33 | -9.77 | 37.7 | -0.30 | -12.07 | 43.3 | +1.62 | 0.212 | 0.185 | 619 | 0.062 / 0.382 | triode | 0.069 | 0.020 / 0.354 | triode |
| 1.165 | -14.91 | 82.2 | +1.04 | -9.20 | 38.1 | -0.30 | -11.42 | 44.2 | +1.33 | 0.221 | 0.185 | 622 | 0.065 / 0.376 | triode | 0.080 | 0.020 / 0.346 | triode |
| 1.170 w | -14.50 | 82.7 | +0.95 | -9.01 | 38.2 | -0.30 | -11.20 | 44.5 | +1.24 | 0.225 | 0.185 | 623 | 0.065 / 0.373 | triode | 0.084 | 0.021 / 0.343 | triode |
| 1.190 w | -12.82 | 84.6 | +0.60 | -8.24 | 38.8 | -0.29 | -10.29 | 45.8 | +0.89 | 0.237 | 0.185 | 627 | 0.069 / 0.365 | triode | 0.099 | 0.022 / 0.333 | triode |
| 1.210 w | -11.11 | 86.8 | +0.29 | -7.46 | 39.5 | -0.27 | -9.36 | 47.3 | +0.56 | 0.249 | 0.185 | 630 | 0.073 / 0.356 | triode | 0.113 | 0.023 / 0.323 | triode |
| 1.230 w | -9.35 | 89.1 | +0.03 | -6.66 | 40.2 | -0.23 | -8.40 | 49.0 | +0.26 | 0.261 | 0.185 | 633 | 0.077 / 0.348 | triode | 0.128 | 0.025 / 0.313 | triode |
| 1.250 w | -7.54 | 91.6 | -0.18 | -5.85 | 40.9 | -0.18 | -7.40 | 50.7 | +0.00 | 0.273 | 0.185 | 636 | 0.081 / 0.340 | triode | 0.143 | 0.026 / 0.303 | triode |
| 1.270 w | -5.69 | 94.2 | -0.34 | -5.03 | 41.6 | -0.12 | -6.37 | 52.7 | -0.22 | 0.285 | 0.185 | 638 | 0.086 / 0.332 | triode | 0.157 | 0.028 / 0.293 | triode |
| 1.290 w | -3.77 | 96.9 | -0.45 | -4.19 | 42.1 | -0.04 | -5.29 | 54.7 | -0.40 | 0.296 | 0.185 | 640 | 0.091 / 0.325 | triode | 0.171 | 0.030 / 0.283 | triode |
| 1.310 w | -1.81 | 99.6 | -0.50 | -3.34 | 42.6 | +0.04 | -4.18 | 57.0 | -0.54 | 0.306 | 0.185 | 642 | 0.096 / 0.317 | triode | 0.185 | 0.032 / 0.273 | triode |
| 1.330 w | 0.21 | 102.2 | -0.50 | -2.49 | 42.8 | +0.14 | -3.01 | 59.4 | -0.64 | 0.316 | 0.185 | 643 | 0.103 / 0.310 | triode | 0.199 | 0.035 / 0.263 | triode |
| 1.350 w | 2.28 | 104.6 | -0.45 | -1.63 | 42.7 | +0.23 | -1.80 | 61.9 | -0.68 | 0.326 | 0.185 | 645 | 0.110 / 0.304 | triode | 0.212 | 0.038 / 0.254 | triode |
| 1.370 w | 4.39 | 106.8 | -0.36 | -0.78 | 42.3 | +0.32 | -0.54 | 64.5 | -0.68 | 0.335 | 0.185 | 646 | 0.117 / 0.297 | triode | 0.225 | 0.041 / 0.245 | triode |
| 1.390 w | 6.55 | 108.5 | -0.22 | 0.05 | 41.3 | +0.40 | 0.78 | 67.2 | -0.62 | 0.343 | 0.185 | 647 | 0.125 / 0.292 | triode | 0.237 | 0.045 / 0.236 | triode |
| 1.410 w | 8.73 | 109.7 | -0.06 | 0.87 | 39.9 | +0.45 | 2.15 | 69.7 | -0.51 | 0.351 | 0.185 | 648 | 0.134 / 0.287 | triode | 0.249 | 0.050 / 0.228 | triode |
| 1.430 w | 10.93 | 110.0 | +0.12 | 1.65 | 38.0 | +0.47 | 3.57 | 72.0 | -0.35 | 0.357 | 0.185 | 649 | 0.144 / 0.282 | triode | 0.261 | 0.055 / 0.221 | triode |
| 1.450 w | 13.12 | 109.3 | +0.30 | 2.39 | 35.6 | +0.45 | 5.03 | 73.6 | -0.15 | 0.364 | 0.185 | 650 | 0.154 / 0.278 | triode | 0.271 | 0.061 / 0.214 | triode |
| 1.470 w | 15.29 | 107.1 | +0.45 | 3.07 | 32.8 | +0.37 | 6.51 | 74.2 | +0.07 | 0.369 | 0.185 | 650 | 0.165 / 0.274 | triode | 0.281 | 0.068 / 0.207 | triode |
| 1.490 w | 17.40 | 103.1 | +0.53 | 3.70 | 29.8 | +0.24 | 7.98 | 73.2 | +0.29 | 0.374 | 0.185 | 651 | 0.177 / 0.271 | triode | 0.289 | 0.076 / 0.202 | triode |
| 1.510 w | 19.40 | 96.9 | +0.52 | 4.26 | 26.6 | +0.04 | 9.42 | 70.2 | +0.48 | 0.378 | 0.185 | 652 | 0.190 / 0.268 | triode | 0.297 | 0.085 / 0.197 | triode |
| 1.530 w | 21.26 | 88.5 | +0.36 | 4.76 | 23.4 | -0.22 | 10.78 | 65.0 | +0.57 | 0.381 | 0.185 | 652 | 0.203 / 0.266 | triode | 0.303 | 0.095 / 0.193 | triode |
| 1.550 w | 22.93 | 78.3 | +0.01 | 5.20 | 20.4 | -0.54 | 12.01 | 57.8 | +0.55 | 0.385 | 0.185 | 652 | 0.216 / 0.264 | triode | 0.308 | 0.106 / 0.190 | triode |
| 1.570 w | 24.38 | 67.0 | -0.56 | 5.58 | 17.6 | -0.92 | 13.08 | 49.3 | +0.36 | 0.387 | 0.185 | 653 | 0.230 / 0.262 | triode | 0.312 | 0.119 / 0.187 | triode |
| 1.580 w | 25.03 | 61.3 | -0.92 | 5.75 | 16.3 | -1.13 | 13.55 | 44.9 | +0.20 | 0.388 | 0.185 | 653 | 0.238 / 0.261 | triode | 0.314 | 0.125 / 0.186 | triode |
| 1.590 | 25.61 | 55.7 | -1.35 | 5.91 | 15.1 | -1.36 | 13.98 | 40.6 | +0.00 | 0.390 | 0.185 | 653 | 0.245 / 0.261 | triode | 0.316 | 0.132 / 0.185 | triode |
| 1.610 | 26.62 | 45.3 | -2.36 | 6.18 | 12.8 | -1.84 | 14.71 | 32.4 | -0.53 | 0.392 | 0.185 | 653 | 0.259 / 0.259 | saturation | 0.319 | 0.146 / 0.184 | triode |
| 1.620 | 27.05 | 40.6 | -2.94 | 6.31 | 11.8 | -2.10 | 15.01 | 28.7 | -0.85 | 0.393 | 0.185 | 653 | 0.267 / 0.259 | saturation | 0.320 | 0.153 / 0.183 | triode |
| 1.630 | 27.43 | 36.3 | -3.57 | 6.42 | 10.9 | -2.36 | 15.28 | 25.3 | -1.21 | 0.393 | 0.185 | 653 | 0.274 / 0.258 | saturation | 0.321 | 0.161 / 0.182 | triode |
| 1.650 | 28.08 | 28.8 | -4.94 | 6.62 | 9.2 | -2.92 | 15.73 | 19.5 | -2.02 | 0.395 | 0.185 | 654 | 0.290 / 0.258 | saturation | 0.322 | 0.176 / 0.182 | triode |
| 1.670 | 28.59 | 22.9 | -6.44 | 6.79 | 7.8 | -3.51 | 16.07 | 15.0 | -2.94 | 0.396 | 0.185 | 654 | 0.305 / 0.257 | saturation | 0.324 | 0.191 / 0.181 | saturation |
| 1.690 | 29.00 | 18.2 | -8.05 | 6.94 | 6.7 | -4.13 | 16.34 | 11.6 | -3.93 | 0.397 | 0.185 | 654 | 0.321 / 0.256 | saturation | 0.325 | 0.207 / 0.180 | saturation |
| 1.710 | 29.33 | 14.6 | -9.74 | 7.06 | 5.7 | -4.77 | 16.54 | 9.0 | -4.99 | 0.399 | 0.185 | 654 | 0.336 / 0.256 | saturation | 0.326 | 0.223 / 0.180 | saturation |
| 1.730 | 29.59 | 11.8 | -11.50 | 7.16 | 4.8 | -5.42 | 16.70 | 7.0 | -6.08 | 0.400 | 0.185 | 654 | 0.352 / 0.255 | saturation | 0.327 | 0.238 / 0.179 | saturation |
| 1.750 | 29.81 | 9.9 | -13.31 | 7.25 | 4.2 | -6.09 | 16.82 | 5.7 | -7.22 | 0.400 | 0.185 | 654 | 0.368 / 0.255 | saturation | 0.328 | 0.255 / 0.179 | saturation |

### slow_cold

Chain's window in the control window: 1.170 V to 1.565 V, 41.3 dB at 109.2 dB/V, top 28.2 dB; straight-line error there at most 0.92 dB (chain), 1.29 dB (stage 1, 41.8 dB/V), 1.30 dB (stage 2, 67.4 dB/V).

- Low end: the control window's end (VC_MIN): at 1.170 V the chain is +0.92 dB off its line, stage 2 +1.30 dB and the other stage -0.39 dB; stage 2's tail Vds - Vdsat 35 mV, its tail current 1354 uA (-0.56 dB from its largest, 1445 uA), its pair's Vds 17 mV = 0.05 x Vdsat.
- Top end: stage 1's pair nearing saturation: at 1.570 V the chain is -1.14 dB off its line, stage 1 -1.42 dB and the other stage +0.28 dB; stage 1's tail Vds - Vdsat 162 mV, its tail current 622 uA (-0.02 dB from its largest, 623 uA), its pair's Vds 224 mV = 0.95 x Vdsat.

Over the whole sweep the chain's widest window is 1.160 V to 1.565 V, 42.2 dB at 108.8 dB/V.

- Low end: stage 2's curvature: at 1.155 V the chain is +1.08 dB off its line, stage 2 +1.45 dB and the other stage -0.37 dB; stage 2's tail Vds - Vdsat 25 mV, its tail current 1345 uA (-0.62 dB from its largest, 1445 uA), its pair's Vds 16 mV = 0.05 x Vdsat.
- Top end: stage 1's pair nearing saturation: at 1.570 V the chain is -1.09 dB off its line, stage 1 -1.44 dB and the other stage +0.35 dB; stage 1's tail Vds - Vdsat 162 mV, its tail current 622 uA (-0.02 dB from its largest, 623 uA), its pair's Vds 224 mV = 0.95 x Vdsat.

Errors are against each gain's own line over the chain's window in the control window (marked w); slopes are local.

| VC (V) | chain (dB) | chain (dB/V) | chain err (dB) | s1 (dB) | s1 (dB/V) | s1 err (dB) | s2 (dB) | s2 (dB/V) | s2 err (dB) | s1 tail Vds (V) | s1 tail Vdsat (V) | s1 tail (uA) | s1 pair Vds / Vdsat (V) | s1 pair | s2 tail Vds - Vdsat (V) | s2 pair Vds / Vdsat (V) | s2 pair |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.050 | -24.26 | 99.9 | +2.83 | -13.78 | 49.7 | -0.81 | -16.90 | 50.1 | +3.64 | 0.106 | 0.169 | 511 | 0.038 / 0.380 | triode | -0.047 | 0.012 / 0.371 | triode |
| 1.070 | -22.29 | 96.4 | +2.62 | -12.81 | 47.7 | -0.67 | -15.91 | 48.7 | +3.28 | 0.116 | 0.169 | 529 | 0.041 / 0.374 | triode | -0.034 | 0.013 / 0.363 | triode |
| 1.090 | -20.39 | 93.5 | +2.33 | -11.87 | 45.9 | -0.57 | -14.95 | 47.6 | +2.90 | 0.128 | 0.169 | 544 | 0.043 / 0.367 | triode | -0.021 | 0.014 / 0.355 | triode |
| 1.110 | -18.54 | 91.7 | +2.00 | -10.97 | 44.6 | -0.50 | -14.01 | 47.1 | +2.50 | 0.139 | 0.169 | 557 | 0.046 / 0.360 | triode | -0.007 | 0.014 / 0.346 | triode |
| 1.130 | -16.72 | 91.0 | +1.64 | -10.08 | 43.8 | -0.46 | -13.06 | 47.1 | +2.09 | 0.151 | 0.169 | 568 | 0.049 / 0.353 | triode | 0.007 | 0.015 / 0.337 | triode |
| 1.150 | -14.90 | 91.1 | +1.27 | -9.21 | 43.4 | -0.42 | -12.12 | 47.6 | +1.69 | 0.163 | 0.169 | 576 | 0.052 / 0.345 | triode | 0.021 | 0.016 / 0.328 | triode |
| 1.160 | -13.99 | 91.4 | +1.09 | -8.78 | 43.4 | -0.40 | -11.64 | 48.0 | +1.49 | 0.169 | 0.169 | 580 | 0.054 / 0.341 | triode | 0.028 | 0.017 / 0.324 | triode |
| 1.170 w | -13.07 | 91.9 | +0.92 | -8.34 | 43.4 | -0.39 | -11.16 | 48.4 | +1.30 | 0.175 | 0.169 | 583 | 0.055 / 0.337 | triode | 0.035 | 0.017 / 0.319 | triode |
| 1.190 w | -11.22 | 93.3 | +0.59 | -7.47 | 43.7 | -0.35 | -10.18 | 49.5 | +0.94 | 0.188 | 0.169 | 589 | 0.058 / 0.330 | triode | 0.050 | 0.018 / 0.309 | triode |
| 1.210 w | -9.34 | 95.1 | +0.28 | -6.60 | 44.2 | -0.31 | -9.17 | 50.9 | +0.59 | 0.200 | 0.169 | 594 | 0.062 / 0.322 | triode | 0.064 | 0.020 / 0.300 | triode |
| 1.230 w | -7.41 | 97.3 | +0.02 | -5.71 | 44.8 | -0.26 | -8.14 | 52.5 | +0.28 | 0.212 | 0.170 | 598 | 0.066 / 0.314 | triode | 0.079 | 0.021 / 0.290 | triode |
| 1.250 w | -5.44 | 99.8 | -0.19 | -4.80 | 45.4 | -0.19 | -7.07 | 54.3 | -0.00 | 0.224 | 0.170 | 601 | 0.070 / 0.306 | triode | 0.093 | 0.022 / 0.281 | triode |
| 1.270 w | -3.42 | 102.5 | -0.35 | -3.89 | 46.1 | -0.11 | -5.97 | 56.3 | -0.24 | 0.235 | 0.170 | 604 | 0.075 / 0.299 | triode | 0.108 | 0.024 / 0.271 | triode |
| 1.290 w | -1.34 | 105.3 | -0.46 | -2.96 | 46.7 | -0.01 | -4.82 | 58.5 | -0.44 | 0.246 | 0.170 | 607 | 0.080 / 0.292 | triode | 0.122 | 0.026 / 0.261 | triode |
| 1.310 w | 0.79 | 108.1 | -0.51 | -2.02 | 47.2 | +0.09 | -3.62 | 61.0 | -0.59 | 0.256 | 0.170 | 609 | 0.086 / 0.285 | triode | 0.136 | 0.028 / 0.252 | triode |
| 1.330 w | 2.98 | 110.9 | -0.50 | -1.07 | 47.3 | +0.20 | -2.38 | 63.5 | -0.70 | 0.266 | 0.170 | 611 | 0.092 / 0.278 | triode | 0.149 | 0.031 / 0.242 | triode |
| 1.350 w | 5.23 | 113.5 | -0.44 | -0.13 | 47.1 | +0.31 | -1.08 | 66.3 | -0.75 | 0.276 | 0.170 | 613 | 0.099 / 0.272 | triode | 0.163 | 0.034 / 0.233 | triode |
| 1.370 w | 7.52 | 115.8 | -0.33 | 0.81 | 46.4 | +0.41 | 0.28 | 69.3 | -0.74 | 0.284 | 0.170 | 615 | 0.107 / 0.266 | triode | 0.175 | 0.037 / 0.224 | triode |
| 1.390 w | 9.85 | 117.5 | -0.18 | 1.72 | 45.0 | +0.49 | 1.70 | 72.4 | -0.67 | 0.292 | 0.170 | 616 | 0.115 / 0.261 | triode | 0.188 | 0.041 / 0.216 | triode |
| 1.410 w | 12.22 | 118.5 | +0.00 | 2.60 | 43.0 | +0.54 | 3.17 | 75.4 | -0.53 | 0.300 | 0.170 | 617 | 0.124 / 0.256 | triode | 0.200 | 0.045 / 0.208 | triode |
| 1.430 w | 14.59 | 118.5 | +0.19 | 3.44 | 40.4 | +0.54 | 4.71 | 78.2 | -0.34 | 0.306 | 0.170 | 618 | 0.134 / 0.252 | triode | 0.211 | 0.050 / 0.200 | triode |
| 1.450 w | 16.95 | 117.2 | +0.37 | 4.21 | 37.1 | +0.48 | 6.29 | 80.0 | -0.11 | 0.312 | 0.170 | 619 | 0.145 / 0.248 | triode | 0.221 | 0.056 / 0.193 | triode |
| 1.470 w | 19.26 | 114.0 | +0.50 | 4.92 | 33.5 | +0.35 | 7.90 | 80.5 | +0.15 | 0.317 | 0.170 | 620 | 0.157 / 0.245 | triode | 0.230 | 0.064 / 0.187 | triode |
| 1.490 w | 21.49 | 108.5 | +0.54 | 5.55 | 29.6 | +0.14 | 9.50 | 78.8 | +0.40 | 0.321 | 0.170 | 620 | 0.169 / 0.242 | triode | 0.239 | 0.072 / 0.182 | triode |
| 1.510 w | 23.59 | 100.2 | +0.45 | 6.10 | 25.7 | -0.14 | 11.04 | 74.4 | +0.59 | 0.324 | 0.170 | 621 | 0.182 / 0.240 | triode | 0.246 | 0.081 / 0.177 | triode |
| 1.530 w | 25.49 | 89.3 | +0.17 | 6.58 | 22.0 | -0.50 | 12.46 | 67.2 | +0.67 | 0.327 | 0.170 | 621 | 0.196 / 0.238 | triode | 0.251 | 0.092 / 0.173 | triode |
| 1.550 w | 27.15 | 76.5 | -0.36 | 6.99 | 18.6 | -0.93 | 13.71 | 57.8 | +0.57 | 0.330 | 0.170 | 622 | 0.210 / 0.236 | triode | 0.256 | 0.104 / 0.171 | triode |
| 1.565 w | 28.22 | 66.4 | -0.92 | 7.25 | 16.4 | -1.29 | 14.52 | 50.0 | +0.37 | 0.332 | 0.170 | 622 | 0.221 / 0.235 | triode | 0.259 | 0.114 / 0.169 | triode |
| 1.570 | 28.54 | 63.1 | -1.14 | 7.33 | 15.7 | -1.42 | 14.77 | 47.4 | +0.28 | 0.332 | 0.170 | 622 | 0.224 / 0.235 | triode | 0.260 | 0.117 / 0.168 | triode |
| 1.590 | 29.67 | 50.5 | -2.19 | 7.62 | 13.1 | -1.97 | 15.61 | 37.4 | -0.22 | 0.334 | 0.170 | 622 | 0.239 / 0.234 | saturation | 0.262 | 0.131 / 0.167 | triode |
| 1.610 | 30.57 | 39.6 | -3.48 | 7.85 | 10.9 | -2.57 | 16.27 | 28.7 | -0.91 | 0.336 | 0.170 | 622 | 0.254 / 0.233 | saturation | 0.265 | 0.145 / 0.165 | triode |
| 1.620 | 30.95 | 34.9 | -4.20 | 7.96 | 9.9 | -2.88 | 16.54 | 25.0 | -1.32 | 0.336 | 0.170 | 623 | 0.262 / 0.233 | saturation | 0.266 | 0.153 / 0.165 | triode |
| 1.630 | 31.27 | 30.8 | -4.96 | 8.05 | 9.0 | -3.21 | 16.77 | 21.7 | -1.76 | 0.337 | 0.170 | 623 | 0.270 / 0.232 | saturation | 0.266 | 0.160 / 0.164 | triode |
| 1.650 | 31.82 | 23.8 | -6.60 | 8.22 | 7.5 | -3.88 | 17.15 | 16.3 | -2.73 | 0.338 | 0.170 | 623 | 0.285 / 0.232 | saturation | 0.268 | 0.175 / 0.164 | saturation |
| 1.670 | 32.24 | 18.5 | -8.37 | 8.36 | 6.3 | -4.57 | 17.43 | 12.2 | -3.80 | 0.339 | 0.170 | 623 | 0.301 / 0.231 | saturation | 0.269 | 0.191 / 0.163 | saturation |
| 1.690 | 32.56 | 14.5 | -10.22 | 8.47 | 5.3 | -5.29 | 17.64 | 9.2 | -4.93 | 0.340 | 0.170 | 623 | 0.316 / 0.231 | saturation | 0.270 | 0.207 / 0.163 | saturation |
| 1.710 | 32.82 | 11.5 | -12.15 | 8.57 | 4.4 | -6.03 | 17.80 | 7.1 | -6.12 | 0.341 | 0.170 | 623 | 0.332 / 0.230 | saturation | 0.271 | 0.223 / 0.162 | saturation |
| 1.730 | 33.03 | 9.2 | -14.12 | 8.65 | 3.7 | -6.79 | 17.93 | 5.5 | -7.34 | 0.342 | 0.170 | 623 | 0.348 / 0.230 | saturation | 0.272 | 0.239 / 0.162 | saturation |
| 1.750 | 33.19 | 7.7 | -16.14 | 8.72 | 3.2 | -7.55 | 18.03 | 4.4 | -8.59 | 0.343 | 0.170 | 623 | 0.364 / 0.230 | saturation | 0.272 | 0.255 / 0.162 | saturation |

### fast_hot

Chain's window in the control window: 1.170 V to 1.600 V, 37.5 dB at 91.4 dB/V, top 20.9 dB; straight-line error there at most 0.92 dB (chain), 0.98 dB (stage 1, 33.9 dB/V), 1.13 dB (stage 2, 57.5 dB/V).

- Low end: the control window's end (VC_MIN): at 1.170 V the chain is +0.88 dB off its line, stage 2 +1.13 dB and the other stage -0.26 dB; stage 2's tail Vds - Vdsat 129 mV, its tail current 1510 uA (-0.33 dB from its largest, 1569 uA), its pair's Vds 25 mV = 0.07 x Vdsat.
- Top end: stage 1's pair nearing saturation: at 1.605 V the chain is -1.10 dB off its line, stage 1 -1.07 dB and the other stage -0.03 dB; stage 1's tail Vds - Vdsat 239 mV, its tail current 682 uA (-0.01 dB from its largest, 683 uA), its pair's Vds 264 mV = 0.89 x Vdsat.

Over the whole sweep the chain's widest window is 1.155 V to 1.605 V, 38.9 dB at 90.8 dB/V.

- Low end: stage 2's curvature: at 1.150 V the chain is +1.07 dB off its line, stage 2 +1.30 dB and the other stage -0.24 dB; stage 2's tail Vds - Vdsat 114 mV, its tail current 1505 uA (-0.36 dB from its largest, 1569 uA), its pair's Vds 24 mV = 0.06 x Vdsat.
- Top end: stage 1's pair nearing saturation: at 1.610 V the chain is -1.18 dB off its line, stage 1 -1.14 dB and the other stage -0.04 dB; stage 1's tail Vds - Vdsat 240 mV, its tail current 682 uA (-0.01 dB from its largest, 683 uA), its pair's Vds 267 mV = 0.91 x Vdsat.

Errors are against each gain's own line over the chain's window in the control window (marked w); slopes are local.

| VC (V) | chain (dB) | chain (dB/V) | chain err (dB) | s1 (dB) | s1 (dB/V) | s1 err (dB) | s2 (dB) | s2 (dB/V) | s2 err (dB) | s1 tail Vds (V) | s1 tail Vdsat (V) | s1 tail (uA) | s1 pair Vds / Vdsat (V) | s1 pair | s2 tail Vds - Vdsat (V) | s2 pair Vds / Vdsat (V) | s2 pair |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.050 | -25.06 | 67.5 | +3.42 | -13.71 | 32.2 | -0.10 | -15.98 | 35.5 | +3.49 | 0.198 | 0.206 | 629 | 0.061 / 0.469 | triode | 0.040 | 0.019 / 0.436 | triode |
| 1.070 | -23.70 | 67.9 | +2.94 | -13.07 | 32.1 | -0.14 | -15.26 | 36.0 | +3.06 | 0.210 | 0.206 | 636 | 0.064 / 0.460 | triode | 0.055 | 0.020 / 0.425 | triode |
| 1.090 | -22.34 | 68.8 | +2.48 | -12.43 | 32.2 | -0.17 | -14.54 | 36.7 | +2.64 | 0.223 | 0.206 | 641 | 0.066 / 0.451 | triode | 0.070 | 0.021 / 0.415 | triode |
| 1.110 | -20.95 | 69.9 | +2.04 | -11.78 | 32.4 | -0.20 | -13.79 | 37.6 | +2.23 | 0.236 | 0.206 | 646 | 0.069 / 0.442 | triode | 0.084 | 0.022 / 0.404 | triode |
| 1.130 | -19.54 | 71.2 | +1.62 | -11.13 | 32.8 | -0.23 | -13.03 | 38.5 | +1.84 | 0.248 | 0.206 | 650 | 0.072 / 0.433 | triode | 0.099 | 0.023 / 0.394 | triode |
| 1.150 | -18.10 | 72.8 | +1.23 | -10.47 | 33.2 | -0.25 | -12.25 | 39.6 | +1.47 | 0.261 | 0.206 | 654 | 0.075 / 0.424 | triode | 0.114 | 0.024 / 0.383 | triode |
| 1.155 | -17.73 | 73.2 | +1.14 | -10.30 | 33.4 | -0.25 | -12.05 | 39.9 | +1.39 | 0.264 | 0.206 | 654 | 0.076 / 0.422 | triode | 0.118 | 0.024 / 0.380 | triode |
| 1.170 w | -16.63 | 74.5 | +0.88 | -9.80 | 33.8 | -0.26 | -11.45 | 40.9 | +1.13 | 0.274 | 0.206 | 657 | 0.079 / 0.415 | triode | 0.129 | 0.025 / 0.372 | triode |
| 1.190 w | -15.12 | 76.4 | +0.56 | -9.12 | 34.4 | -0.25 | -10.62 | 42.1 | +0.81 | 0.286 | 0.206 | 660 | 0.082 / 0.406 | triode | 0.144 | 0.026 / 0.362 | triode |
| 1.210 w | -13.57 | 78.5 | +0.28 | -8.42 | 35.0 | -0.24 | -9.76 | 43.5 | +0.52 | 0.298 | 0.206 | 662 | 0.086 / 0.398 | triode | 0.158 | 0.028 / 0.351 | triode |
| 1.230 w | -11.98 | 80.6 | +0.04 | -7.72 | 35.6 | -0.21 | -8.88 | 45.0 | +0.25 | 0.310 | 0.206 | 664 | 0.090 / 0.389 | triode | 0.173 | 0.029 / 0.341 | triode |
| 1.250 w | -10.34 | 82.8 | -0.15 | -7.00 | 36.2 | -0.17 | -7.96 | 46.6 | +0.02 | 0.322 | 0.206 | 666 | 0.095 / 0.381 | triode | 0.187 | 0.031 / 0.330 | triode |
| 1.270 w | -8.66 | 85.1 | -0.30 | -6.27 | 36.8 | -0.12 | -7.01 | 48.3 | -0.18 | 0.333 | 0.206 | 668 | 0.100 / 0.373 | triode | 0.202 | 0.033 / 0.320 | triode |
| 1.290 w | -6.94 | 87.5 | -0.40 | -5.53 | 37.3 | -0.06 | -6.02 | 50.2 | -0.35 | 0.344 | 0.206 | 670 | 0.105 / 0.365 | triode | 0.216 | 0.035 / 0.310 | triode |
| 1.310 w | -5.17 | 89.8 | -0.46 | -4.78 | 37.6 | +0.02 | -5.00 | 52.2 | -0.47 | 0.355 | 0.206 | 671 | 0.111 / 0.358 | triode | 0.230 | 0.038 / 0.301 | triode |
| 1.330 w | -3.35 | 92.0 | -0.47 | -4.02 | 37.9 | +0.09 | -3.94 | 54.2 | -0.56 | 0.365 | 0.206 | 673 | 0.117 / 0.350 | triode | 0.243 | 0.040 / 0.291 | triode |
| 1.350 w | -1.49 | 94.2 | -0.43 | -3.26 | 37.8 | +0.17 | -2.83 | 56.3 | -0.60 | 0.374 | 0.206 | 674 | 0.124 / 0.344 | triode | 0.257 | 0.044 / 0.282 | triode |
| 1.370 w | 0.42 | 96.1 | -0.36 | -2.51 | 37.6 | +0.25 | -1.69 | 58.5 | -0.61 | 0.383 | 0.206 | 675 | 0.131 / 0.337 | triode | 0.269 | 0.047 / 0.273 | triode |
| 1.390 w | 2.36 | 97.7 | -0.25 | -1.76 | 37.0 | +0.32 | -0.50 | 60.7 | -0.56 | 0.392 | 0.206 | 676 | 0.139 / 0.331 | triode | 0.282 | 0.051 / 0.264 | triode |
| 1.410 w | 4.32 | 98.9 | -0.11 | -1.03 | 36.1 | +0.37 | 0.74 | 62.8 | -0.48 | 0.400 | 0.206 | 677 | 0.148 / 0.326 | triode | 0.294 | 0.055 / 0.256 | triode |
| 1.430 w | 6.31 | 99.5 | +0.05 | -0.32 | 34.8 | +0.40 | 2.01 | 64.6 | -0.35 | 0.407 | 0.206 | 678 | 0.157 / 0.321 | triode | 0.305 | 0.060 / 0.249 | triode |
| 1.450 w | 8.30 | 99.3 | +0.21 | 0.36 | 33.2 | +0.40 | 3.32 | 66.1 | -0.19 | 0.414 | 0.206 | 678 | 0.167 / 0.316 | triode | 0.316 | 0.066 / 0.241 | triode |
| 1.470 w | 10.27 | 98.1 | +0.36 | 1.00 | 31.2 | +0.37 | 4.65 | 66.8 | -0.01 | 0.420 | 0.206 | 679 | 0.177 / 0.312 | triode | 0.326 | 0.073 / 0.235 | triode |
| 1.490 w | 12.21 | 95.5 | +0.47 | 1.61 | 29.0 | +0.30 | 5.99 | 66.5 | +0.17 | 0.425 | 0.206 | 680 | 0.189 / 0.308 | triode | 0.335 | 0.081 / 0.229 | triode |
| 1.510 w | 14.08 | 91.5 | +0.51 | 2.16 | 26.6 | +0.17 | 7.30 | 64.8 | +0.34 | 0.430 | 0.206 | 680 | 0.200 / 0.305 | triode | 0.343 | 0.089 / 0.224 | triode |
| 1.530 w | 15.86 | 85.8 | +0.46 | 2.67 | 24.1 | +0.00 | 8.57 | 61.6 | +0.46 | 0.434 | 0.207 | 681 | 0.213 / 0.302 | triode | 0.350 | 0.099 / 0.220 | triode |
| 1.550 w | 17.51 | 78.5 | +0.28 | 3.13 | 21.6 | -0.22 | 9.76 | 56.8 | +0.49 | 0.438 | 0.207 | 681 | 0.226 / 0.300 | triode | 0.356 | 0.109 / 0.216 | triode |
| 1.570 w | 18.99 | 69.9 | -0.07 | 3.54 | 19.2 | -0.49 | 10.83 | 50.7 | +0.42 | 0.441 | 0.207 | 681 | 0.239 / 0.298 | triode | 0.361 | 0.121 / 0.213 | triode |
| 1.590 w | 20.30 | 60.7 | -0.59 | 3.90 | 16.9 | -0.81 | 11.78 | 43.8 | +0.22 | 0.444 | 0.207 | 682 | 0.253 / 0.296 | triode | 0.365 | 0.133 / 0.210 | triode |
| 1.600 w | 20.88 | 56.1 | -0.92 | 4.06 | 15.8 | -0.98 | 12.20 | 40.2 | +0.06 | 0.445 | 0.207 | 682 | 0.260 / 0.295 | triode | 0.367 | 0.140 / 0.209 | triode |
| 1.605 | 21.16 | 53.8 | -1.10 | 4.14 | 15.3 | -1.07 | 12.39 | 38.4 | -0.03 | 0.446 | 0.207 | 682 | 0.264 / 0.295 | triode | 0.368 | 0.143 / 0.209 | triode |
| 1.610 | 21.42 | 51.5 | -1.29 | 4.21 | 14.8 | -1.17 | 12.58 | 36.7 | -0.13 | 0.446 | 0.207 | 682 | 0.267 / 0.294 | triode | 0.369 | 0.147 / 0.208 | triode |
| 1.620 | 21.91 | 47.1 | -1.71 | 4.36 | 13.8 | -1.37 | 12.93 | 33.3 | -0.35 | 0.447 | 0.207 | 682 | 0.275 / 0.294 | triode | 0.370 | 0.154 / 0.208 | triode |
| 1.630 | 22.36 | 42.9 | -2.18 | 4.49 | 12.9 | -1.57 | 13.25 | 30.0 | -0.61 | 0.449 | 0.207 | 682 | 0.282 / 0.293 | triode | 0.372 | 0.161 / 0.207 | triode |
| 1.650 | 23.14 | 35.4 | -3.23 | 4.73 | 11.2 | -2.01 | 13.79 | 24.2 | -1.22 | 0.451 | 0.207 | 682 | 0.297 / 0.292 | saturation | 0.374 | 0.175 / 0.206 | triode |
| 1.670 | 23.78 | 28.9 | -4.41 | 4.94 | 9.7 | -2.48 | 14.22 | 19.2 | -1.94 | 0.452 | 0.207 | 682 | 0.312 / 0.291 | saturation | 0.376 | 0.190 / 0.205 | triode |
| 1.690 | 24.31 | 23.6 | -5.72 | 5.12 | 8.4 | -2.98 | 14.56 | 15.2 | -2.75 | 0.454 | 0.207 | 683 | 0.327 / 0.290 | saturation | 0.377 | 0.205 / 0.204 | saturation |
| 1.710 | 24.73 | 19.3 | -7.12 | 5.27 | 7.2 | -3.50 | 14.83 | 12.0 | -3.62 | 0.455 | 0.207 | 683 | 0.342 / 0.289 | saturation | 0.379 | 0.221 / 0.203 | saturation |
| 1.730 | 25.08 | 15.8 | -8.60 | 5.41 | 6.3 | -4.04 | 15.05 | 9.5 | -4.56 | 0.456 | 0.207 | 683 | 0.358 / 0.288 | saturation | 0.380 | 0.237 / 0.203 | saturation |
| 1.750 | 25.37 | 13.4 | -10.14 | 5.52 | 5.5 | -4.61 | 15.22 | 7.8 | -5.54 | 0.458 | 0.207 | 683 | 0.374 / 0.288 | saturation | 0.381 | 0.253 / 0.202 | saturation |

<!-- end of generated gain map -->
