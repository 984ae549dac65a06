<!-- ====================================================================== -->
<!-- model.md : BEGAL real-number model                                      -->
<!-- ====================================================================== -->

# BEGAL real-number model

## 1. Design

`model/begal_rnm.sv` is a real-number SystemVerilog model of the analog IP for the link's
system simulations (Icarus Verilog 13, `-g2012`). It carries the gain against VC, each
block's frequency response, the offset loop, the gain in acquisition and the wake-up from
power-down. The sequencer is not inside it: a system bench instantiates `rtl/begal_seq.sv`
and `begal_rnm` side by side and wires PD_N, INT_RST and ACQ. The AGC mode (AGC_MODE,
AGC_START) is not modelled.

The signal path is the chain of blocks, each a gain followed by one second-order section, all
updated every 10 ps (parameter STEP_PS):

    gate = a vin + vos_in - corr1(ctl)      a = acq_gain while ACQ is high, else 1
    s1   = H_s1 G1(VC) gate     ls  = H_ls A_ls s1     s2 = H_s2 (G2(VC) ls - corr2(ctl))
    pa   = H_pa A_pa s2         pin = H_buf A_buf pa   vout = pin through the load's high-pass

Each section is

    H(s) = (1 + s/wz) / (1 + s/(w0 Q) + s^2/w0^2)

with w0 = 2 pi f0 and wz = 2 pi fz (fz = 0: no zero); Q under 0.5 gives two real poles. The
model steps each section's two states exactly for an input held over the step (the matrix
exponential of the section's state equations, computed once at time 0). Against the
continuous sections this adds under 0.02 dB up to 1 GHz and under 0.1 dB at 2 GHz.

Each gain stage follows Kwon and Ryu, "An Inherently dB-linear All-CMOS Variable Gain
Amplifier", eq. (6) of section II for the triode pair's Vds, with the tail's output resistance
of section III.2 and the cascode divider gm3/(gm3 + gds1):

    B    = b (1 + lam (VC - VC_MAX))
    Vds  = (VC - a) + sqrt((VC - a)^2 + B)
    gm1  = beta Vds / sqrt(1 + (Vds/vov)^2)
    G    = k (gm1/beta) / (1 + d (a - VC))        (d = beta/gm3, the divider; a - VC >= 0)

The offset loop integrates the pins' difference, less the OTA's offset, with the time
constant of acquisition or hold, and feeds it back through the two gm cells, each
range x tanh(gain x ctl / range); INT_RST holds the integrator on ref.

In acquisition the integrator's short resistor lets the pins' signal through to ctl at the
data's frequencies (the OTA cannot hold its output there), and the gm cells return it to the
gates and to stage 2's outputs as negative feedback, so the signal is smaller while ACQ is
high. The model scales its input signal by acq_gain during ACQ. The offset is not scaled,
because the loop's own integrator takes it.

Every biased block (both stages, post_amp and the buffer) scales its output by bias, which is
0 until bias_delay after PD_N rises and then 1 - exp(-t/tau_bias), so the chain's amplitude
wakes as bias^4. PD_N low takes bias back to 0 with the same time constant, and vout decays to
0 through the sections and the load's coupling.

## 2. Ports

The ports are fixed; the sequencer bench and the datasheet use them.

| port | type | meaning |
|---|---|---|
| vin | input real | differential source EMF of the 100 ohm harness source, V |
| vc | input real | gain control at the VC pin, V (window 1.17 to 1.62 V) |
| pd_n | input logic | 0 = powered down |
| int_rst | input logic | 1 = offset integrator reset |
| acq | input logic | 1 = acquiring, 0 = holding |
| vout | output real | differential voltage across the harness loads (1 k and 100 fF a side, after 100 pF), V |

## 3. Parameters

