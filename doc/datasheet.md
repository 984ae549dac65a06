<!-- ====================================================================== -->
<!-- datasheet.md : BEGAL datasheet                                         -->
<!-- ====================================================================== -->

# BEGAL: burst-mode dB-linear VGA, IHP SG13G2

## 1. Description

BEGAL is a variable-gain amplifier for the upstream receiver of a passive optical network. It
follows the transimpedance amplifier and gives gain that is linear in dB over about 38 to 41 dB,
with about 800 MHz of bandwidth at maximum gain. It wakes from power-down and settles in about
400 ns, so the receiver can sleep between bursts.

Each gain stage is the inherently dB-linear cascode cell of Kwon and Ryu, "An Inherently
dB-linear All-CMOS Variable Gain Amplifier" (section II). The input pair works in triode under
a cascode whose gate is the control voltage VC, so the pair's drain-source voltage, and with it
the gain, follows VC near-exponentially. Two such stages, a level shifter between them, a
degenerated fixed-gain stage and a source-follower buffer form the chain. An offset loop (an
active-RC integrator around a two-stage Miller OTA) senses the pins and corrects at the input
and at stage 2's outputs. Its resistor is switched between a wide acquisition bandwidth and a
narrow hold bandwidth.

The signal path uses sg13_hv devices on a 3.3 V analog supply, rppd resistors and cap_cmim
capacitors. A sequencer in SystemVerilog (`rtl/begal_seq.sv`), clocked at 125 MHz from the
1.2 V logic supply, powers the IP up, holds the offset loop in acquisition for ACQ_CYCLES
clocks and then releases it to hold. In AGC mode an amplitude detector on the pins and an
integrator onto the stages' VC set the gain of each burst during the same acquisition, and
hold it until the next (section 6).

The block diagram below shows the chain, the offset loop and the controls.

```
 INP/INN                                                     cm_servo: LS CM onto the gate CM,
 (100 ohm, 1.4 V CM)                                         sinks at stage 1's outputs
   |                                                            |
   +--R_IN--+--> gain_stage --> level_shifter --> gain_stage2 -+-> post_amp --> out_buffer --> OUTP/OUTN
            |    (VC, drawn)    (NMOS followers)   (VC)        |   (+11 dB)     (NMOS followers)  |
            |                                                  +--- offset_gm2 <--+               |
            +--- offset_gm <-------------------------------------------------------+ ctl           |
                                 offset_ota + offset_integrator <--------------------------------+
                                  (R switched: acquisition / hold; C reset)

 AGC mode: OUTP/OUTN --> detector --> agc_loop --> vci (the stages' VC); the VC pin reaches vci in manual mode

 bias (IREF 100 uA, NMOS, PMOS and tail lines, vref, power-down) <-- logic_shifter x5 <-- PD_N, INT_RST, ACQ, AGC_MODE, AGC_START
 begal_seq (CLK, RST_N, EN, REACQ, AGC_EN, ACQ_CYCLES[7:0]) --> PD_N, INT_RST, ACQ, READY, AGC_MODE, AGC_START
```

## 2. Pins

The analog top is the subcircuit `begal` in `ip/begal.spice`. Its pins are listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| INP, INN | input | 1.4 V common mode, driven from 100 ohm differential | signal input, from the TIA |
| OUTP, OUTN | output | source-follower outputs, AC-coupled load of 1 kohm and 100 fF a side after 100 pF | signal output |
| VC | input | VC_MIN 1.17 V to VC_MAX 1.62 V (`benches/begal_params.sp`) | gain control in manual mode, gain rises with VC; isolated in AGC mode |
| IREF | input | 100 uA into the pin | bias reference |
| PD_N | input, VDDL logic | 0 = powered down | from begal_seq |
| INT_RST | input, VDDL logic | 1 = integrator capacitor shorted | from begal_seq |
| ACQ | input, VDDL logic | 1 = acquisition, 0 = hold | from begal_seq |
| AGC_MODE | input, VDDL logic | 1 = AGC mode, 0 = manual (VC from its pin) | from begal_seq |
| AGC_START | input, VDDL logic | 1 = the AGC's start value forced onto the stages' VC | from begal_seq, first clock of every ACQ |
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply, feeds the five logic shifters |
| VSS | ground | 0 V | common ground |

The sequencer `begal_seq` is a separate module placed beside the analog top. Its ports are
listed below. All are VDDL logic levels.

| Port | Direction | Function |
|---|---|---|
| CLK | input | 125 MHz clock |
| RST_N | input | asynchronous reset, active low; may be released asynchronously |
| EN | input | enable, asynchronous, synchronised by two flops |
| REACQ | input | a rising edge in HOLD starts a new acquisition without power-down |
| AGC_EN | input | 1 = AGC mode; asynchronous, synchronised by two flops; a change while enabled starts ACQ |
| ACQ_CYCLES[7:0] | input | acquisition length in clocks (0 acts as 1) |
| PD_N, INT_RST, ACQ, AGC_MODE, AGC_START | output | to the analog top's pins of the same name |
| READY | output | high in HOLD: the output is settled and usable |

