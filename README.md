# pastrit

pastrit is the receiver front end of an industrial sensor node that takes its
power and its data over one two-wire harness. It turns 10 Mbaud ternary
symbols, riding +-30 mV on the two supply lines, into trits. The lines are
sampled against the rails they sit on: each line has a MIM capacitor whose
bottom plate is preset to its own rail while the top plate is held at mid-rail,
so a shift common to both lines cancels and the comparators work at mid-rail.
Two trimmed StrongARM comparators with equal and opposite thresholds, a
constant-gm trim bias, NAND latches and a ternary encoder complete it. It is
built in SKY130 with 1.8 V devices and runs from 1.62 to 1.98 V and from -40
to 125 C. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 LINEP, LINEN, VCM --> sample_net A --+
                                      +--> BUSP, BUSN --+--> comparator A --> sr_latch A --+
 LINEP, LINEN, VCM --> sample_net B --+                 |    (TRIMA)          QA, DEC_A     |
                           ^                            +--> comparator B --> sr_latch B --+
 CLK, RSTB --> phase_gen --+-- CLKC --------------------+    (TRIMB)          QB, DEC_B     |
                                                                                           v
 trim_bias --> VBN, VBT, VBC (both comparators)               trit_encoder (falling CLK edge)
                                                              TRIT_POS, TRIT_NEG, INVALID
