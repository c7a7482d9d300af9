Trimmed threshold still settling after the first microsecond at ss_cold
=======================================================================

A threshold should be the same whether it is taken just after the operating
point or after the front end has been clocked for a long time. The warmup
review run trims both comparators to +-15 mV and then takes both thresholds
three ways: one bisection step a run, each run restarting from the operating
point, so that every decision falls 0.5 to 0.9 us after it (early); as the
benches take them, four periods at the centres and then one staircase (bench);
and after 10 us of clocking (late). At ss_cold the same thresholds were also
taken after 2 us and 4 us of clocking, with the same trim words, in a one-off
copy of the review deck.

======== ======= ============ ========== ========== ============ ==========
Corner   Words   Comparator   early (mV) bench (mV) 2 or 4 us    late (mV)
======== ======= ============ ========== ========== ============ ==========
tt       144, 98 A            15.094     15.094     not run      15.156
tt       144, 98 B            -14.969    -14.969    not run      -15.031
ss_cold  138,112 A            14.000     14.000     14.000       14.000
ss_cold  138,112 B            -14.500    -14.750    -15.000      -15.000
======== ======= ============ ========== ========== ============ ==========

The resolution is 0.0625 mV. At tt every way agrees within 0.07 mV. At
ss_cold comparator B's threshold moves 0.5 mV between the early decisions and
10 us of clocking, and the benches' own staircase lands halfway, 0.25 mV from
the settled value, against the 0.2 mV allowed. After 2 us the threshold has
settled. This is the slow bias settling under the clock that the bias must
not have. The drift bench, which judges thresholds against their targets,
clocked for 20 periods (2 us) before its staircase while the bias was revised.
It now warms up for four periods like the other benches, because its twelve
runs took a quarter of the whole run's time, so its figure at ss_cold may lie
up to about 0.25 mV from the settled value, against the 8 mV limit. The
warm-up at ss_cold has not been measured again on the revised bias.

The figures come from the warmup review run on the schematic at tt and
ss_cold (signoff sim).

With the revised comparator, the top reset at W 2 and the VBC stack at four
times i_n, the warmup review run at ss_cold (codes 154 and 100) gives
thresholds that agree within 0.03 mV at 0.5 us, in the benches' staircase,
after 2 us and after 10 us of clocking.
