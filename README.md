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

RESULTS_TABLE

## Use

Decode the pattern at the typical corner:

    make all && signoff sim signoff/pastrit.toml pattern --corner tt

Run the tests and the whole sign-off, as CI does:

    make ci

`make ci` builds the netlists and the encoder from source, runs the Python and
Icarus tests with pytest, and runs `signoff run signoff/pastrit.toml`. `.ci/run`
installs the Python packages of `requirements.txt`, checks that the EDA tools
are present, runs `make ci` and prints `signoff/pending`.

## Sign-off

The project needs `signoff`, which judges what the project has built: it runs
the benches at the typical, slow and fast corners, holds every figure to the
specification's limits in `signoff/pastrit.limits.toml`, and plants the faults
of `signoff/pastrit.toml`. Its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, a row each with its reason, and SIGNOFF FAIL fails CI.

## Tools

ngspice 45 with its d_cosim bridge to Icarus Verilog 13, xschem with the
kit's xschemrc, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and
pytest, and `signoff`. The tools come with the machine image, and `.ci/run`
fails when one is missing. The Python model of the specification (numpy and
scipy) and the cocotb bench of the trim search are not built yet.

BENCH_TIMES

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, and `gen/`, the scripts that write four of them |
| `spice/` | `pastrit_fe.spice`, the level above the cells |
| `rtl/`, `sim/` | trit encoder, and its wrapper for d_cosim |
| `benches/` | signoff benches and their shared ngspice scripts in `lib/` |
| `review/` | design review runs, outside CI (`make review`) |
| `pastrit/` | command benches, pattern and measurement code |
| `tests/` | pytest and Icarus tests, `cases/` (inputs written here), `faults/` |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | datasheet, design review, notes on design failures, attempts |
