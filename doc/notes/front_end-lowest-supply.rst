Lowest supply at which the front end decodes
============================================

The supply detector must drop READY before the supply falls to where the
sampling misreads, so that level is measured at each locked corner with the
supply held static. Both comparators are trimmed at 1.8 V, at the corner's
process and temperature, to +15 mV (A) and -15 mV (B) by the trim search of
the benches, and the trim words are kept while the supply is lowered. At each
supply both thresholds are taken through both networks with the staircase of
the threshold benches, after four periods of warm-up, and both comparators'
decision times are read on +30, 0 and -30 mV symbols. The supply source, VCM
(VDD/2), the line sources (LINEP at VDD + d/2), the clock, reset and the trim
word levels all follow the swept supply, and the run checks VDD, VCM, the
clock's high level and the line difference against their set values.

The front end is taken to decode while both of A's thresholds lie within +5
to +25 mV and both of B's within -25 to -5 mV at the lines, which keeps 5 mV
for noise (about 1.1 mV rms) inside the +-30 mV symbols, and while both
comparators decide before the 45 ns read point in every period and the
latches read every symbol right. A comparator that does not decide in a
staircase period is a failure at that supply. The level is the lowest supply
from which every supply measured up to 1.8 V decodes, found to 5 mV.

Levels
------

========= ============ ============ ============ ===========================================
Corner    Trim words   Level (V)    Fails at (V) First to fail
========= ============ ============ ============ ===========================================
tt        159, 95      1.585        1.580        both thresholds 15 mV high at 1.580 V only
ss_cold   159, 95      1.535        1.530        comparator B, moving outward
ff_hot    162, 98      1.325        1.320        comparator B through network B
========= ============ ============ ============ ===========================================

At ss_cold comparator B's threshold moves outward steadily below 1.58 V, by
about 5 mV from 1.58 to 1.535 V, and then fast: -25.4 and -26.4 mV at 1.53 V,
-29.6 and -35.2 mV at 1.52 V, where READY is low and a -30 mV symbol already
reads as 0. Comparator A moves outward too, more slowly.

At tt the thresholds hardly move with the supply. From 1.62 down to 1.48 V, A
stays within +13.1 to +14.1 mV and B within -18.0 to -18.7 mV, with READY low
at 1.50 V and below. Below 1.44 V comparator B moves outward as at ss_cold:
-21.2 mV at 1.43 V, -26.4 mV at 1.42 V and -44.7 mV at 1.40 V, where a -30 mV
symbol reads as 0.

The one exception at tt is 1.580 V, where both thresholds sit
about 15 mV higher (A +28.5 mV, B -3.2 mV through both networks), while 1.585
and 1.575 V read normally. A plain transient at 1.58 V with the same trim
words and fixed lines (+22 mV in even periods, -10 mV in odd ones) does not
show it. A read +22 mV as above its threshold and B read -10 mV as above its
own, so A lay below +22 mV and B below -10 mV, and the bus difference at the
comparison (17.83 and -8.14 mV) was the same as at 1.56 and 1.60 V within
0.02 mV, as were VBN, VBT and VBC within 0.1 mV. The shift therefore belongs
to the one staircase run at 1.580 V, and its cause was not found. The staircase
run does not count network swaps, so a swap at a rising clock edge is not
ruled out. By the rule above the level at tt is set by
that single point. Without it, the front end at tt decodes down to 1.43 V and
fails at 1.42 V.

At ff_hot both thresholds move outward slowly, by 2 to 4 mV from 1.8 to
1.33 V, and READY is low from 1.50 V down. Below 1.33 V the two networks part:
at 1.32 V B reads -26.4 mV through network B and -19.8 mV through network A,
and at 1.30 V A reads +26.4 mV through network B and a -30 mV symbol reads as
0.

Thresholds against supply
-------------------------

Thresholds are in mV at the lines, resolved to 0.35 mV (the staircase's last
interval). The decision time is the slowest of both symbol runs, from the
rising CLK edge to the comparator's DEC output at VDD/2. READY is read at the
end of the symbol runs.

tt, trim words 159 and 95:

======= ======= ======= ======= ======= ============ ============ ===== =========
Supply  A via B A via A B via B B via A Decision A   Decision B   READY Decodes
(V)     (mV)    (mV)    (mV)    (mV)    (ns)         (ns)
======= ======= ======= ======= ======= ============ ============ ===== =========
1.800   12.36   12.36   -17.29  -17.64  20.60        20.54        high  yes
1.620   13.42   13.07   -17.99  -17.99  19.36        19.40        high  yes
1.600   13.42   13.42   -17.99  -18.34  19.23        19.29        high  yes
1.590   13.42   13.42   -17.99  -18.34  19.16        19.23        high  yes
1.585   13.42   13.42   -18.34  -18.34  19.13        19.21        high  yes
1.580   28.54   28.54   -3.22   -3.22   19.10        19.15        high  no
1.575   13.77   13.42   -17.99  -18.34  19.07        19.15        high  yes
1.570   13.77   13.42   -17.99  -18.34  19.05        19.12        high  yes
1.560   13.77   13.42   -18.34  -18.34  19.00        19.08        high  yes
1.540   13.77   13.77   -18.34  -18.34  18.88        18.99        high  yes
1.520   13.77   13.77   -18.34  -18.34  18.80        18.94        high  yes
1.500   14.12   14.12   -18.34  -18.69  18.75        18.88        low   yes
1.480   14.12   14.12   -18.69  -18.69  18.69        18.85        low   yes
1.440   14.82   14.82   -19.04  -19.04  18.74        18.99        low   yes
1.430   15.18   15.53   -21.15  -20.45  18.71        19.23        low   yes
1.420   15.18   16.58   -26.43  -25.37  18.86        20.24        low   no
1.400   19.75   20.80   -44.71  -40.49  19.45        19.36        low   no
======= ======= ======= ======= ======= ============ ============ ===== =========

