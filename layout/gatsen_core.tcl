# Gatsen core layout

# Sizes: {total W, L, fingers} in um as on the schematics
set sense_sizes {
    MSU3 {5 5 1}   MPI {0.5 2 1}   MP0 {16 2 2}   MPB {16 2 2}   MM {40 5 4}   MF {80 2 8}
    MSK {0.5 8 1}  MNI {0.5 2 1}   MINJ {2 1 1}   MN0 {5 2 2}    MT {20 2 8}   MN1 {2.5 2 1}
    MB {96 1 12}   MC {96 1 12}
}
set opamp_sizes {
    MP0 {20 4 2}   MP2 {10 4 1}    MP1 {1 5 1}    MP3 {8 1 2}    MT {20 4 2}   M12 {14 7 2}
    ML {8 4 2}     MLC {16 1 4}    MO {12 2 2}
    MN0 {4 8 1}    MN1 {4 8 1}     MN3 {1 18 1}   MN2 {2 8 1}    MC {20 1 4}   MS {8 8 2}
    MOS {12 8 3}
}
set sense_cap 30
set filter_cap 36
set filter_unit {0.5 58.8}
set filter_count 10
set gate_cap 32
set miller_cap 68
set divider_unit {1 26}
set divider_counts {RA 9 RB 2 RC 31}

# Bipolar array: core rows and columns, Q1 units at core (row, column), one ring of dummies
set core_rows 8
set core_columns 11
set q1_places {{3 4} {3 6} {4 4} {4 6}}
set npn_pitch {7.1 7.11}

# Floorplan
set array_origin {3.73 44.2}
set divider_y 20.0
set line_x 94.0
set line_pitch 1.2
set row_x 114.0
set nmos_bottom 78.5
set pmos_top 118.7
set device_gap 2.6
set trunk_pitch 1.0


# Drawing helpers; every coordinate is in um
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Record metal shapes drawn for nets, so that two nets can be checked apart
set shapes {}

proc wire {layer net x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    rect $layer $x0 $y0 $x1 $y1
    lappend ::shapes [list $layer $net $x0 $y0 $x1 $y1]
}

# Via stack centred at (x, y) from metal $from up to metal $to
proc stack {net x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        wire metal$level $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Substrate or well tie: the contact sits 0.07 um inside the diffusion (Cnt.c), metal 1 covers it all
proc tie {type x0 y0 x1 y1} {
    rect $type $x0 $y0 $x1 $y1
    rect ${type}cont [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect metal1 $x0 $y0 $x1 $y1
}

proc place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

# Device cells from the kit's generators; gencell leaves the edit cell elsewhere, so return to the top
set generated [dict create]
proc generate {device args} {
    set key [list $device {*}$args]
    if {![dict exists $::generated $key]} {
        dict set ::generated $key [magic::gencell_makecell sg13g2::$device {*}$args]
        load gatsen_core
    }
    return [dict get $::generated $key]
}

# Check that no two nets touch or come closer than 0.3 um on one layer
proc check_shapes {} {
    set count [llength $::shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::shapes $i] layer net ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::shapes $j] other_layer other_net bx0 by0 bx1 by1
            if {$layer ne $other_layer || $net eq $other_net} continue
            if {$ax0 < $bx1 + 0.3 && $bx0 < $ax1 + 0.3 && $ay0 < $by1 + 0.3 && $by0 < $ay1 + 0.3} {
                error "$layer: $net ($ax0 $ay0 $ax1 $ay1) comes too close to $other_net ($bx0 $by0 $bx1 $by1)"
            }
        }
    }
    puts "checked $count net shapes"
}

# Pins: a vertical wire from a device terminal to the trunk of its net in the channel
set pins {}
proc pin {net layer x y} {
    lappend ::pins [list $net $layer $x $y]
}

