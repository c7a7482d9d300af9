Power-up bench fails at its first time step at ff_hot
=====================================================

In the whole run the power_up bench stopped at ff_hot with "timestep too
small" at 0.16 ps, first on the supply source's branch and, with the gear
method, on a slice node. Every source is at zero at the start, and the
operating point that ngspice solves there left the first step unsolvable.
The run now starts from all nodes at ground (uic), which is the state of an
unpowered chip, and damps the trapezoidal rule with xmu as the start-up bench
does. With both changes the ff_hot run completes (no valid trit before the
trim current settles, signoff sim at ff_hot).

The figures come from the power_up bench on the schematic at ff_hot.
