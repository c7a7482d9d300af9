Figures over mismatch
=====================

The trimmed_drift and common_mode_shift rows are judged without mismatch. The
review configuration ``review/mismatch.toml`` repeats them on fixed-seed
mismatch samples of the whole front end (extracted comparators, the other
cells from their schematics), with the LVT cascode stack in the trim bias. It
also runs the ready_start and detector_trip benches, whose rows in CI hold ten
samples at the typical and the locked corners, at the supplies, temperatures
and passive corners that those rows leave out. Sample k uses seed k at every
condition, so each sample is one die.

Trimmed drift
-------------

``make drift-mismatch`` (``signoff sim review/mismatch.toml drift``) trims
each die at 27 C and 1.8 V to +15 mV on comparator A and -15 mV on comparator
B, then takes both thresholds at the four extremes of temperature and supply
at the typical process. The error is the larger distance of the two trimmed
thresholds from their targets, against the row's 8 mV. Thresholds and errors
are in mV at the lines. The run took 137 CPU minutes (35 minutes on 4 cores).

======= ====== ====== ==================== ==================== ==================== ====================
Sample  TRIMA  TRIMB  -40 C, 1.62 V        -40 C, 1.98 V        125 C, 1.62 V        125 C, 1.98 V
                      A, B, error          A, B, error          A, B, error          A, B, error
======= ====== ====== ==================== ==================== ==================== ====================
1       159    107    17.81 -18.38 3.38    16.12 -17.06 2.06    15.56 -16.50 1.50    13.50 -15.75 1.50
2       151    91     15.94 -19.12 4.12    14.44 -17.62 2.62    15.00 -15.38 0.38    13.31 -14.06 1.69
3       151    95     16.12 -20.25 5.25    14.81 -18.75 3.75    13.88 -15.56 1.12    12.38 -14.62 2.62
4       159    95     16.12 -19.12 4.12    13.88 -18.56 3.56    15.00 -15.00 0.00    12.75 -14.25 2.25
5       175    95     18.19 -20.06 5.06    16.50 -18.56 3.56    15.56 -18.56 3.56    12.75 -17.25 2.25
6       151    93     18.19 -20.44 5.44    16.31 -17.62 2.62    14.62 -16.88 1.88    12.75 -15.19 2.25
7       155    95     16.88 -21.00 6.00    15.56 -19.31 4.31    14.81 -14.44 0.56    13.12 -13.88 1.88
8       159    83     17.62 -24.75 9.75    14.44 -19.69 4.69    12.75 -13.50 2.25    10.88 -12.19 4.12
9       163    99     18.94 -18.75 3.94    17.44 -17.44 2.44    11.81 -14.25 3.19    10.69 -13.12 4.31
10      153    111    16.50 -19.69 4.69    15.56 -18.94 3.94    13.88 -14.25 1.12    12.75 -14.25 2.25
======= ====== ====== ==================== ==================== ==================== ====================

One die of the ten fails. Sample 8 gives 9.75 mV at -40 C and 1.62 V, where
its comparator B reads -24.75 mV against -15 mV. Its TRIMB of 83 is the lowest
of the ten, so its injection is the largest, and the injection grows by about
a fifth from 27 to -40 C (the trim_curve review run gives 1.19 at codes 64
and 192, listed in the pending item injection_flatness). The other nine dies
stay within 6.0 mV, and every die but one is worst at -40 C and 1.62 V. Both
thresholds move outward at -40 C, as the injection grows there, and
comparator B moves further than A on nine of the ten dies.

Common-mode shift
-----------------

``make common-mode-mismatch`` (``signoff sim review/mismatch.toml
common_mode``) trims each die at tt to +-28.5 mV and takes both thresholds
with the lines moved together by -200, 0 and +200 mV. The shift is the
largest movement of either threshold, against the row's 3 mV, in mV at the
lines. The run took 32 CPU minutes (7 minutes on 5 cores).

======= ====== ====== =============== =============== =========
Sample  TRIMA  TRIMB  A at -200,      B at -200,      shift
                      +200 mV         +200 mV
======= ====== ====== =============== =============== =========
1       183    79     +1.625, -1.25   -1.25, +0.125   1.625
2       185    63     +1.25, -0.625   -1.25, +0.5     1.25
3       183    63     +1.75, -0.75    -1.75, +0.5     1.75
4       191    63     +1.375, -0.75   -1.375, +0.625  1.375
5       204    63     +1.75, -1.375   -0.75, +0.25    1.75
======= ====== ====== =============== =============== =========

Every die meets the row, the worst at 1.75 mV against 1.5 mV without
mismatch (clean-clone run, tt). Both comparators move outward at -200 mV and
inward at +200 mV on every die, as they do without mismatch.

READY start-up and the supply detector's trip
---------------------------------------------

``make ready-mismatch`` (``signoff sim review/mismatch.toml ready_start
detector_trip``) runs both benches on ten dice, with the trim bias whose supply
detector takes its reference current from a replica of the core branch. The
ready_start bench powers the trim bias from zero in 1 us with both extracted
comparators on its outputs and the clock running, and reads READY up to 29 us
after the ramp. READY rose on every die at every condition, at these times
after the ramp (in us):

========================== =============
Condition                  READY
========================== =============
tt, 1.8 V, 27 C            5.95 to 6.69
ss_cold                    9.26 to 10.51
ff_hot                     4.10 to 4.52
tt, 1.62 V, 27 C           6.78 to 7.55
tt, 1.98 V, 27 C           5.65 to 6.40
ss, 1.98 V, -40 C          7.86 to 9.10
ff, 1.62 V, 125 C          5.10 to 5.62
========================== =============

The tt and ss_cold lines come from the ready_start_mismatch row in the
clean-clone run of commit a3f7b2f. On the trim bias before that change, READY never rose
on sample 10 at tt and on samples 1, 4 and 10 at ss_cold.

The detector_trip bench settles the bias at 1.98 V and reads the trips while
the supply falls to 1.40 V and rises again at 10 mV/us. The trip does not
depend on the corner's supply, so the conditions differ in process,
temperature and passives only (trips in V, sigma in mV):

=============================== ============== ============== =======
Condition                       Rising trip    Falling trip   Sigma
=============================== ============== ============== =======
tt, 27 C                        1.490 to 1.542 1.476 to 1.528 15.5
ss_cold                         1.516 to 1.569 1.503 to 1.557 16.0
ff_hot                          1.486 to 1.539 1.472 to 1.525 15.6
ss, 125 C, R and C high         1.518 to 1.571 1.504 to 1.557 16.2
ff, -40 C, R and C low          1.483 to 1.536 1.470 to 1.523 16.4
tt, -40 C                       1.499 to 1.551 1.485 to 1.539 16.5
tt, 125 C                       1.501 to 1.553 1.486 to 1.539 16.1
ss, -40 C, R and C low          1.539 to 1.591 1.528 to 1.581 16.3
ss, 125 C, R and C low          1.547 to 1.600 1.534 to 1.587 15.9
ff, 125 C, R and C high         1.458 to 1.511 1.443 to 1.496 16.3
=============================== ============== ============== =======

The sigma is that of the rising trip over the ten dice. The rising trip stays
below 1.62 V on every die at every condition, at most 1.600 V with the
resistors low at ss and 125 C. The hysteresis is 12 to 16 mV at 10 mV/us. The
first three lines come from the detector_trip_mismatch row in the clean-clone
run of commit a3f7b2f.
On the detector before the change the rising trip reached 1.632 V (ss_cold,
sample 1). The review runs took 44 CPU minutes for ready_start (50 runs) and
17 for detector_trip (70 runs).
