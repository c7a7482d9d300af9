No restart after a short power-down when cold
=============================================

The start-up bench powers the front end up on a 1 us ramp, down, and up again
on a 100 us ramp in the same run. At ss_cold the second start came about 8 us
after the slow ramp had ended, while the bias alone, ramped from a discharged
state, settles within 5 us at the same corner. The start-up node keeps its
charge through the 17 us power-down, down to a junction drop, because the
device that defines it unpowered is off and the cold leakage is small, so the
kick device sees too little gate drive while the supply rises slowly. This is
not fixed yet: the start-up node needs a discharge path that works while the
supply is collapsing, and the bias_startup row stays open until then.

The figures come from the start-up bench at ss_cold and the bias's own start-up testbench at ss_cold, both on the schematic.