# Read the kit's npn13G2 as it is; Magic's own npn does not pass the kit's DRC deck
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# One sg13_hv transistor with its stripes, bars and pins. Gates face the channel; the far stripes (even,
# the outer ones) go to the strap {net y} when their net is the strap's, else to a far bar. Returns the x of
# the last stripe.
proc mos {name kind W L ng x0 gate near far strap} {
    lassign $strap strap_net strap_y
    set w [expr {double($W) / $ng}]
    set pitch [expr {$L + 0.38}]
    set centre [expr {$x0 + $ng * $pitch / 2.0}]
    if {$kind eq "p"} {
        set cell [generate sg13_hv_pmos w $w l $L nf $ng guard 0 viagate 0 topc 0 botc 1]
        set top $::pmos_top
        place $cell $name $centre [expr {$top - $w / 2.0 - 0.095}]
        set toward -1
        set channel_edge [expr {$top - $w}]
        set far_edge $top
        set layer metal3
        set level 3
    } else {
        set cell [generate sg13_hv_nmos w $w l $L nf $ng guard 0 viagate 0 topc 1 botc 0]
        set bottom $::nmos_bottom
        place $cell $name $centre [expr {$bottom + $w / 2.0 + 0.095}]
        set toward 1
        set channel_edge [expr {$bottom + $w}]
        set far_edge $bottom
        set layer metal5
        set level 5
    }
    set gate_y [expr {$channel_edge + $toward * 0.22}]
    if {$kind eq "p"} {
        set ::channel_top [expr {min($::channel_top, $gate_y - 1.9)}]
    } else {
        set ::channel_bottom [expr {max($::channel_bottom, $gate_y + 1.9)}]
    }
    set near_y [expr {$gate_y + $toward * 0.7}]
    set far_y [expr {$far_edge - $toward * 0.7}]

    # Stripes: even ones far, odd ones near
    set evens {}
    set odds {}
    for {set i 0} {$i <= $ng} {incr i} {
        if {$i % 2} {lappend odds [expr {$x0 + $i * $pitch}]} else {lappend evens [expr {$x0 + $i * $pitch}]}
    }
    set far_inner [expr {$far_edge + $toward * 0.1}]
    set near_inner [expr {$channel_edge - $toward * 0.1}]
    foreach {stripes net bar_y inner} [list $evens $far $far_y $far_inner $odds $near $near_y $near_inner] {
        if {$net eq $strap_net} {
            foreach x $stripes {
                wire metal2 $net [expr {$x - 0.1}] $inner [expr {$x + 0.1}] [expr {$strap_y - $toward * 0.3}]
            }
            continue
        }
        set first [lindex $stripes 0]
        set last [lindex $stripes end]
        wire metal2 $net [expr {$first - 0.2}] [expr {$bar_y - 0.2}] [expr {$last + 0.2}] [expr {$bar_y + 0.2}]
        foreach x $stripes {
            wire metal2 $net [expr {$x - 0.1}] $inner [expr {$x + 0.1}] $bar_y
        }
        stack $net $last $bar_y 2 $level
        pin $net $layer $last $bar_y
    }

    # Gate bar over the contact pads, with its landing left of the first stripe
    set landing [expr {$x0 - 0.75}]
    set last_gate [expr {$x0 + ($ng - 0.5) * $pitch}]
    rect metal1 [expr {$landing - 0.2}] [expr {$gate_y - 0.08}] $last_gate [expr {$gate_y + 0.08}]
    if {$gate eq $strap_net} {
        stack $gate $landing $gate_y 1 2
        wire metal2 $gate [expr {$landing - 0.2}] $gate_y [expr {$landing + 0.2}] [expr {$strap_y - $toward * 0.3}]
    } else {
        stack $gate $landing $gate_y 1 $level
        pin $gate $layer $landing $gate_y
    }
    return [expr {$x0 + $ng * $pitch}]
}

load gatsen_core
set channel_top 1e9
set channel_bottom -1e9

# Bipolar array
# Q1 sits at the centre and Q2 fills the rest of the core, so both centroids fall on the core's centre. A ring
# of dummies with c, b and e on VS surrounds the core. Substrate ties run between every two columns and around
# the ring; each tie's implant reaches the npn13G2's own pSD, which must not leave a notch.
# The dummies sit on VS rather than on the substrate: an npn13G2 with all four terminals at 0 V gives NaN from
# its self-heating in ngspice, and 42 of them stopped the extracted core's operating point.
lassign $npn_pitch pitch_x pitch_y
lassign $array_origin array_x array_y
set rows [expr {$core_rows + 2}]
set columns [expr {$core_columns + 2}]
set tie_bottom [expr {$array_y - 3.71}]
set tie_top [expr {$array_y + ($rows - 1) * $pitch_y + 4.16}]
set tie_left [expr {$array_x - $pitch_x / 2.0 - 0.18}]
set tie_right [expr {$array_x + ($columns - 0.5) * $pitch_x + 0.18}]
for {set j 0} {$j <= $columns} {incr j} {
    set x [expr {$array_x + ($j - 0.5) * $pitch_x}]
    tie psubdiff [expr {$x - 0.18}] $tie_bottom [expr {$x + 0.18}] $tie_top
}
tie psubdiff $tie_left $tie_bottom $tie_right [expr {$tie_bottom + 0.36}]
tie psubdiff $tie_left [expr {$tie_top - 0.36}] $tie_right $tie_top

# Collection lines right of the array, one a net
set lines {VS C1 C2 B1 B2 VP}
proc line_x {net} {
    return [expr {$::line_x + 0.3 + [lsearch $::lines $net] * $::line_pitch}]
}
set line_span [dict create]
proc reach {net y} {
    if {[dict exists $::line_span $net]} {
        lassign [dict get $::line_span $net] low high
        dict set ::line_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set ::line_span $net [list $y $y]
    }
}

