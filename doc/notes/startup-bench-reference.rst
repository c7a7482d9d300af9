Start-up bench against a bias that never starts
===============================================

The first start-up bench compared the bias current with its own final value,
which a bias stuck at its zero-current state also meets, since a constant
leakage is within 5 % of itself. The bench now carries a second trim_bias at
full supply, placed in its conducting state by a nodeset, and a current that
ends a window below half of that reference counts as never settled. Three
more things had to change on the way. Icarus cannot be restarted inside one
ngspice run, so both supply ramps run in one transient with a power-down
between them. The clock kicks VBN and VBT every period, and the unfiltered
probe currents crossed the 5 % band at the end of every window, so each probe
now reads its bias through a 200 ns low-pass. At ff_hot the first time points
failed to converge with every node at ground, which a 1 Tohm shunt on each
node cures.

The figures come from the start-up bench on the schematic at the three corners (signoff sim).
