set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
snap internal
cd $out
file delete -force comparator.mag comparator.gds
load comparator

# geometry in um, snapped to the 5 nm grid
proc at {v} {format %.3fum [expr {round($v * 200) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

# m2 and m3 shapes are kept by net, so that shorts and spacing between nets are
# reported here with their place, ahead of DRC and LVS
set shapes {}
proc keep {layer net x1 y1 x2 y2} {
    lappend ::shapes [list $layer $net $x1 $y1 $x2 $y2]
    rect $layer $x1 $y1 $x2 $y2
}

proc via1 {net x y {long vertical}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$long eq "vertical"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    keep metal2 $net [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
}
proc via2 {net x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    keep metal2 $net [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    keep metal3 $net [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
proc via3 {net x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    keep metal3 $net [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
proc vwire {layer net x y1 y2 {width 0.28}} {
    keep $layer $net [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# vertical stacking of device rows and routing channels
set level 0.0
proc row {name height} {
    set ::rows($name) [list $::level [expr {$::level + $height}]]
    set ::level [expr {$::level + $height}]
}

# a channel holds m3 tracks, bottom first, and tap strips; a slot may hold
# several nets whose spans do not overlap, and a gap keeps neighbours apart
set pitch 0.7
proc channel {name slots} {
    set y [expr {$::level + 0.55}]
    set ::slots($name) {}
    foreach slot $slots {
        lappend ::slots($name) [list $slot $y]
        set y [expr {$y + $::pitch}]
    }
    set ::channels($name) [list $::level [expr {$y - $::pitch + 0.55}]]
    set ::level [expr {$y - $::pitch + 0.55}]
}
proc track {name net direction} {
    set found {}
    foreach entry $::slots($name) {
        lassign $entry slot y
        if {$net in $slot} { lappend found $y }
    }
    if {$found eq {}} { error "net $net has no track in channel $name" }
    set found [lsort -real $found]
    return [expr {$direction eq "up" ? [lindex $found 0] : [lindex $found end]}]
}

# stub from a terminal to its net's track in the channel above or below
set stubs {}
proc stub {channel net x y} {
    set direction [expr {$y < [lindex $::channels($channel) 0] ? "up" : "down"}]
    lappend ::stubs [list $channel $net $x $y $direction]
}

# kit devices from Magic's generator, one definition per size
proc definition {model w l nf gate} {
    set key "$model $w $l $nf $gate"
    if {![info exists ::definitions($key)]} {
        box 0 0 0 0
        set top [expr {$gate eq "up"}]
        magic::gencell sky130::sky130_fd_pr__$model scratch w $w l $l nf $nf guard 0 \
            topc $top botc [expr {1 - $top}]
        set ::definitions($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $::definitions($key)
}

# a device with its origin at x y, its gate wired to the channel on the gate
# side and every diffusion stripe to the channel on the other side, the stripe
# nets repeating when fewer are given than stripes
proc mos {name model w l nf gate x y gnet snets below above} {
    set def [definition $model $w $l $nf $gate]
    box [at $x] [at $y] [at $x] [at $y]
    getcell $def child 0 0
    identify $name
    select clear

    # offsets of the diffusion from the origin and of the gate contact from the
    # diffusion, as the generator draws them
    set p [string match p* $model]
    set shift [expr {$p ? 0.18 : 0.155}]
    set reach [expr {$p ? 0.32 : 0.275}]
    set spacing [expr {$l + 0.29}]
    if {$gate eq "up"} {
        set centre [expr {$y - $shift}]
        set gy [expr {$centre + $w / 2.0 + $reach}]
        set gchannel $above
        set schannel $below
    } else {
        set centre [expr {$y + $shift}]
        set gy [expr {$centre - $w / 2.0 - $reach}]
        set gchannel $below
        set schannel $above
    }

    # gate bar over every finger, one via in the middle
    set first [expr {$x - ($nf - 1) * $spacing / 2.0}]
    set last [expr {$x + ($nf - 1) * $spacing / 2.0}]
    if {$nf > 1} {
        rect metal1 $first [expr {$gy - 0.115}] $last [expr {$gy + 0.115}]
    }
    set middle [expr {$first + ($nf / 2) * $spacing}]
    via1 $gnet $middle $gy horizontal
    stub $gchannel $gnet $middle $gy

    set count [llength $snets]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $spacing}]
        set net [lindex $snets [expr {$i % $count}]]
        via1 $net $sx $centre
        if {$net in $::raised} {
            via2 $net $sx $centre
            keep metal3 $net [expr {$sx - 0.19}] [expr {$centre - 0.33}] [expr {$sx + 0.19}] [expr {$centre + 0.33}]
            lappend ::risers [list $net $sx $centre $::channels_down($net)]
        } else {
            stub $schannel $net $sx $centre
        }
    }
}

# a vertical m2 link between tracks of one net in several channels
set spines {}
proc spine {net x channels} {
    lappend ::spines [list $net $x $channels]
}

# a vertical m4 link from a terminal or a track down to its net's track in a
# channel below, over the rows and channels between them; nets in raised leave
# their devices this way rather than by a stub
set risers {}
set raised {}
proc riser {net x y channel} {
    lappend ::risers [list $net $x $y $channel]
}

# tap strips and their ties to a spine
proc tap {kind x1 y1 x2 y2 {strap metal1}} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cut [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect $cut [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
        rect locali [expr {$x1 + 0.04}] [expr {$ym - 0.085}] [expr {$x2 - 0.04}] [expr {$ym + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
        rect metal1 [expr {$x1 + 0.14}] [expr {$ym - 0.145}] [expr {$x2 - 0.14}] [expr {$ym + 0.145}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect $cut [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]
        rect locali [expr {$xm - 0.085}] [expr {$y1 + 0.04}] [expr {$xm + 0.085}] [expr {$y2 - 0.04}]
        if {$strap eq "metal1"} {
            rect mcon [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
            rect metal1 [expr {$xm - 0.145}] [expr {$y1 + 0.14}] [expr {$xm + 0.145}] [expr {$y2 - 0.14}]
        }
    }
}
proc tie {net x y} {
    via1 $net $x $y horizontal
    lappend ::reach($net) $y
}

# floor plan, bottom up: slice array, bit switches, bit inverters, tail and
# decoupling, input pair in two rows, latch, precharge
set columns 10
set rows_in_array 34
set column_pitch 9.6
set row_pitch 1.3
set array_bottom 1.5
row array [expr {$array_bottom + $rows_in_array * $row_pitch + 0.4}]
channel c0 {VS BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 VBT VSS CLKC T7 T6 T5 T4 T3 T2 T1 T0}
row bits 3.6
channel c1 {tap CLKD VSS {TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7} VDD}
row inverters 2.4
channel c2 {tap {T0 T1 T2 T3 T4 T5 T6 T7} CLKC NB VBC VBN}
row tail 11.6
channel c3 {tap VSS NB PB TAIL VSS INP INN VSS VBC {TB7 T7} {TB6 T6} {TB5 T5} {TB4 T4} {TB3 T3} {TB2 T2} {TB1 T1} {TB0 T0}}
row pair_low 5.4
channel c3b {{TAIL SUMP SUMN} DN DP TAIL VSS}
row pair_high 5.4
channel c4 {tap VSS {INP INN} gap {DP DN} {SN RN}}
row latch 2.4
channel c5 {SN {DP DN} RN PB NB VDD}
row precharge 2.6
channel c6 {tap CLKC gap SN gap RN gap CLKC PB}
set top $level

proc base {row} { expr {[lindex $::rows($row) 0] + 0.7} }
proc ceiling {row} { expr {[lindex $::rows($row) 1] - 0.7} }
proc slot {channel name} {
    foreach entry $::slots($channel) {
        if {[lindex $entry 0] eq $name} { return [lindex $entry 1] }
    }
}

# origin of a device whose diffusion starts at the row's base, gate up, or
# ends at the row's ceiling, gate down
proc lift {model w row} {
    set shift [expr {[string match p* $model] ? 0.18 : 0.155}]
    expr {[base $row] + $w / 2.0 + $shift}
}
proc drop {model w row} {
    set shift [expr {[string match p* $model] ? 0.18 : 0.155}]
    expr {[ceiling $row] - $w / 2.0 - $shift}
}

# spines: the drains and outputs as short mirrored links beside the pair,
# supplies and biases in the outer margins
set spine_x {DP -5.62 DN 5.62 SN -3.25 RN 3.25
             VDD -52.6 VSS 52.6 CLKC -53.3 NB 53.3 PB 54.0 VBC 54.7}
array set sx $spine_x
spine VDD $sx(VDD) {c1 c5}
spine VSS $sx(VSS) {c0 c1 c3 c4}
spine DP $sx(DP) {c3b c4 c5}
spine DN $sx(DN) {c3b c4 c5}
spine SN $sx(SN) {c4 c5 c6}
spine RN $sx(RN) {c4 c5 c6}
spine CLKC $sx(CLKC) {c0 c6}
# the clock reaches the inverters' channel on a short link of its own, because
# a clock track alongside NB across the cell kicked the tail mirror at every edge
spine CLKC 43.5 {c0 c2}
spine NB $sx(NB) {c2 c3 c5}
spine PB $sx(PB) {c3 c5 c6}
spine VBC $sx(VBC) {c2 c3}

# slice array: 8 bit columns between dummy columns, bit 7 in four columns,
# bit 6 in two, bit 5 in one, bits 0 to 4 sharing the column beside it, each
# symmetric about the array's middle row
set order {dummy 7 6 7 5 shared 7 6 7 dummy}
set shared {}
foreach {bit count} {4 8 3 4 2 2 1 1} { for {set k 0} {$k < $count} {incr k} { lappend shared $bit } }
set shared [concat $shared 0 spare [lreverse $shared]]
# drain strap of each bit inside the shared column, from its right stripe inwards
array set strap {4 4.095 3 2.8 2 1.5 1 0.2 0 -1.1}

set unit [definition nfet_01v8 0.42 7.9 1 up]
set x0 [expr {-($columns - 1) * $column_pitch / 2.0}]
set ring_y [expr {$array_bottom - 1.0}]
for {set c 0} {$c < $columns} {incr c} {
    set xc [expr {$x0 + $c * $column_pitch}]
    set kind [lindex $order $c]
    for {set r 0} {$r < $rows_in_array} {incr r} {
        set yr [expr {$array_bottom + $r * $row_pitch}]
        box [at $xc] [at $yr] [at $xc] [at $yr]
        getcell $unit child 0 0
        identify slice_${c}_$r
        select clear
        set bit $kind
        if {$kind eq "shared"} { set bit [lindex [concat dummy $shared dummy] $r] }
        if {$r == 0 || $r == $rows_in_array - 1} { set bit dummy }
        set centre [expr {$yr - 0.155}]

        via1 VSS [expr {$xc - 4.095}] $centre
        if {$bit eq "dummy" || $bit eq "spare"} {
            # gate, source and drain shorted to ground
            rect metal1 [expr {$xc - 4.21}] [expr {$yr - 0.365}] [expr {$xc - 3.6}] [expr {$yr + 0.445}]
            rect metal1 [expr {$xc + 3.6}] [expr {$yr - 0.365}] [expr {$xc + 4.21}] [expr {$yr + 0.445}]
            continue
        }
        set dx [expr {$kind eq "shared" ? $strap($bit) : 4.095}]
        if {$dx != 4.095} {
            rect metal1 [expr {$xc + $dx}] [expr {$centre - 0.13}] [expr {$xc + 4.21}] [expr {$centre + 0.13}]
        }
        via1 BIT$bit [expr {$xc + $dx}] $centre

        # gate bar joined to the right-hand neighbour unless that is a dummy
        set right [lindex $order [expr {$c + 1}]]
        set spare_right [expr {$right eq "shared" && [lindex $shared [expr {$r - 1}]] eq "spare"}]
        if {$right ne "dummy" && !$spare_right} {
            rect metal1 [expr {$xc + 3.9}] [expr {$yr + 0.215}] [expr {$xc + $column_pitch - 3.9}] [expr {$yr + 0.445}]
        }
    }

    # ground strap from the ring, bit straps
    via1 VSS [expr {$xc - 4.095}] $ring_y horizontal
    stub c0 VSS [expr {$xc - 4.095}] $ring_y
    set first [expr {$array_bottom + $row_pitch - 0.155}]
    if {$kind eq "shared"} {
        # each strap starts at its bit's lowest unit, which keeps the small
        # bits' nets short
        foreach bit {4 3 2 1 0} {
            set lowest [lsearch [concat dummy $shared dummy] $bit]
            if {$lowest < 0} { continue }
            stub c0 BIT$bit [expr {$xc + $strap($bit)}] [expr {$array_bottom + $lowest * $row_pitch - 0.155}]
        }
    } elseif {$kind ne "dummy"} {
        stub c0 BIT$kind [expr {$xc + 4.095}] $first
    }
}

# slice gates: two straps in the gaps beside the bit 6 columns
foreach c {2 6} {
    set vx [expr {$x0 + $c * $column_pitch + $column_pitch / 2.0}]
    for {set r 1} {$r < $rows_in_array - 1} {incr r} {
        via1 VS $vx [expr {$array_bottom + $r * $row_pitch + 0.33}] horizontal
    }
    stub c0 VS $vx [expr {$array_bottom + $row_pitch + 0.33}]
}

# substrate ring of the array, open at the top, and a tap on local
# interconnect in every gap between columns, clear of the gate bars on m1
set ring_x [expr {-$x0 + 4.24 + 0.6}]
set ring_top [expr {$array_bottom + ($rows_in_array - 1) * $row_pitch + 0.5}]
for {set c 0} {$c < $columns - 1} {incr c} {
    set xg [expr {$x0 + ($c + 0.5) * $column_pitch}]
    tap p [expr {$xg - 0.205}] [expr {$ring_y - 0.25}] [expr {$xg + 0.205}] $ring_top locali
}
tap p [expr {-$ring_x - 0.5}] [expr {$ring_y - 0.25}] [expr {$ring_x + 0.5}] [expr {$ring_y + 0.25}]
tap p [expr {-$ring_x - 0.5}] [expr {$ring_y - 0.25}] [expr {-$ring_x}] [expr {$array_bottom + ($rows_in_array - 1) * $row_pitch + 0.5}]
tap p $ring_x [expr {$ring_y - 0.25}] [expr {$ring_x + 0.5}] [expr {$array_bottom + ($rows_in_array - 1) * $row_pitch + 0.5}]

# bit inverters outside the bit nets' risers, each T line crossing in the
# slice channel
for {set k 0} {$k < 8} {incr k} {
    set xi [expr {-24.0 - $k * 2.7}]
    mos invert_n$k nfet_01v8 0.42 0.15 1 down $xi [drop nfet_01v8 0.42 bits] T$k [list TB$k VSS] c0 c1
    mos invert_p$k pfet_01v8 0.42 0.15 1 up $xi [lift pfet_01v8 0.42 inverters] T$k [list VDD TB$k] c1 c2
    spine T$k [expr {$xi - 0.8}] {c0 c2}
    set gate_riser($k) [expr {$xi + 0.6}]
}

# slice gate refresh
mos refresh nfet_01v8 0.42 0.15 1 up 40.8 [lift nfet_01v8 0.42 bits] CLKD {VS VBT} c0 c1
mos clock_fall nfet_01v8 0.42 0.15 1 down 42.4 [drop nfet_01v8 0.42 bits] CLKC {CLKD VSS} c0 c1
mos clock_load nfet_01v8 2 2 1 up 45.6 [lift nfet_01v8 2 bits] CLKD {VSS} c0 c1
mos clock_rise pfet_01v8 0.42 4 1 up 42.4 [lift pfet_01v8 0.42 inverters] CLKC {CLKD VDD} c1 c2

# nwell of the inverters with its tap
set ntap_y [slot c2 tap]
rect nwell [expr {$sx(VDD) - 0.6}] [expr {[lindex $rows(inverters) 0] - 0.2}] 46.0 [expr {$ntap_y + 0.6}]
tap n [expr {$sx(VDD) - 0.4}] [expr {$ntap_y - 0.25}] 45.5 [expr {$ntap_y + 0.25}]
tie VDD $sx(VDD) $ntap_y
set ptap_y [slot c1 tap]
tap p -47.0 [expr {$ptap_y - 0.25}] [expr {$sx(VSS) + 0.4}] [expr {$ptap_y + 0.25}]
tie VSS $sx(VSS) $ptap_y

# tail, its mirror and decoupling, gates down
mos tail nfet_01v8 2 1 11 down 0.0 [drop nfet_01v8 2 tail] NB {VSS TAIL} c2 c3
mos tail_decap nfet_01v8 5 5 4 down -21.0 [drop nfet_01v8 5 tail] NB {VSS} c2 c3
mos cascode_decap nfet_01v8 10 8 3 down 24.0 [drop nfet_01v8 10 tail] VBC {VSS} c2 c3
mos tail_diode nfet_01v8 2 1 1 down -34.0 [drop nfet_01v8 2 tail] NB {NB VSS} c2 c3
mos vbn_copy nfet_01v8 1 4 1 down -40.0 [drop nfet_01v8 1 tail] VBN {PB VSS} c2 c3

# input pair, common centroid over two rows: A units carry INP and DP, B units INN and DN
set lvt nfet_01v8_lvt
set y [drop $lvt 4 pair_low]
mos pair_b0 $lvt 4 1 1 down -1.1 $y INN {DN TAIL} c3 c3b
mos pair_a0 $lvt 4 1 1 down 1.1 $y INP {TAIL DP} c3 c3b
mos pair_dummy0 $lvt 4 1 1 down -3.3 $y VSS {VSS} c3 c3b
mos pair_dummy1 $lvt 4 1 1 down 3.3 $y VSS {VSS} c3 c3b
set y [lift $lvt 4 pair_high]
mos pair_a1 $lvt 4 1 1 up -1.1 $y INP {TAIL DP} c3b c4
mos pair_b1 $lvt 4 1 1 up 1.1 $y INN {DN TAIL} c3b c4
mos pair_dummy2 $lvt 4 1 1 up -3.3 $y VSS {VSS} c3b c4
mos pair_dummy3 $lvt 4 1 1 up 3.3 $y VSS {VSS} c3b c4
spine TAIL 0.0 {c3 c3b}
spine INP -4.6 {c3 c4}
spine INN 4.6 {c3 c4}

# trim cascodes and drain capacitors beside the pair
mos cascode_p nfet_01v8 2 0.5 2 down -7.3 [drop nfet_01v8 2 pair_low] VBC {SUMP DP} c3 c3b
mos cascode_n nfet_01v8 2 0.5 2 down 7.3 [drop nfet_01v8 2 pair_low] VBC {SUMN DN} c3 c3b

# bit switches in two mirrored groups beside the cascodes, so that the trim
# sums stay short local nets; the bit nets and the switch gates come up on m4
# from the channels below
for {set k 0} {$k < 8} {incr k} {
    lappend raised BIT$k
    set channels_down(BIT$k) c0
    set xs [expr {-9.95 - $k * 1.5}]
    set y [drop nfet_01v8 0.42 pair_low]
    mos steer_p$k nfet_01v8 0.42 0.15 1 down $xs $y TB$k [list SUMP BIT$k] c3 c3b
    mos steer_n$k nfet_01v8 0.42 0.15 1 down [expr {-$xs}] $y T$k [list BIT$k SUMN] c3 c3b
    riser TB$k $gate_riser($k) [track c3 TB$k up] c1
    riser T$k [expr {-$gate_riser($k)}] [track c3 T$k up] c0
    lappend extra(c3,TB$k) $gate_riser($k)
    lappend extra(c3,T$k) [expr {-$gate_riser($k)}]
}

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w 2 l 2
set mim [instance list celldef scratch]
select cell scratch
delete
set ym [expr {([lindex $rows(pair_high) 0] + [lindex $rows(pair_high) 1]) / 2.0}]
foreach {name x orient net} {drain_cap_p -5.9 "" DP drain_cap_n 5.9 h DN} {
    box [at $x] [at $ym] [at $x] [at $ym]
    if {$orient eq ""} { getcell $mim child 0 0 } else { getcell $mim $orient child 0 0 }
    identify $name
    select clear
    set side [expr {$x < 0 ? -1 : 1}]
    set mx [expr {$x + $side * 0.75}]
    # top plate up to its drain track on m4, bottom plate down to ground on m3;
    # that ground track reaches the one below on a short m2 link beside the
    # cascode, so that it runs beside neither trim sum
    set yt [track c4 $net down]
    rect metal4 [expr {$mx - 0.25}] $ym [expr {$mx + 0.25}] [expr {$yt + 0.165}]
    via3 $net $mx $yt
    lappend ::extra(c4,$net) $mx
    set yg [track c3b VSS down]
    keep metal3 VSS [expr {$mx - 0.25}] [expr {$yg - 0.165}] [expr {$mx + 0.25}] [expr {$ym - 1.0}]
    lappend ::extra(c3b,VSS) $mx
    set xg [expr {$side * 8.8}]
    set yv [track c3 VSS down]
    vwire metal2 VSS $xg $yv $yg
    via2 VSS $xg $yv
    via2 VSS $xg $yg
    lappend ::extra(c3,VSS) $xg
    lappend ::extra(c3b,VSS) $xg
}
foreach channel {c3 c4} {
    set ptap_y [slot $channel tap]
    tap p -47.0 [expr {$ptap_y - 0.25}] [expr {$sx(VSS) + 0.4}] [expr {$ptap_y + 0.25}]
    tie VSS $sx(VSS) $ptap_y
}

# latch, mirrored about the pair's axis
set y [lift $lvt 1 latch]
mos latch_n_p $lvt 1 0.3 1 up -1.0 $y RN {SN DP} c4 c5
mos latch_n_n $lvt 1 0.3 1 up 1.0 $y SN {DN RN} c4 c5
set lvtp pfet_01v8_lvt
mos latch_p_p $lvtp 1 0.35 1 up -2.4 [lift $lvtp 1 precharge] RN {VDD SN} c5 c6
mos latch_p_n $lvtp 1 0.35 1 up 2.4 [lift $lvtp 1 precharge] SN {RN VDD} c5 c6
mos out_pre_p pfet_01v8 0.5 0.15 1 up -4.0 [lift pfet_01v8 0.5 precharge] CLKC {VDD SN} c5 c6
mos out_pre_n pfet_01v8 0.5 0.15 1 up 4.0 [lift pfet_01v8 0.5 precharge] CLKC {RN VDD} c5 c6
mos drain_pre_p pfet_01v8 1 0.15 1 up -5.4 [lift pfet_01v8 1 precharge] CLKC {DP VDD} c5 c6
mos drain_pre_n pfet_01v8 1 0.15 1 up 5.4 [lift pfet_01v8 1 precharge] CLKC {VDD DN} c5 c6
mos mirror_diode pfet_01v8 1 2 1 up 12.0 [lift pfet_01v8 1 precharge] PB {VDD PB} c5 c6
mos mirror_out pfet_01v8 1 2 1 up 16.0 [lift pfet_01v8 1 precharge] PB {NB VDD} c5 c6

set ntap_y [slot c6 tap]
rect nwell [expr {$sx(VDD) - 0.6}] [expr {[lindex $rows(precharge) 0] - 0.2}] 18.0 [expr {$ntap_y + 0.6}]
tap n [expr {$sx(VDD) - 0.4}] [expr {$ntap_y - 0.25}] 17.5 [expr {$ntap_y + 0.25}]
tie VDD $sx(VDD) $ntap_y

# stubs to their tracks
foreach entry $stubs {
    lassign $entry channel net x y direction
    set yt [track $channel $net $direction]
    vwire metal2 $net $x $y $yt
    via2 $net $x $yt
    lappend extra($channel,$net) $x
}

# spines and local links
foreach entry $spines {
    lassign $entry net x through
    set ys [expr {[info exists reach($net)] ? $reach($net) : {}}]
    foreach channel $through {
        foreach slotted $slots($channel) {
            lassign $slotted names yt
            if {$net in $names} {
                via2 $net $x $yt
                lappend ys $yt
                lappend extra($channel,$net) $x
            }
        }
    }
    set ys [lsort -real $ys]
    vwire metal2 $net $x [lindex $ys 0] [lindex $ys end]
}

foreach entry $risers {
    lassign $entry net x y channel
    set yt [track $channel $net down]
    via3 $net $x $yt
    lappend extra($channel,$net) $x
    via3 $net $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$yt - 0.165}] [expr {$x + 0.15}] [expr {$y + 0.165}]
}

# ports in the schematic's order, on metal in this cell, each on its track
# clear of the vias
# VCM reaches no device in the comparator, so its port is a lone piece of metal
set vcm_y [expr {$top + 0.5}]
keep metal2 VCM -44.0 [expr {$vcm_y - 0.2}] -43.0 [expr {$vcm_y + 0.2}]
set ports {VDD c5 VSS c4 INP c4 INN c4 CLKC c6 VCM - VBN c2 VBT c0 VBC c3
           T0 c0 T1 c0 T2 c0 T3 c0 T4 c0 T5 c0 T6 c0 T7 c0 SN c6 RN c6}
# inner nets are labelled too, so that benches can probe them by their
# schematic names in the extracted netlist
set inner {DP c4 DN c4 TAIL c3b SUMP c3b SUMN c3b NB c2 PB c3 VS c0 CLKD c1}
for {set k 0} {$k < 8} {incr k} { lappend inner BIT$k c0 TB$k c1 }
foreach {name channel} [concat $ports $inner] {
    if {$channel ne "-"} {
        set offset [expr {$name in $inner ? -0.6 : 1.0}]
        set x [expr {[lindex [lsort -real $extra($channel,$name)] 0] + $offset}]
        lappend extra($channel,$name) $x
        set place($name) [list $x [track $channel $name up]]
    }
}

# tracks over the span of their stubs
foreach key [array names extra] {
    lassign [split $key ,] channel net
    set xs [lsort -real $extra($key)]
    # a track with a single via is stretched to the minimum metal 3 area
    set x1 [expr {min([lindex $xs 0] - 0.165, ([lindex $xs 0] + [lindex $xs end]) / 2.0 - 0.4)}]
    set x2 [expr {max([lindex $xs end] + 0.165, ([lindex $xs 0] + [lindex $xs end]) / 2.0 + 0.4)}]
    foreach slotted $slots($channel) {
        lassign $slotted names yt
        if {$net in $names} {
            keep metal3 $net $x1 [expr {$yt - 0.165}] $x2 [expr {$yt + 0.165}]
        }
    }
}

# port labels
set index 0
foreach {name channel} $ports {
    if {$channel eq "-"} {
        box [at -43.5] [at $vcm_y] [at -43.5] [at $vcm_y]
        label $name c metal2
    } else {
        lassign $place($name) x y
        box [at $x] [at $y] [at $x] [at $y]
        label $name c metal3
    }
    port make [incr index]
}
foreach {name channel} $inner {
    lassign $place($name) x y
    box [at $x] [at $y] [at $x] [at $y]
    label $name c metal3
}

# nets that touch or sit closer than the spacing rule on m2 and m3
set faults 0
foreach {layer space} {metal2 0.14 metal3 0.3} {
    set list {}
    foreach shape $shapes { if {[lindex $shape 0] eq $layer} { lappend list $shape } }
    set list [lsort -real -index 2 $list]
    set n [llength $list]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $list $i] - net x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $list $j] - other u1 v1 u2 v2
            if {$u1 >= $x2 + $space - 1e-6} { break }
            if {$other eq $net || $v1 >= $y2 + $space - 1e-6 || $v2 <= $y1 - $space + 1e-6} { continue }
            puts "clash on $layer: $net and $other near [format %.3f $u1] [format %.3f $v1]"
            incr faults
        }
    }
}

select top cell
puts "comparator [format %.2f [expr {[lindex [box size] 0] / 200.0}]] x [format %.2f [expr {[lindex [box size] 1] / 200.0}]] um"
gds write comparator.gds
if {$faults > 0} {
    puts "$faults clashes between nets"
    exit 1
}
quit -noprompt
