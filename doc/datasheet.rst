pastrit receiver front end
==========================

pastrit slices 10 Mbaud ternary symbols that ride on the two lines of a power
harness. The positive line sits near VDD and the negative line near VSS, and a
symbol is the differential deviation of the lines from their rails, taken
against VDD as it was when the sampling capacitors' top plates were released::

    d = (V(LINEP) - VDD_release) - V(LINEN),   d in {+30, 0, -30} mV

Each line has a 500 fF MIM sampling capacitor. Its bottom plate is preset to
the rail that its line sits on while its top plate is held at VCM. The top
plates are released, and transmission gates then move the bottom plates onto
the lines, so the tops carry only each line's deviation from its rail and a
shift common to both lines cancels. Two such networks alternate each clock
period. Two StrongARM comparators share the networks' buses, each trimmed by an
8-bit current injected at its input pair, and each drives a NAND latch. The
trit encoder is symmetric in the two comparators and flags the invalid codes.

The design is in SKY130 1.8 V devices and runs from 1.62 to 1.98 V and from
-40 to 125 C, with a 10 MHz clock and a mid-rail reference from the bench.

Ports
-----

============================ ========= ===================================================
Port                         Direction Function
============================ ========= ===================================================
VDD, VSS                     supply    1.62 to 1.98 V
LINEP, LINEN                 input     harness lines, near VDD and near VSS, up to 200 mV
                                       beyond or inside either rail
VCM                          input     mid-rail reference, VDD/2
CLK                          input     10 MHz, 50 % duty
RSTB                         input     phase generator and encoder reset, active low
TRIMA[7:0], TRIMB[7:0]       input     trim words, offset binary: 0 lowest threshold,
                                       255 highest
QA, QA_N, QB, QB_N           output    latch outputs
DEC_A, DEC_B                 output    comparator has decided
READY                        output    trim bias up and its trim current settled
TRIT_POS, TRIT_NEG, INVALID  output    encoder outputs, registered on the falling CLK edge
============================ ========= ===================================================

Operation
---------

Network X is compared while network Y is prepared, and the roles swap at every
falling CLK edge. CLKC follows CLK up and falls at least 3 ns after it, so the
encoder registers the latches and DEC before the comparators reset. After each
falling edge the phase generator opens X's bus switches and closes Y's while
Y's tops are still held at VCM, then opens X's tracking gates and presets X,
then releases Y's tops, then its bottom presets, and then closes Y's tracking
gates. Y tracks the lines until CLKC rises 50 ns after its symbol began.

=== === =========================
QA  QB  Output
=== === =========================
1   1   +1 (TRIT_POS)
1   0   0
0   1   0
0   0   -1 (TRIT_NEG)
=== === =========================

INVALID = (QA and QA_N) or (QB and QB_N) or not DEC_A or not DEC_B or not
READY, and it forces both trit outputs low. Either comparator may hold the
positive threshold.

READY comes from the trim bias. It is held low until the core current is
present, the slice gate bias VBT and the cascode bias VBC each carry about half
of their final currents, and the supply is above the rising trip of the
bias's supply detector, and it rises 3 to 6 us after the last of these, once
the currents have settled. READY can also be high at a supply below that trip,
where the core runs but the detector's reference mirror is still off: at such
a static supply it rises and stays high, and on a slow supply ramp it can
pulse high below the trip. After a 1 us supply ramp it rises 6.5 us after the
ramp at tt and 4.3 us at ff_hot. At ss_cold, at 1.62 V, it rises more than
9.9 us after the ramp, which is listed as open. On a 100 us ramp it rises at
1.60 V at tt, 1.57 V at ff_hot and 1.65 us after the ramp at ss_cold. On ten
fixed-seed mismatch samples READY rose on every die at tt and ss_cold
(ready_start bench), and at ff_hot and both ends of the supply range (review
runs, Figures over mismatch).

