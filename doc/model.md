<!-- ====================================================================== -->
<!-- model.md : BEGAL real-number model                                      -->
<!-- ====================================================================== -->

# BEGAL real-number model

## 1. Design

`model/begal_rnm.sv` is a real-number SystemVerilog model of the analog IP for the link's
system simulations (Icarus Verilog 13, `-g2012`). It carries the gain against VC, each
block's frequency response, the offset loop, the gain in acquisition, the wake-up from
power-down and the AGC mode. The sequencer is not inside it: a system bench instantiates
`rtl/begal_seq.sv` and `begal_rnm` side by side and wires PD_N, INT_RST, ACQ, AGC_MODE and
AGC_START.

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

When ACQ falls, the acquisition switches' channel charge reaches the OTA's inputs, the
NMOS's first and the PMOS's after the logic shifter's skew between acq and acqb, and the OTA
takes each packet back within a few nanoseconds. The model adds this kick to ctl, each packet
as an alpha function:

    kick = rel_a1 alpha(t - rel_t1) + rel_a2 alpha(t - rel_t2)
    alpha(x) = (x / rel_tau) exp(1 - x / rel_tau)  for x > 0      (t from ACQ's fall)

In acquisition the integrator's short resistor lets the pins' signal through to ctl at the
data's frequencies (the OTA cannot hold its output there), and the gm cells return it to the
gates and to stage 2's outputs as negative feedback, so the signal is smaller while ACQ is
high. The model scales its input signal by acq_gain during ACQ. The offset is not scaled,
because the loop's own integrator takes it.

Every biased block (both stages, post_amp and the buffer) scales its output by bias, which is
0 until bias_delay after PD_N rises and then 1 - exp(-t/tau_bias), so the chain's amplitude
wakes as bias^4. PD_N low takes bias back to 0 with the same time constant, and vout decays to
0 through the sections and the load's coupling.

Both stages take their gain at vci, the internal control node. In manual mode (AGC_MODE low)
vci is the VC pin. In AGC mode the detector compares the pins' amplitude with its replica,
and the error OTA integrates the difference onto vci while ACQ is high; in HOLD vci stays
where ACQ left it. The detector's gates take the pins through coupling capacitors, and a
min-selector of two PMOS followers in weak inversion, with a tail current into its output
rect, follows the lower gate:

    gates  = det_gain v_pin, through a first-order high-pass at det_hp (INT_RST: gates = 0)
    m      = -det_n ln cosh(gates / (2 det_n))
    rect'  = det_slew (1 - exp((rect - m) / det_n))
    err    = rect - det_ref, through a first-order low-pass at det_lp

m is the followers' soft minimum of the two gates. rect falls with the followers' exponential
current and rises only as fast as the tail charges its node (det_slew), so at the
preamble's frequency it reads between the mean of |v_pin| and its peak. The model steps rect
exactly for m held over each step, as it does the sections. det_ref is the replica's level,
where err crosses zero at the target. The integrator is

    i      = agc_ilim tanh(agc_gm (err - agc_eos) / agc_ilim)     ACQ high
    i     >= -agc_kpass (vci - agc_vpass)^2                      PMOS pass device to vci
    i     += max((st_v - vci) / st_r, -st_isink)                 AGC_START high
    agc_c vci' = i

The sink is limited by the PMOS pass device of the transmission gate on vci, whose gate
overdrive falls with vci: at the typical corner it passes 16 uA at VC_MIN against the OTA's
27 uA. AGC_START pulls vci through the start switch toward the start follower's value st_v,
and from above at most the follower's sink current.

## 2. Ports

The ports are fixed; the sequencer bench and the datasheet use them.

| port | type | meaning |
|---|---|---|
| vin | input real | differential source EMF of the 100 ohm harness source, V |
| vc | input real | gain control at the VC pin, V (window 1.17 to 1.62 V) |
| pd_n | input logic | 0 = powered down |
| int_rst | input logic | 1 = offset integrator reset |
| acq | input logic | 1 = acquiring, 0 = holding |
| agc_mode | input logic | 1 = vci from the AGC loop, 0 = vci from vc |
| agc_start | input logic | 1 = vci pulled to the start value |
| vout | output real | differential voltage across the harness loads (1 k and 100 fF a side, after 100 pF), V |

## 3. Parameters

The model starts with the typical corner's set written in its source, one block that
`model/builtin_params.py` writes from the `begal_rnm.params` of a model bench run at typical;
the block's first line names that run, now `signoff sim signoff/begal.toml model --corner
typical` at commit 6bff4b5 (stage 1 extracted, the rest schematic). At typical the model bench
also sets that block against its own fit (builtin_param_pct, the largest relative difference
of any parameter) and runs the model with it against the chain (builtin_error_db); the rows
model_builtin and model_builtin_gain (datasheet, section 4) hold them, so the set that ships
is the one that the present circuit gives. Another corner's set is
read at time 0 from the file named by `+begal_params=FILE`: one `name value` a line, `#`
starting a comment, every name of the set exactly once (the model stops with a fatal error
otherwise). Offsets for a system simulation are plusargs too: `+begal_vos_in=V` (input
referred) and `+begal_vos_ota=V` (the OTA's, which the loop leaves at the pins).

The model bench (`signoff sim signoff/begal.toml model --corner NAME`) writes the set of its
corner to `begal_rnm.params` in its run folder, from block simulations at that corner
(`model/stage1_block.sp`, `model/stage2_block.sp`, `model/loop_block.sp`,
`model/release_block.sp`, `model/bias_block.sp`, `model/detector_block.sp`,
`model/agc_loop_block.sp`), never from the chain runs it is compared with. Stage 1 is
simulated from the harness source through offset_gm, with cm_servo holding its output CM and
stage 2's gates loading the followers; stage 2 is driven at the followers' output CM that the
first run found, loaded by offset_gm2, post_amp, the buffer, the harness load, the
integrator's sense inputs in hold and the detector; the integrator and the detector are driven
at the pins' CM that the second run found, the detector's error loading the AGC loop's OTA;
the AGC loop is driven at the error's CM that the detector's run found. The bias run wakes
the signal path alone from power-down, with PD_N through a kit buffer and the logic shifter.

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
| rel_* | ctl - ref after ACQ falls through a kit buffer and the logic shifter, the integrator acquiring with the loop closed at DC by the bench (`model/release_block.sp`): least-squares fit of the two packets over 20 ns |
| det_gain, det_hp | AC of the detector's gate difference against the pins' difference (`model/detector_block.sp`): the gain at 622 MHz and the frequency below it where the gain is 3 dB lower |
| det_n, det_slew, det_ref | the detector's error (err_p - err_n) at the end of each plateau of a 622 MHz sine stepped from 0 to 1.2 Vppd at the pins' CM: least-squares fit of the law, the mean of rect over the sine computed as the model steps it |
| det_lp | the same run: the error's lag after each amplitude step, averaged over one ripple period, fitted from half to a twentieth of the step |
| agc_gm, agc_ilim, agc_eos | DC sweep of the error OTA's current into vci against err_p - err_n, +-150 mV, ACQ high, AGC mode, vci held at mid-window (`model/agc_loop_block.sp`): the zero crossing, slope and tanh range |
| agc_kpass, agc_vpass | current into vci against vci at -150 mV of error: a line through the square root of the sink where it is 5 to 80% of agc_ilim |
| st_v, st_r, st_isink | current into vci against vci with AGC_START high, less that with it low: the zero crossing, the slope over 100 mV below it and the sink 150 mV above it |
| agc_c | vci's capacitance at 1 MHz in the AGC loop's run, plus that of both stages' VC inputs at mid-window in stage 1's run |

The fit is `measure/modelfit.py`, tested in `tests/test_model_fit.py`; `tests/test_model_rnm.py`
checks the model in Icarus against the same equations and the reading of the file.

## 4. Agreement with the transistors

The bench compares the model with the transistors three times, each time with a transistor
run of its own, made in the same bench at the same corner. The transistor runs simulate stage
1 extracted from its layout (capacitance only) and every other block as a schematic; they need
no fitted parameter, so they run beside the block runs, each in a folder of its own
(chain_gain/, chain_ac/, wake_chain/ in the run folder), one ngspice thread each.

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
extracted transistor runs), before the offset loop's repairs of revision 3 and the AGC blocks.
The fast_hot run took 5.8 CPU-minutes; the transistor wake-up is about 4 of them.

| corner | model_error_db | bw model / chain (MHz) | bw_error_pct | t_wake model / chain (ns) | wake_error_pct | acq_gain | bias_delay, tau_bias |
|---|---|---|---|---|---|---|---|
| typical | 0.091 | 835.1 / 826.7 | 1.01 | 388.9 / 394.0 | 1.30 | -1.09 dB | 81.8 ns, 11.4 ns |
| slow_cold | 0.104 | 804.7 / 795.6 | 1.14 | 388.9 / 394.1 | 1.30 | -1.72 dB | 88.7 ns, 10.7 ns |
| fast_hot | 0.069 | 830.7 / 823.0 | 0.93 | 388.1 / 394.0 | 1.49 | -0.58 dB | 73.3 ns, 12.0 ns |

With the repaired offset loop, the AGC blocks in the top and the release kick in the model,
the bench was run at typical only (`--out build/model_t2`, the tree of the AGC section
below): model_error_db 0.101, bandwidth 802.3 / 794.0 MHz (bw_error_pct 1.04), t_wake
393.3 / 394.1 ns (wake_error_pct 0.20), acq_gain -0.013 dB, the release kick fitted within
21.3 mV. slow_cold and fast_hot were not rerun on this tree.

Each section meets its block's response within 0.06 dB over its band at every corner, stage 1
within 0.0013 dB with its zero. At VC_MAX both wake-ups end at the release of the offset loop
(READY 388 ns after EN with ACQ_CYCLES 30), because the signal sits acq_gain low while ACQ is
high and steps up at release; the model's t_wake is about 5 ns under the transistors'. The
repaired offset loop has no such step (acq_gain -0.013 dB at typical), and both wake-ups now
end at the glitch that ACQ's fall leaves at the pins: -36 and +30 mV of offset and 1.4 dB
of amplitude at the load for about 5 ns in the transistors, which the model takes from the
release kick.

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
curve, not the bandwidth or the wake-up at VC_MAX. With the AGC top (stage 2's VC on vci, the
patch's context follows it) a patched copy of the tree of section 5 gave model_error_db 4.68
at typical (row missed), bw_error_pct 0.11 and wake_error_pct 0.19
(`build/scratch/faultcopy`, `--out build/model_fault`).

## 5. AGC mode against the transistors

The bench `agc` (`model/model_agc_bench.py`, a command bench apart from `model`, so that the
planted fault on `model` does not rerun it) runs the bursts of `benches/agc.sp` on the
transistors, whose figures the AGC rows read, then makes the block runs of section 3, writes
the parameter set and runs the same bursts on the model. The model runs in Icarus with
the sequencer RTL (`model/begal_rnm_agc_tb.sv`): two copies of the model share one sequencer,
AGC_EN is high throughout, REACQ starts the second and third bursts, ACQ_CYCLES is 64, the
VC pin sits at VC_MIN, and each copy takes one chain's envelope (32, 320, 32 and 100, 1000,
100 mVppd of 1010 preamble) with the 20 mV input offset as its own. The transistors run
`benches/agc.sp` itself, one chain a run (its envelope line set for chain b in the second),
its kit, cell and sequencer includes replaced by the run folder's header, cells, top and
sequencer; the bench fails if the deck has any other include or not one envelope line. The
two chains and the block runs go side by side, one ngspice thread each. Both
runs go through `measure/agc.py`, which judges every burst inside ACQ against its end. The
bench prints each side's worst settling time (agc_settle_model_ns, agc_settle_chain_ns),
agc_target and agc_level, and agc_error_pct, the settling times' difference in percent of
the transistors'. Row model_agc holds it to 20% at every corner. When the transistor run
cannot be measured, the bench prints the model's figures, names the reason and fails.

The table below gives the figures of the bench when it was still `model_agc`, a bench of its
own beside a deck bench `agc` (`signoff sim signoff/begal.toml model_agc --corner NAME --out
build/model_agc_RUN`, runs t2, sc1 and fh1), model against schematic transistor runs with
stage 1 extracted, before the AGC's hold capacitor went from 1.5 to 5.4 pF; the sign-off run
named by the datasheet gives the present figures (row model_agc). The transistor bursts cost about 25 CPU-minutes a corner, the model
about 20 seconds.

| corner | settle model / chain (ns) | agc_error_pct | target model / chain (dB) | level model / chain (dB) | run |
|---|---|---|---|---|---|
| typical | 226.5 / 213.9 | 5.92 | 0.11 / 0.27 | 0.002 / 0.27 | build/model_agc_t2 |
| slow_cold | 223.4 / 215.0 | 3.91 | 0.26 / 0.42 | 0.002 / 0.27 | build/model_agc_sc1 |
| fast_hot | 241.5 / 230.4 | 4.79 | -0.02 / 0.14 | 0.002 / 0.27 | build/model_agc_fh1 |

At every corner and in both the model and the transistors, the offset loop sets each burst's
settling time: the amplitude is inside 1 dB 12 to 112 ns after the burst starts and the
offset inside 10 mV 139 to 241 ns after it, so the row compares the offset loop's
acquisition at each settled VC as much as the AGC loop. Per burst, the model's offset settles
within 30 ns of the transistors'. The model's amplitude settles 20 to 40 ns sooner on the
bursts whose amplitude steps up (320 and 1000 mVppd) and on the first burst at fast_hot. A
likely cause, not checked here, is that the model has no output swing limit, so that its
detector sees the whole overload after a step up.
At the end of each ACQ the model's VC lies within 11 mV of the transistors' on every burst
but the 1000 mVppd one, which the transistors settle at 1.174 to 1.228 V, 40 to 45 mV under
the model: there the stages compress the preamble, and the model's gain law is a small-signal
one. The amplitudes at the end of ACQ spread 0.27 dB in the transistors and 0.002 dB in the
model.
