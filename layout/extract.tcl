set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
crashbackups stop
drc off
cd $out
file delete -force comparator_magic.spice
gds read comparator.gds
load comparator
select top cell
flatten comparator_flat
load comparator_flat
select top cell
expand

# capacitance only, every coupling kept, as signoff extracts it
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o comparator_magic.spice
quit -noprompt
