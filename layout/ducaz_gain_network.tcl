# Ducaz gain network layout

# Output
# Magic writes the network without EXTBlock, which layout/extblock.py adds to
# give the final GDS.
set target [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/ducaz_gain_network_magic.gds"}]
set top ducaz_gain_network
drc off
snap internal
load $top -force

# Array
# One row of 94 columns at a 5 um pitch. The bars are vertical, so their
# heads face the end channels above and below the row. The layout is its own
# image under a half turn about the array's centre, with R1 turning into R3
# and R2 into R4, so every feed, bus and link of one resistor has an exact
# copy on its partner.
set pitch 5.0
set columns 94
set width [expr {($columns - 1) * $pitch}]
set head 77.24
set dummy_length 10
set track_y0 78.7
set track_pitch 2.2

# Shapes
# Every edge is put on the 5 nm grid first.
proc rect {layer x1 y1 x2 y2} {
    set edges {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend edges [format %.3fum [expr {round($value * 200) / 200.0}]]
    }
    box {*}$edges
    paint $layer
}

# Draw a shape and its image under the half turn
proc both {layer x1 y1 x2 y2} {
    global width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] [expr {-$y2}] [expr {$width - $x1}] [expr {-$y1}]
}

proc column {k} {
    global pitch
    return [expr {$k * $pitch}]
}

# Place one rppd unit centred on x y
# bar 0 keeps the heads to single cuts (CntB.h1), and the substrate ring
# below replaces the PCell's own guard.
proc unit {name length x y} {
    box [format %.3fum [expr {$x - 2.0}]] [format %.3fum [expr {$y - $length / 2.0 - 0.43}]] \
        [format %.3fum [expr {$x - 2.0}]] [format %.3fum [expr {$y - $length / 2.0 - 0.43}]]
    magic::gencell sg13g2::rppd $name w 4 l $length m 1 nx 1 guard 0 bar 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Units in the row
# R1 and R3 take the middle 50 columns as ten strings on a 10-column step, so
# every link of theirs is 10 columns long. R2 and R4 take 20 columns at each
# side in pairs (ABBA). The half turn maps column k to column 93 - k.
set r1_classes {0 3 4 7 8}
set r2_order {73 77 81 85 89 90 86 82 78 74 21 17 13 9 5 2 6 10 14 18}
set role [lrepeat $columns D]
foreach c $r1_classes {
    for {set j 0} {$j < 5} {incr j} {
        lset role [expr {22 + $c + 10 * $j}] R1
        lset role [expr {71 - $c - 10 * $j}] R3
    }
}
foreach k $r2_order {
    lset role $k R2
    lset role [expr {93 - $k}] R4
}

for {set k 0} {$k < $columns} {incr k} {
    unit [lindex $role $k]_$k 154 [column $k] 0
}

# Dummy rows above and below
# Short bars of the same width and pitch, so the heads of the active row see
# the same poly and contacts across their channel.
set dummy_y [expr {$track_y0 + 10 * $track_pitch + 0.8 + 3.0 + $dummy_length / 2.0 + 0.43}]
for {set k 0} {$k < $columns} {incr k} {
    unit DT_$k $dummy_length [column $k] $dummy_y
    unit DB_$k $dummy_length [column $k] [expr {-$dummy_y}]
}

# Links in the top channel
# Each item is a set of heads joined on one Metal2 track, with an optional
# tap where a port leaves on Metal3. The bottom channel is the half turn of
# the top one, so a bottom link is listed by its image.
set items {}
proc turned {ks} {
    set out {}
    foreach k $ks {lappend out [expr {93 - $k}]}
    return $out
}
foreach c $r1_classes {
    set u {}
    for {set j 0} {$j < 5} {incr j} {lappend u [expr {22 + $c + 10 * $j}]}
    lappend items [list [lrange $u 0 1] {} {}] [list [lrange $u 2 3] {} {}]
    lappend items [list [turned [lrange $u 1 2]] {} {}] [list [turned [lrange $u 3 4]] {} {}]
}
for {set j 1} {$j < 20} {incr j} {
    set pair [lrange $r2_order [expr {$j - 1}] $j]
    if {$j % 2} {
        lappend items [list [turned $pair] {} {}]
    } else {
        lappend items [list $pair {} {}]
    }
}

# Sense feed, junction tap and output
# INN is taken from the bus's dead end at column 61, past the last string,
# where no string current flows.
set sense {}
foreach c $r1_classes {lappend sense [expr {22 + $c}]}
lappend items [list [turned $sense] [column 67] {SENSP SENSN}]
lappend items [list {62 65 66 69 70 73} [column 61] {INN INP}]
lappend items [list {18} [column 18] {OUT REF}]

# Assign tracks, lowest first, in order of the left end
set spans {}
foreach item $items {
    lassign $item ks tap
    set xs [lmap k $ks {column $k}]
    if {$tap ne ""} {lappend xs $tap}
    lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $item]
}
set ends {}
set placed {}
foreach span [lsort -real -index 0 $spans] {
    lassign $span x1 x2 item
    set track -1
    for {set t 0} {$t < [llength $ends]} {incr t} {
        if {[lindex $ends $t] < $x1 - 1.0} {
            set track $t
            lset ends $t $x2
            break
        }
    }
    if {$track < 0} {
        set track [llength $ends]
        lappend ends $x2
    }
    lappend placed [list $track {*}$span]
}
if {[llength $ends] > 11} {
    error "the channel needs [llength $ends] tracks and is drawn for 11"
}