The model starts with the typical corner's set written in its source. Another corner's set is
read at time 0 from the file named by `+begal_params=FILE`: one `name value` a line, `#`
starting a comment, every name of the set exactly once (the model stops with a fatal error
otherwise). Offsets for a system simulation are plusargs too: `+begal_vos_in=V` (input
referred) and `+begal_vos_ota=V` (the OTA's, which the loop leaves at the pins).

The model bench (`signoff sim signoff/begal.toml model --corner NAME`) writes the set of its
corner to `begal_rnm.params` in its run folder, from block simulations at that corner
(`model/stage1_block.sp`, `model/stage2_block.sp`, `model/loop_block.sp`,
`model/bias_block.sp`), never from the chain runs it is compared with. Stage 1 is simulated
from the harness source through offset_gm, with cm_servo holding its output CM and stage 2's
gates loading the followers; stage 2 is driven at the followers' output CM that the first run
found, loaded by offset_gm2, post_amp, the buffer, the harness load and the integrator's sense
inputs in hold; the integrator is driven at the pins' CM that the second run found. The bias
run wakes the signal path alone from power-down, with PD_N through a kit buffer and the logic
shifter.

| parameters | from |
|---|---|
| s1_*, s2_* | least-squares fit of the law above to the stage's gain against VC at 20 MHz, 5 mV steps, less the section's loss at 20 MHz |
| ls_gain, pa_gain, buf_gain | each block's gain at 20 MHz, mean over the VC sweep, less its section's loss there |
| *_f0, *_q, *_fz | least-squares fit of the section to the block's response at VC_MAX (50 points a decade), from 20 MHz to 1.5 times the -3 dB point of the product of the blocks' responses, referred to the gain at 20 MHz |
| load_hp | the load's loss at 20 MHz, as a first-order high-pass |
| gm1_*, gm2_* | DC sweep of ctl - ref: slope at 0 and the tanh range |
| tau_acq, tau_hold | unity-gain frequency of the integrator's ctl against the pins' difference |
| ctl_max | the OTA's output about ref with the loop open at DC |
| acq_gain | at the preamble's fundamental (622 MHz), the loop through ctl closed from four complex block responses and the integrator's feedthrough in each mode: 1/(1 - F (a2 g1 + g2)) in acquisition over the same in hold |
| bias_delay, tau_bias | the pins' amplitude (1010 preamble, no offset, no offset loop) after PD_N rises, in `model/bias_block.sp`: the law bias^4 put through the run's amplitude at half its final value and at -0.5 dB |

The fit is `measure/modelfit.py`, tested in `tests/test_model_fit.py`; `tests/test_model_rnm.py`
checks the model in Icarus against the same equations and the reading of the file.

## 4. Agreement with the transistors

The bench compares the model with the transistors three times, each time with a transistor
run of its own, made in the same bench at the same corner. The transistor runs simulate stage
1 extracted from its layout (capacitance only) and every other block as a schematic.

| figure | model | transistors | printed |
|---|---|---|---|
| gain against VC, 20 MHz, in hold, window in 4 mV steps | `model/begal_rnm_gain_tb.sv` | `model/chain_gain.sp` (the circuit and measure of `benches/gain.sp`) | model_error_db, the largest difference in dB |
| -3 dB bandwidth at VC_MAX, in hold, referred to 20 MHz | `model/begal_rnm_ac_tb.sv` at the chain's frequency points up to 3 GHz | `model/chain_ac.sp` (the circuit and sweep of `benches/bandwidth.sp`) | bw_error_pct, the difference in percent of the transistors' |
| wake-up at VC_MAX with the sequencer, 1.3 us | `model/begal_rnm_wake_tb.sv` with `rtl/begal_seq.sv` | `model/wake_chain.sp` (the stimulus and VC_MAX copy of `benches/wakeup.sp`) | wake_error_pct, the difference in percent of the transistors' |

Both bandwidths go through `measure/bandwidth.py` and both wake-up runs through
`measure/wake.py`; a time that the transient writes twice around a breakpoint is dropped
first. The top's wiring is read from `ip/begal.spice`.

The table below gives the figures of `signoff sim signoff/begal.toml model --corner NAME
--out build/model_NAME` on commit e8f9d1b, one corner a run (model, against schematic and
extracted transistor runs). The fast_hot run took 5.8 CPU-minutes; the transistor wake-up is
about 4 of them.

| corner | model_error_db | bw model / chain (MHz) | bw_error_pct | t_wake model / chain (ns) | wake_error_pct | acq_gain | bias_delay, tau_bias |
|---|---|---|---|---|---|---|---|
| typical | 0.091 | 835.1 / 826.7 | 1.01 | 388.9 / 394.0 | 1.30 | -1.09 dB | 81.8 ns, 11.4 ns |
| slow_cold | 0.104 | 804.7 / 795.6 | 1.14 | 388.9 / 394.1 | 1.30 | -1.72 dB | 88.7 ns, 10.7 ns |
| fast_hot | 0.069 | 830.7 / 823.0 | 0.93 | 388.1 / 394.0 | 1.49 | -0.58 dB | 73.3 ns, 12.0 ns |

Each section meets its block's response within 0.06 dB over its band at every corner, stage 1
within 0.0013 dB with its zero. At VC_MAX both wake-ups end at the release of the offset loop
(READY 388 ns after EN with ACQ_CYCLES 30), because the signal sits acq_gain low while ACQ is
high and steps up at release; the model's t_wake is about 5 ns under the transistors'. A
circuit without the step would move
both figures to the offset loop's acquisition, which the model takes from the integrator's
block run and the gm cells' steering.

At every corner the law meets each stage alone within 0.25 dB, so no per-corner table is
used. The fit leaves the divider term d at 0 for both stages at typical and fast_hot and uses
it only for stage 2 at slow_cold (d = 0.58 /V): with the tail and the pair's saturation in the
law, a and B take most of the cascode degeneration's share of the curve (`doc/failures.md`,
section Model).

The model's planted fault, `tests/faults/stage2_tail_on_mirror_line.patch`, wires stage 2's
tail to the mirror line vbn in `ip/begal.spice`. The block runs wire stage 2 themselves and do
not see it; the chain does, and on a patched copy of commit e8f9d1b the bench printed
model_error_db = 4.70 at typical (row missed), against 0.091 on the clean tree. The two new
rows stayed met on that copy (bw_error_pct 0.20, wake_error_pct 1.30): the fault moves the gain
curve, not the bandwidth or the wake-up at VC_MAX.
