No restart after a short power-down when cold
=============================================

The start-up bench powers the front end up on a 1 us ramp, down, and up again
on a 100 us ramp in the same run. At ss_cold the second start came about 8 us
after the slow ramp had ended, while the bias alone, ramped from a discharged
state, settles within 5 us at the same corner. The start-up node was held low
by a MIM capacitor and kept its charge through the 17 us power-down, down to a
junction drop, because the device that defined it unpowered was off and the
cold leakage is small, so the kick device saw too little gate drive while the
supply rose slowly.

The capacitor is gone. The start-up node is now set by currents alone: a weak
pull-up raises it and a copy of the core diode pulls it down once the core
carries current, so it is high whenever the core is off, whatever the supply
did before.

The figures come from the start-up bench at ss_cold and the bias's own start-up testbench at ss_cold, both on the schematic.
