# Knitag

Knitag is the hit-tagging channel of a multi-anode photomultiplier readout chip for a pulsed-laser scanning
imager, in IHP SG13G2. On each laser shot it shapes the anode charge and decides whether it passed a
programmed threshold of 0.3 photoelectron (pe), held within 0.08 pe at every corner and mismatch sample with no
per-chip tuning. Per-event auto-zero makes that possible: the shaper baseline is held at the SYNC edge, before
the pulse rises, and the threshold is added to it by switching the hold capacitor's bottom plate onto VTH.

```
  CLK SYNC RST_N TEST DELAY[5:0] QMODE QCODE[5:0]                   HIT
   |                                                                 ^
 +-v-----------------------------------------------------------------+--+
 | sequencer (SystemVerilog, DVDD)                                      |
 +--+---------+---------+----------+-----------+-----------+--^---------+
    az_track  pk_track  th_sel     cmp_strobe  probe_en    |  | dec
    bot_ground                                 q_on q_reset q_bit[5:0]
 +--v---------v---------v----------v-----------v-----------v--+ +------+-----+
 | level_up x14 (DVDD to AVDD, both phases)                   | | level_down |
 +--+---------+---------+----------+-----------+-----------+--+ +------^-----+
    |  +------v---------v----------v---------+  |           |          |
    +->| tag_core: AZ hold, threshold summing |--+-----------+----------+
       | from VTH or AZ_BOT, peak hold,       |<-- AZ_BOT --+ qth_dac: current DAC
       | comparator                           |               into an integrator
       +---^------------------+---------------+               with C_q = 2 pF
           | SH               | HOLD_PK
 IN  +-----+------+    +------v-------+
 --->| csa, shaper|    | probe_buffer |
     +-----^------+    +------+-------+
           | VCM, VBL         +--------> PROBE (10 pF tester input)
 IREF ---> bias (IB_Q: 1 uA copy for qth_dac)
```

The analog chain runs from AVDD = 3.3 V on sg13_hv devices. A folded-cascode charge-sensitive amplifier
(Cf = 1.51 pF, Rf = 1 MOhm) feeds a pole-zero-cancelled CR high-pass, two unity-gain Sallen-Key biquads and a
last stage with the real pole and a gain of about 9.9, for 200 mV/pe at the hold. VCM and VBL come from one
reference node, an NMOS diode at its zero-temperature-coefficient current, through rhigh and cap_cmim
low-passes, and VBL is driven by a buffer of its own whose flipped-follower output holds it within 0.03 mV
during a pulse. `tag_core` holds the baseline and the peak on 2 pF each.
Each hold feeds a constant-current PMOS follower, so the NMOS preamplifier pair behind them never loads a
floating plate, and a PMOS-input regenerative latch and a NAND latch make the decision. The sequencer runs from
DVDD = 1.2 V.

`tag_core` is drawn by `layout/tag_core.py` with the kit's PCells: the two holds side by side, each switch
beside its dummies, the follower pair and the preamplifier pair as common-centroid quads with dummy ends, then
the latches. It is 85.7 um by 172.4 um (14,768 um2), clean in the kit's DRC deck and matched by LVS, and every
channel testbench simulates its capacitance-only extraction.

![Layout of tag_core](doc/tag_core_layout.png)

## Results

The figures come from runs on 2026-12-24. The extracted-core columns are from the whole sign-off of both
configurations (`signoff run signoff/knitag.toml` and `signoff run signoff/tag_core.toml`) in `.ci/run` on a
clean clone of commit aa0de4b, in which `tag_core` is its extracted layout and every other block is its schematic
with estimated wire loads. The schematic columns are from `signoff sim signoff/knitag.toml BENCH --schematic
--corner tt,ss_cold,ff_hot --samples 0`, where `tag_core` is its schematic as well, without wire loads. They were
run on commit d1ee211, before the charge threshold mode, KLU and the level shifter's power-up state, and were not
run again, so they have no charge threshold rows. Rows with mismatch give the range over 16 samples a corner
(four for the QTH rows), and every other figure is the nominal sample. The worst case of several values is given
where a testbench prints more than one. Each row is met at every corner where it was measured.

