<!-- ====================================================================== -->
<!-- model.md : BEGAL real-number model                                      -->
<!-- ====================================================================== -->

# BEGAL real-number model

## 1. Design

`model/begal_rnm.sv` is a real-number SystemVerilog model of the analog IP for the link's
system simulations (Icarus Verilog 13, `-g2012`). It carries the gain against VC, the poles
that set the bandwidth, the offset loop and power-down. The sequencer is not inside it: a
system bench instantiates `rtl/begal_seq.sv` and `begal_rnm` side by side and wires PD_N,
INT_RST and ACQ.

The signal path is the chain of blocks, each a gain followed by one real pole, all updated
every 10 ps (parameter STEP_PS):

    gate = vin + vos_in - corr1(ctl)
    s1   = G1(VC) gate          ls  = A_ls s1          s2 = G2(VC) ls - corr2(ctl)
    pa   = A_pa s2              pin = A_buf pa         vout = pin through the load's high-pass

Each gain stage follows Kwon and Ryu, "An Inherently dB-linear All-CMOS Variable Gain
Amplifier", eq. (6) of section II for the triode pair's Vds, with the tail's output resistance
of section III.2 and the cascode divider gm3/(gm3 + gds1):

    B    = b (1 + lam (VC - VC_MAX))
    Vds  = (VC - a) + sqrt((VC - a)^2 + B)
    gm1  = beta Vds / sqrt(1 + (Vds/vov)^2)
    G    = k (gm1/beta) / (1 + d (a - VC))        (d = beta/gm3, the divider; a - VC >= 0)

The offset loop integrates the pins' difference, less the OTA's offset, with the time
constant of acquisition or hold, and feeds it back through the two gm cells, each
range x tanh(gain x ctl / range); INT_RST holds the integrator on ref. PD_N low takes every
gain to 0 through a first-order bias time constant, so vout decays to 0 through the poles and
the load's coupling.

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
(`model/stage1_block.sp`, `model/stage2_block.sp`, `model/loop_block.sp`), never from the chain
sweep it is compared with. Stage 1 is simulated from the harness source through offset_gm, with
cm_servo holding its output CM and stage 2's gates loading the followers; stage 2 is driven at
the followers' output CM that the first run found, loaded by offset_gm2, post_amp, the buffer
and the harness load; the integrator is driven at the pins' CM that the second run found.

| parameters | from |
|---|---|
| s1_*, s2_* | least-squares fit of the law above to the stage's gain against VC at 20 MHz, 5 mV steps |
| ls_gain, pa_gain, buf_gain | each block's gain at 20 MHz, mean over the VC sweep |
| *_pole | each block's first -3 dB point above 20 MHz, at VC_MAX |
| load_hp | the load's loss at 20 MHz, as a first-order high-pass |
| gm1_*, gm2_* | DC sweep of ctl - ref: slope at 0 and the tanh range |
| tau_acq, tau_hold | unity-gain frequency of the integrator's ctl against the pins' difference |
| ctl_max | the OTA's output about ref with the loop open at DC |
| tau_bias | 20 ns, not fitted |

The fit is `measure/modelfit.py`, tested in `tests/test_model_fit.py`; `tests/test_model_rnm.py`
checks the model in Icarus against the same equations and the reading of the file.

## 4. Agreement with the transistors

The bench runs the model in Icarus (`model/begal_rnm_gain_tb.sv`, 20 MHz, in hold) and the
whole IP (`model/chain_gain.sp`, the circuit and measure of `benches/gain.sp`, with the top's
wiring read from `ip/begal.spice`) over the window in 4 mV steps, and prints model_error_db,
the largest |model - chain| in dB. The chain simulates stage 1 extracted from its layout
(capacitance only) and every other block as a schematic.

The table below gives the figures of `signoff sim signoff/begal.toml model --corner
typical,slow_cold,fast_hot -j 2` (`make model`) on the committed circuit; each corner's run took
about 2.5 minutes on one core after the extraction.

| corner | model_error_db | stage 1 fit | stage 2 fit |
|---|---|---|---|
| typical | 0.087 | 0.006 | 0.087 |
| slow_cold | 0.100 | 0.006 | 0.092 |
| fast_hot | 0.065 | 0.004 | 0.064 |

At every corner the law meets each stage alone within 0.25 dB, so no per-corner table is
used. The fit leaves the divider term d at 0 for both stages at typical and fast_hot and uses
it only for stage 2 at slow_cold (d = 0.58 /V): with the tail and the pair's saturation in the
law, a and B take most of the cascode degeneration's share of the curve (`doc/failures.md`,
section Model).

The model's planted fault, `tests/faults/stage2_tail_on_mirror_line.patch`, wires stage 2's
tail to the mirror line vbn in `ip/begal.spice`. The block runs wire stage 2 themselves and do
not see it; the chain does, and on a patched copy the bench printed model_error_db = 4.70 at
typical (row missed), against 0.087 on the clean tree.

The model's bandwidth is the product of its five poles; it is not compared with the bandwidth
bench. The offset loop's time constants come from the integrator alone, so the model's
acquisition speed at a given VC follows from its gains; it is not compared with the wakeup
bench either.
