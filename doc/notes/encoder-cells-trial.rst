Encoder in cells, tried for run time
====================================

The pattern and power_up benches simulate trit_encoder in Icarus through
d_cosim, with adc_bridge and dac_bridge instances on its pins. Any XSPICE
event-driven instance in a deck, even one adc_bridge on a constant node,
raises the time points of 2 us of the clocked front end from about 3,850 to
about 10,000 and the rejected points from about 600 to 2,800. The maximum
step, the print step, the bridge delays and the number of bridged signals do
not change this. The pattern run took 11.8 CPU minutes at tt on the extracted
comparators, against the 10-minute cap of a single run.

As a trial, the encoder was synthesized with Yosys onto the kit's
sky130_fd_sc_hd cells (10 cells) and simulated in transistors in both benches,
with no event-driven instance left. The pattern then took 9.6, 7.2 and
8.2 CPU minutes at tt, ss_cold and ff_hot, because the clocked front end
itself dominates. Two failures showed that the Icarus encoder hides:

- At ff_hot the pattern gave 4 errors. The latches held the right decisions,
  but INVALID was set on a rising CLK edge and TRIT_POS missed a falling edge.
  The same cells driven alone by that run's saved waveforms registered every
  symbol, and Gear integration gave a different wrong result, so the time step
  of about 0.3 ns through the flops in the whole deck is the likely cause.
- The power_up bench counted 9 to 12 early trits at tt, ss_cold and ff_hot.
  With every node starting at ground and no reset pulse, the INVALID register
  starts low and is set only once its cells can switch (VDD about 0.75 V at tt
  and 1.0 V at ss_cold). The dac_bridge of the Icarus encoder drives INVALID to
  the final supply from the first clock edge. The encoder's registers have no
  power-on state, so a reset held until the supply is in range (on RST_N, or
  from READY) is needed.

The benches keep the Icarus encoder until both are resolved, and the power-on
state of the encoder is an open item.

The figures come from `signoff sim` of the pattern and power_up benches at
tt, ss_cold and ff_hot with the encoder in cells, from `signoff sim` of the
pattern bench at tt with the Icarus encoder (extracted comparators), and from
single runs of the front end's decks cut to 2 us and 3 us outside the
sign-off tool.

The benches now save the nine encoder inputs in the transient and replay
trit_encoder in Icarus afterwards on their VDD/2 crossings, each 50 ps late, so
the decks hold no event-driven instance. At tt on the extracted comparators the
pattern run took 6.0 CPU minutes against 14.8 with d_cosim (the pattern deck
alone 4.2 against 13.3, with 16,400 time points against 39,200), and the
power_up run 3.0 against 7.4, both beside other runs on a loaded machine. At
ss_cold the pattern run took 5.4 CPU minutes against 12.5 (deck alone 3.5
against 10.6). At both corners every printed figure and all 104 decoded trits
were the same, and power_up counted no early trit at ss_cold and ff_hot. The
replay keeps the Icarus encoder's behaviour at power-up, so its power-on state
is still open.

The extra time points come from ngspice itself, which reduces trtol from 7 to 1
whenever a deck holds XSPICE devices and says so in its log. The replayed decks
run at the default of 7, as every other bench does. At ff_hot the pattern run
took 5.3 CPU minutes against 12.8, with the same figures, but one warm-up read
before the judged symbols differed: the comparators first decided at 267 ns
instead of 167 ns, so INVALID was still set at the second falling edge. The
same deck without the encoder and with trtol=1 (39,000 time points, 9.0 CPU
minutes for the deck alone) decided at 167 ns again, so the first decisions
after reset depend on the time step and not on the encoder.
