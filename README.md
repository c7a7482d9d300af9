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

Figures from the last whole run, a clean clone of commit a3f7b2f running
`.ci/run` (`signoff run` on `signoff/pastrit.toml` and
`signoff/comparator.toml`, signoff 1.6c). The comparators are simulated from
their extracted layout (Magic, capacitance only) and every other cell from its
schematic, in transistors. Each cell is the worst value over that corner's
conditions (temperature and supply where the row sets them, and the mismatch
samples where the row has them). Rows marked open are listed in
`signoff/pending`. `signoff/comparator.toml` ended SIGNOFF PASS and
`signoff/pastrit.toml` SIGNOFF OPEN.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| decode_typical, trit errors | at most 0 | 0 | | | met |
| decode, trit errors | at most 0 | 0 | 0 | 0 | met |
| decode_symbols | at least 100 | 100 | 100 | 100 | met |
| common_mode_shift (mV) | at most 3 | 1.50 | 3.13 | 1.50 | missed at ss_cold, open |
| supply_step_shift (mV) | at most 3 | 1.41 | 2.63 | 0.56 | met |
| offset_sigma_a, 30 samples (mV) | at most 8 | 3.80 | | | met |
| offset_sigma_b, 30 samples (mV) | at most 8 | 3.87 | | | met |
| trim_reach_positive (mV) | at least 50 | 57.1 | 65.3 | 54.8 | met |
| trim_reach_negative (mV) | at least 50 | 60.1 | 68.0 | 57.7 | met |
| trimmed_drift (mV) | at most 8 | 6.38 | 4.50 | 3.00 | met |
| input_noise, .noise estimate (mV) | at most 1.5 | 1.12 | 1.09 | 1.16 | met |
| power (uW) | at most 50 | 43.3 | | | met |
| energy_per_trit, stretch (pJ) | at most 2 | 4.33 | 3.01 | 8.24 | missed, gates nothing |
| bias_startup (us) | at most 10 | 3.39 | 4.28 | 2.78 | met |
| bias_loop_stability (deg) | at least 45 | 82.1 | 83.6 | 79.3 | met |
| logic_reset, unknown outputs | at most 0 | 0 | | | met |
| power_up_early_trits (own row) | at most 0 | 0 | 0 | 0 | met |
| ready_after_settling (own row) | at most 0 | 0 | 0 | 0 | met |
| ready_start_mismatch, dice without READY, 10 samples (own row) | at most 0 | 0 | 0 | | met |
| detector_trip_mismatch, rising trip, 10 samples (own row, V) | at most 1.62 | 1.542 | 1.569 | 1.539 | met |
| network swaps at a rising clock edge (eight own rows) | at most 0 | 0 | 0 | 0 | met |
| comparator_decisions (comparator.toml) | at most 0 | 0 | 0 | 0 | met |
| model_agreement, model_trit_error_rate | | | | | not built |
| trim_logic, trim_logic_dies | | | | | not built |
| flow_violations, flow_slack_slow, flow_slack_fast | | | | | not built |

The comparator's own sign-off finds no DRC violation in the kit's KLayout deck
or in Magic's full rules and an LVS match, and the planted layout fault (bit 0
of the slice array drawn as a dummy) is caught by LVS. Its decide bench gives
thresholds of -47.4, +1.4 and +45.1 mV at codes 0, 128 and 255 at tt,
-54.4, +1.9 and +52.1 mV at ss_cold and -44.6, +0.4 and +42.6 mV at ff_hot,
at the comparator's inputs. The drawn comparator reads +0.4 to +1.9 mV at
mid-code, a systematic offset that moves with temperature, and the trimmed
drift at tt, -40 C and 1.62 V comes from comparator B (-21.4 mV against
its -15 mV target).

Every whole-circuit bench (pattern, offset, trim_range, drift, power,
common_mode, supply_step and power_up) counts the network swaps against CLK
over all of its transients, and a project row for each fails on a swap at a
rising clock edge. The phase generator's divider is a master latch and a slave
latch on non-overlapping phases (note Phase generator divider racing at the
rising edge). The kit's standard-cell flop and latches were tried for it and
not kept, because their state did not survive the whole-circuit time steps
(note Missed divider toggles in the pattern transient). In the clean-clone
run none of the 60 whole-circuit runs swapped at a rising edge, and every
falling edge carried exactly one swap but one: the first falling edge after
the reset in the threshold transient of the drift run at ff_hot, -40 C and
1.98 V carried none, and the divider swapped at every edge after it (listed in
`signoff/pending`). The phase generator
alone did the same over 2,000 periods at a 1 ns step at the three locked and
the four crossed corners (note Phase generator over 2,000 periods).