set bus_y {C1 1.5 C2 2.3 B2 -2.31 B1 -1.51}
set busses [dict create]
for {set i 0} {$i < $rows} {incr i} {
    for {set j 0} {$j < $columns} {incr j} {
        set x [expr {$array_x + $j * $pitch_x}]
        set y [expr {$array_y + $i * $pitch_y}]
        place npn13G2 Q_${i}_${j} $x $y
        if {$i == 0 || $j == 0 || $i == $rows - 1 || $j == $columns - 1} {
            rect metal1 [expr {$x - 0.35}] [expr {$y - 1.26}] [expr {$x + 0.35}] [expr {$y + 1.25}]
            rect via2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
            continue
        }
        if {[lsearch $q1_places [list [expr {$i - 1}] [expr {$j - 1}]]] >= 0} {
            set collector C1
            set base B1
        } else {
            set collector C2
            set base B2
        }
        set cy [expr {$y + [dict get $bus_y $collector]}]
        set by [expr {$y + [dict get $bus_y $base]}]
        rect metal1 [expr {$x - 0.15}] [expr {$y + 1.2}] [expr {$x + 0.15}] [expr {$cy + 0.2}]
        rect via1 [expr {$x - 0.15}] [expr {$cy - 0.15}] [expr {$x + 0.15}] [expr {$cy + 0.15}]
        rect metal1 [expr {$x - 0.15}] [expr {$by - 0.2}] [expr {$x + 0.15}] [expr {$y - 1.2}]
        rect via1 [expr {$x - 0.15}] [expr {$by - 0.15}] [expr {$x + 0.15}] [expr {$by + 0.15}]
        dict set busses [format %.3f $cy] $collector
        dict set busses [format %.3f $by] $base
        rect via2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    }
}

# Collector and base busses between the rows, each ending on its line
set bus_left [expr {$array_x + $pitch_x - 0.6}]
dict for {y net} $busses {
    wire metal2 $net $bus_left [expr {$y - 0.2}] [expr {[line_x $net] + 0.3}] [expr {$y + 0.2}]
    rect via2 [expr {[line_x $net] - 0.15}] [expr {$y - 0.15}] [expr {[line_x $net] + 0.15}] [expr {$y + 0.15}]
    reach $net $y
}

# Emitters and dummies: a line over each column, joined above the ring and taken to the VS line
set vs_bus [expr {$tie_top + 0.9}]
for {set j 0} {$j < $columns} {incr j} {
    set x [expr {$array_x + $j * $pitch_x}]
    wire metal3 VS [expr {$x - 0.5}] [expr {$array_y - 0.5}] [expr {$x + 0.5}] [expr {$vs_bus + 0.4}]
}
wire metal3 VS [expr {$array_x - 0.5}] [expr {$vs_bus - 0.4}] [expr {[line_x VS] + 0.3}] [expr {$vs_bus + 0.4}]
reach VS $vs_bus

# Q3 beside the array, in a ring of its own ties; collector and base join on metal 1
set q3_x 107.0
set q3_y 84.0
place npn13G2 Q3 $q3_x $q3_y
foreach dx {-3.55 3.55} {
    tie psubdiff [expr {$q3_x + $dx - 0.18}] [expr {$q3_y - 3.71}] [expr {$q3_x + $dx + 0.18}] [expr {$q3_y + 4.16}]
}
foreach {low high} {-3.71 -3.35 3.80 4.16} {
    tie psubdiff [expr {$q3_x - 3.73}] [expr {$q3_y + $low}] [expr {$q3_x + 3.73}] [expr {$q3_y + $high}]
}
rect metal1 [expr {$q3_x + 0.6}] [expr {$q3_y - 1.26}] [expr {$q3_x + 0.9}] [expr {$q3_y + 1.25}]
rect metal1 [expr {$q3_x - 0.15}] [expr {$q3_y + 1.2}] [expr {$q3_x + 0.15}] [expr {$q3_y + 2.4}]
rect metal1 [expr {$q3_x - 0.15}] [expr {$q3_y + 2.0}] [expr {$q3_x + 1.8}] [expr {$q3_y + 2.4}]
stack NB [expr {$q3_x + 1.6}] [expr {$q3_y + 2.2}] 1 3
pin NB metal3 [expr {$q3_x + 1.6}] [expr {$q3_y + 2.2}]
stack VS [expr {$q3_x - 0.55}] $q3_y 2 3
pin VS metal3 [expr {$q3_x - 0.55}] $q3_y

