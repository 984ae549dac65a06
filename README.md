# BEGAL

BEGAL is a burst-mode variable-gain amplifier for the upstream receiver of a passive optical
network, on IHP SG13G2. It follows the transimpedance amplifier and gives gain that is linear
in dB over about 40 dB, with more than 600 MHz of bandwidth, and it wakes from power-down in
under 400 ns so that the receiver can sleep between bursts.

Each gain stage is the inherently dB-linear cascode cell of Kwon and Ryu, "An Inherently
dB-linear All-CMOS Variable Gain Amplifier" (section II): the input pair works in triode under
a cascode whose gate is the control voltage VC, so the pair's Vds, and with it the gain,
follows VC near-exponentially. The signal path is hand-written SPICE on sg13_hv devices from a
3.3 V supply, with rppd loads and cap_cmim capacitors. A SystemVerilog sequencer, clocked at
125 MHz, powers the IP up, holds the offset loop in acquisition for a count set at its pins
and then releases it to hold.

## 1. Block diagram

```
 INP/INN                                                     cm_servo: LS CM onto the gate CM,
 (100 ohm, 1.4 V CM)                                         sinks at stage 1's outputs
   |                                                            |
   +--R_IN--+--> gain_stage --> level_shifter --> gain_stage2 -+-> post_amp --> out_buffer --> OUTP/OUTN
            |    (VC)           (NMOS followers)   (VC)        |   (+11 dB)     (NMOS followers)  |
            |                                                  +--- offset_gm2 <--+               |
            +--- offset_gm <-------------------------------------------------------+ ctl           |
                                 offset_ota + offset_integrator <--------------------------------+
                                  (R switched: acquisition / hold; C reset)

 bias (IREF 100 uA, NMOS, PMOS and tail lines, vref, power-down) <-- logic_shifter x3 <-- PD_N, INT_RST, ACQ
 begal_seq (CLK, RST_N, EN, REACQ, ACQ_CYCLES[7:0]) --> PD_N, INT_RST, ACQ, READY
```

## 2. Results

The datasheet, `doc/datasheet.md`, gives these figures with the pins, the sequencer's timing,
the shortest acquisition count at each corner (`doc/acq_cycles.md`), the ratings at 3.6 V,
the area and the plots. The table below is the specification table of the CI run of commit d2989f3 on a clean clone
(`.ci/run`, which calls `make check`: `signoff run signoff/gain_stage.toml`, then `signoff run
signoff/begal.toml`; 2026-12-23, 40.5 minutes on 8 cores, both ending SIGNOFF PASS), at the
typical, slow_cold and fast_hot corners and, for the offset and the mismatch THD, over 30
fixed-seed mismatch samples at typical. The chain rows simulate stage 1 extracted from its
layout (capacitance only) and every other block as a schematic with estimated wire loads;
signoff prints them as "on the schematic" because not every block is drawn. The model row
compares the real-number model with that chain; the sequencer rows come from its RTL (Icarus)
and its routed layout (ORFS flow). Stage 1's own configuration passes DRC and LVS, 2589 um2,
and its -3 dB bandwidth alone is 1476 MHz at slow_cold (extracted; row at least 1400 MHz).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain error from the best-fit line, window of at least 36 dB | at most 1 dB | 0.81 dB | fast_hot | met |
| dB-linear range within +-1.0 dB | at least 36 dB | 37.5 dB | fast_hot | met |
| dB-linear range (stretch) | at least 46 dB | 37.5 dB | fast_hot | missed (stretch) |
| Maximum gain of the dB-linear window | at least 16 dB | 21.5 dB | fast_hot | met |
| -3 dB bandwidth at maximum gain | at least 600 MHz | 796 MHz | slow_cold | met |
| Enable to settled amplitude and offset | at most 600 ns | 400 ns | fast_hot | met |
| Residual output offset, 30 mismatch samples | at most 15 mV | 4.6 mV | typical, sample 29 | met |
| THD at 400 mVppd, 100 MHz, mid-range gain | at most -35 dBc | -42.9 dBc | fast_hot | met |
| THD as above, 30 mismatch samples (own row) | at most -35 dBc | -40.3 dBc | typical, sample 30 | met |
| Supply power, enabled | at most 38 mW | 30.8 mW | typical | met |
| Power-down current, reference excluded | at most 2 uA | 0.27 uA | fast_hot | met |
| Input-referred noise at 100 MHz (stretch, .noise) | at most 15 nV/rtHz | 10.2 nV/rtHz | fast_hot | met |
| Burst eye, whole IP and sequencer, typical | at least 150 mV | 871 mV | typical | met |
| Burst eye, every corner | at least 150 mV | 496 mV | fast_hot | met |
| Least phase margin of every feedback loop | at least 60 deg | 72.3 deg | fast_hot | met |
| Model's gain against the transistors' (model) | at most 0.5 dB | 0.10 dB | slow_cold | met |
| Sequencer bench failures (RTL) | 0 | 0 | | met |
| Sequencer outputs unknown after reset (RTL) | 0 | 0 | | met |
| Setup slack, slow and fast, 5% derate (routed) | at least 0 ns | 2.84 ns | | met |
| Hold slack, slow and fast, 5% derate (routed) | at least 0 ns | 0.115 ns | | met |
| Routing and DRC violations (routed) | 0 | 0 | | met |
| Logic shifter delay, VDDL 1.08 V, VDDA 3.6 V, ss, -20 C (own row) | at most 8 ns | 2.75 ns | slow_cold, VDDA 3.6 V | met |
| Offset after VC_MIN to VC_MAX and REACQ (own row) | at most 15 mV | 9.0 mV | slow_cold | met |