## 3. Operating conditions

Every figure of section 4 is given at the three locked corners of the sign-off below, unless
its row names one corner.

| Corner | Process | Passives (rppd, cap_cmim) | VDDA | VDDL | Temperature |
|---|---|---|---|---|---|
| typical | tt | typical | 3.3 V | 1.2 V | 27 C |
| slow_cold | ss | wcs | 3.0 V | 1.08 V | -20 C |
| fast_hot | ff | bcs | 3.6 V | 1.32 V | 85 C |

The specification's ranges allow further crossings of process, passives, supply and
temperature. The cases below are defined in `crossings/crossings.toml`, and each block's
shortest bench is run there by `make crossings`.

| Case | Process | Passives | VDDA | VDDL | Temperature |
|---|---|---|---|---|---|
| slow_hot | ss | wcs | 3.0 V | 1.08 V | 85 C |
| fast_hot_low | ff | bcs | 3.0 V | 1.08 V | 85 C |
| ss_bcs | ss | bcs | 3.0 V | 1.08 V | -20 C |
| ff_wcs | ff | wcs | 3.6 V | 1.32 V | 85 C |
| fast_cold_high | ff | bcs | 3.6 V | 1.32 V | -20 C |
| sf_cold_high | sf | typical | 3.6 V | 1.32 V | -20 C |
| fs_cold_high | fs | typical | 3.6 V | 1.32 V | -20 C |

`make crossings` ran each block's shortest bench (gain, thd, bandwidth, ratings, stability,
pdown, shifter_cross) at every case on the release circuit, before the AGC mode and its repairs
(`doc/crossings.md`, generated, stage 1 extracted and the rest schematic). On the release
circuit no row of the specification was missed at any case. On the present circuit only the
stability bench has been run at the crossings, at slow_hot, fast_hot_low and fast_cold_high,
and one loop misses the stability row at fast_cold_high (`signoff/pending`).

The wake-up, burst, offset, reacquisition, noise and power benches were not run at the
crossings. The logic shifter's delay at VDDL 1.08 V with VDDA 3.6 V is a row of its own and is
given in section 4.

## 4. Electrical characteristics

The benches drive the input at 1.4 V common mode from a 100 ohm differential source with 50 ps
edges, load each output AC-coupled with 1 kohm and 100 fF, feed IREF from its own 100 uA
source and VC through 1 kohm. Gain is v(load, differential) over the source's EMF. The AC
benches run enabled in hold.

The table below is generated from the specification table of the whole sign-off run named in
its first line (`signoff run signoff/begal.toml`, mismatch rows over 30 fixed-seed samples at
typical). Every chain row simulates stage 1 extracted from its layout (capacitance only) and
every other block as a schematic with estimated wire loads. signoff writes such rows as "on the
schematic" because not every block is drawn. To refresh the table from another run:
`python3 doc/datasheet_table.py --run RUN_FOLDER --name "RUN NAME"`.

<!-- generated by doc/datasheet_table.py from whole sign-off run of commit b2d9ddc on a clean clone by .ci/run, 2026-12-24 (SIGNOFF OPEN, every failing row on signoff/pending; 36 minutes on 8 cores); do not edit by hand -->

Run: whole sign-off run of commit b2d9ddc on a clean clone by .ci/run, 2026-12-24 (SIGNOFF OPEN, every failing row on signoff/pending; 36 minutes on 8 cores).

