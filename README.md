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

Figures from the last whole run, a clean clone of commit 902d93a running
`.ci/run` (`signoff run` on `signoff/pastrit.toml` and
`signoff/comparator.toml`, signoff 1.6c). The comparators are simulated from
their extracted layout (Magic, capacitance only) and every other cell from its
schematic, in transistors. Each cell is the worst value over that corner's
conditions (temperature and supply where the row sets them). Rows marked open
are listed in `signoff/pending`. `signoff/comparator.toml` ends SIGNOFF PASS.
`signoff/pastrit.toml` ended SIGNOFF FAIL in that run, on common_mode_shift at
ss_cold, which is now listed in `signoff/pending`, so the same figures would
end SIGNOFF OPEN. The run was not repeated after that change to the list.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| decode_typical, trit errors | at most 0 | 0 | | | met |
| decode, trit errors | at most 0 | 0 | 0 | 0 | met |
| decode_symbols | at least 100 | 100 | 100 | 100 | met |
| common_mode_shift (mV) | at most 3 | 1.63 | 3.13 | 1.50 | missed at ss_cold, open |
| supply_step_shift (mV) | at most 3 | 1.41 | 2.72 | 0.56 | met |
| offset_sigma_a, 30 samples (mV) | at most 8 | 3.95 | | | met |
| offset_sigma_b, 30 samples (mV) | at most 8 | 3.69 | | | met |
| trim_reach_positive (mV) | at least 50 | 57.1 | 65.3 | 55.1 | met |
| trim_reach_negative (mV) | at least 50 | 60.1 | 68.0 | 57.7 | met |
| trimmed_drift (mV) | at most 8 | 6.38 | 4.50 | 3.00 | met |
| input_noise, .noise estimate (mV) | at most 1.5 | 1.12 | 1.09 | 1.16 | met |
| power (uW) | at most 50 | 42.8 | | | met |
| energy_per_trit, stretch (pJ) | at most 2 | 4.28 | 2.97 | 8.15 | missed, gates nothing |
| bias_startup (us) | at most 10 | 3.43 | 4.16 | 2.77 | met |
| bias_loop_stability (deg) | at least 45 | 82.1 | 83.7 | 79.3 | met |
| logic_reset, unknown outputs | at most 0 | 0 | | | met |
| power_up_early_trits (own row) | at most 0 | 0 | 0 | 0 | met |
| ready_after_settling (own row) | at most 0 | 0 | 0 | 0 | met |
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
(note Missed divider toggles in the pattern transient). In the clean-clone run none of the 60 whole-circuit runs swapped at a rising
edge, and every falling edge carried exactly one swap. The phase generator
alone did the same over 2,000 periods at a 1 ns step at the three locked and
the four crossed corners (note Phase generator over 2,000 periods).

The trim bias's supply detector trips at 1.541 to 1.603 V on a rising supply
and 8 to 12 mV lower on a falling one over the locked and crossed corners, and
READY falls 72 to 82 ns after the falling trip at 0.5 V/us (note Supply
detector). The front end decodes at a static supply down to 1.43 V at tt,
1.535 V at ss_cold and 1.325 V at ff_hot (note Lowest supply at which the
front end decodes). Through a dip of the supply from 1.8 to 1.3 V and back
with 1 us edges, at tt, ss_cold and ff_hot, no trit read valid below those
levels and every symbol after READY's return decoded (note Supply dip through
the whole front end). Trits sampled while the supply moves inside its range
read its slope as signal, which the datasheet's supply section must bound and
which is not built yet. After a 1 us ramp at ss_cold READY comes later than
the start-up bench's window (see `signoff/pending`).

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
common-mode shift of at most 1.75 mV at tt (doc/mismatch.rst). These were run
before the present divider and supply detector and have not been repeated.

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
`signoff/comparator.toml`). That run shared the machine with seven
phase_gen_long review runs and three supply_dip review runs for most of its
length, up to about 18 simulations on 8 cores, so its run lengths are about
twice what the run alone takes. A run is one corner, one temperature and
supply point, or one mismatch sample. Run lengths are wall time from a run's
first file to its last; the total CPU time is from `/usr/bin/time` around
`.ci/run`.

| Bench | Runs | Longest run (min) | All runs (min) |
|---|---|---|---|
| pattern | 3 | 24.0 | 67.7 |
| offset | 30 | 3.4 | 92.7 |
| trim_range | 3 | 9.6 | 28.0 |
| drift | 12 | 7.5 | 66.9 |
| noise | 9 | 0.7 | 3.7 |
| power | 3 | 6.1 | 17.5 |
| common_mode | 3 | 22.5 | 63.8 |
| supply_step | 3 | 21.8 | 62.6 |
| startup | 3 | 0.4 | 1.1 |
| power_up | 3 | 4.1 | 12.1 |
| stability | 3 | 0.1 | 0.1 |
| logic_reset | 1 | 0.0 | 0.0 |
| decide (comparator.toml), extracted layout | 3 | 11.8 | 31.5 |
| startup, planted fault | 3 | under 0.5 | under 0.5 |
| layout fault (comparator.toml) | 1 | 0.5 | 0.5 |

The whole
of `.ci/run` took 72 minutes of wall time and 258 CPU minutes, against 218 in
the run of commit e03f3a6, which ran alone. The added post steps and swap
records, the pattern transient at 0.5 ns, the divider's extra devices and the
sharing of the cores all add to it, and their parts were not separated. The
run is over the 200 CPU minutes planned, and with the machine shared the
pattern, common_mode, supply_step and decide runs took 11.8 to 24.0 minutes
against the 10-minute cap. The budget is an open item in `signoff/pending`.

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