| row | limit | schematic tt | schematic ss_cold | schematic ff_hot | extracted core tt | extracted core ss_cold | extracted core ff_hot | testbench |
|---|---|---|---|---|---|---|---|---|
| wrong decisions in 8 frames at 0.3 pe (`function_typical`, `function`) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | `frames`, sequencer in d_cosim |
| threshold error at 0.3 pe (`threshold_error`) | within ±0.08 pe | +0.002 pe | +0.032 pe | -0.026 pe | -0.017 to +0.011 pe | +0.011 to +0.039 pe | -0.045 to -0.020 pe | `threshold` |
| the same against the stretch goal (`threshold_error_stretch`) | within ±0.05 pe | met | met | met | met | met | met | `threshold` |
| error before auto-zero (`threshold_error_before_az`, reported) | none | 0.138 pe | 0.163 pe | 0.125 pe | -0.001 to +0.288 pe | +0.016 to +0.320 pe | -0.007 to +0.270 pe | `threshold` |
| trip of the core alone against 60 mV (`core_threshold_error`) | within ±0.08 pe |  |  |  | -0.024 to +0.005 pe | -0.021 to +0.007 pe | -0.027 to +0.002 pe | `core`, configuration `tag_core` |
| input-referred noise with the auto-zero estimate (`noise`) | at most 0.01 pe | 0.0073 pe | 0.0070 pe | 0.0077 pe | 0.0073 pe | 0.0070 pe | 0.0077 pe | `noise` |
| INL of the held peak, 0 to 5 pe (`inl`) | within 1% | 0.037% | 0.016% | 0.068% | 0.030% | 0.015% | 0.061% | `inl` |
| droop of the held baseline at 85 C, 0 to 5 pe (`droop`) | at most 2 mV | 0.025 mV | 0.015 mV | not measured | 0.24 mV | 0.20 mV | 0.29 mV | `droop` |
| probe peak against the shaper (`probe_peak`) | within 1% | 0.017% | 0.026% | 0.009% | 0.017% | 0.026% | 0.010% | `probe` |
| probe peak time against the shaper (`probe_time`) | within 25 ns | 12.5 ns | 10.5 ns | 8.0 ns | 12.5 ns | 10.5 ns | 8.0 ns | `probe` |
| supply power in normal mode (`power`) | at most 2 mW at tt | 1.57 mW | 1.41 mW | 1.73 mW (not bound) | 1.57 mW | | | `power` |
| the same, with room for the sequencer (project row `power_analog`) | at most 1.70 mW at tt | 1.568 mW |  |  | 1.573 mW |  |  | `power` |
| lowest phase margin of ten loops (`phase_margin`) | at least 60° | 71.0° | 72.0° | 66.5° | 70.8° | 71.8° | 66.2° | `stability` |
| lowest gain margin of ten loops (`gain_margin`) | at least 10 dB | 17.9 dB | 13.9 dB | 17.3 dB | 17.9 dB | 13.9 dB | 17.3 dB | `stability` |
| shaper baseline (project row) | 0.9 to 1.1 V | 1.004 V | 1.072 V | 0.929 V | 1.003 V | 1.072 V | 0.929 V | `frames` |
| VBL movement during a 5 pe frame (project row) | at most 1 mV | 0.017 mV | 0.021 mV | 0.018 mV | 0.015 mV | 0.016 mV | 0.016 mV | `frames` |
| the same at SH (project row) | at most 1 mV | 0.15 mV | 0.19 mV | 0.16 mV | 0.13 mV | 0.14 mV | 0.15 mV | `frames` |
| tail 4 us after 5 pe (project row) | at most 0.05% | 0.0128% | 0.0124% | 0.0079% | 0.0128% | 0.0124% | 0.0079% | `inl` |
| peak hold against the shaper peak after the tester procedure (project row) | within ±25 ns | -0.45 ns | -0.80 ns | -0.34 ns | -0.50 ns | -0.77 ns | -0.43 ns | `probe` |
| wrong decisions after 20, 50 and 100 pe (project row) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | `overload`, sequencer in d_cosim |
| wrong decisions at the shortest SYNC period of 3.75 us after 5, 20 and 100 pe (project row `pileup`) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | `pileup`, sequencer in d_cosim |
| shift of the frame after 100 pe at 3.75 us (reported) | none | +0.006 pe | -0.025 pe | +0.002 pe | +0.006 pe | -0.025 pe | +0.002 pe | `pileup` |
| wrong decisions after power-up, both supply orders (project row) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | `power_up`, sequencer in d_cosim |
| ten VCM filter time constants (project row) | at most 1.1 ms | 0.67 ms | 1.02 ms | 0.40 ms | 0.67 ms | 1.03 ms | 0.40 ms | `vcm_filter` |
| model against transistors, held amplitude at 1 pe and 5 pe (`model_agreement`) | within 2% |  |  |  | 0.23%, 0.10% | 0.22%, 0.19% | 0.05%, 0.17% | `model` |
| QTH mode: trip at code 5 (0.1 pe) against the programmed charge (project row `qth_code5`) | within ±0.033 pe | | | | -0.017 pe | -0.017 pe | -0.017 pe | `qth` |
| QTH mode: the same at code 15 (0.3 pe), four mismatch samples (project row `qth_code15`) | within ±0.039 pe |  |  |  | -0.033 to -0.014 pe | -0.033 to -0.011 pe | -0.030 to -0.011 pe | `qth` |
| QTH mode: the same at code 50 (1.0 pe) (project row `qth_code50`) | within ±0.060 pe | | | | -0.011 pe | -0.014 pe | -0.005 pe | `qth` |
| QTH mode: wrong decisions in the 8 frames at code 15 (project row `function_qth`) | 0 | | | | 0 | 0 | 0 | `frames_qth`, sequencer in d_cosim |
| QTH mode: supply power in normal mode (project row `power_analog_qth`) | at most 1.70 mW at tt |  |  |  | 1.631 mW |  |  | `power_qth` |
| DAC unit against its design value, four mismatch samples (project row `qth_dac_ratio`) | within ±1% |  |  |  | -0.32% to +0.73% | -0.43% to +0.66% | -0.22% to +0.81% | `qth_dac`, schematic |

