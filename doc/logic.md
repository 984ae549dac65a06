<!-- ====================================================================== -->
<!-- logic.md : wake-up sequencer, its testbench and its flow                -->
<!-- ====================================================================== -->

# BEGAL wake-up sequencer

`rtl/begal_seq.sv` powers the IP up, holds the offset loop's integrator in reset while the
bias lines, the servo and the followers settle, lets the loop acquire for ACQ_CYCLES clocks
and then releases it to hold. It runs from the 125 MHz CLK on the 1.2 V logic supply. Every
output comes from a flop, so the logic shifters see no glitch.

## 1. Operation

The outputs take one of four codes, one for each phase:

| phase  | PD_N | INT_RST | ACQ | READY | length                                    |
|--------|------|---------|-----|-------|-------------------------------------------|
| OFF    | 0    | 1       | 0   | 0     | while EN is low or RST_N is asserted      |
| SETTLE | 1    | 1       | 0   | 0     | 16 clocks                                 |
| ACQ    | 1    | 0       | 1   | 0     | ACQ_CYCLES clocks (0 acts as 1)           |
| HOLD   | 1    | 0       | 0   | 1     | until EN falls or REACQ rises             |

EN and REACQ are asynchronous and each passes a two-flop synchroniser. The outputs change on
the third rising CLK edge after EN or REACQ changes, 16 to 24 ns later. READY therefore rises
(18 + ACQ_CYCLES) clocks after the first edge that samples EN: 384 to 392 ns after EN with
the default count of 30. A REACQ rise in HOLD starts a new acquisition of ACQ_CYCLES clocks
without power-down; REACQ edges in the other phases are ignored. RST_N clears every flop
asynchronously. It may also be released asynchronously, because in OFF with EN low every
flop's D input equals its reset value, except the first flops of the REACQ and AGC_EN
synchronisers, which are synchronisers.

AGC_EN selects the source of VC (0: the VC pin, 1: the on-chip AGC loop) and passes a
two-flop synchroniser of its own. AGC_MODE, the selection that the analog top receives, takes
the synchronised AGC_EN on every clock of SETTLE and on the first clock of every ACQ, and is
0 in OFF. It never changes in HOLD: a change of AGC_EN seen in HOLD starts ACQ, as a REACQ rise
does, and one seen in ACQ restarts ACQ with a full count, so VC changes source only while both
loops acquire. Both take effect on the third rising edge after AGC_EN changes, like EN and
REACQ. AGC_START is high for exactly the first clock of every ACQ (after SETTLE, after REACQ
and after a change of AGC_EN) and forces the AGC loop's start value.

| output | OFF | SETTLE | ACQ | HOLD |
|---|---|---|---|---|
| AGC_MODE | 0 | synchronised AGC_EN | taken on the first clock, then held | held |
| AGC_START | 0 | 0 | 1 on the first clock, then 0 | 0 |

## 2. Testbench

`rtl/tb/begal_seq_tb.sv` runs in Icarus Verilog 13 (`make seq-rtl`, or the command bench
`seq_rtl` of `signoff/begal.toml`). A monitor decodes the outputs at every falling CLK edge
and fails on a code outside the table, on a phase other than OFF while RST_N is low, on a
change of phase without its cause (EN, REACQ, AGC_EN or the RST_N release three edges
before, RST_N asserted, or a finished count) and on a SETTLE or ACQ run of the wrong length.
At every falling edge it also fails when AGC_START is not high on exactly the first clock of
each ACQ (a restart by AGC_EN counts as a first clock and begins a new ACQ run), when
AGC_MODE differs from AGC_EN as synchronised (three edges after its last change) outside
OFF, is high in OFF, or changes in HOLD or after the first clock of ACQ, and when a change of
AGC_EN seen in HOLD leaves the outputs in HOLD. Directed
sequences drive the inputs at times off the clock grid from a fixed seed. They are listed
below with what each one checks beyond the monitor:

