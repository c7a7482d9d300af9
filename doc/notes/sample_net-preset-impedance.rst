Network offset from unequal bottom presets
==========================================

With equal 1 um bottom preset devices, network B read -0.55 mV at the buses for a zero symbol at ff_hot while network A read +0.09 mV. The preset PMOS had roughly twice the on-resistance of the preset NMOS, so the two bottom plates bounced differently while the top reset gates released their charge, and the two networks release their gates in opposite PMOS/NMOS order. The preset PMOS was widened to 2.5 um, which brought network B to -0.14 mV at ff_hot and -0.07 mV at tt.

The figures come from the phase generator's testbench driving both sampling networks, on the schematic.
