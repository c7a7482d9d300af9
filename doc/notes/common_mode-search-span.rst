Common-mode bench clipped large movements
=========================================

The common_mode bench searched each threshold within 6 mV of its target, so a
comparator whose threshold moves further with the line shift could not be
measured, and the search reported the edge of its span instead. The whole run
of the README gave 6.56 mV at tt. The bench now searches 12 mV about each
target, and the threshold script fails a search that never turned at one end
of its span. At tt it gives 8.63 mV:

=========== ================== ================== ============
Trim        shift -200 mV      shift +200 mV      words
=========== ================== ================== ============
+-15 mV     A +5.06, B -3.19   A -2.63, B -4.45   144 and 98
+-28.5 mV   A +8.63, B -7.03   A -2.25, B -4.69   163 and 78
=========== ================== ================== ============

Movements are in mV. At a -200 mV shift with the +-28.5 mV trim, both
comparators move about 8 mV away from zero, past the old span. The row was
already open for the comparators' kick at the clock edge (see the attempt on
the common-mode shift), and stays open.

The figures come from the common_mode bench on the schematic at tt
(signoff sim).