Over the same samples the detector's rising trip lies between 1.49 and 1.57 V
at tt, ss_cold and ff_hot (detector_trip bench), so READY rises at every
supply of the operating range. The falling trip is 12 to 16 mV lower, at
1.47 V or more at those corners. The start-up, ready_start and detector_trip
figures come from the clean-clone run of commit a3f7b2f, schematic with
extracted comparators. READY falls when any of its conditions is lost, and 53
to 114 ns after the supply falls through the falling trip at 0.5 V/us
(detector_trip review deck, schematic, nominal devices). READY high shows
that the bias is up, not that the supply is in its range. At ss_cold the
front end stopped decoding at a static supply of 1.535 V (earlier phase
generator and detector), above the falling trip of most dice, so there READY
can stay high while trits are read wrong.
DEC alone cannot flag a front end below its supply range, because the latches
and DEC read decided at supplies where the sampling networks do not yet work.

A line step that arrives after the tops are released reads as data. A step on
the VDD pin alone that lands in the comparison phase is a supply disturbance,
judged by the supply_step bench against a 3 mV threshold shift. A VDD edge
that arrives shortly before a network's tops are released moves that symbol's
threshold by more than 3 mV, and no bound is given for it.

Production trim
---------------

Each comparator's threshold is set by its trim word. The law
threshold(code) = [Vos + 2 n kT/q atanh(dI/Itail)] / alpha with
dI = Iu (2 code - 255) gives the trim's average slope, 0.363 mV a code at tt
between code 0 (-47.4 mV) and code 255 (+45.2 mV). The code steps are not
equal. The largest is at the mid-code carry, 4.25 mV from code 127 to 128,
and bits 0 and 1 move the threshold by 0.12 and 0.13 mV, a third and a fifth
of their binary weight. Near the trim targets one code moves the threshold by
2.8 mV (95 to 96) and 2.3 mV (159 to 160), which sets the trim's resolution
there. These figures come from the extracted comparator alone on its
top-level instance line at tt, with the buses driven through 1 kohm, in runs
outside CI and the review target, the last two with the code changing every
period. The threshold of a given code is therefore found by the search below
and not computed from the law. The tester runs these steps at 27 C and 1.8 V:

1. Apply VDD, VCM and CLK, hold RSTB low for at least 10 us after VDD
   settles, so that the bias has started, then release it.
2. Set TRIMB to 128. Drive the lines with d = +15 mV.
3. For bit 7 down to bit 0 of TRIMA: set the bit, collect an odd number of
   decisions from QA (63 by default, taken on consecutive periods so that both
   networks vote), and keep the bit when most of them read 1.
4. Read the vote fractions at the found code and at the next code, and keep the
   code whose fraction lies nearer one half.
5. Set TRIMA to 128, drive d = -15 mV, and repeat steps 3 and 4 for TRIMB
   with QB.
6. Store both words in the trim registers.

The simulation benches run the same search with one decision per trial bit,
since their comparators are free of noise, and they search both words in the
same run, comparator A on +15 mV in odd periods and comparator B on -15 mV in
even ones, so each takes its bits through one network. The found code and
the next are then tried through both networks.

Comparator layout
-----------------

.. figure:: figures/comparator_layout.png
   :width: 100 %

   The comparator as drawn, from ``layout/render.py`` (slice array at the
   bottom, input pair in the middle, precharge row at the top).

The comparator is drawn in Magic by ``layout/comparator.tcl``, which places
the kit's devices with Magic's sky130 device generators and draws every wire
itself. Devices stand in rows, with their gates wired to the routing channel
on one side and their diffusion stripes to the channel on the other. Each
terminal reaches its net's metal 3 track in the channel on a short metal 2
stub, and nets that cross rows run on vertical metal 2 links. From the bottom
up the rows hold the slice array, the NMOS of the bit inverters with the clock
delay devices, the inverters' PMOS in their own n-well, the tail with its
mirror and the decoupling devices, the input pair in two rows with the trim
cascodes and the bit switches beside its lower row and the drain capacitors
beside its upper row, the latch NMOS, and the precharge row with the latch
PMOS. Supplies, the clock, VBC and the mirror nodes NB and PB run on links in
the side margins. SN and RN, INP and INN, and DP and DN run on short links at
3.25, 4.6 and 5.62 um either side of the pair's axis.

