Start-up that senses its own injection
======================================

The first current-sensing start-up injected into the core diode's gate VG and
sensed the core current with a copy of that diode. It never started: the start-up
node rose, the injector lifted VG, the sense device saw VG and pulled the node
down at once, and the core, whose mirror gate carries about 0.5 pF, fell back
before its loop had taken over. The node relaxed about once a microsecond.
The injection now pulls the mirror gate VP down, and the sense device reads an
output of the mirror (VBN, see the note on charge left on the core gate), so
the injection stops once the loop itself carries current.

The figures come from a 10 us ramp of trim_bias with both comparators as its load at tt, on the schematic.
