# Knitag

Knitag is the hit-tagging channel of a multi-anode photomultiplier readout chip for a pulsed-laser scanning
imager, in IHP SG13G2. On each laser shot it shapes the anode charge and decides whether it passed a
programmed threshold of 0.3 photoelectron (pe), held within 0.08 pe at every corner and mismatch sample with no
per-chip tuning. Per-event auto-zero makes that possible: the shaper baseline is held at the SYNC edge, before
the pulse rises, and the threshold is added to it by switching the hold capacitor's bottom plate onto VTH.

```
  CLK SYNC RST_N TEST DELAY[5:0]                                    HIT
   |                                                                 ^
 +-v-----------------------------------------------------------------+--+
 | sequencer (SystemVerilog, DVDD)                                      |
 +--+---------+---------+----------+-----------+--------------^---------+
    az_track  pk_track  th_sel     cmp_strobe  probe_en       | dec
 +--v---------v---------v----------v-----------v--+     +-----+------+
 | level_up x5 (DVDD to AVDD, both phases)        |     | level_down |
 +--+---------+---------+----------+-----------+--+     +-----^------+
    |  +------v---------v----------v---------+  |             |
    +->| tag_core: AZ hold, threshold summing |--+-------------+
       | from VTH, peak hold, comparator      |  |
       +---^------------------+---------------+  |
           | SH               | HOLD_PK          |
 IN  +-----+------+    +------v-------+          |
 --->| csa, shaper|    | probe_buffer |<---------+
     +-----^------+    +------+-------+
           | VCM, VBL         +--------> PROBE (10 pF tester input)
 IREF ---> bias
```

The analog chain runs from AVDD = 3.3 V on sg13_hv devices. A folded-cascode charge-sensitive amplifier
(Cf = 1.5 pF, Rf = 1 MOhm) feeds a pole-zero-cancelled CR high-pass, two unity-gain Sallen-Key biquads and a
last stage with the real pole and a gain of about 9.6, for 200 mV/pe at the hold. `tag_core` holds the baseline
and the peak on 2 pF each and compares them with a PMOS preamplifier and a regenerative latch. The sequencer
runs from DVDD = 1.2 V.

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice by
`signoff sim signoff/knitag.toml BENCH --corner tt,ss_cold,ff_hot --samples 0` on 2026-12-23, so each is
the nominal sample, except the two threshold rows with mismatch, which come from the whole sign-off run of
`.ci/run` on a clean clone the same day (16 samples at each corner, 15 minutes on 8 cores). A figure in
**bold** misses its limit and stands in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | testbench |
|---|---|---|---|---|---|
| wrong decisions in 8 frames at 0.3 pe (`function_typical`, `function`) | 0 | 0 | 0 | 0 | `frames`, sequencer in d_cosim |
| threshold error at 0.3 pe, nominal sample (`threshold_error`) | within ±0.08 pe | -0.0023 pe | +0.029 pe | -0.030 pe | `threshold` |
| threshold error at 0.3 pe, 16 mismatch samples a corner (`threshold_error`) | within ±0.08 pe | -0.0086 to +0.0070 pe | +0.020 to +0.037 pe | -0.037 to -0.021 pe | `threshold`, in the sign-off run of `.ci/run` |
| error before auto-zero, 16 mismatch samples a corner (reported) | none | -0.021 to +0.299 pe | -0.003 to +0.334 pe | -0.027 to +0.277 pe | `threshold`, in the sign-off run of `.ci/run` |
| error before auto-zero, nominal sample (reported) | none | 0.115 pe | 0.140 pe | 0.104 pe | `threshold` |
| input-referred noise with the auto-zero estimate (`noise`) | at most 0.01 pe | 0.0065 pe | 0.0063 pe | 0.0069 pe | `noise` |
| INL of the held peak, 0 to 5 pe (`inl`) | within 1% | 0.029% | 0.022% | 0.082% | `inl` |
| gain at the hold (least-squares slope) | 200 mV/pe at tt | 198.4 mV/pe | 181.1 mV/pe | 218.8 mV/pe | `inl` |
| droop of the held baseline at 85 C, 0 pe (`droop`) | at most 2 mV | 0.022 mV | 0.028 mV | 0.005 mV | `droop` |
| droop of the held baseline at 85 C, 5 pe (`droop`) | at most 2 mV | **168 mV** | **141 mV** | **192 mV** | `droop` |
| probe peak against the shaper (`probe_peak`) | within 1% | 0.012% | 0.025% | 0.012% | `probe` |
| probe peak time against the shaper (`probe_time`) | within 25 ns | 8.7 ns | 7.4 ns | 12.5 ns | `probe` |
| supply power in normal mode (`power`) | at most 2 mW at tt | 1.73 mW | 1.56 mW | 1.90 mW | `power` |
| lowest phase margin of six loops (`phase_margin`) | at least 60° | 76.4° | 76.7° | 69.6° | `stability` |
| lowest gain margin of six loops (`gain_margin`) | at least 10 dB | 20.9 dB | 19.2 dB | 16.3 dB | `stability` |
| shaper baseline (project row) | 0.9 to 1.1 V | 0.972 V | 1.067 V | **0.877 V** | `frames` |
| VBL movement during a 5 pe frame (project row) | at most 1 mV | **1.11 mV** | **1.24 mV** | **1.22 mV** | `frames` |
| the same at SH (project row) | at most 1 mV | **8.9 mV** | **9.9 mV** | **9.8 mV** | `frames` |
| tail 4 us after 5 pe (project row) | at most 0.05% | **0.075%** | **0.121%** | 0.020% | `inl` |
| peak hold against the shaper peak after the tester procedure (project row) | within ±25 ns | -0.45 ns | -0.80 ns | -0.34 ns | `probe` |
| model agreement, logic bench, flow | see limits | not built | not built | not built | |

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), the review of the plan with the test that covers each
finding is [doc/design_review.rst](doc/design_review.rst), and the failures met while designing are in
[doc/design_notes.rst](doc/design_notes.rst).

![Eight frames at typical](doc/frames_tt.png)

## Set-up

The project needs the tools of this machine's `chip` image: xschem, ngspice 45 with d_cosim and Icarus
Verilog, the IHP SG13G2 kit under `PDK_ROOT`, and the sign-off command `signoff`. `signoff` judges every figure
against the locked limits in `signoff/knitag.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make demo` | the main job: builds the cells and the sequencer, runs the channel through nine frames at typical with the sequencer in the loop, and plots them into `doc/frames_tt.png` (installs matplotlib from PyPI) |
| `make check` | the tests: builds everything, runs the sequencer test in Icarus and the tests of the testbench measurements; `.ci/run` calls it, then runs `signoff run signoff/knitag.toml` whole and prints `signoff/pending` |

While you design, run one testbench at one corner with `make BENCH CORNER=tt` (for example `make threshold
CORNER=ss_cold`), or all three corners with `make corners BENCH=inl`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf schematics and symbols (xschem), and the SPICE levels `shaper.spice` and `knitag.spice` |
| `rtl/` | the sequencer |
| `benches/` | one ngspice testbench for each figure of the limits, the fixtures and the measurement snippets |
| `signoff/` | the sign-off configuration, the copy of the locked limits and `pending` |
| `tests/` | the project's own tests, with `faults/` for the planted faults |
| `doc/` | datasheet, review table, design notes and plots |