The rows `phase_margin`, `gain_margin` and `qth_dac_ratio` come from `signoff sim` on commit 62849dc, after the
integrator of `qth_dac` got its new compensation: `signoff sim signoff/knitag.toml stability --corner
tt,ss_cold,ff_hot`, with `--schematic` for the schematic columns, and the `qth_dac` testbench with its four
mismatch samples a corner. The ten loops are those of the preamplifier, the two Sallen-Key stages, the last
stage, the VBL buffer and its local loop, the probe buffer, and three of `qth_dac`: the integrator in reset
while the AZ top plate tracks SH, the integrator integrating, and the dump buffer. The lowest phase margin at
ff_hot is the integrator in reset, and the lowest gain margin at ss_cold is the dump buffer. The design notes
give each loop's figures.

The schematic run of `droop` at ff_hot stopped with "timestep too small" at 9.38 us, so that case has no
schematic figure. The same case runs through on the extracted core. The model testbench runs only on the
extracted core, and its figures are the magnitudes of the model's error against the transistors, each amplitude
from its own frame's held baseline. A negative shift after 100 pe means that the next frame reads low, as if its
threshold had risen.

The rows of the logic run once, in Icarus and OpenROAD, with no analog corner:

| row | limit | figure | testbench |
|---|---|---|---|
| failed checks of the self-checking testbench around the sequencer and the model (`logic_bench`) | 0 | 0 of 6,779 checks, 336 frames | `logic` |
| sequencer outputs unknown after reset (`logic_reset`) | 0 | 0 | `logic` |
| worst setup slack, slow and fast corner, 5% derate (`flow_setup_slack`) | at least 0 ns | 8.407 ns, 9.191 ns | `flow` |
| worst hold slack, slow and fast corner, 5% derate (`flow_hold_slack`) | at least 0 ns | 0.347 ns, 0.118 ns | `flow` |
| routing, antenna, DRC and electrical violations of the routed sequencer (`flow_violations`) | 0 | 0 | `flow` |
| sequencer power at typical on ten 4 us frames in QTH mode at QCODE 63 (project row `sequencer_power`) | at most 0.10 mW | 0.090 mW | `flow` |

The four planted faults are caught: a swapped threshold phase and a last-stage gain resistor drawn at twice its
width, each by `function_typical`, a swapped pair of gates in the drawn core by LVS, and HIT registered at the
strobe edge by `logic_bench`.

