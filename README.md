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

Figures from the last whole run, a clean clone of commit d6425a8 running
`.ci/run` (`signoff run` on `signoff/pastrit.toml` and
`signoff/comparator.toml`, signoff 1.6c), on the schematic: every cell is
transistors with estimated wire loads, and no layout is drawn or extracted
yet. Each cell is the worst value over that corner's conditions (temperature
and supply where the row sets them). Rows marked open are listed in
`signoff/pending`. After the supply detector was added to the trim bias, the
startup, stability and power_up benches at the three corners and the power
bench at tt were run again with `signoff sim`, and their rows show those runs.
Energy per trit at ss_cold and ff_hot and every other row are still from the
whole run.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| decode_typical, trit errors | at most 0 | 0 | | | met |
| decode, trit errors | at most 0 | 0 | 0 | 0 | met |
| decode_symbols | at least 100 | 100 | 100 | 100 | met |
| common_mode_shift (mV) | at most 3 | 1.59 | 2.48 | 1.59 | met on the schematic, layout not drawn |
| supply_step_shift (mV) | at most 3 | 1.88 | 6.38 | 1.83 | open |
| offset_sigma_a, 30 samples (mV) | at most 8 | 3.47 | | | met |
| offset_sigma_b, 30 samples (mV) | at most 8 | 3.42 | | | met |
| trim_reach_positive (mV) | at least 50 | 68.3 | 77.1 | 62.1 | met |
| trim_reach_negative (mV) | at least 50 | 68.0 | 77.1 | 61.8 | met |
| trimmed_drift (mV) | at most 8 | 3.38 | 3.13 | 3.75 | met |
| input_noise, .noise estimate (mV) | at most 1.5 | 1.29 | 1.24 | 1.34 | met |
| power (uW) | at most 50 | 36.8 | | | met |
| energy_per_trit, stretch (pJ) | at most 2 | 3.68 | 2.46 | 6.54 | missed, gates nothing |
| bias_startup (us) | at most 10 | 2.63 | 3.09 | 2.11 | met |
| bias_loop_stability (deg) | at least 45 | 82.1 | 83.7 | 79.3 | met |
| logic_reset, unknown outputs | at most 0 | 0 | | | met |
| power_up_early_trits (own row) | at most 0 | 0 | 0 | 0 | met |
| ready_after_settling (own row) | at most 0 | 0 | 0 | 0 | met |
| comparator_decisions (comparator.toml) | at most 0 | 0 | 0 | 0 | met on the schematic |
| comparator_decisions, extracted layout | at most 0 | 0 | no value | 0 | open, missed at ss_cold |
| model_agreement, model_trit_error_rate | | | | | not built |
| trim_logic, trim_logic_dies | | | | | not built |
| flow_violations, flow_slack_slow, flow_slack_fast | | | | | not built |

The comparator is now drawn (`layout/comparator.tcl`). Its sign-off run finds
no DRC violation in the kit's KLayout deck or Magic's full rules, an LVS match,
14,709 um² of area and 1,049 fF of wiring, and its decide bench on the extracted
netlist gives no errors at tt and ff_hot and stops at ss_cold, where the low
output is too slow (see `signoff/pending`). The front end now simulates the
extracted comparators, and only its noise bench (tt, 27 C: 0.914 mV against
1.078 mV on the schematic, 1.5 CPU minutes for its three temperatures) and its
power bench (tt: 38.4 uW, 2.8 CPU minutes, on the layout before the bit
switches moved beside the cascodes) have run on them. The other figures in the table
are from the schematic. The decide row on the extracted layout took 8.2 CPU
minutes in all with `-j 2`, the ss_cold run stopping early.

The trim words found by the pattern bench were 157 and 97 at tt, 155 and 99
at ss_cold, and 158 and 96 at ff_hot (comparator A for +15 mV, comparator B
for -15 mV). The planted start-up fault (the injector's gate drawn on the
wrong start-up node) is caught by bias_startup at every corner. The noise
figure is an estimate from .noise: the comparator's input-referred density
through the window of its integration time, plus the kT/C frozen across the
sampling capacitors and the tracking noise on the buses. One of its operating
points converged only through ngspice's transient fallback, which signoff
notes. The power_up bench ends before READY rises, so it shows that no trit
reads valid during the ramp, not that trits decode afterwards.

## Use

Decode the pattern at the typical corner:

    make all && signoff sim signoff/pastrit.toml pattern --corner tt

Run the tests and the whole sign-off, as CI does:

    make ci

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

ngspice 45 with its d_cosim bridge to Icarus Verilog 13, xschem with the
kit's xschemrc, Magic 8.3 with the kit's magicrc, the SKY130 kit under
`$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`. The layout's figure
is rendered by KLayout's Python module (`$PYTHON_EXE layout/render.py`), which
CI does not run. The tools come with the machine image, and `.ci/run`
fails when one is missing. The Python model of the specification (numpy and
scipy) and the cocotb bench of the trim search are not built yet.

## Run times

Measured in the clean-clone run above, on 8 cores with `signoff run`
scheduling the runs in parallel and both configurations running side by
side. A run is one corner, one temperature and supply point, or one mismatch
sample. Run lengths are wall time from a run's first file to its last, with
more runs than cores at the start, so they overstate each run's CPU time
somewhat; the total CPU time is from `/usr/bin/time` around `.ci/run`.

| Bench | Runs | Longest run (min) | All runs (min) |
|---|---|---|---|
| pattern | 3 | 14.3 | 42.1 |
| offset | 30 | 3.3 | 78.0 |
| trim_range | 3 | 6.7 | 19.6 |
| drift | 12 | 8.4 | 96.2 |
| noise | 9 | 0.3 | 2.1 |
| power | 3 | 2.3 | 6.7 |
| common_mode | 3 | 27.9 | 82.0 |
| supply_step | 3 | 34.2 | 98.8 |
| startup | 3 | 0.1 | 0.3 |
| power_up | 3 | 4.5 | 12.9 |
| stability | 3 | 0.0 | 0.1 |
| logic_reset | 1 | 0.0 | 0.0 |
| startup, planted fault | 5 | 8.1 | 8.3 |
| decide (comparator.toml) | 3 | 6.3 | 18.5 |
| decide (comparator.toml), extracted layout | 3 | 4.0 | 8.2 |

The whole of `.ci/run` took 66.5 minutes of wall time and 443 CPU minutes,
over the 200 CPU minutes planned, and the common_mode, supply_step and
pattern runs are over the 10-minute cap. A machine with 2 cores would not
finish within 2 hours. The budget is an open item in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, and `gen/`, the scripts that write four of them |
| `layout/` | the comparator drawn in Magic, its extraction script and the render of its figure |
| `spice/` | `pastrit_fe.spice`, the level above the cells |
| `rtl/`, `sim/` | trit encoder, and its wrapper for d_cosim |
| `benches/` | signoff benches and their shared ngspice scripts in `lib/` |
| `review/` | design review runs, outside CI (`make review`) |
| `pastrit/` | command benches, pattern and measurement code |
| `tests/` | pytest and Icarus tests, `cases/` (inputs written here), `faults/` |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | datasheet, design review, notes on design failures, attempts |
