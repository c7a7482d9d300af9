Waveform at the 100th clock edge with a continuous tail
=======================================================

The comparator's tail runs through the input pair in both phases, and the drain precharge devices carry it in reset together with the slices. The pair's common source therefore sits at its operating level, which follows the buses' common mode, when CLKC rises. The drains then fall from VDD on the tail and slice currents into about 20 fF each (2 um by 2 um MIM capacitors and the drain junctions), and the decision comes 12 to 18 ns after the edge.

The run traces the front end for 10.1 us with the line difference held at +15 mV, after a trim search for +15 mV on comparator A and -15 mV on comparator B at the same corner, and reads the 100th rising CLKC edge. Comparator A sits at its own threshold, so its decision is the slower one. Levels ahead of the edge are taken 1 ns before it, tail movements are from that level, and the bus difference is BUSP minus BUSN.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
   * - trim codes A and B
     - 157 and 97
     - 154 and 99
   * - tail node ahead of the edge (mV)
     - 396.9
     - 268.0
   * - tail movement 1.5 ns after the edge (mV)
     - -2.4
     - -3.3
   * - tail movement at the decision, A and B (mV)
     - -18.6 and -16.0
     - -19.3 and -16.5
   * - decision after the edge, A and B (ns)
     - 14.0 and 12.0
     - 17.7 and 14.4
   * - bus difference ahead of the edge (mV)
     - 12.69
     - 13.77
   * - bus difference 1.5 ns after the edge (mV)
     - 12.09
     - 12.90
   * - bus difference at the decision, A and B (mV)
     - 14.10 and 14.32
     - 15.39 and 14.51
   * - lowest bus common mode before the first decision (mV)
     - -8.7
     - -10.1
   * - drain difference ahead of the edge, A and B (mV)
     - -0.08 and -1.97
     - -0.22 and -2.42

In the first circuit the tail node fell by about 200 mV within 1.5 ns and the bus difference of a 12.9 mV input read 4.3 mV at 1.5 ns. The tail now moves by a few millivolts at the edge and by under 20 mV up to the decision, as the drains approach the pair's saturation limit. The bus difference dips by 0.6 to 0.9 mV just after the edge and is back above its value ahead of the edge by the decision.

In reset the precharge devices carry the pair's current split as well as the slices, so the drains start apart by the net difference current times the precharge on-resistance. That net current vanishes at the comparator's threshold, which is why comparator A, at its own threshold, starts within 0.22 mV, while comparator B, 30 mV from its threshold, starts about 2 mV apart in the direction of its decision.

The figures come from the edge_waveform review run at tt and ss_cold (signoff sim on review/pastrit_review.toml), on the schematic.
