Supply dip through the whole front end
======================================

The supply_dip review run takes the whole front end from 1.8 V down to 1.3 V
and back with 1 us edges and 1 us at the bottom, with the clock running and
READY high from the start. The dip begins at 1.5 us and the run ends at 16.5
us. LINEP rides on the supply node and LINEN on ground, and they carry a
pseudo-random pattern of 160 symbols at +-30 mV through 1 kohm, with the
symbol edges on falling clock edges. The clock, reset and trim word sources
stay at 1.8 V at every corner, and the trim words are 160 and 97 everywhere,
within two codes of the words that the pattern bench found for +15 and -15 mV
at tt, ss_cold and ff_hot. The run is the schematic with extracted
comparators, with the detector as described in the supply detector note (C6 9
by 9 um) at all three corners.

The encoder is replayed on the saved latch waveforms, with logic levels taken
at half the supply of the moment. Each registered trit is classed by the
supply at its sample, the rising clock edge of its comparison:

- below the decode floor, where no trit may read valid and wrong;
- between 1.62 and 1.98 V while the supply moves by more than 2 mV in the 40
  ns before the sample, where the supply slope reads as signal (slope trits,
  counted apart);
- from READY's return on, where every symbol must decode;
- static between 1.62 and 1.98 V before READY falls, where every symbol must
  decode;
- any other, where wrong valid trits are counted.

The decode floor is the lowest static supply at which the front end decodes:
1.535 V at ss_cold (lowest_supply review run, extracted comparators). For tt
and ff_hot, which had not been measured, the run takes 1.55 V, where a falling
supply was seen to misread at tt.

===============================  =============  =============  =============
supply_dip                       tt             ss_cold        ff_hot
===============================  =============  =============  =============
decode floor (V)                 1.55           1.535          1.55
READY low from, to (us)          2.081, 8.125   2.041, 10.266  2.061, 6.660
INVALID high from, to (us)       2.100, 8.200   2.100, 10.300  2.100, 6.700
supply at READY's fall (V)       1.510          1.530          1.520
valid trits below the floor      0              0              0
wrong valid trits below it       0              0              0
slope trits, of them wrong       8, 3           8, 3           8, 3
other wrong valid trits          0              0              0
errors before the dip            0 of 12        0 of 12        0 of 12
errors after READY's return      1 of 82        0 of 60        0 of 96
===============================  =============  =============  =============

READY rises at 1.8 V in every run, after the ready delay that follows the
supply's return through the rising trip. INVALID rises at the first falling
clock edge after READY falls and clears at the first one after READY returns.
The slope trits are the supply slope between release and comparison that the
design review records as a datasheet item, and this run does not change them.

At tt one symbol after READY's return reads wrong: the +1 sampled at 12.25 us,
7.7 us after the supply came back to 1.8 V and 4.1 us after READY rose, reads
0 and valid, because QA stays low in that comparison. The same run with C6 at
0.29 pF, which differs only in the detector, decoded all 82 symbols after
READY's return. The cause is not yet known, and the network swaps were not
counted in this run, so a swap on a rising clock edge has not been ruled out.