ss_cold, trim words 159 and 95:

======= ======= ======= ======= ======= ============ ============ ===== =========
Supply  A via B A via A B via B B via A Decision A   Decision B   READY Decodes
(V)     (mV)    (mV)    (mV)    (mV)    (ns)         (ns)
======= ======= ======= ======= ======= ============ ============ ===== =========
1.800   12.36   12.36   -18.69  -18.69  26.86        27.00        high  yes
1.620   13.77   13.77   -19.39  -19.75  26.89        27.21        high  yes
1.600   13.77   14.12   -19.75  -19.75  27.02        27.35        high  yes
1.580   14.12   14.12   -19.75  -20.10  27.21        27.57        high  yes
1.560   14.82   14.47   -20.80  -20.45  27.40        27.83        high  yes
1.540   15.53   14.47   -22.91  -23.96  27.62        28.35        high  yes
1.535   15.88   16.58   -23.96  -24.32  27.69        28.56        high  yes
1.530   16.23   16.23   -25.37  -26.43  27.83        28.87        high  no
1.520   17.29   14.12   -29.59  -35.21  28.20        30.78        low   no
1.500   22.91   20.45   -41.54  -47.17  29.01        29.22        low   no
======= ======= ======= ======= ======= ============ ============ ===== =========

ff_hot, trim words 162 and 98:

======= ======= ======= ======= ======= ============ ============ ===== =========
Supply  A via B A via A B via B B via A Decision A   Decision B   READY Decodes
(V)     (mV)    (mV)    (mV)    (mV)    (ns)         (ns)
======= ======= ======= ======= ======= ============ ============ ===== =========
1.800   14.82   15.18   -14.82  -15.18  16.71        16.63        high  yes
1.620   15.53   15.88   -15.53  -15.88  15.19        15.10        high  yes
1.580   15.88   15.53   -15.88  -16.58  14.84        14.75        high  yes
1.540   16.23   15.88   -16.23  -16.58  14.51        14.43        high  yes
1.500   16.23   16.58   -16.58  -17.29  14.18        14.09        low   yes
1.460   16.58   16.23   -16.93  -17.29  13.87        13.81        low   yes
1.420   16.93   17.29   -17.29  -17.99  13.60        13.56        low   yes
1.380   17.29   17.99   -17.64  -17.99  13.38        13.35        low   yes
1.340   17.64   17.99   -18.34  -19.39  13.20        13.20        low   yes
1.330   17.64   17.99   -18.69  -19.75  13.17        13.19        low   yes
1.325   19.39   17.64   -20.45  -18.34  13.15        13.22        low   yes
1.320   19.75   17.29   -26.43  -19.75  13.13        13.35        low   no
1.300   26.43   19.39   -38.03  -19.39  13.08        13.74        low   no
======= ======= ======= ======= ======= ============ ============ ===== =========

Decision time
-------------

The decisions do not get slow at low supply. At tt and ff_hot they get
slightly faster as the supply falls (20.6 to 18.7 ns at tt, 16.7 to 13.1 ns at
ff_hot), and at ss_cold the slowest decision grows from 27.0 ns at 1.8 V to
28.6 ns at the level and 30.8 ns at 1.52 V, against the 45 ns read point. No
comparator failed to decide in any run.

Check against a pattern
-----------------------

Twenty symbols of the pattern bench's sequence were run through the whole
front end at tt with the same trim words and replayed through the RTL encoder,
at 1.60 V and at 1.58 V. Both gave no errors, with READY as simulated and with
READY held high in the replay. The same check at ss_cold was started at
1.535 V and stopped unfinished. The failure at 1.58 V is a loss of the noise
margin, not of the noiseless decisions: A's threshold at +28.5 mV still lies
below a +30 mV symbol.

Other observations
------------------

Right after the trim at 1.8 V the staircase reads A 2.6 mV low (+12.4 mV) and
B 2.3 to 3.7 mV outward (-17.3 to -18.7 mV) at tt and ss_cold, where the trim
search aimed at +-15 mV. At ff_hot both are within 0.2 mV of their targets.
Part of the margin at low supply is used up by this before the supply moves.

A supply point takes 2.5 to 4.5 CPU minutes, most of it the staircase. The
runs behind this note took about 150 CPU minutes in all.

The figures come from the whole front end, with the cells from their
schematics and the comparators from their extraction, in the review
configuration lowest_supply (``signoff sim``, one corner a run). The
lowest_supply bench gave the ss_cold column and the tt points from 1.8 V down
to 1.48 V, where the tt search was stopped. The lowest_supply_points bench
gave 1.59, 1.585, 1.575 and 1.57 V and the pattern runs at tt, the
lowest_supply_low and lowest_supply_low_edge benches gave 1.44 down to 1.40 V
at tt, and the lowest_supply_wide bench (40 mV steps) gave ff_hot. The fixed
line check at 1.56, 1.58 and 1.60 V is the lowest_supply_probe deck at tt.
Every run trimmed afresh and found the same words at its corner. The supply
detector is the one in trim_bias at the time of the runs.

These runs were made on the front end of commit 95add21, with the earlier
divider and supply detector, and were not repeated with the present ones.