# Ring and edges
set ring_x1 -7.0
set ring_x2 [expr {$width + 7.0}]
set ring_y [expr {$dummy_y + $dummy_length / 2.0 + 0.61 + 3.0}]
set edge_y [expr {$ring_y + 1.0}]

# Draw each item and its image
# Every head has a 3.5 um Metal1 stub up to its track and a Via1 array there.
foreach entry $placed {
    lassign $entry track x1 x2 item
    lassign $item ks tap names
    set y [expr {$track_y0 + $track * $track_pitch}]
    both m2 [expr {$x1 - 1.75}] [expr {$y - 0.8}] [expr {$x2 + 1.75}] [expr {$y + 0.8}]
    foreach k $ks {
        set x [column $k]
        both m1 [expr {$x - 1.75}] [expr {$head - 0.145}] [expr {$x + 1.75}] [expr {$y + 0.8}]
        both v1 [expr {$x - 1.45}] [expr {$y - 0.55}] [expr {$x + 1.45}] [expr {$y + 0.55}]
    }
    if {$tap ne ""} {
        both m2 [expr {$tap - 1.75}] [expr {$y - 0.8}] [expr {$tap + 1.75}] [expr {$y + 0.8}]
        both v2 [expr {$tap - 0.55}] [expr {$y - 0.55}] [expr {$tap + 0.55}] [expr {$y + 0.55}]
        both m3 [expr {$tap - 0.8}] [expr {$y - 0.8}] [expr {$tap + 0.8}] $edge_y
    }
}

# Ties of the dummies
# The end dummies' heads and both head rows of each dummy row join the ring
# on Metal1.
foreach {x1 x2} [list [expr {$ring_x1 - 0.5}] [expr {[column 1] + 1.98}] [expr {[column 92] - 1.98}] [expr {$ring_x2 + 0.5}]] {
    both m1 $x1 [expr {$head - 0.145}] $x2 [expr {$head + 0.145}]
}
foreach side {-1 1} {
    set y [expr {$dummy_y + $side * ($dummy_length / 2.0 + 0.24)}]
    both m1 [expr {$ring_x1 - 0.5}] [expr {$y - 0.145}] [expr {$ring_x2 + 0.5}] [expr {$y + 0.145}]
}

# Substrate ring on VSS
set sides [list \
    [expr {$ring_x1 - 1.0}] [expr {-$ring_y - 1.0}] $ring_x2 [expr {-$ring_y}] \
    $ring_x1 $ring_y [expr {$ring_x2 + 1.0}] [expr {$ring_y + 1.0}] \
    [expr {$ring_x1 - 1.0}] [expr {-$ring_y}] $ring_x1 [expr {$ring_y + 1.0}] \
    $ring_x2 [expr {-$ring_y - 1.0}] [expr {$ring_x2 + 1.0}] $ring_y]
foreach {a b c d} $sides {
    rect ptap $a $b $c $d
    rect ptapc [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    rect m1 $a $b $c $d
}

# Label the ports
proc pin {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name FreeSans 0.2 0 0 0 center $layer
    port make
}

foreach entry $placed {
    lassign [lindex $entry 3] ks tap names
    if {$tap eq ""} continue
    lassign $names upper lower
    pin $upper m3 $tap [expr {$edge_y - 0.2}]
    pin $lower m3 [expr {$width - $tap}] [expr {-$edge_y + 0.2}]
}
pin VSS m1 [expr {$ring_x1 - 0.5}] 0

# Write the layout
select top cell
puts "ducaz_gain_network: [llength $items] channel items on [llength $ends] tracks"
foreach entry $placed {
    lassign $entry track x1 x2 item
    puts "ducaz_gain_network: track $track [format "%.1f %.1f" $x1 $x2] columns [lindex $item 0]"
}
file mkdir [file dirname $target]
gds write $target
puts "wrote $target"
quit -noprompt