# Divider: 42 rppd units in one row with a dummy at each end. RB takes the two places beside the centre and
# RC the places around them, so that both centroids sit within 0.02 of a pitch of the row's centre; RA takes
# the ends and the centre's remaining place. The units are joined in series on metal 2 where they are
# neighbours and on metal 3 tracks above and below the heads where they are not.
lassign $divider_unit unit_w unit_l
set unit_count [expr {[dict get $divider_counts RA] + [dict get $divider_counts RB] + [dict get $divider_counts RC]}]
set resistor [generate rppd w $unit_w l $unit_l nx [expr {$unit_count + 2}] bar 0]
set divider_x 57.5
place $resistor R $divider_x $divider_y
set unit_pitch 1.48
set head 13.24
proc unit_x {p} {
    return [expr {$::divider_x + ($p + 1 - ($::unit_count + 1) / 2.0) * $::unit_pitch}]
}
set ra_places {0 1 2 3 21 38 39 40 41}
set rb_places {22 19}
set rc_places {20}
for {set p 18} {$p >= 4} {incr p -1} {lappend rc_places $p}
for {set p 23} {$p <= 37} {incr p} {lappend rc_places $p}
if {[llength $ra_places] != [dict get $divider_counts RA] || [llength $rb_places] != [dict get $divider_counts RB]
        || [llength $rc_places] != [dict get $divider_counts RC]} {
    error "the divider's places do not match its unit counts"
}
set string [concat $ra_places $rb_places $rc_places]
set b1_after [expr {[llength $ra_places] - 1}]
set b2_after [expr {[llength $ra_places] + [llength $rb_places] - 1}]

# Sides: VP enters the first unit from below and every unit leaves on the other side
set side -1
set links {}
set side_of_node [dict create VP -1]
for {set n 0} {$n < [llength $string]} {incr n} {
    set side [expr {-$side}]
    if {$n == $b1_after} {dict set side_of_node B1 $side}
    if {$n == $b2_after} {dict set side_of_node B2 $side}
    if {$n + 1 < [llength $string]} {
        lappend links [list [lindex $string $n] [lindex $string [expr {$n + 1}]] $side]
    }
}
dict set side_of_node VSS $side
if {[dict get $side_of_node B1] != 1 || [dict get $side_of_node B2] != 1} {
    error "B1 and B2 must leave the divider at its top"
}

# Links: neighbours on metal 2 at the heads, the rest on the first free track of their side
set tracks [dict create 1 {} -1 {}]
set net_of_link [dict create]
dict set net_of_link $b1_after B1
dict set net_of_link $b2_after B2
set link_index 0
foreach link $links {
    lassign $link a b side
    set net [expr {[dict exists $net_of_link $link_index] ? [dict get $net_of_link $link_index] : "D$link_index"}]
    incr link_index
    set pad_y [expr {$divider_y + $side * $head}]
    set xa [unit_x [expr {min($a, $b)}]]
    set xb [unit_x [expr {max($a, $b)}]]
    if {abs($a - $b) == 1} {
        wire metal2 $net [expr {$xa - 0.2}] [expr {$pad_y - 0.185}] [expr {$xb + 0.2}] [expr {$pad_y + 0.185}]
        if {$net eq "B2"} {set b2_x [expr {($xa + $xb) / 2.0}]}
        continue
    }
    set used [dict get $tracks $side]
    set track 0
    while {1} {
        set free 1
        foreach taken $used {
            lassign $taken t low high
            if {$t == $track && $xa < $high + 1.0 && $low < $xb + 1.0} {set free 0}
        }
        if {$free} break
        incr track
    }
    dict lappend tracks $side [list $track $xa $xb]
    set track_y [expr {$pad_y + $side * (1.66 + $track)}]
    foreach x [list $xa $xb] {
        wire metal2 $net [expr {$x - 0.2}] $pad_y [expr {$x + 0.2}] [expr {$track_y + $side * 0.2}]
        rect via2 [expr {$x - 0.15}] [expr {$track_y - 0.15}] [expr {$x + 0.15}] [expr {$track_y + 0.15}]
    }
    wire metal3 $net [expr {$xa - 0.2}] [expr {$track_y - 0.2}] [expr {$xb + 0.2}] [expr {$track_y + 0.2}]
    if {$net eq "B1"} {set b1_x [unit_x [lindex $string $b1_after]]}
}
set top_tracks [llength [lsort -unique [lmap taken [dict get $tracks 1] {lindex $taken 0}]]]
set bottom_tracks [llength [lsort -unique [lmap taken [dict get $tracks -1] {lindex $taken 0}]]]

# B1 and B2 hop over the tracks on metal 4 to their lines
foreach {net x hop} [list B1 $b1_x [expr {$top_tracks + 0.3}] B2 $b2_x [expr {$top_tracks + 1.3}]] {
    set pad_y [expr {$divider_y + $head}]
    set hop_y [expr {$pad_y + 1.66 + $hop}]
    wire metal2 $net [expr {$x - 0.2}] $pad_y [expr {$x + 0.2}] [expr {$hop_y + 0.2}]
    stack $net $x $hop_y 2 4
    wire metal4 $net $x [expr {$hop_y - 0.2}] [expr {[line_x $net] + 0.3}] [expr {$hop_y + 0.2}]
    rect via3 [expr {[line_x $net] - 0.15}] [expr {$hop_y - 0.15}] [expr {[line_x $net] + 0.15}] [expr {$hop_y + 0.15}]
    reach $net $hop_y
}

