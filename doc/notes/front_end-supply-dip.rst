Supply dip through the whole front end
======================================

The supply_dip review run takes the whole front end from 1.8 V down to 1.3 V
and back with 1 us edges and 1 us at the bottom, with the clock running and
READY high from the start. The dip begins at 1.5 us and the run ends at 16.5
us. LINEP rides on the supply node and LINEN on ground, and they carry a
pseudo-random pattern of 160 symbols at +-30 mV through 1 kohm, with the
symbol edges on falling clock edges. The clock, reset, trim word and VCM
sources are set to 1.8 V in the deck's control block at every corner, because
signoff places the corner's supply parameter after the deck. The trim words
are 160 and 97 everywhere, within two codes of the words that the pattern
bench found for +15 and -15 mV at tt, ss_cold and ff_hot. The run is the
schematic with extracted comparators, with the detector as described in the
supply detector note (C6 9 by 9 um) and the divider on non-overlapping phases
(note Phase generator divider racing at the rising edge).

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

The decode floor is the lowest static supply at which the front end decodes,
from the lowest_supply review run (note Lowest supply at which the front end
decodes): 1.43 V at tt, 1.535 V at ss_cold and 1.325 V at ff_hot. The deck
also writes the network select against CLK for the swap count of the
whole-circuit benches.

===============================  =============  =============  =============
supply_dip                       tt             ss_cold        ff_hot
===============================  =============  =============  =============
decode floor (V)                 1.43           1.535          1.325
READY low from, to (us)          2.081, 8.126   2.041, 10.266  2.060, 6.660
INVALID high from, to (us)       2.100, 8.200   2.100, 10.300  2.100, 6.700
supply at READY's fall (V)       1.509          1.530          1.520
valid trits below the floor      0              0              0
wrong valid trits below it       0              0              0
slope trits, of them wrong       8, 3           8, 3           8, 3
other wrong valid trits          0              0              0
errors before the dip            0 of 12        0 of 12        0 of 12
errors after READY's return      0 of 82        0 of 60        0 of 96
swaps at a rising clock edge     0              6              0
===============================  =============  =============  =============

READY rises at 1.8 V in every run, after the ready delay that follows the
supply's return through the rising trip. INVALID rises at the first falling
clock edge after READY falls and clears at the first one after READY returns.
At ss_cold READY falls at 1.530 V, 10 ns after the supply has passed the
decode floor of 1.535 V, and no trit registers valid in between. The slope
trits are the supply slope between release and comparison that the design
review records as a datasheet item, and this run does not change them.

The six swaps at a rising edge at ss_cold all come while the supply is at 1.30
to 1.32 V, 2 to 20 ns after the rising edge. There the delay cells of the
select chain are so slow that the select moves about 70 ns after the falling
edge, and READY and INVALID have been low and high for 0.4 us. The runs at tt
and ff_hot swapped once after every falling edge through the whole dip.

An earlier run of this deck left the clock, reset, trim word and VCM sources
at the corner's supply (1.62 V at ss_cold, 1.98 V at ff_hot), used 1.55 V as
the floor at tt and ff_hot, and had the first divider on non-overlapping
phases. At ff_hot it showed the divider fault of the note Divider master
flipped by the opening slave. The run before that, with the old divider, read
one symbol wrong at tt 4.1 us after READY's return, and did not count swaps.

The figures come from the supply_dip review run at tt, ss_cold and ff_hot of
commit 902d93a.
