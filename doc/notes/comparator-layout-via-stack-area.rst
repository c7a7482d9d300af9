Bit net via stacks below the metal 3 minimum area
=================================================

When the bit switches moved beside the cascodes, the first layout failed DRC
with 16 violations of m3.6 in the kit's KLayout deck and 48 of met3.6 in
Magic's rules, at every bit switch's drain. Each bit net leaves its switch on a
stack of via 1, via 2 and via 3 up to its metal 4 riser, and the metal 3 pads
of via 2 and via 3 alone cover about 0.13 um², against 0.24 um². The stack now
has a metal 3 pad of 0.38 by 0.66 um, and both decks report no violation.

The figures come from `signoff run signoff/comparator.toml` (drc group),
extracted layout.