# VP leaves the first unit downwards on a track below the others
set x [unit_x [lindex $string 0]]
set pad_y [expr {$divider_y - $head}]
set vp_y [expr {$pad_y - 1.66 - $bottom_tracks - 0.3}]
wire metal2 VP [expr {$x - 0.2}] $pad_y [expr {$x + 0.2}] [expr {$vp_y - 0.2}]
rect via2 [expr {$x - 0.15}] [expr {$vp_y - 0.15}] [expr {$x + 0.15}] [expr {$vp_y + 0.15}]
wire metal3 VP [expr {$x - 0.2}] [expr {$vp_y - 0.2}] [expr {[line_x VP] + 0.3}] [expr {$vp_y + 0.2}]
reach VP $vp_y

# The last unit and both dummies end on the guard ring
set ring 14.0
set x [unit_x [lindex $string end]]
set pad_y [expr {$divider_y + [dict get $side_of_node VSS] * $head}]
rect metal1 [expr {$x - 0.3}] $pad_y [expr {$x + 0.3}] [expr {$divider_y + [dict get $side_of_node VSS] * $ring}]
foreach p [list -1 $unit_count] {
    set x [unit_x $p]
    rect metal1 [expr {$x - 0.3}] [expr {$divider_y - $ring}] [expr {$x + 0.3}] [expr {$divider_y + $ring}]
}

# The kit's rppd carries EXTBlock over its poly; Magic does not write it, so add it as a mask hint
set extblock [list [expr {[unit_x -1] - 0.68}] [expr {$divider_y - 13.61}] [expr {[unit_x $unit_count] + 0.68}] [expr {$divider_y + 13.61}]]

# The divider's ring, the array's ties and Q3's ring join on metal 1
set x [expr {[unit_x -1] - 1.14}]
rect metal1 $x [expr {$divider_y + 13.95}] [expr {$x + 0.3}] [expr {$tie_bottom + 0.36}]

# Transistor rows: PMOS above the channel from VDD, NMOS below it from VSS
set vdd_strap [list VDD [expr {$pmos_top + 2.0}]]
set vss_strap [list VSS [expr {$nmos_bottom - 2.0}]]
set tail_strap [list TAIL [expr {$pmos_top + 0.5}]]
set cursor [dict create p $row_x n $row_x]

proc add {kind name sizes key gate near far {strap {}}} {
    lassign [dict get $sizes $key] W L ng
    if {$strap eq {}} {set strap [expr {$kind eq "p" ? $::vdd_strap : $::vss_strap}]}
    set end [mos $name $kind $W $L $ng [dict get $::cursor $kind] $gate $near $far $strap]
    dict set ::cursor $kind [expr {$end + $::device_gap}]
}

# A matched pair as units D A B B A D: each half takes half the fingers, the dummies are units tied to the strap
proc pair {kind prefix sizes key a b tie {strap {}}} {
    lassign [dict get $sizes $key] W L ng
    set units [dict create $key [list [expr {$W / 2.0}] $L [expr {$ng / 2}]]]
    set dummy [list $tie $tie $tie]
    foreach {name nets} [list ${prefix}D0 $dummy ${prefix}A0 $a ${prefix}B0 $b ${prefix}B1 $b ${prefix}A1 $a ${prefix}D1 $dummy] {
        add $kind $name $units $key {*}$nets $strap
    }
}

# Sense cell, PMOS
add p S_MSU3 $sense_sizes MSU3 D1 SU VDD
add p S_MPI $sense_sizes MPI SU SUB VDD
add p S_MP0 $sense_sizes MP0 PB PB VDD
add p S_MPB $sense_sizes MPB PB VCAS VDD
pair p S_MM $sense_sizes MM {D1 D1 VDD} {D1 X VDD} VDD
add p S_MF $sense_sizes MF X VPD VDD
set sense_end [dict get $cursor p]
dict set cursor p [expr {$sense_end + 6.0}]

# Op amp, PMOS; the input pair sits in an n-well of its own on TAIL
add p O_MP0 $opamp_sizes MP0 VBP VBP VDD
add p O_MP2 $opamp_sizes MP2 VBP VCN VDD
add p O_MP1 $opamp_sizes MP1 VCP VCPM VDD
add p O_MP3 $opamp_sizes MP3 VCP VCP VCPM
add p O_MT1 $opamp_sizes MT VBP TAIL VDD
add p O_MT2 $opamp_sizes MT VBP TAIL VDD
set island_left [expr {[dict get $cursor p] + 5.0}]
dict set cursor p [expr {$island_left + 1.5}]
pair p O_M $opamp_sizes M12 {INP FOLDR TAIL} {INN FOLDL TAIL} TAIL $tail_strap
set island_right [expr {[dict get $cursor p] - $device_gap + 0.5}]
dict set cursor p [expr {$island_right + 6.5}]
add p O_ML1 $opamp_sizes ML MIRR PL VDD
add p O_MLC1 $opamp_sizes MLC VCP MIRR PL
add p O_MLC2 $opamp_sizes MLC VCP GATE PR
add p O_ML2 $opamp_sizes ML MIRR PR VDD
add p O_MO $opamp_sizes MO GATE OUT VDD
set row_end [expr {[dict get $cursor p] + 2.0}]

