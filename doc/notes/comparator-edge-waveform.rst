Waveform at the 100th clock edge with a continuous tail
=======================================================

The comparator's tail runs through the input pair in both phases, and the drain precharge devices carry it in reset together with the slices. The pair's common source therefore sits at its operating level, which follows the buses' common mode, when CLKC rises. The drains then fall from VDD on the tail and slice currents into about 20 fF each (2 um by 2 um MIM capacitors and the drain junctions), and the decision comes 12 to 19 ns after the edge.

The run traces the front end for 10.1 us with the line difference held at +15 mV, after a trim search for +15 mV on comparator A and -15 mV on comparator B at the same corner, and reads the 100th rising CLKC edge. Comparator A sits at its own threshold, so its decision is the slower one. Tail movements are taken from the level 1 ns ahead of the edge, and the bus difference is BUSP minus BUSN.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
   * - trim codes A and B
     - 157 and 97
     - 158 and 95
   * - tail node ahead of the edge (mV)
     - 397.6
     - 264.5
   * - tail movement 1.5 ns after the edge (mV)
     - -2.7
     - -4.5
   * - tail movement at the decision, A and B (mV)
     - -22.8 and -17.6
     - -22.0 and -19.4
   * - decision after the edge, A and B (ns)
     - 15.6 and 12.1
     - 18.6 and 14.8
   * - bus difference ahead of the edge (mV)
     - 12.68
     - 13.96
   * - bus difference 1.5 ns after the edge (mV)
     - 12.09
     - 12.95
   * - bus difference at the decision, A and B (mV)
     - 13.33 and 12.79
     - 14.18 and 13.93
   * - lowest bus common mode before the first decision (mV)
     - -11.6
     - -11.6

In the first circuit the tail node fell by about 200 mV within 1.5 ns and the bus difference of a 12.9 mV input read 4.3 mV at 1.5 ns. The tail now moves by a few millivolts at the edge and by about 20 mV up to the decision, as the drains approach the pair's saturation limit. The bus difference dips by 0.6 to 1 mV just after the edge and is back at or above its value ahead of the edge by the decision. The common-mode movement comes from the outputs regenerating, at the end of the integration.

The figures come from the edge_waveform review run at tt and ss_cold (signoff sim on review/pastrit_review.toml), on the schematic.
