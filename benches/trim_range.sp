* trim_range: thresholds at the end codes of both comparators

vdd vdd 0 {vdd}
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include benches/lib/slot_lines.spice

.control
source benches/lib/trim_range.ngs
.endc
.end
