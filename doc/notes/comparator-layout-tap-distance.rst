Drawn comparator too far from its substrate taps
================================================

The first drawn comparator failed Magic's full rules with 355 violations of
LU.2 (every n-diffusion within 15 um of a p-tap), at the input pair, the tail
and most of the slice array. Its only p-taps were a ring round three sides of
the array and strips in two routing channels, so the pair and tail rows sat
more than 15 um from the nearest one and the middle of the 44 um tall array
more than 20 um. A p-tap strip now runs in the channel below the pair, and a
tap on local interconnect fills every gap between the array's columns, clear
of the gate bars on metal 1 and joined to the ring. Both decks then report no
violation.

The figures come from `signoff run signoff/comparator.toml --only drc,lvs`,
extracted layout.