| Parameter | Limit | Worst | Where | Range over the runs | Netlist | Status (signoff's words) |
|---|---|---|---|---|---|---|
| Gain error from the best-fit line over a window spanning at least 36 dB | at most 1 dB | 0.8302 dB | fast_hot | 0.679 to 0.8302 dB | stage 1 extracted, rest schematic | met on the schematic |
| dB-linear range within +-1.0 dB | at least 36 dB | 37.62 dB | fast_hot | 37.62 to 41.35 dB | stage 1 extracted, rest schematic | met on the schematic |
| dB-linear range within +-1.0 dB (stretch) | at least 46 dB | 37.62 dB | fast_hot | 37.62 to 41.35 dB | stage 1 extracted, rest schematic | missed on the schematic (stretch) |
| Maximum gain of the dB-linear window | at least 16 dB | 20.99 dB | fast_hot | 20.99 to 28.28 dB | stage 1 extracted, rest schematic | met on the schematic |
| -3 dB bandwidth at maximum gain | at least 600 MHz | 721.8 MHz | slow_cold | 721.8 to 734.7 MHz | stage 1 extracted, rest schematic | met on the schematic |
| Enable to amplitude within 0.5 dB and offset within 10 mV of release value | at most 600 ns | 402.2 ns | slow_cold | 399 to 402.2 ns | stage 1 extracted, rest schematic | met on the schematic |
| Residual differential output offset at maximum gain, untrimmed | at most 15 mV | 3.881 mV | typical sample 27 | 0.1392 to 3.881 mV | stage 1 extracted, rest schematic, 30 mismatch samples | met on the schematic |
| THD at 400 mVppd output, 100 MHz, mid-range gain | at most -35 dBc | -41.25 dBc | fast_hot | -46.15 to -41.25 dBc | stage 1 extracted, rest schematic | met on the schematic |
| Supply power, enabled | at most 38 mW | 32.25 mW | typical | 32.25 to 32.25 mW | stage 1 extracted, rest schematic | met on the schematic |
| Power-down current, reference excluded | at most 2 uA | 0.05256 uA | fast_hot | 0.05256 to 0.05256 uA | stage 1 extracted, rest schematic | met on the schematic |
| Input-referred noise at 100 MHz, maximum gain (schematic .noise, stretch) | at most 15 nV/rtHz | 10.34 nV/rtHz | fast_hot | 5.627 to 10.34 nV/rtHz | stage 1 extracted, rest schematic | met on the schematic (stretch) |
| Burst eye opening, whole IP and sequencer, at the typical corner | at least 150 mV | 809.3 mV | typical | 809.3 to 809.3 mV | stage 1 extracted, rest schematic | met on the schematic |
| Burst eye opening, whole IP and sequencer, every corner | at least 150 mV | 456.5 mV | fast_hot | 456.5 to 1214 mV | stage 1 extracted, rest schematic | met on the schematic |
| Least phase margin of every feedback loop | at least 60 deg | 66.87 deg | slow_cold | 66.87 to 68.5 deg | stage 1 extracted, rest schematic | met on the schematic |
| Model's gain against control voltage, worst distance from the transistors | at most 0.5 dB | 0.1009 dB | typical | 0.08281 to 0.1009 dB | model against the chain (stage 1 extracted, rest schematic) | met on the schematic |
| Sequencer self-checking bench failures | at most 0 | 0 | typical | 0 to 0 | RTL | met |
| Sequencer outputs unknown after reset | at most 0 | 0 | typical | 0 to 0 | RTL | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 2.768 ns | typical | 2.768 to 2.768 ns | routed logic | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.093 ns | typical | 0.093 to 0.093 ns | routed logic | met |
| Routing and DRC violations of the routed sequencer | at most 0 | 0 | typical | 0 to 0 | routed logic | met |
| Model's AGC settling time against the transistors', worst burst of the agc bench's chains | at most 20 % |  |  |  | model against the chain (stage 1 extracted, rest schematic) | not measured |
| AGC mode: REACQ to amplitude within 1 dB and offset within 10 mV of their ACQ-end values, worst burst | at most 400 ns |  |  |  | stage 1 extracted, rest schematic | not measured |
| AGC mode: spread of the ACQ-end amplitudes over the inputs | at most 1 dB |  |  |  | stage 1 extracted, rest schematic | not measured |
| AGC mode: ACQ-end amplitude at the load against 400 mVppd | at least -1.5, at most 1.5 dB |  |  |  | stage 1 extracted, rest schematic | not measured |
| AGC mode: amplitude step from the end of ACQ to 100 ns after release | at most 0.5 dB |  |  |  | stage 1 extracted, rest schematic | not measured |
| AGC mode: enable to amplitude within 0.5 dB and offset within 10 mV of release value, 32 mVppd, 20 mV input offset | at most 600 ns | 1595 ns | slow_cold | 702.8 to 1595 ns | stage 1 extracted, rest schematic | missed on the schematic |
| Offset at the pins after VC_MIN to VC_MAX and a REACQ pulse | at most 15 mV | 6.66 mV | slow_cold | 5.117 to 6.66 mV | stage 1 extracted, rest schematic | met on the schematic |
| Move of the internal VC between an AGC_EN edge in HOLD and the next ACQ | at most 5 mV | 1.833 mV | slow_cold | 0.026 to 1.833 mV | stage 1 extracted, rest schematic | met on the schematic |
| Model's -3 dB bandwidth at VC_MAX against the transistor chain's | at most 5 % | 1.267 % | typical | 1.111 to 1.267 % | model against the chain (stage 1 extracted, rest schematic) | met on the schematic |
| Model's wake-up time at VC_MAX against the transistors' with the sequencer | at most 10 % | 0.6328 % | slow_cold | 0.1853 to 0.6328 % | model against the chain (stage 1 extracted, rest schematic) | met on the schematic |
| Model's built-in parameter set against the model bench's fit at typical, largest relative difference | at most 0.1 % | 3.992e-05 % | typical | 3.992e-05 to 3.992e-05 % | model's built-in set against the block fits (stage 1 extracted, rest schematic) | met on the schematic |
| Model as shipped (built-in set): gain against control voltage, worst distance from the typical chain | at most 0.5 dB | 0.1009 dB | typical | 0.1009 to 0.1009 dB | model against the chain (stage 1 extracted, rest schematic) | met on the schematic |
| Load common mode, largest excursion after a wake-up from a 10 us sleep, with a quiet input | at most 50 mV | 19.77 mV | fast_hot | 9.351 to 19.77 mV | stage 1 extracted, rest schematic | met on the schematic |
| Logic shifter rise delay, VDDL 1.08 V with VDDA 3.6 V, ss, -20 C | at most 8 ns | 2.752 ns | slow_cold vdd=3.6 | 2.752 to 2.752 ns | schematic (logic shifter alone) | met on the schematic |
| AGC mode: droop of the held VC over a 125 us burst, device leakage, rshunt excluded | at most 10 mV | 0.0004935 mV | fast_hot | 0.0004935 to 0.0004935 mV | stage 1 extracted, rest schematic | met on the schematic |
| AGC loop: highest VC reached, full error below the target | at least 1.75 V | 2.926 V | slow_cold | 2.926 to 3.494 V | stage 1 extracted, rest schematic | met on the schematic |
| AGC loop: lowest VC reached, full error above the target (VC_MIN - 50 mV) | at most 1.12 V | 0.08266 V | fast_hot | 0.0001584 to 0.08266 V | stage 1 extracted, rest schematic | met on the schematic |
| THD at 400 mVppd output, 100 MHz, at the gain 15 dB under mid-range | at most -35 dBc | -21.47 dBc | fast_hot thd_under=15 | -25.87 to -21.47 dBc | stage 1 extracted, rest schematic | missed on the schematic |
| THD at 400 mVppd output, 100 MHz, mid-range gain, over the mismatch samples | at most -35 dBc | -39.88 dBc | typical sample 16 | -45.78 to -39.88 dBc | stage 1 extracted, rest schematic, 30 mismatch samples | met on the schematic |

<!-- end of generated table -->

Stage 1 also has a configuration of its own (`signoff run signoff/gain_stage.toml`): DRC, LVS
and its -3 dB bandwidth, extracted, from a 100 ohm differential source, loaded as the chain
loads it (the servo's sinks and senses, the level shifter into stage 2), against a row of at
least 1400 MHz. That row is missed and stands in `signoff/pending` with its figure; the chain's
own bandwidth row above is met.

Missed and open items, stated plainly: every row that the run named above missed, and every
part not built, stands in `signoff/pending`, which CI prints after the run. The stretch row for
the dB-linear range (46 dB) gates nothing. Noise is an estimate from .noise, since ngspice's
devices make no noise in transient.

The dB-linear windows and the THD limit toward low gain are generated from the same run and
from `make thd-vc` by `python3 doc/window_table.py --run RUN_FOLDER --thd build/thd_vc --name
"RUN NAME"` (R28, R23).

<!-- generated by doc/window_table.py from whole sign-off run of commit b2d9ddc on a clean clone by .ci/run, 2026-12-24 (SIGNOFF OPEN, every failing row on signoff/pending; 36 minutes on 8 cores); THD from make thd-vc (build/thd_vc); do not edit by hand -->

Run: whole sign-off run of commit b2d9ddc on a clean clone by .ci/run, 2026-12-24 (SIGNOFF OPEN, every failing row on signoff/pending; 36 minutes on 8 cores); THD from make thd-vc (build/thd_vc).

Each corner's dB-linear window (gain bench, the window that gives the gain error) and the rise of its gain across the window common to all corners are listed below.

| Corner | VC low | VC high | Range within +-1 dB | Span of the common window |
|---|---|---|---|---|
| typical | 1.202 V | 1.568 V | 39.5 dB | 33.7 dB |
| slow_cold | 1.212 V | 1.548 V | 41.4 dB | 36.1 dB |
| fast_hot | 1.182 V | 1.592 V | 37.6 dB | 30.8 dB |

The common window runs from 1.212 V to 1.548 V, and spans 30.8 dB at the corner where it spans least.

The largest input that keeps THD at -35 dBc with 400 mVppd at the output (`make thd-vc`, 100 MHz) is listed below, with THD at each VC run.

| Corner | THD against VC (dBc) | VC at -35 dBc | Gain there | Largest input |
|---|---|---|---|---|
| typical | -21.0 at 1.20 V, -25.0 at 1.25 V, -31.0 at 1.30 V, -38.2 at 1.35 V, -57.1 at 1.45 V, -57.5 at 1.55 V | 1.328 V | -0.1 dB | 404 mVppd |
| slow_cold | -21.7 at 1.20 V, -26.6 at 1.25 V, -33.3 at 1.30 V, -40.9 at 1.35 V, -59.5 at 1.45 V, -58.6 at 1.55 V | 1.311 V | 0.9 dB | 359 mVppd |
| fast_hot | -20.1 at 1.20 V, -23.3 at 1.25 V, -28.2 at 1.30 V, -34.6 at 1.35 V, -52.6 at 1.45 V, -55.8 at 1.55 V | 1.352 V | -1.4 dB | 471 mVppd |

<!-- end of generated windows -->

The curves below come from the same run, drawn by `make plots` (`doc/plots/make_plots.py`).
Each title names its run and netlist. The model's gain (model bench of the same run) is drawn
dashed over the transistors' curves. The THD curve against VC comes from `make thd-vc` (`signoff sim
signoff/begal.toml thd` at VC 1.2, 1.25, 1.3, 1.35, 1.45 and 1.55 V and the three corners,
stage 1 extracted, the rest schematic). The limit applies at mid-range gain
only. Toward VC_MIN, 400 mVppd at the output needs a large input and THD rises there; the
largest input that keeps -35 dBc at each corner is in the generated block above. The THD map
(`doc/thd_map.md`, `make thd-map`) and the amplitude step (`doc/thd_step.md`, `make thd-step`)
were run on the release circuit and not again.

![Gain against VC](plots/gain.png)

![Frequency response at VC_MAX](plots/bandwidth.png)

![THD against VC](plots/thd.png)

![Burst eye](plots/eye.png)

## 5. Sequencer timing and controls

The sequencer has four states. Each output comes straight from a flop, and no output is
unknown after reset.

| State | PD_N | INT_RST | ACQ | READY | Length |
|---|---|---|---|---|---|
| OFF | 0 | 1 | 0 | 0 | while EN (synchronised) or RST_N is low |
| SETTLE | 1 | 1 | 0 | 0 | 16 clocks (128 ns): bias, servo, followers and pins settle with the integrator held balanced |
| ACQ | 1 | 0 | 1 | 0 | ACQ_CYCLES clocks (0 acts as 1) |
| HOLD | 1 | 0 | 0 | 1 | until EN falls; a rising REACQ returns to ACQ |

EN passes two synchroniser flops, so SETTLE begins 2 to 3 clocks after EN rises. READY rises
18 to 19 + ACQ_CYCLES clocks after EN, which is 384 to 392 ns with the default of 30. REACQ is
synchronised and edge-detected as well. Its edges outside HOLD are ignored. An offset that was
acquired at low gain reappears amplified at high gain, so REACQ should be pulsed after VC is
raised. The reacquisition row of section 4 covers VC_MIN to VC_MAX followed by a REACQ pulse.

AGC_EN has a two-flop synchroniser of its own. AGC_MODE takes the synchronised AGC_EN on
entering SETTLE and on every entry to ACQ, and is 0 in OFF. It never changes in HOLD: a change
of AGC_EN seen in HOLD starts ACQ, as REACQ does, and one seen in ACQ restarts its count, so the
stages' VC changes source only while both loops acquire. AGC_START is high for exactly the first
clock of every ACQ, whether it follows SETTLE, REACQ or a change of AGC_EN. The testbench
(`rtl/tb/begal_seq_tb.sv`, section 4's sequencer rows) changes AGC_EN in every state and checks
both outputs at every clock.

The wake-up with the default count is shown below. It starts from power-down, with a 1010
preamble of 14 mVppd and a 10 mV input offset.

![Wake-up](plots/wakeup.png)

## 6. AGC mode

With AGC_EN high the IP sets its own gain for each burst. A detector on the pins compares the
rectified output with a replica rectifier whose inputs sit a target voltage apart (IREF into an
rppd), and an error amplifier integrates the difference onto vci, the node that drives both
stages' cascode gates. The loop acquires only while ACQ is high and is frozen in HOLD, so VC
never moves while the offset loop holds. The VC pin is switched off in this mode. Every device
on vci sees no more than a guard follower's offset in HOLD, so the held VC droops only by the
devices' leakage (row agc_hold). The cells and their budget are described in `doc/agc.md`.

A burst starts with a REACQ pulse from the MAC, which puts both loops into acquisition for
ACQ_CYCLES clocks; the offset loop keeps its value across REACQ. On the first clock of every ACQ,
AGC_START forces vci to a start value in the middle of the window (about 1.42 V): from there
the loop climbs at most about 0.15 V for the lowest input, and a 20 mV input offset does not
reach the pins at full gain. The AGC rows of section 4 are measured by the agc bench
(`benches/agc.sp`): two chains of bursts of a 1.244 Gb/s 1010 preamble (32, 320, 32 and
100, 1000, 100 mVppd, 20 mV of input offset), REACQ at each burst and ACQ_CYCLES = 64. Each
settling figure is taken inside ACQ against the value at its end, and a burst whose last 100 ns
of ACQ are not steady (0.2 dB, 2 mV) fails the run.

| Row (section 4) | Figure | Limit |
|---|---|---|
| agc_settle | REACQ to amplitude within 1 dB and offset within 10 mV of their ACQ-end values, worst burst | at most 400 ns |
| agc_level | spread of the ACQ-end amplitudes over the inputs | at most 1 dB |
| agc_target | ACQ-end amplitude at the load against 400 mVppd | within +-1.5 dB |
| agc_release | amplitude step from the end of ACQ to 100 ns after release | at most 0.5 dB |
| agc_hold | droop of the held VC over a 125 us burst, device leakage (fast_hot) | at most 10 mV |
| agc_mode_change | move of VC between an AGC_EN edge in HOLD and the next ACQ | at most 5 mV |
| wakeup_agc | enable to settled, AGC mode, 32 mVppd with 20 mV input offset | at most 600 ns |

Use. REACQ must come at the start of each burst's preamble, and ACQ must end inside it. The
detector reads a PRBS payload about 1.9 dB above the 1010 preamble of the same amplitude, so an
acquisition that runs into the payload settles up to 1.9 dB low. With ACQ_CYCLES = 64 the
preamble must last at least about 540 ns after the REACQ edge (two synchroniser clocks and 64
clocks of acquisition). The target follows the rppd sheet resistance (+-10% over the kit's
corners, about +-0.8 dB). In manual mode VC comes from its pin, and REACQ after a change of VC
stays the rule: an offset nulled at VC_MIN reappears at the pins, by hundreds of millivolts
over the mismatch samples, when VC steps to VC_MAX in HOLD, because the correction is split
between the gates and stage 2's outputs in a ratio that is right at one VC only (`make
vc-step-hold`, `doc/vc_step_hold.md`, 30 samples at slow_cold).

## 7. Shortest acquisition count

ACQ_CYCLES trades wake-up time against the residual offset. A count meets when the wake-up
bench settles within 600 ns of EN and the final offset at the pins is within 15 mV, the
specification's offset limit, at both ends of the control window. Both conditions are needed,
since the bench times settling to the run's own final values and a short acquisition can settle
early onto a large offset.

`make acq-cycles` searched the shortest such count at each locked corner with the wakeup
bench (`signoff sim signoff/begal.toml wakeup --at acq_cycles=N`, stage 1 extracted, the rest
schematic, no mismatch) and records every run in `doc/acq_cycles.md`. Its results are
listed below.

| Corner | Shortest ACQ_CYCLES | Acquisition | t_wake | Offset VC_MAX / VC_MIN | Next count down |
|---|---|---|---|---|---|
| typical | 12 | 96 ns | 426 ns | 8.18 / 0.79 mV | 11: t_wake 604 ns, offset 11.0 mV |
| slow_cold | 10 | 80 ns | 467 ns | 5.85 / 1.94 mV | 9: t_wake 798 ns, offset 9.4 mV |
| fast_hot | 13 | 104 ns | 440 ns | 14.83 / 0.02 mV | 12: t_wake 555 ns, offset 17.3 mV |

The fast_hot corner sets the bound. At 13 clocks its final offset, 14.8 mV, lies just inside
the limit, so 13 is the shortest count for the IP as a whole and leaves no margin. In hold the
offset keeps falling, quickly when it is small at release and over microseconds when it is
large, so a count that releases more than about 20 mV misses on the time or the offset. These
runs carry no device mismatch. With the default of 30 clocks the offset row is run over 30
mismatch samples (section 4), and the shortest count has not been run over mismatch
samples. ACQ_CYCLES = 30, the default of the benches, is the recommended setting in manual
mode. These runs were made on the release circuit, before the offset loop's repairs of the AGC
mode (a faster acquisition at low gain and no gain step at release), and have not been run
again; the AGC mode's benches use ACQ_CYCLES = 64.

## 8. Power-down

With PD_N low the NMOS bias lines and IREF are pulled to VSS, the PMOS line to VDDA, the
VDDA/2 reference divider is switched off and the integrator's capacitor is shorted. The supply current in power-down, IREF excluded, is the row "Power-down
current" of section 4 (at fast_hot, 85 C, where leakage is largest). The enabled supply power
is the row "Supply power" at typical. The IP wakes from power-down through the sequencer alone
(section 5). The wake-up row of section 4 and the burst rows start every block from
power-down.

The pins are high-impedance in power-down and through SETTLE. Switches between the output
followers and the pins open while INT_RST is high. From the start of ACQ they begin to conduct
after about 40 ns and are within 10% of their final resistance after about 150 ns, so the 100 pF couplings of the load keep the charge that the enabled pins gave them and
a wake-up finds the pins where they were left. The sleep_wake bench (`benches/sleep_wake.sp`)
sleeps for 10 us between two wake-ups with a quiet input. The load's common mode after the
second wake-up is the row "Load common mode" of section 4 (wake_load_cm), whose condition is
that quiet input. A preamble at the input during the wake-up moves the load's common mode
further, and no bench of the sign-off runs that case. The pins' common mode drifts by at most
1.8e-5 mV/us during the sleep (fast_hot). That drift is mostly the simulator's 1e12 ohm shunt, and the devices' leakage
in the kit's models is below it. At sleep entry the switches' channel charge pulls the load's
common mode down by about 0.1 V for about a nanosecond (figure sleep_cm_mv). The first
power-up after the supply comes up charges the couplings early in ACQ, so the load's common
mode then reaches about -0.95 V (the wakeup bench's figure load_cm_mv, which has no row). These figures
are from schematic runs with stage 1 extracted (runs build/r_sw_* and build/r_wake_typ).

## 9. Process ratings

The process specification (HV-NMOS and HV-PMOS sections) rates the gate-source voltage of the
hv devices to 3.3 V for gate lengths of at least 0.6 um. The supply reaches 3.6 V at fast_hot,
so every device whose gate can see the full supply is drawn with L of at least 0.6 um.

The ratings bench (`benches/ratings.sp`, post `measure/ratings.py`) was run at fast_hot
(VDDA 3.6 V, 85 C) by `signoff sim signoff/begal.toml ratings --corner fast_hot` at b2d9ddc (stage 1
extracted, the rest schematic). It prints the worst settled |VGS| and |VDS| over every MOS
device, enabled in hold and again after power-down, and the operating point below.

| Figure | Value | Where |
|---|---|---|
| Worst settled \|VGS\| | 3.60 V | offset_integrator switch xsrnp, in power-down |
| Worst settled \|VDS\| | 3.60 V | bias reference switch xmsw, in power-down |
| Stage-1 gate common mode | 1.40003 V | enabled, in hold |
| Level-shifter CM minus gate CM | 2.3 mV | enabled, in hold |
| Stage-1 output CM | 2.356 V | enabled, in hold |
| Output pins' CM | 1.529 V | enabled, in hold |
| cm_servo sink current, each side | 811 uA | enabled, in hold |

Every device whose settled |VGS| exceeds 3.3 V (power-down switches, the logic shifters'
latches and the integrator's switches) has L = 0.6 um.

The kit's hv device models give 3.3 V as the maximum drain-source voltage, and at VDDA 3.6 V
(fast_hot) devices exceed it by up to 0.30 V. The devices over 3.3 V in the ratings run at
fast_hot are listed below, block by block (`python3 doc/ratings_table.py --run DIR --name
NAME`). Nearly all of them are off (|VGS| near 0) with the full supply across them: the logic
shifters, the output buffer's power-down switches, the bias and servo power-down devices. The
one device that conducts above 3.3 V is the AGC loop's xe8, enabled (the xagc row's largest
|VGS|).

<!-- generated by doc/ratings_table.py from ratings bench at fast_hot (VDDA 3.6 V, 85 C), schematic, signoff sim of b2d9ddc; do not edit by hand -->

Run: ratings bench at fast_hot (VDDA 3.6 V, 85 C), schematic, signoff sim of b2d9ddc.

| Block | Devices over 3.3 V, enabled | Devices over 3.3 V, power-down | Largest \|VDS\| | Over the rating by | Largest \|VGS\| of those devices |
|---|---|---|---|---|---|
| xagc | 5 | 6 | 3.60 V | 0.30 V | 0.86 V |
| xbias | 0 | 3 | 3.60 V | 0.30 V | 0.01 V |
| xbuf | 2 | 2 | 3.60 V | 0.30 V | 0.00 V |
| xcms | 0 | 3 | 3.60 V | 0.30 V | 0.01 V |
| xlsacq | 6 | 6 | 3.60 V | 0.30 V | 0.00 V |
| xlsmode | 6 | 6 | 3.60 V | 0.30 V | 0.00 V |
| xlspd | 6 | 6 | 3.60 V | 0.30 V | 0.00 V |
| xlsrst | 6 | 6 | 3.60 V | 0.30 V | 0.00 V |
| xlsstrt | 6 | 6 | 3.60 V | 0.30 V | 0.00 V |

37 devices exceed 3.3 V enabled and 44 in power-down.

<!-- end of generated ratings -->

In transients the logic shifter's latch overshoots the rail: at VDDA 3.6 V and slow_cold its
worst |VGS| is 3.84 V for about 0.4 ns, settling to 3.60 V (shifter_cross bench). Its cause is
the pull-downs' channel charge: as the input falls, xmn1's charge lands on the latch node x,
which nothing holds low at that moment, and takes it 0.24 V below ground (0.17 V on y as inb
falls). Halving the pull-downs' width left 0.175 V, a quarter of it 0.116 V; gate resistors and
cancelling capacitors from the opposite input left 0.13 to 0.24 V, and an hv cascode with its
gate on VDDL above each pull-down 0.11 V with the static current up from 0.1 to 10 nA (hand runs of the
shifter_cross deck at slow_cold, VDDA 3.6 V). The overshoot is not cut yet; it stays open
(signoff/pending, ratings_latch).

## 10. Area

Stage 1 is drawn (`layout/gain_stage.py`, `make layout`): 39.86 um by 64.96 um, 2589 um2, with
DRC and LVS passing in its configuration's last run. Its layout is shown below.

![Stage 1 layout](plots/gain_stage_layout.png)

The other blocks are not drawn. Their areas below are estimates by `doc/area_estimate.py`.
It sums the device areas of each cell (MOS W x L over every finger, rppd w x l), scales them by
the ratio that stage 1 shows between its drawn area and its own device area (5.2), and adds
the cap_cmim plates at 1.2 times their area. Top-level wiring, guard rings between blocks and
pads are not included. The sequencer is placed and routed by its flow (`flow/`, `doc/logic.md`):
21 flops and 143 cells in a block of 2324 um2, not part of the total below.

The areas of `python3 doc/area_estimate.py --datasheet doc/datasheet.md` (stage 1 at its drawn
2589 um2), which writes the table, are listed below.

<!-- generated by doc/area_estimate.py; do not edit by hand -->

| Cell | Instances | Area (um2) | Source |
|---|---|---|---|
| offset_integrator | 1 | 24317 | estimate |
| agc_loop | 1 | 10327 | estimate |
| detector | 1 | 6800 | estimate |
| gain_stage2 | 1 | 6469 | estimate |
| out_buffer | 1 | 4021 | estimate |
| bias | 1 | 3158 | estimate |
| cm_servo | 1 | 3018 | estimate |
| post_amp | 1 | 2589 | estimate |
| gain_stage | 1 | 2589 | drawn, layout run |
| level_shifter | 1 | 2230 | estimate |
| offset_ota | 1 | 2036 | estimate |
| logic_shifter | 5 | 1187 | estimate |
| offset_gm | 1 | 771 | estimate |
| offset_gm2 | 1 | 267 | estimate |
| total | | 69780 (about 0.070 mm2) | estimate |

<!-- end of generated areas -->

## 11. Using the model in a system simulation

A real-number SystemVerilog model, `model/begal_rnm.sv`, stands for the analog top in link
simulations. It runs in Icarus Verilog 13 with `-g2012`. Its ports are listed below.

| Port | Type | Function |
|---|---|---|
| vin | input real | V, differential EMF of the 100 ohm differential source of the benches |
| vc | input real | V, gain control at the VC pin, window VC_MIN 1.17 V to VC_MAX 1.62 V |
| pd_n | input logic | from begal_seq, 0 = powered down |
| int_rst | input logic | from begal_seq, 1 = offset integrator reset |
| acq | input logic | from begal_seq, 1 = offset loop (and the AGC in AGC mode) acquiring, 0 = holding |
| agc_mode | input logic | from begal_seq, 1 = AGC mode (vc is then not used) |
| agc_start | input logic | from begal_seq, 1 = the AGC's start value forced |
| vout | output real | V, differential voltage across the loads (1 kohm and 100 fF a side, after 100 pF) |

The model's gain at 20 MHz in hold is the gain that the gain bench measures, so the curves of
section 4 apply to it. It runs with the typical corner's parameters when nothing else is given
(the set that the model bench fitted in the run named in the model's source), and takes another
corner's parameters from the file that the model bench writes. The sequencer
is not part of the model. A system bench places `rtl/begal_seq.sv` and `begal_rnm` side by
side and connects the sequencer's five controls to the model's, as below.

```systemverilog
begal_seq seq (.CLK(clk), .RST_N(rst_n), .EN(en), .REACQ(reacq), .AGC_EN(agc_en),
               .ACQ_CYCLES(8'd30), .PD_N(pd_n), .INT_RST(int_rst), .ACQ(acq), .READY(ready),
               .AGC_MODE(agc_mode), .AGC_START(agc_start));
begal_rnm vga (.vin(vin), .vc(vc), .pd_n(pd_n), .int_rst(int_rst), .acq(acq),
               .agc_mode(agc_mode), .agc_start(agc_start), .vout(vout));
```

The parameters, the corner files and the model's accuracy are described in `doc/model.md`.
The model's agreement with the transistors is held by four rows of section 4 at every corner:
the gain against control voltage, the -3 dB bandwidth and the wake-up time (model bench), and
the AGC's settling time (agc bench). Two more rows hold the set built into the model at
typical: its largest difference from the model bench's own fit there (model_builtin), and the
gain of the model as shipped against the typical chain (model_builtin_gain). The model bench
fits the parameters to block simulations at its corner and writes them to `begal_rnm.params`
in its run folder; a system simulation takes them with `+begal_params=FILE`.