```

## Results

Figures from the last whole run, a clean clone of commit e03f3a6 running
`.ci/run` (`signoff run` on `signoff/pastrit.toml` and
`signoff/comparator.toml`, signoff 1.6c). The comparators are simulated from
their extracted layout (Magic, capacitance only) and every other cell from its
schematic, in transistors. Each cell is the worst value over that corner's
conditions (temperature and supply where the row sets them). Rows marked open
are listed in `signoff/pending`. `signoff/comparator.toml` ends SIGNOFF PASS
and `signoff/pastrit.toml` SIGNOFF OPEN.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| decode_typical, trit errors | at most 0 | 0 | | | met |
| decode, trit errors | at most 0 | 0 | 0 | 0 | met |
| decode_symbols | at least 100 | 100 | 100 | 100 | met |
| common_mode_shift (mV) | at most 3 | 1.50 | 3.00 | 1.63 | met, no margin at ss_cold |
| supply_step_shift (mV) | at most 3 | 1.50 | 2.63 | 0.56 | met |
| offset_sigma_a, 30 samples (mV) | at most 8 | 2.85 | | | met |
| offset_sigma_b, 30 samples (mV) | at most 8 | 3.65 | | | met |
| trim_reach_positive (mV) | at least 50 | 57.1 | 65.0 | 55.4 | met |
| trim_reach_negative (mV) | at least 50 | 60.1 | 68.3 | 57.7 | met |
| trimmed_drift (mV) | at most 8 | 6.56 | 4.69 | 4.31 | met |
| input_noise, .noise estimate (mV) | at most 1.5 | 1.12 | 1.09 | 1.16 | met |
| power (uW) | at most 50 | 42.0 | | | met |
| energy_per_trit, stretch (pJ) | at most 2 | 4.20 | 2.90 | 8.02 | missed, gates nothing |
| bias_startup (us) | at most 10 | 3.28 | 3.87 | 2.62 | met |
| bias_loop_stability (deg) | at least 45 | 82.1 | 83.7 | 79.3 | met |
| logic_reset, unknown outputs | at most 0 | 0 | | | met |
| power_up_early_trits (own row) | at most 0 | 0 | 0 | 0 | met |
| ready_after_settling (own row) | at most 0 | 0 | 0 | 0 | met |
| comparator_decisions (comparator.toml) | at most 0 | 0 | 0 | 0 | met |
| model_agreement, model_trit_error_rate | | | | | not built |
| trim_logic, trim_logic_dies | | | | | not built |
| flow_violations, flow_slack_slow, flow_slack_fast | | | | | not built |

The comparator's own sign-off finds no DRC violation in the kit's KLayout deck
or in Magic's full rules and an LVS match, and the planted layout fault (bit 0
of the slice array drawn as a dummy) is caught by LVS. Its decide bench gives
thresholds of -47.4, +1.4 and +45.1 mV at codes 0, 128 and 255 at tt,
-54.4, +1.9 and +52.1 mV at ss_cold and -44.6, +0.4 and +42.6 mV at ff_hot,
at the comparator's inputs. It meets the row at ss_cold because both devices
of the trim bias's cascode stack are LVT, so the trim sums sit about 0.2 V
lower and the low drain has little of the trim sums' and bit nets' charge to
take with it on its way down (note Drawn comparator misses its decisions at
ss_cold). The same change brought the
common-mode shift at ss_cold from 3.25 to 3.00 mV. The trimmed drift at tt,
-40 C and 1.62 V comes from comparator B (-21.6 mV against its -15 mV target),
and the drawn comparator reads +0.4 to +1.9 mV at mid-code, a systematic
offset that moves with temperature.

The trim words found by the pattern bench were 159 and 95 at tt, 159 and 99
at ss_cold, and 162 and 95 at ff_hot (comparator A for +15 mV, comparator B
for -15 mV). The planted start-up fault (the injector's gate drawn on the
wrong start-up node) is caught by bias_startup at every corner. The noise
figure is an estimate from .noise: the comparator's input-referred density
through the window of its integration time, plus the kT/C frozen across the
sampling capacitors and the tracking noise on the buses. One of its operating
points converged only through ngspice's transient fallback, which signoff
notes. The power_up bench ends before READY rises, so it shows that no trit
reads valid during the ramp, not that trits decode afterwards. The pattern
and power_up benches replay the RTL encoder in Icarus on the saved latch
waveforms, which hides the registers' power-on state (see `signoff/pending`).

Outside CI, ten fixed-seed mismatch samples of the front end at the four
extremes of temperature and supply give a trimmed drift within 6.0 mV for
nine dies and 9.75 mV for one, at -40 C and 1.62 V, and five samples give a
common-mode shift of at most 1.75 mV at tt (doc/mismatch.rst).

## Use

Decode the pattern at the typical corner:

    make all && signoff sim signoff/pastrit.toml pattern --corner tt

Run the tests and the whole sign-off, as CI does:

    make ci

Repeat the trimmed drift and the common-mode shift on fixed-seed mismatch
samples, outside CI (`review/mismatch.toml`, recorded in `doc/mismatch.rst`):

    make drift-mismatch common-mode-mismatch

`make ci` builds the netlists, the comparator's layout and its extracted
netlist, and the encoder from source, runs the Python and
Icarus tests with pytest, and runs `signoff run` on `signoff/comparator.toml`
and `signoff/pastrit.toml` side by side. `.ci/run`
installs the Python packages of `requirements.txt`, checks that the EDA tools
are present, runs `make ci` and prints `signoff/pending`.

## Sign-off

The project needs `signoff`, which judges what the project has built: it runs
the benches at the typical, slow and fast corners, holds every figure to the
specification's limits in `signoff/pastrit.limits.toml`, and plants the faults
of `signoff/pastrit.toml`. `signoff/comparator.toml` (kind analog, with
`signoff/comparator.limits.toml`) judges the comparator alone: zero errors in
the kit's KLayout DRC deck and in Magic's full rules, an LVS match against the
schematic, and the decide bench on the extracted netlist. The front end of
`signoff/pastrit.toml` simulates the same extracted comparators. The netlist
both configurations simulate is Magic's capacitance extraction with the
parallel units of the slice array and the pair merged back into the
schematic's multi-finger devices (`pastrit/merge.py`, named by the `extracted`
key), because one device a unit made a decide run take about 30 CPU minutes a
corner; signoff checks that it matches the schematic and holds Magic's
capacitance. Each
configuration's last line is its verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, a row each with its reason, and SIGNOFF FAIL fails CI.

## Tools

ngspice 45, Icarus Verilog 13, xschem with the kit's xschemrc, Magic 8.3 with
the kit's magicrc, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and
pytest, and `signoff`. The pattern and power_up benches save the encoder's
inputs in their transients and replay the trit encoder on them in Icarus
afterwards, because any event-driven instance in a deck multiplies its time
points (note Encoder in cells, tried for run time). The layout's figure is
rendered by KLayout's Python module (`$PYTHON_EXE layout/render.py`), which
CI does not run. The tools come with the machine image, and `.ci/run`
fails when one is missing. The Python model of the specification (numpy and
scipy) and the cocotb bench of the trim search are not built yet.

## Run times

Measured in the clean-clone run above, on 8 cores with `signoff run`
scheduling the runs in parallel and both configurations running side by side,
sharing the cores (6 for `signoff/pastrit.toml`, 2 for
`signoff/comparator.toml`). A run is one corner, one temperature and supply
point, or one mismatch sample. Run lengths are wall time from a run's first
file to its last, with up to eight runs at a time, so they overstate each
run's CPU time alone; the total CPU time is from `/usr/bin/time` around
`.ci/run`.

| Bench | Runs | Longest run (min) | All runs (min) |
|---|---|---|---|
| pattern | 3 | 6.9 | 19.8 |
| offset | 30 | 1.7 | 46.1 |
| trim_range | 3 | 5.2 | 14.8 |
| drift | 12 | 4.7 | 49.4 |
| noise | 9 | 0.6 | 3.8 |
| power | 3 | 3.9 | 11.5 |
| common_mode | 3 | 7.8 | 22.8 |
| supply_step | 3 | 10.5 | 29.9 |
| startup | 3 | 0.2 | 0.6 |
| power_up | 3 | 3.1 | 8.8 |
| stability | 3 | 0.0 | 0.1 |
| logic_reset | 1 | 0.0 | 0.0 |
| startup, planted fault | 6 | 0.1 | 0.4 |
| decide (comparator.toml), extracted layout | 3 | 3.8 | 10.8 |
| layout fault (comparator.toml) | 1 | 0.1 | 0.1 |

The whole of `.ci/run` took 36.7 minutes of wall time and 218 CPU minutes,
against 273 in the run before. The pattern and power_up benches now replay
the encoder in Icarus after the transient instead of co-simulating it, since
any XSPICE instance makes ngspice reduce its truncation tolerance (trtol) to
1 and take about 2.6 times the time points. The run is still over the
200 CPU minutes planned, and the supply_step runs took 9.5 to 10.5 minutes
with eight runs at a time, at the 10-minute cap. The budget is an open item
in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, and `gen/`, the scripts that write four of them |
| `layout/` | the comparator drawn in Magic, its extraction script and the render of its figure |
| `spice/` | `pastrit_fe.spice`, the level above the cells |
| `rtl/`, `sim/` | trit encoder, and its testbench that replays it on the saved latch waveforms |
| `benches/` | signoff benches and their shared ngspice scripts in `lib/` |
| `review/` | design review runs, outside CI (`make review`) |
| `pastrit/` | command benches, pattern and measurement code |
| `tests/` | pytest and Icarus tests, `cases/` (inputs written here), `faults/` |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | datasheet, design review, notes on design failures, attempts |