Each planted fault (cm_servo without its power-down pull-down, stage 2's tail on the mirror
line, ACQ released one clock early, and stage 1's pair finger on the wrong net) fails its row
on a copy in the same run. The list of open items, which CI prints at the end of every run, is
`signoff/pending`; it holds no row now. The stretch range (46 dB) is missed and gates nothing.
CI took 40.5 minutes, over its aim of 30.

THD was repaired after the first circuit (-21.6 dBc then): a narrow stage-1 pair, a stronger
stage 2, a degenerated fixed-gain stage before the buffer and a second injection of the offset
loop at stage 2's outputs; `doc/failures.md` gives the steps, `doc/thd_map.md` and
`doc/thd_step.md` the map against VC and the amplitude step on the present circuit (`make
thd-map`, `make thd-step`). The control window is 1.17 to 1.62 V. Outside CI, `make crossings`
(`doc/crossings.md`) ran each block's shortest bench at seven crossings of process, passives,
supply and temperature, where no row is missed (least: bandwidth 744 MHz at ss, 3.0 V, 85 C;
THD -41.5 dBc at ff, 3.0 V, 85 C; margin 66.3 deg at ff, 3.6 V, -20 C); `make review-runs`
(`doc/review_runs_record.md`, summed up in `doc/review_runs.md`) and `make block-benches`
(`doc/block_benches.md`) hold the review's extra runs and the block benches.

## 3. Use

Two commands, from the project's root, and the targets for the records outside CI:

| command | what it does |
|---|---|
| `make demo` | installs what it needs, builds the sequencer for ngspice, and runs the whole IP (every block schematic) with its sequencer at the typical corner: wake-up from power-down, then a short PRBS7 burst, in about two minutes with its progress printed; prints the sequencer's edges and the eye and draws the waveform into `build/demo/burst_demo.png` |
| `make check` | what CI runs (`.ci/run`): installs, builds (sequencer for d_cosim, stage 1's layout), runs the tests, `signoff run signoff/gain_stage.toml` and `signoff run signoff/begal.toml` (with the model bench and the sequencer's bench and flow), then prints `signoff/pending` |
| `make plots RUN=FOLDER` | draws the datasheet's plots in `doc/plots/` from a whole sign-off run's folder (THD_RUN: a fixed-VC thd run; MODEL: the model's gain sweep) |
| `make acq-cycles` | searches the shortest ACQ_CYCLES meeting the wake-up and the offset at each corner, two wakeup runs at a time, and records it in `doc/acq_cycles.md` |

`signoff` is a tool the project needs: the sign-off command of this workplace, installed on
its machines (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off; while
rows stand on the pending list the run ends SIGNOFF OPEN. The other tools are ngspice 45 with
its d_cosim (Icarus Verilog 13) and Python 3 with numpy, pytest and matplotlib.

| control | meaning |
|---|---|
| EN | enable, asynchronous; the IP is usable once READY is high |
| ACQ_CYCLES[7:0] | acquisition length in clocks (default bench value 30, 240 ns) |
| REACQ | a rising edge in HOLD returns to acquisition without power-down, READY low meanwhile; pulse it after raising VC, because an offset acquired at low gain reappears amplified at high gain |
| VC | control voltage; the window VC_MIN..VC_MAX (1.17 to 1.62 V) is in `benches/begal_params.sp` |
| AGC_EN | 1 = VC from the AGC loop (the pin is switched off), 0 = VC from its pin; a change while enabled starts ACQ (`doc/agc.md`) |

## 4. Blocks

One hand-written subcircuit a file in `ip/`; `ip/begal.spice` only wires them.

| cell | ports | job |
|---|---|---|
| gain_stage | inp inn outp outn vc vbn vdda vss | stage 1 (drawn): triode pair 28/0.45, cascodes 40/0.45 (gate VC), 640 uA tail on the tail line, 1.15 k rppd loads |
| gain_stage2 | inp inn outp outn vc vbn vdda vss | stage 2: triode pair 220/0.45, cascodes 90/0.45, 1.44 mA tail, 0.9 k loads |
| post_amp | inp inn outp outn vbn vdda vss | fixed +11 dB: NMOS pair 24/0.45, 0.5 mA a side, 210 ohm degeneration with 1.35 pF across it, 1.85 k loads |
| level_shifter | inp inn outp outn vbn vdda vss | NMOS followers, 0.8 mA a side, set stage 2's input CM |
| cm_servo | gp gn lsp lsn s1p s1n vbn pd pdb vdda vss | holds the level shifter's output CM on stage 1's gate CM with sinks at stage 1's outputs |
| out_buffer | inp inn outp outn vbn vdda vss | NMOS followers, 1.25 mA a side, drive the pins |
| offset_gm | pinp pinn gp gn ctl ref vbn vbp vdda vss | R_IN (100 ohm a side) and the pair that steers the correction into the gates |
| offset_gm2 | outp outn ctl ref vbn vdda vss | the loop's second injection, 80 uA steered into stage 2's outputs, for offsets behind the VGA stages |
| offset_integrator | senp senn vm vp out ref acq acqb rst rstb vdda vss | switched-R active-RC network around the OTA, 10 pF, 105 ns acquisition and 6 us hold |
| offset_ota | inp inn out vb vdda vss | two-stage Miller OTA, PMOS input |
| bias | iref vbn vbp vbt vref pd pdb vdda vss | mirror lines from IREF (vbt at a third of vbn's density, for the stages' tails), VDDA/2 reference, power-down switches |
| logic_shifter | in out outb vddl vdda vss | 1.2 V to 3.3 V, lv inverter and hv latch |
| detector | inp inn err_p err_n vbn vbp rst vdda vss | AGC error: PMOS min-selector on the AC-coupled pins against a replica at the target, both in weak inversion (`doc/agc.md`) |
| agc_loop | err_p err_n vci vc_pin modeh modeb starth acqh pd vbn vbp vdda vss | AGC integrator onto vci (the stages' VC), its T-switches guarded by a follower of vci, the pin switch of manual mode and the mid-window start value |

These ports differ from the plan's in three places. The bias block gives one NMOS line, one
PMOS line and one tail line (vbt, to both gain stages' vbn port) in place of a line for each
block, and adds vref, the offset loop's reference. cm_servo takes pdb as well as pd, because its error amplifier's PMOS tail line has
its own power-down switch. The sequencer has a REACQ input. Two cells came after the first
circuit, with the distortion repair: post_amp and offset_gm2.

## 5. Files

| folder | contents |
|---|---|
| `ip/` | the circuits |
| `rtl/` | `begal_seq.sv`, the wake-up sequencer; `tb/begal_seq_tb.sv`, its testbench, reset test and system checks with the model |
| `flow/` | the sequencer through the stock ORFS flow on sg13g2_stdcell, and its timing at the slow and fast corners |
| `benches/` | plain ngspice decks, one a bench; `seq_cosim.inc` runs the sequencer through d_cosim; `burst_pattern.inc` and `begal_loops.inc` are written by the scripts beside them |
| `model/` | `begal_rnm.sv`, the real-number model, and its bench (`doc/model.md`) |
| `measure/` | the gain fit, bandwidth, wake-up, eye, device-voltage and model-parameter measures, product code with tests in `tests/` |
| `signoff/` | `begal.toml`, the locked `begal.limits.toml`, and `pending` |
| `doc/` | `datasheet.md`, `failures.md` (design failures, cause and fix), `design_review.rst` (the review table), `review_runs.md` (the runs that cover it), `plots/` |
