Supply-step bench disturbs the next sample at ss_cold
=====================================================

The first supply_step bench raised VDD by 100 mV at the landing time in every
clock period and dropped it back at the falling clock edge, so every compared
sample followed a falling VDD edge in the preparation of its own network. At
ss_cold the phase sequence is stretched and that edge landed while the next
network was being preset and released: with a 15 mV line difference and codes
137 and 113, the buses carried 6.5 mV ahead of the comparison instead of the
13.2 mV seen without the step. The row's 7.52 mV at ss_cold was therefore not
the landing alone. Those figures came from one slot of the front end on the
schematic at ss_cold (signoff sim), with and without the step.

The step now falls back 42 ns after the rising clock edge, within the same
comparison, after both decisions and 8 ns ahead of the falling edge, so the
other network sees it only while its tops are held at VCM. The bench reads
when both comparators decided in its last period and fails if that is later
than 41 ns; the decisions came 4.1 to 6.3 ns after the rising edge.

With the return edge gone the row still misses at ss_cold, by less:

=========== ============ ============ =======================================
Corner      +-15 mV trim +-28.5 trim  codes (+-15, +-28.5)
=========== ============ ============ =======================================
tt          0.52 mV      0.94 mV      144 and 98, 163 and 78
ss_cold     4.83 mV      4.31 mV      138 and 112, 150 and 98
=========== ============ ============ =======================================

At ss_cold with the +-28.5 mV trim, comparator A moved 4.31 mV whether the
step landed 2.5, 10 or 20 ns into the comparison, and comparator B 3.75,
3.38 and 3.38 mV. A step that lands 14 ns after the decision moves the
threshold as much as one that lands before it, so the shift is carried from
one period to the next, most likely on the bias lines, rather than taken in
the comparison. The cause is not isolated yet, and the row stays open.

The figures come from the supply_step bench on the schematic at tt and
ss_cold (signoff sim).