The bit switches stand in two mirrored groups, those to SUMP left of the pair
and those to SUMN right of it, 1.5 um apart and starting 9.95 um from the axis.
SUMP and SUMN are local tracks in the channel between the pair's rows, each
joining one cascode to its eight switches. Each bit net leaves its two switches
on a metal 4 riser down to its track above the slice array, and each switch
gate comes up on metal 4 from its inverter's output (TB0 to TB7) or from its T
line, which crosses the cell in the channel above the slice array. The
inverters stand to the left, outside the bit nets' risers. Metal 4 is not
drawn in the figure.

The input pair is a cross-coupled quad of LVT units (W 4, L 1): A above B on
the left and B above A on the right, with a dummy unit at each end of both
rows. The latch, the precharge devices, the drain capacitors and the cascodes
are mirrored about the pair's axis. DP and DN, and INP and INN, run as mirrored
pairs of equal length, on adjacent track heights where their spans overlap.
The slice array is one block of 255 units (W 0.42, L 7.9) in eight columns,
with a column of dummy units at each end and a row of dummies along the top and
bottom. Bit 7 takes four columns, bit 6 two and bit 5 one, and bits 0 to 4
share the column beside bit 5, each laid out symmetrically about the array's
middle row, so that every bit's centre lies within half a column and half a row
of the array's centre. One spare unit in the shared column is a dummy. The substrate is tapped by a ring round the array, by taps
in every gap between its columns and by strips in the routing channels, and VSS
is the only ground.

Every port is labelled on metal in the top cell, in the schematic's order. The
inner nets (DP, DN, TAIL, SUMP, SUMN, NB, PB, VS, CLKD, BIT0 to BIT7, TB0 to
TB7) are labelled too, so that benches probe them by name. The netlist that is
simulated is Magic's capacitance extraction of the layout, with the parallel
units of each slice bit and of the pair merged into one multi-finger device as
in the schematic (``pastrit/merge.py``). Merging keeps each bit's single
mismatch draw over its whole area and makes the comparator simulate about five
times faster than with one device a unit.

The sign-off run of ``signoff/comparator.toml`` on the drawn comparator, in
the clean-clone run of commit e03f3a6, gives these results, extracted layout.
Thresholds are at the comparator's inputs, and the low output is read 45 ns
after CLKC rises against 0.2 VDD.

===================================== ========================================
Check                                 Result
===================================== ========================================
DRC, kit's KLayout deck and Magic     no violation
LVS                                   match, 65 devices and 19 ports
area                                  14,709 um² (108.3 x 135.7 um)
decide, tt                            0 errors; thresholds -47.4, +1.4 and
                                      +45.1 mV at codes 0, 128 and 255
decide, ss_cold                       0 errors; thresholds -54.4, +1.9 and
                                      +52.1 mV
decide, ff_hot                        0 errors; thresholds -44.6, +0.4 and
                                      +42.6 mV
planted fault (bit 0 drawn as dummy)  caught by LVS
===================================== ========================================

The extraction gives this wiring on the nets that set the decision time.

=================== ================
Net                 Wiring (fF)
=================== ================
DP, DN              11.3, 11.4
SN, RN              5.8, 6.1
SUMP, SUMN          5.6, 5.6
BIT0 to BIT7        24.0 to 65.4
=================== ================

After the decision the low output falls only through the pair into the
continuous tail. The trim bias holds the trim sums low (0.32 V at ss_cold,
0.25 V at tt and 0.16 V at ff_hot, DC in reset), so the low drain meets them
only near the end of its fall, and the trim sums and slice nodes, which carry
most of the wiring above, move little. At ss_cold and code 0, 47 ns after
CLKC, the low output and its drain read 0.247 V, SUMP 0.252 V (0.296 V at the
clock edge) and the tail 0.218 V (a deck of the decide bench with a fixed
difference 14 mV beyond the threshold, on the clean-clone run's extracted
netlist). The worst low output at the read was 0.210, 0.276 and 0.266 V at tt,
ss_cold and ff_hot in the decide runs of the clean-clone run, extracted
layout.