# Sense cell, NMOS
dict set cursor n [expr {$row_x + 1.0}]
add n S_MSK $sense_sizes MSK IBT SU VSS
add n S_MNI $sense_sizes MNI SU SUB VSS
add n S_MINJ $sense_sizes MINJ SUB VDD VP
add n S_MN0 $sense_sizes MN0 IBT IBT VSS
add n S_MT $sense_sizes MT IBT VS VSS
add n S_MN1 $sense_sizes MN1 IBT PB VSS
add n S_MB $sense_sizes MB VCAS VCAS NB
add n S_MC1 $sense_sizes MC VCASF D1 C1
add n S_MC2 $sense_sizes MC VCASF X C2
dict set cursor n [expr {max([dict get $cursor n], $sense_end) + 6.0}]

# Op amp, NMOS
add n O_MN0 $opamp_sizes MN0 IB IB VSS
add n O_MN1 $opamp_sizes MN1 IB VBP VSS
add n O_MN2 $opamp_sizes MN2 IB VCP VSS
add n O_MN3 $opamp_sizes MN3 VCN VCN VSS
add n O_MS1 $opamp_sizes MS IB FOLDL VSS
add n O_MC1 $opamp_sizes MC VCN MIRR FOLDL
add n O_MC2 $opamp_sizes MC VCN GATE FOLDR
add n O_MS2 $opamp_sizes MS IB FOLDR VSS
add n O_MOS $opamp_sizes MOS IB OUT VSS
set row_end [expr {max($row_end, [dict get $cursor n] + 2.0)}]

# Input pair's well: its own tie on TAIL under the TAIL bar, clear of the VDD well
set well_bottom [expr {$channel_top + 1.2}]
wire metal2 TAIL [expr {$island_left - 0.5}] [expr {$pmos_top + 0.5}] $island_right [expr {$pmos_top + 1.6}]
tie hvnsubdiff [expr {$island_left - 0.5}] [expr {$pmos_top + 1.1}] $island_right [expr {$pmos_top + 1.5}]
rect via1 [expr {$island_left - 0.2}] [expr {$pmos_top + 1.15}] [expr {$island_right - 0.3}] [expr {$pmos_top + 1.45}]
rect nwell [expr {$island_left - 1.2}] $well_bottom [expr {$island_right + 0.7}] [expr {$pmos_top + 2.15}]
stack TAIL [expr {$island_right - 0.3}] [expr {$pmos_top + 1.05}] 2 3
pin TAIL metal3 [expr {$island_right - 0.3}] [expr {$pmos_top + 1.05}]

# VDD rail over its well tie, the well split around the input pair
set rail_left [expr {$line_x + 7.5}]
wire metal2 VDD $rail_left [expr {$pmos_top + 2.0}] $row_end [expr {$pmos_top + 4.0}]
foreach {left right} [list [expr {$row_x - 1.5}] [expr {$island_left - 5.2}] [expr {$island_right + 5.4}] $row_end] {
    tie hvnsubdiff $left [expr {$pmos_top + 2.75}] $right [expr {$pmos_top + 3.25}]
    rect via1 [expr {$left + 0.3}] [expr {$pmos_top + 2.85}] [expr {$right - 0.3}] [expr {$pmos_top + 3.15}]
    rect nwell [expr {$left - 0.7}] $well_bottom [expr {$right + 0.7}] [expr {$pmos_top + 3.9}]
}
stack VDD [expr {$row_x - 1.5}] [expr {$pmos_top + 2.5}] 2 3
pin VDD metal3 [expr {$row_x - 1.5}] [expr {$pmos_top + 2.5}]

# VSS rail over its substrate tie; the array's and Q3's ties join it on metal 1
wire metal2 VSS $rail_left [expr {$nmos_bottom - 4.0}] $row_end [expr {$nmos_bottom - 2.0}]
tie hvpsubdiff [expr {$row_x - 1.5}] [expr {$nmos_bottom - 3.25}] $row_end [expr {$nmos_bottom - 2.75}]
rect via1 [expr {$row_x - 1.2}] [expr {$nmos_bottom - 3.15}] [expr {$row_end - 0.3}] [expr {$nmos_bottom - 2.85}]
rect metal1 [expr {$tie_right - 0.36}] [expr {$nmos_bottom - 3.5}] [expr {$rail_left + 0.6}] [expr {$nmos_bottom - 2.5}]
rect via1 [expr {$rail_left + 0.15}] [expr {$nmos_bottom - 3.15}] [expr {$rail_left + 0.45}] [expr {$nmos_bottom - 2.85}]
rect metal1 [expr {$q3_x - 0.5}] [expr {$nmos_bottom - 3.5}] [expr {$q3_x + 0.5}] [expr {$q3_y - 3.5}]
rect via1 [expr {$q3_x - 0.15}] [expr {$nmos_bottom - 3.15}] [expr {$q3_x + 0.15}] [expr {$nmos_bottom - 2.85}]