| sequence | checks |
|---|---|
| lengths | ACQ_CYCLES 0, 1, 30 and 255: PD_N three edges after EN, SETTLE 16 clocks, ACQ max(ACQ_CYCLES, 1) clocks, READY held, OFF three edges after EN falls |
| REACQ | a rise in HOLD gives ACQ after three edges and HOLD after the count, at 0, 30 and 255; a REACQ held high starts one acquisition only; its fall changes nothing; pulses in OFF, SETTLE and ACQ change no length |
| EN dropped | in OFF before the synchroniser has passed it (0, 1 or 2 edges), and in the first, a middle and the last clock of SETTLE, ACQ and HOLD: OFF within three edges, OFF held, then a full sequence; an EN pulse of 1.5 ns |
| RST_N at any time | asserted in the same places and anywhere within the clock cycle, and 20 ps before and after a rising edge: OFF at once, held 0.3 ns, 2.5 ns or 21 ns with EN high, then SETTLE three edges after the release and a full sequence |
| AGC_EN | changed to 1 and to 0 in OFF with EN low and while EN passes the synchroniser (0, 1, 2 edges); in SETTLE after 0, 7, 12, 13, 14 and 15 clocks (taken in SETTLE, on ACQ's first clock, or restarting ACQ: one or two AGC_START pulses); in ACQ after 0, 15, 26, 27 and 28 of 30 clocks and in the one-clock ACQ of ACQ_CYCLES 1 and 0 (AGC_START three edges after the change, READY low, then HOLD after a full count); in HOLD after 0, 10 and 40 clocks (HOLD and the old AGC_MODE for two edges, then ACQ with AGC_START, then a REACQ with the mode kept); REACQ and AGC_EN in the same clock (one ACQ); two changes in one ACQ (three AGC_START pulses, the mode back to 0) |
| system | a second sequencer drives `model/begal_rnm.sv` (section 4) |

The bench prints a FAIL line for each failure and ends with `failures = N` and
`reset_unknowns = N`; the script fails when the bench does not compile or run or ends
without both lines.

What the bench does not cover: metastability (the RTL has none), a simulation of the routed
netlist (not run), ACQ_CYCLES changed during an acquisition, REACQ and AGC_EN pulses shorter
than a clock (the synchroniser may miss them, as intended), AGC_EN changes closer together
than three edges and unknown inputs after the release of RST_N.

## 3. Reset test

The reset test is part of the same run. RST_N is asserted with the clock stopped and every
input unknown, and the outputs are read 50 ps later. The clock then runs for six cycles with
the inputs still unknown, RST_N is released off the grid with EN low, and the IP is woken. It
is then reset from HOLD, the inputs are made unknown again under reset, and RST_N is released
with EN and AGC_EN high, after which AGC_MODE must be 1 in HOLD. AGC_EN is among the unknown
inputs, and AGC_MODE and AGC_START among the outputs read. From the first assertion on, every
output sample (each falling edge, and 50 ps after every RST_N assertion of section 2) with an
X or Z bit on any of the six outputs counts in `reset_unknowns`.

## 4. System checks with the model

A second sequencer drives the real-number model through PD_N, INT_RST and ACQ, at VC_MAX
(1.62 V) with ACQ_CYCLES 30 and a 10 mV input offset (source EMF, as in the wakeup bench). The
model runs with its own typical parameter set. The checks and their limits are:

| check | limit | reason |
|---|---|---|
| output in power-down, offset and a 2 mV 20 MHz tone applied | at most 1 mV | nothing passes while PD_N is low |
| EN to READY | at most 600 ns | the wake-up row |
| offset at the pins at READY, and over the next 1 us of HOLD | at most 15 mV | the residual offset row, which is measured at the pins |
| offset on the load from 600 ns after EN, for 1 us | at most 15 mV | the same limit, once the wake-up row's time has passed |
| gain of a 20 MHz tone at VC_MAX in HOLD | at least 16 dB | the least top of the dB-linear window |
| swing 400 to 600 ns after EN falls | at most 1% of the awake swing | the IP powers down again |

The model's output is the harness load behind the 100 pF coupling, which holds no DC, so the
offset at READY is read at the model's pins (`model.v_pin`). In the run recorded in section 6
READY came 388.0 ns after EN, the pins held 1.81 mV at READY and at most 1.79 mV over the
next microsecond, the load 2.2 mV from 600 ns on, and the gain was 27.6 dB (model, typical
set). The load read -24.4 mV at READY, from the coupling's recovery after the offset loop
pulled the pins down during ACQ; it falls under 10 mV within about 70 ns.

## 5. Planted fault

`tests/faults/seq_release_early.patch` ends ACQ when the down-counter reaches 1 instead of 0,
which releases the loop to hold one clock early. The [[fault]] `seq_release_early` of
`signoff/begal.toml` applies it to a copy and expects spec:seq_bench to fail. Run on a copy
with that fault alone (`patch -p1`, then `signoff sim signoff/begal.toml seq_rtl --corner
typical`, commit c9a7966), seq_bench failed with 166 failures (ACQ lasted 29 clocks of 30,
254 of 255, and the AGC_EN cases' ACQ ran one clock short).

## 6. Implementation

`flow/run_flow.sh` takes the RTL through the stock OpenROAD flow (ORFS) of the ihp-sg13g2
platform onto sg13g2_stdcell, with `flow/config.mk` and `flow/begal_seq.sdc`, and leaves
everything in `build/flow`. The command bench `seq_flow` (`make flow`) runs it, then times the
routed block with `flow/sta.tcl` in OpenROAD at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners, with the 5% early and late derate that the SDC sets on cells and nets
and the flow's OpenRCX extraction at both corners, and counts the detailed router's
violations (`measure/seq_flow.py`). The flow's `make lvs` fails as installed, so it is not
run, and neither is the flow's KLayout DRC of the GDS.

The flow's settings differ from the platform's defaults in these entries:

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | timing repair at both Liberty corners |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repaired past the derate |
| DIE_AREA, CORE_AREA | 110 x 110 um, core 65 x 65 um | room for the platform's power rings |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the tree |
| MAKE_TRACKS | 0.48 um x, 0.42 um y on Metal1 to Metal5 | tracks on the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | lighter global routing |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells in the fill |
| SYNTH_HDL_FRONTEND | slang | SystemVerilog reader |

The constraints are the 8 ns clock with 0.1 ns setup and 0.05 ns hold uncertainty, 2 ns of
input delay on ACQ_CYCLES and of output delay on every output, and a sg13g2_buf_4 driver and
10 fF load at the ports. EN, REACQ and RST_N are asynchronous: their wires are bounded to 4 ns
by set_max_delay -ignore_clock_latency and have no hold or removal check.

The run `signoff sim signoff/begal.toml seq_flow --corner typical --out build/seq_flow`
(commit c9a7966, with AGC_EN, AGC_MODE and AGC_START, flow from a clean build/flow, about
5 minutes) gave these figures, from the routed and extracted block:

| figure | slow | fast | worst | row |
|---|---|---|---|---|
| setup slack | 2.768 ns | 3.524 ns | 2.768 ns (RST_N recovery under its 4 ns bound) | at least 0 |
| hold slack | 0.300 ns | 0.093 ns | 0.093 ns | at least 0 |
| routing violations | | | 0 | 0 |

The worst register-to-register and port setup path, ACQ_CYCLES into the counter, has 3.09 ns
of slack at the slow corner. The block has 25 flops and 195 cells in 2885 um2 (core
utilisation 69%), with 16 hold buffers; its clock skew is 0.13 ns. The flow's power report
(default switching activity, not a row) gives 0.21 mW at the slow corner and 0.33 mW at the
fast one. The routed layout is shown below (`doc/plots/seq_layout.png`, written by
`$PYTHON_EXE doc/plots/seq_layout.py` from the flow's GDS).

![Routed begal_seq](plots/seq_layout.png)

The figures of sections 2 to 4 come from `signoff sim signoff/begal.toml seq_rtl --corner
typical --out build/seq_rtl` (commit c9a7966, 19 seconds): failures = 0 and
reset_unknowns = 0 (RTL, and the model with its typical set).