The trim bias raises READY once its currents have settled and the supply is
above the rising trip of its supply detector. It can also raise READY at a
supply below that trip, where the core runs but the detector's reference
mirror is still off, so READY high shows that the bias is up, not that the
supply is in its range. Over ten fixed-seed mismatch
samples READY rose on every die at tt and ss_cold (ready_start_mismatch), and
the rising trip lies at 1.486 to 1.569 V at tt, ss_cold and ff_hot
(detector_trip_mismatch), with the falling trip 12 to 16 mV lower. Outside
CI, READY also rose on every die at ff_hot and at both ends of the supply
range, and the rising trip stayed at or below 1.600 V at the crossings of
temperature and of the passive corner against the process (Figures over
mismatch). READY falls 53 to 114 ns after the falling trip at 0.5 V/us
(note Supply detector). The front end decoded at a static supply down to
1.43 V at tt, 1.535 V at ss_cold and 1.325 V at ff_hot, in a review run on an
earlier divider and detector (note Lowest supply at which the front end
decodes), so at ss_cold READY can stay high below the supply at which trits
are read wrong (listed in `signoff/pending`). Through a dip of the supply from 1.8 to 1.3 V and back with
1 us edges, at tt, ss_cold and ff_hot, no trit read valid below those levels
and every symbol after READY's return decoded, with the earlier detector
(note Supply dip through the whole front end). Trits sampled while the supply
moves inside its range read its slope as signal, which the datasheet's supply
section must bound and which is not built yet. After a 1 us ramp at ss_cold
READY comes later than the start-up bench's window (see `signoff/pending`).

The trim words found by the pattern bench were 159 and 95 at tt, 159 and 99 at ss_cold, and 163 and 96 at ff_hot (comparator A for
+15 mV, comparator B for -15 mV). The planted start-up fault (the injector's
gate drawn on the wrong start-up node) is caught by bias_startup at every
corner. The noise figure is an estimate from .noise: the comparator's
input-referred density through the window of its integration time, plus the
kT/C frozen across the sampling capacitors and the tracking noise on the
buses. The power_up bench ends before READY rises, so it shows that no trit
reads valid during the ramp, not that trits decode afterwards. The pattern
and power_up benches replay the RTL encoder in Icarus on the saved latch
waveforms, which hides the registers' power-on state (see `signoff/pending`).

Outside CI, ten fixed-seed mismatch samples of the front end at the four
extremes of temperature and supply give a trimmed drift within 6.0 mV for
nine dies and 9.75 mV for one, at -40 C and 1.62 V, and five samples give a
common-mode shift of at most 1.75 mV at tt (Figures over mismatch). These
were run before the present divider and supply detector and have not been
repeated.

## Use

Decode the pattern at the typical corner:

    make all && signoff sim signoff/pastrit.toml pattern --corner tt

Run the tests and the whole sign-off, as CI does:

    make ci

Repeat the trimmed drift and the common-mode shift on fixed-seed mismatch
samples, and READY's start-up and the supply detector's trip at the corners
that CI leaves out, outside CI (`review/mismatch.toml`, recorded in Figures
over mismatch):

    make drift-mismatch common-mode-mismatch ready-mismatch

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
`signoff/comparator.toml`), with nothing else running on the machine. A run
is one corner, one temperature and supply point, or one mismatch sample. Run
lengths are wall time from a run's first file to its last; the total CPU time
is from `/usr/bin/time` around `.ci/run`.

| Bench | Runs | Longest run (min) | All runs (min) |
|---|---|---|---|
| pattern | 3 | 3.7 | 10.2 |
| offset | 30 | 0.6 | 16.1 |
| trim_range | 3 | 1.7 | 4.8 |
| drift | 12 | 1.4 | 15.1 |
| noise | 9 | 0.2 | 0.9 |
| power | 3 | 0.8 | 2.5 |
| common_mode | 3 | 3.3 | 9.6 |
| supply_step | 3 | 3.7 | 10.5 |
| startup | 3 | 0.1 | 0.2 |
| power_up | 3 | 0.9 | 2.5 |
| stability | 3 | 0.0 | 0.0 |
| logic_reset | 1 | 0.0 | 0.0 |
| ready_start | 20 | 1.0 | 17.0 |
| detector_trip | 30 | 0.2 | 6.7 |
| decide (comparator.toml), extracted layout | 3 | 1.7 | 4.9 |
| startup, planted fault | 3 | under 0.1 | under 0.1 |
| layout fault (comparator.toml) | 1 | 0.1 | 0.1 |

The whole of `.ci/run` took 16.6 minutes of wall time and 102 CPU minutes,
within the 200 CPU minutes planned, and no run took more than 3.7 minutes.
Earlier clean-clone runs of commits e03f3a6 and 902d93a took 218 and 258 CPU
minutes, with the pattern, common_mode and supply_step runs at 9.5 to 24
minutes. They ran on the machines of their time, the later one shared with
ten review runs, and the difference between those machines and this one was
not measured.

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