The transistors draw 1.573 mW at typical in VTH mode and 1.631 mW in QTH mode, and the routed sequencer an
estimated 0.090 mW on the flow's frame workload in QTH mode, so the channel comes to about 1.66 mW in VTH mode and
1.72 mW in QTH mode. The sequencer runs in d_cosim and draws nothing in the channel testbenches, so its share
comes from the flow testbench. `signoff/pending` holds the share of each noise source, which is not printed, the
layouts of `qth_dac` and `csa`, which are not drawn yet, and the charge threshold's fixed offset and its start
after reset, which are not repaired yet. None is a gating row.

`.ci/run` on a clean clone of commit 20d556e with an empty HOME exited 0: `make check` passed (613 sequencer
checks, 100 unit tests), `knitag` ended `SIGNOFF PASS` (its simulations 1599 s, its three planted faults 354 s)
and `tag_core` ended `SIGNOFF PASS` (386 s, started on five cores beside the faults of `knitag`). The whole
sign-off took 1993 s (33.2 minutes) on 8 cores, which `.ci/run` prints on every run, so it misses the 30 minutes
that the plan aims at. The whole sign-off of commit aa0de4b took 1631 s. The threshold testbench bisects in six
frames over 0.1 pe either side of 0.3 pe (0.003 pe steps), the power-up testbench takes 200 ns steps through the
quiet reset, and the overload and pile-up testbenches run at the looser tolerance of the threshold testbench. The
design notes give the runs behind these changes, and the event-domain clocks that were tried and given up, under
"Sign-off run time under 30 minutes".

The short testbenches were run at the corner crossings (slow and cold at 3.6 V, fast and hot at 3.0 V, and ss, ff
and tt transistors against the other passive corner) with `make crossings` on commit 0c2e32a, with the charge
threshold mode in the channel (schematic with the extracted core, nominal sample, 11.5 minutes). Every row was
met at every crossing. `qth` read -0.020 to -0.002 pe at codes 5, 15 and 50, and code 15 spread over 0.006 pe
across the six crossings, where the VTH threshold at 0.3 pe spread over 0.059 pe (-0.035 to +0.024 pe). The
design notes give the figures.

## Sequencer layout

The sequencer is placed and routed by the stock OpenROAD flow (ORFS) for ihp-sg13g2. `flow/run_flow.py` runs the
flow and its KLayout DRC target, then times the routed design in OpenROAD at the slow and at the fast Liberty,
one corner at a time, with the parasitics that the flow extracted and the SDC `flow/sequencer.sdc`, 5% derate
included. It prints the figures of the rows `flow_setup_slack`, `flow_hold_slack`, `flow_violations` and
`sequencer_power`, and
stops with an error when a report or a line it reads is missing or can't be parsed. You run it with `make flow`
(run folder `build/flow`) or with `signoff sim signoff/knitag.toml flow --corner tt`, where it is the bench
`flow`. The figures below are from the flow testbench of the sign-off run in `.ci/run` on a clean clone.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup or recovery slack | 8.407 ns | 9.191 ns |
| worst hold or removal slack | 0.347 ns | 0.118 ns |

| figure | value |
|---|---|
| violations: detailed routing, antenna nets, KLayout DRC, final slew, capacitance and fanout | 0 |
| standard-cell area, fill left out | 6305 um2 |
| total power at typical with OpenSTA's default activity (0.1 transitions a clock period on each input) | 214 uW |
| total power at typical on ten 4 us frames at DELAY 32 in QTH mode at QCODE 63, from a gate-level run of the routed netlist in Icarus | 89.8 uW |

The frame registers (DELAY, the mode and QCODE) and the phase registers take their clock through two of the
kit's latch clock gates (`sg13g2_lgcp_1`, placed by the platform's map of `OPENROAD_CLKGATE`), which pass an
edge only at cycle 0, when the idle sequencer follows a new QMODE, on the few cycles at which a phase moves and
in test mode. The frame workload runs in QTH mode at QCODE 63, which toggles every bit line.

The clock is CLK at 25 ns. Port delays count from the mean clock arrival at the registers (`at_mean_arrival` of
the sign-off tool), so they follow the built tree.

| port | constraint |
|---|---|
| `delay[5:0]`, `qmode`, `qcode[5:0]` | input delay 0 to 10 ns; the tester holds them static while a frame runs |
| `dec` | input delay 0 to 40 ns with a two-cycle setup, because `hit` samples it two cycles after `cmp_strobe` rises |
| `rst_n` | false path; reset is released through `reset_meta` and `reset_n`, and the internal `reset_n` is timed |
| `sync`, `test` | false path; each enters a two-register synchroniser |
| every output | output delay 0 to 10 ns into 30 fF, one level shifter input and its wire |
| every input | driven by `sg13g2_buf_4` |