# MIM capacitors under the NMOS row. The bottom plate (metal 5) and the top plate (TopMetal1, through
# TopVia1 to a metal 5 island) each rise on metal 3 to the channel, at the first x from the plate's corner
# where the rise passes no other net's metal 3.
set slots {
    VDD 0 SU 1 SUB 2 D1 3 X 4 VPD 5 VP 6 PB 7 VCAS 8 VCASF 9 IBT 10 NB 11 C1 12 C2 13 B1 14 B2 15 VS 16
    VBP 1 VCN 2 VCPM 3 VCP 4 TAIL 5 MIRR 6 PL 7 PR 8 GATE 9 FOLDL 10 FOLDR 11 OUT 12 INP 13 INN 14 IB 15
}
proc trunk_y {net} {
    return [expr {$::channel_top - 0.5 - [dict get $::slots $net] * $::trunk_pitch}]
}
proc clear {net x low high} {
    set taken [lmap shape $::shapes {if {[lindex $shape 0] ne "metal3"} continue; lrange $shape 1 end}]
    foreach entry $::pins {
        lassign $entry other layer px py
        if {$layer ne "metal3"} continue
        set ty [trunk_y $other]
        lappend taken [list $other [expr {$px - 0.2}] [expr {min($py, $ty) - 0.2}] [expr {$px + 0.2}] [expr {max($py, $ty) + 0.2}]]
    }
    foreach shape $taken {
        lassign $shape other x0 y0 x1 y1
        if {$other ne $net && $x - 0.55 < $x1 && $x0 < $x + 0.55 && $low - 0.5 < $y1 && $y0 < $high + 0.5} {
            return 0
        }
    }
    return 1
}
proc rise {net x y step} {
    set high [expr {[trunk_y $net] + 0.2}]
    while {![clear $net $x $y $high]} {
        set x [expr {$x + $step}]
    }
    return $x
}
proc cap {name size x y top bottom} {
    place [generate cap_cmim w $size l $size] $name $x $y
    set edge [expr {$y + $size / 2.0 + 0.6}]
    if {$bottom eq "VSS"} {
        set xb [expr {$x + $size / 2.0 - 2.0}]
        set rail [expr {$::nmos_bottom - 3.0}]
        wire metal5 $bottom [expr {$xb - 0.4}] [expr {$edge - 1.0}] [expr {$xb + 0.4}] [expr {$rail + 0.2}]
        stack $bottom $xb $rail 2 5
    } else {
        set xb [rise $bottom [expr {$x + $size / 2.0 - 2.0}] $edge -0.1]
        wire metal5 $bottom [expr {$xb - 0.4}] [expr {$edge - 1.0}] [expr {$xb + 0.4}] [expr {$edge + 1.2}]
        stack $bottom $xb [expr {$edge + 0.8}] 3 5
        pin $bottom metal3 $xb [expr {$edge + 0.8}]
    }
    set xt [rise $top [expr {$x - $size / 2.0 + 2.0}] $edge 0.1]
    rect metal6 [expr {$xt - 1.0}] [expr {$edge - 3.0}] [expr {$xt + 1.0}] [expr {$edge + 3.2}]
    wire metal5 $top [expr {$xt - 0.6}] [expr {$edge + 1.6}] [expr {$xt + 0.6}] [expr {$edge + 2.8}]
    rect via5 [expr {$xt - 0.31}] [expr {$edge + 1.89}] [expr {$xt + 0.31}] [expr {$edge + 2.51}]
    stack $top $xt [expr {$edge + 2.2}] 3 5
    pin $top metal3 $xt [expr {$edge + 2.2}]
}
set cap_edge [expr {$nmos_bottom - 6.0}]
cap S_CC $sense_cap [expr {$row_x + 40.0}] [expr {$cap_edge - $sense_cap / 2.0 - 0.6}] VPD C2
cap S_CG $filter_cap [expr {$row_x + 40.0 + $sense_cap / 2.0 + $filter_cap / 2.0 + 6.0}] \
    [expr {$cap_edge - $filter_cap / 2.0 - 0.6}] VCASF VSS