Clock uncertainty is 0.25 ns for setup and 0.05 ns for hold. The first stages of the two synchronisers are the
only unconstrained endpoints. The 40 ns for DEC and the 10 ns at the outputs are budgets for the level shifters
and the comparator latch, not simulated delays. Hold repair adds 11 delay cells: on `dec` and `delay`, and between
the stages of the reset, SYNC and TEST synchronisers, where each takes about 0.6 ns of the 25 ns that a stage has
to resolve.

The flow settings follow the notes of the sign-off tool for this kit. The flow repairs at the slow, typical and
fast corners (typical for the power report) with margins of 0.2 ns for setup and 0.1 ns for hold. The repair after
the clock tree runs in `flow/post_cts.tcl` once the SDC is read again. Tree leaves take at most 8 registers,
routing tracks lie on the cells' grid (`flow/make_tracks.tcl`), the global router's layer adjustment is 0.3, and
fill holds no decap cells. The flow's `make lvs` is not run.

The KLayout deck of the flow also reports its global density rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1
and 2), which a 138 um block can't meet on its own. They are judged on the chip after its fill, so the script
lists them but does not count them.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), the review of the plan with the test that covers each
finding is [doc/design_review.rst](doc/design_review.rst), and the failures met while designing are in
[doc/design_notes.rst](doc/design_notes.rst).

![Eight frames at typical](doc/frames_tt.png)

## Set-up

The project needs the tools of this machine's `chip` image: xschem, ngspice 45 with d_cosim and Icarus
Verilog, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME`, Python with NumPy, the IHP
SG13G2 kit under `PDK_ROOT`, and the sign-off command `signoff`. `signoff` judges every figure against the locked
limits in `signoff/knitag.limits.toml` and `signoff/tag_core.limits.toml`, and for the drawn core it also runs
DRC, LVS and the extraction. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. A row of the
limits that stands in `signoff/pending` turns the verdict into `SIGNOFF OPEN`.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make demo` | the main job: builds the cells, the layout and the sequencer, runs the channel through nine frames at typical with the sequencer in the loop, and plots them into `build/demo/frames_tt.png` (installs matplotlib from PyPI) |
| `make check` | the tests: builds everything, runs the sequencer test in Icarus and the tests of the testbench measurements; `.ci/run` calls it, then runs `signoff run` whole on every configuration in `signoff/` (`knitag` first, and `tag_core` on five cores beside the planted faults of `knitag` once its simulations have ended), prints each log, the run times and `signoff/pending` |

While you design, run one testbench at one corner with `make BENCH CORNER=tt` (for example `make threshold
CORNER=ss_cold`), or all three corners with `make corners BENCH=inl`. `make layout` writes
`build/gds/tag_core.gds`, and `signoff extract signoff/tag_core.toml tag_core` checks it against the schematic
and extracts it in seconds. `make crossings` runs the short testbenches at the corner crossings of
`benches/crossings.toml`, which CI does not run. `make flow` places and routes the sequencer (see Sequencer
layout), and `make logic` runs the logic testbench. `make model-params` runs the model testbench at the three
corners and keeps its parameters in `model/params`, and `make records` runs the long records on the model
(threshold from 0.1 to 1.0 pe, hit probability around 0.3 pe, held peak from 0 to 5 pe) into `build/records`.
`make plots` regenerates every committed plot in `doc/`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf schematics and symbols (xschem), and the SPICE levels `shaper.spice` and `knitag.spice` |
| `rtl/` | the sequencer |
| `model/` | the real-number model of the channel, its parameter extraction and block decks, the kept parameters and the records |
| `flow/` | the ORFS configuration, SDC and run script of the sequencer layout |
| `layout/` | the script that draws `tag_core` |
| `benches/` | one testbench for each figure of the limits (ngspice decks, and the `model` and `logic` command testbenches), the fixtures and the measurement snippets |
| `signoff/` | the sign-off configurations of the channel and of the drawn core, the copies of the locked limits and `pending` |
| `tests/` | the project's own tests, with `faults/` for the planted faults |
| `doc/` | datasheet, review table, design notes and plots |