# Cascode gate filter: rppd units in series from VCAS to VCASF, both ends at the top, then up to the channel
lassign $filter_unit unit_w unit_l
set filter [generate rppd w $unit_w l $unit_l nx $filter_count bar 0]
set filter_pitch [expr {$unit_w + 0.48}]
set filter_head [expr {$unit_l / 2.0 + 0.24}]
set filter_x [expr {$row_x + 12.0}]
set filter_y [expr {$cap_edge - $filter_head - 1.5}]
place $filter S_RG $filter_x $filter_y
proc filter_x {k} {
    return [expr {$::filter_x + ($k - ($::filter_count - 1) / 2.0) * $::filter_pitch}]
}
for {set k 0} {$k < $filter_count - 1} {incr k} {
    set side [expr {$k % 2 ? 1 : -1}]
    set pad_y [expr {$filter_y + $side * $filter_head}]
    wire metal2 DG$k [expr {[filter_x $k] - 0.18}] [expr {$pad_y - 0.185}] [expr {[filter_x [expr {$k + 1}]] + 0.18}] [expr {$pad_y + 0.185}]
}
set pad_y [expr {$filter_y + $filter_head}]
set exit_y [expr {$pad_y + 1.4}]
foreach {net k step} [list VCAS 0 -0.1 VCASF [expr {$filter_count - 1}] 0.1] {
    set x [filter_x $k]
    set to [rise $net [expr {$x + $step * 10}] $exit_y $step]
    wire metal2 $net [expr {$x - 0.18}] $pad_y [expr {$x + 0.18}] [expr {$exit_y + 0.2}]
    wire metal2 $net [expr {min($x, $to) - 0.2}] [expr {$exit_y - 0.2}] [expr {max($x, $to) + 0.2}] [expr {$exit_y + 0.2}]
    stack $net $to $exit_y 2 3
    pin $net metal3 $to $exit_y
}
rect metal1 [expr {$filter_x - 0.3}] [expr {$filter_y + $filter_head + 0.7}] [expr {$filter_x + 0.3}] [expr {$nmos_bottom - 2.6}]
rect via1 [expr {$filter_x - 0.15}] [expr {$nmos_bottom - 3.15}] [expr {$filter_x + 0.15}] [expr {$nmos_bottom - 2.85}]
lappend extblock [expr {[filter_x 0] - $unit_w / 2.0 - 0.18}] [expr {$filter_y - $filter_head - 0.37}] \
    [expr {[filter_x [expr {$filter_count - 1}]] + $unit_w / 2.0 + 0.18}] [expr {$filter_y + $filter_head + 0.37}]
cap O_CX $gate_cap [expr {$sense_end + 30.0}] [expr {$cap_edge - $gate_cap / 2.0 - 0.6}] GATE VDD
cap O_CC $miller_cap [expr {$sense_end + 30.0 + $gate_cap / 2.0 + $miller_cap / 2.0 + 6.0}] \
    [expr {$cap_edge - $miller_cap / 2.0 - 0.6}] FOLDR OUT

# Channel: one metal 4 trunk a net, sense and op amp nets sharing slots side by side
set lowest [tcl::mathfunc::max {*}[dict values $slots]]
if {$channel_top - 1.0 - $lowest * $trunk_pitch < $channel_bottom} {
    error "the channel holds no room for its trunks: [expr {$channel_top - 1.0 - $lowest * $trunk_pitch}] against $channel_bottom"
}
set extent [dict create]
proc spread {net x} {
    if {[dict exists $::extent $net]} {
        lassign [dict get $::extent $net] low high
        dict set ::extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ::extent $net [list $x $x]
    }
}
foreach entry $pins {
    lassign $entry net layer x y
    set ty [trunk_y $net]
    wire $layer $net [expr {$x - 0.2}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ty) + 0.2}]
    set via [dict get {metal3 via3 metal5 via4} $layer]
    rect $via [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    spread $net $x
}
foreach net $lines {
    set x [line_x $net]
    set ty [trunk_y $net]
    reach $net $ty
    spread $net $x
    lassign [dict get $line_span $net] low high
    wire metal3 $net [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
    rect via3 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
}
dict for {net span} $extent {
    lassign $span low high
    set ty [trunk_y $net]
    wire metal4 $net [expr {$low - 0.3}] [expr {$ty - 0.2}] [expr {$high + 0.3}] [expr {$ty + 0.2}]
}

check_shapes

# Ports in the order of the .subckt line, on metal in the top cell
proc port_label {net layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.5um 0 0 0 c $layer
    port make
}
port_label VDD metal2 [expr {$rail_left + 1.0}] [expr {$pmos_top + 3.0}]
port_label VSS metal2 [expr {$rail_left + 1.0}] [expr {$nmos_bottom - 3.0}]
foreach net {IBT IB VS VP VPD INP INN OUT} {
    port_label $net metal4 [expr {[lindex [dict get $extent $net] 0] - 0.1}] [trunk_y $net]
}

# Write the GDS into the working folder, with EXTBlock over the divider
select top cell
property MASKHINTS_EXTBLOCK $extblock
gds write gatsen_core.gds
puts "gatsen_core: [box width] x [box height] um"
quit -noprompt
