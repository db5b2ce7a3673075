# noaburst I/O slice layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out

# list the rows from the top down
# A row lists "instance device fingers finger" or a tap, left to right. Even rows have their
# gates up; the sense amplifier's input pair sits ABBA in the first of its rows, with the tail
# device between its halves, so that the tail node stays in one row.
set rows {
    p {tap {xprecharge0 XM1 1 1} {xprecharge0 XM3 1 1} {xprecharge0 XM2 1 1} {xprecharge1 XM1 1 1} {xprecharge1 XM3 1 1} {xprecharge1 XM2 1 1}}
    p {tap {xprecharge2 XM1 1 1} {xprecharge2 XM3 1 1} {xprecharge2 XM2 1 1} {xprecharge3 XM1 1 1} {xprecharge3 XM3 1 1} {xprecharge3 XM2 1 1}}
    keeper0 {}
    keeper1 {}
    keeper2 {}
    keeper3 {}
    n {tap {xmux XMNBL[0] 1 1} {xmux XMNBLB[0] 1 1} {xmux XMNBL[1] 1 1} {xmux XMNBLB[1] 1 1} {xmux XMNBL[2] 1 1} {xmux XMNBLB[2] 1 1} {xmux XMNBL[3] 1 1} {xmux XMNBLB[3] 1 1}}
    p {tap {xmux XMPBL[0] 1 1} {xmux XMPBLB[0] 1 1} {xmux XMPBL[1] 1 1} {xmux XMPBLB[1] 1 1} {xmux XMPBL[2] 1 1} {xmux XMPBLB[2] 1 1} {xmux XMPBL[3] 1 1} {xmux XMPBLB[3] 1 1}}
    n {tap {xmux XMNSEL[0] 1 1} {xmux XMNSEL[1] 1 1} {xmux XMNSEL[2] 1 1} {xmux XMNSEL[3] 1 1}}
    p {tap {xmux XMPSEL[0] 1 1} {xmux XMPSEL[1] 1 1} {xmux XMPSEL[2] 1 1} {xmux XMPSEL[3] 1 1} {xmux XMPDL 1 1} {xmux XMPEQ 1 1} {xmux XMPDLB 1 1}}
    n {tap {xwdriver XM2 1 1} {xwdriver XM5 1 1} {xwdriver XM6 1 1} {xwdriver XM9 1 1} {xwdriver XM10 1 1} {xwdriver XM12 1 1} {xwdriver XM14 1 1} {xwdriver XM16 1 1} {xwdriver XM18 1 1}}
    p {tap {xwdriver XM1 1 1} {xwdriver XM3 1 1} {xwdriver XM4 1 1} {xwdriver XM7 1 1} {xwdriver XM8 1 1} {xwdriver XM11 1 1} {xwdriver XM13 1 1} {xwdriver XM15 1 1} {xwdriver XM17 1 1}}
    n {tap {xsenseamp XMNL 1 1} {xsenseamp XMINL 2 1} {xsenseamp XMINR 2 1} {xsenseamp XMTAIL 1 1} {xsenseamp XMINR 2 2} {xsenseamp XMINL 2 2} {xsenseamp XMNR 1 1} tap}
    p {tap {xsenseamp XMPL 1 1} {xsenseamp XMRSTL 1 1} {xsenseamp XMRSTDL 1 1} {xsenseamp XMRSTS 1 1} {xsenseamp XMRSTDR 1 1} {xsenseamp XMRSTR 1 1} {xsenseamp XMPR 1 1}}
    n {tap {xsenseamp XMNSETL 1 1} {xsenseamp XMNSETR 1 1} {xsenseamp XMNQA 1 1} {xsenseamp XMNQB 1 1} {xsenseamp XMNBA 1 1} {xsenseamp XMNBB 1 1}}
    p {tap {xsenseamp XMPSETL 1 1} {xsenseamp XMPSETR 1 1} {xsenseamp XMPQA 1 1} {xsenseamp XMPQB 1 1} {xsenseamp XMPBA 1 1} {xsenseamp XMPBB 1 1}}
}

# expand the keepers, one n row and one p row each
set expanded {}
foreach {type row} $rows {
    if {[regexp {^keeper(\d)$} $type -> k]} {
        set x xkeeper$k
        lappend expanded n [list tap [list $x XM6 1 1] [list $x XM7 1 1] [list $x XM9 1 1] [list $x XM10 2 1] [list $x XM10 2 2] \
            [list $x XM17 2 1] [list $x XM17 2 2] [list $x XM16 1 1] [list $x XM14 1 1] [list $x XM13 1 1]]
        lappend expanded p [list tap [list $x XM4 1 1] [list $x XM5 1 1] [list $x XM8 1 1] [list $x XM2 1 1] [list $x XM1 1 1] \
            [list $x XM3 1 1] [list $x XM15 1 1] [list $x XM12 1 1] [list $x XM11 1 1]]
    } else {
        lappend expanded $type $row
    }
}
set rows [lrange $expanded 0 end]

# keep only the first rows when asked, to check one piece at a time
if {[info exists ::env(SLICE_ROWS)]} {
    set rows [lrange $rows 0 [expr {2 * $::env(SLICE_ROWS) - 1}]]
}

# read a SPICE file with continuation lines joined
proc spice_lines {path} {
    set lines {}
    set f [open $path]
    foreach line [split [read $f] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $f
    return $lines
}

# read the cells' devices and the slice's instances
puts "slice: reading netlists"
array set device {}
foreach line [spice_lines [file join $root spice slice_cells.sp]] {
    if {![regexp -nocase {^x} $line]} continue
    set cell [lindex $line end]
    set instance($cell,[lindex $line 0]) [lrange $line 1 end-1]
    set cellof([lindex $line 0]) $cell
}
foreach cell {precharge keeper colmux wdriver senseamp} {
    foreach line [spice_lines [file join $root build cells $cell.spice]] {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            set cellports($cell) $ports
        } elseif {[regexp {^(XM\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\s} $line -> name d g s b type]} {
            regexp {\sW=([0-9.]+)} $line -> w
            regexp {\sL=([0-9.]+)} $line -> l
            set device($cell,$name) [list $d $g $s $type $w $l]
        }
    }
}

# map a cell net to a slice net
proc slice_net {x net} {
    global cellof instance cellports
    set cell $cellof($x)
    set i [lsearch -exact $cellports($cell) $net]
    if {$i >= 0} {
        return [lindex $instance($cell,$x) $i]
    }
    return ${x}_$net
}

# paint a box on the 5 nm grid, in microns
proc rect {layer x1 y1 x2 y2} {
    set c {}
    foreach v [list $x1 $y1 $x2 $y2] {
        lappend c [format %.3fum [expr {round($v * 200.0) / 200.0}]]
    }
    box {*}$c
    paint $layer
}

# set the dimensions
set gap 0.30
set sd 0.29
set pitch 0.56
set wire 0.28
set spine_pitch 0.70
set spine_width 0.34

# place rows and collect terminals
# A terminal is {net row side x}: side g goes to the gate channel, s to the source and drain channel.
load slice
set terminals {}
set row_shapes {}
set r 0
foreach {type row} $rows {
    set x 0.4
    set shapes {}
    set wmax 0.42
    foreach item $row {
        if {$item eq "tap"} {
            lappend shapes [list tap $x 0.42 0 {} {}]
            set net [expr {$type eq "n" ? "VSS" : "VDD"}]
            lappend terminals [list $net $r s [expr {$x + 0.145}]]
            set x [expr {$x + $sd + $gap}]
            continue
        }
        lassign $item xi name fingers finger
        set cell $cellof($xi)
        lassign $device($cell,$name) d g s t w l
        if {$xi eq "xsenseamp" && $name eq "XMINL"} {
            lappend pair_x $x [expr {$x + 2 * $sd + $l}]
        }
        if {$t ne $type} { error "$xi $name is not in a $type row" }
        set w [expr {$w / $fingers}]
        set wmax [expr {max($wmax, $w)}]
        set nets [list [slice_net $xi $s] [slice_net $xi $g] [slice_net $xi $d]]
        if {$finger % 2 == 0} { set nets [lreverse $nets] }
        lappend shapes [list mos $x $w $l $nets]
        lappend terminals [list [lindex $nets 0] $r s [expr {$x + 0.145}]]
        lappend terminals [list [lindex $nets 1] $r g [expr {$x + $sd + $l / 2.0}]]
        lappend terminals [list [lindex $nets 2] $r s [expr {$x + $sd + $l + 0.145}]]
        set x [expr {$x + 2 * $sd + $l + $gap}]
    }
    lappend row_shapes [list $type $wmax $shapes $x]
    incr r
}
set nrows $r
puts "slice: $nrows rows, [llength $terminals] terminals"

# collect each channel's nets
# Channel c lies above row c. A row keeps its own part of a shared channel, so that stubs from
# above and below never cross; a spine joins a net's tracks.
proc channel_of {r side} {
    if {($side eq "g") == ($r % 2 == 0)} { return "$r,lower" }
    return "[expr {$r + 1}],upper"
}
array set tracks {}
array set track_x {}
foreach t $terminals {
    lassign $t net r side x
    set key [channel_of $r $side]
    if {![info exists tracks($key)]} { set tracks($key) {} }
    if {[lsearch -exact $tracks($key) $net] < 0} { lappend tracks($key) $net }
    lappend track_x($key,$net) $x
}

# choose the spine columns
# The bitlines and data lines run on metal4, each over a metal3 column kept free for its vias,
# so that other nets' metal3 spines lie 0.7 um to the side and one layer down. DL and DLB take
# the columns either side of the input pair's centre; the bitlines take every other column of
# the other parity, 1.4 um apart, because side by side at 0.7 um on metal3 each line coupled
# about 11 fF into each neighbour. Every other net takes the free metal3 column nearest its
# terminals, longest spans first. Two spines share a column only where their channels differ.
array set net_channels {}
array set net_x {}
array set net_parts {}
foreach name [array names tracks] {
    lassign [split $name ,] c part
    foreach net $tracks($name) {
        lappend net_channels($net) $c
        lappend net_x($net) {*}$track_x($name,$net)
        incr net_parts($net)
    }
}
set centre 0.0
if {[info exists pair_x]} {
    set centre [expr {([tcl::mathfunc::min {*}$pair_x] + [tcl::mathfunc::max {*}$pair_x]) / 2.0}]
}
set middle [expr {int(floor(($centre - 0.3) / $spine_pitch))}]
set origin [expr {$centre - $middle * $spine_pitch}]
set bitlines {BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3}
set upper_nets [concat $bitlines DL DLB]
set spans {}
foreach net [array names net_channels] {
    if {$net_parts($net) < 2} continue
    set cs [lsort -unique -integer $net_channels($net)]
    set lo [lindex $cs 0]
    set hi [lindex $cs end]
    set rank [expr {$net eq "DL" ? 3000 : $net eq "DLB" ? 2000 : [lsearch -exact $bitlines $net] >= 0 ? 1000 : 0}]
    lappend spans [list $net $lo $hi [expr {$rank + $hi - $lo}]]
}
set spans [lsort -real -decreasing -index 3 $spans]
array set used {}
array set spine {}
set last_column 0
foreach span $spans {
    lassign $span net lo hi
    set xs $net_x($net)
    set mean [expr "([join $xs +]) / [llength $xs].0"]
    set want [expr {max(0, round(($mean - $origin) / $spine_pitch))}]
    set steps {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 9 -9 10 -10 11 -11 12 -12 13 14 15 16 17 18 19 20}
    if {$net eq "DL"} {
        set want [expr {$middle - 1}]
    } elseif {$net eq "DLB"} {
        set want [expr {$middle + 1}]
    } elseif {[lsearch -exact $bitlines $net] >= 0} {
        # the parity of the input pair's centre, away from DL and DLB
        if {($want - $middle) % 2} { incr want }
        set steps {0 -2 2 -4 4 -6 6 -8 8 -10 10 -12 12 14 16 18 20 22}
    }
    foreach step $steps {
        set column [expr {$want + $step}]
        if {$column < 0} continue
        set free 1
        if {[info exists used($column)]} {
            foreach interval $used($column) {
                lassign $interval a b
                if {$lo <= $b && $hi >= $a} { set free 0; break }
            }
        }
        if {$free} break
    }
    lappend used($column) [list $lo $hi]
    set last_column [expr {max($last_column, $column)}]
    set spine($net) [expr {$origin + $column * $spine_pitch}]
    foreach name [array names track_x *,$net] {
        lappend track_x($name) $spine($net)
    }
}

# share tracks
# In each part of a channel, a net's track runs from its leftmost to its rightmost contact;
# nets whose runs lie 0.3 um apart or more share a track, leftmost first.
array set track_of {}
array set ntracks {}
foreach key [array names tracks] {
    set runs {}
    foreach net $tracks($key) {
        set xs $track_x($key,$net)
        lappend runs [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.225}] [expr {[tcl::mathfunc::max {*}$xs] + 0.225}]]
    }
    set ends {}
    foreach run [lsort -real -index 1 $runs] {
        lassign $run net left right
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.3 > $left} { incr k }
        if {$k == [llength $ends]} { lappend ends $right } else { lset ends $k $right }
        set track_of($key,$net) $k
    }
    set ntracks($key) [llength $ends]
}

# lay out channels and rows from the top down
set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
    set ytrack [expr {$y - 0.45}]
    foreach part {upper lower} {
        if {![info exists tracks($c,$part)]} continue
        foreach net $tracks($c,$part) {
            set track_y($c,$part,$net) [expr {$ytrack - $track_of($c,$part,$net) * $pitch}]
        }
        set ytrack [expr {$ytrack - $ntracks($c,$part) * $pitch - 0.3}]
    }
    set y [expr {min($ytrack + $pitch - 0.45, $y - 1.2)}]
    if {$c == $nrows} break
    set wmax [lindex $row_shapes $c 1]
    if {$c % 2 == 0} {
        set row_line($c) [expr {$y - 0.5}]
        set y [expr {$y - 0.5 - $wmax}]
    } else {
        set row_line($c) [expr {$y - $wmax}]
        set y [expr {$y - $wmax - 0.5}]
    }
}
set bottom $y

# paint in row coordinates, where u runs from the gate-side edge of the diffusion into it
proc urect {layer x1 u1 x2 u2} {
    global row_line current_row
    set yl $row_line($current_row)
    if {$current_row % 2 == 0} {
        rect $layer $x1 [expr {$yl - $u2}] $x2 [expr {$yl - $u1}]
    } else {
        rect $layer $x1 [expr {$yl + $u1}] $x2 [expr {$yl + $u2}]
    }
}
proc u_to_y {u} {
    global row_line current_row
    if {$current_row % 2 == 0} { return [expr {$row_line($current_row) - $u}] }
    return [expr {$row_line($current_row) + $u}]
}

# draw a stub on metal1 from a point in a row to its track, with a via at the end
proc stub {x u net side} {
    global current_row track_y
    set key [channel_of $current_row $side]
    set yt $track_y($key,$net)
    set y0 [u_to_y $u]
    set dir [expr {$yt > $y0 ? 1 : -1}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $yt + $dir * 0.215)}] [expr {$x + 0.13}] [expr {max($y0, $yt + $dir * 0.215)}]
    rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
}

# draw devices and taps
puts "slice: drawing devices"
set right 0
for {set current_row 0} {$current_row < $nrows} {incr current_row} {
    lassign [lindex $row_shapes $current_row] type wmax shapes xend
    set right [expr {max($right, $xend - $gap)}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set tap [expr {$type eq "n" ? "psd" : "nsd"}]
    set tap_contact [expr {$type eq "n" ? "psc" : "nsc"}]
    foreach shape $shapes {
        lassign $shape kind x w l nets
        if {$kind eq "tap"} {
            set cx [expr {$x + 0.145}]
            urect $tap $x 0 [expr {$x + 0.29}] $w
            urect $tap_contact [expr {$cx - 0.085}] 0.12 [expr {$cx + 0.085}] [expr {$w - 0.12}]
            urect locali [expr {$cx - 0.085}] 0.04 [expr {$cx + 0.085}] [expr {$w - 0.04}]
            urect viali [expr {$cx - 0.085}] 0.125 [expr {$cx + 0.085}] 0.295
            stub $cx 0.065 [expr {$type eq "n" ? "VSS" : "VDD"}] s
            continue
        }
        set gx [expr {$x + 0.29 + $l / 2.0}]
        set pad [expr {max(0.165, $l / 2.0)}]
        urect $diff $x 0 [expr {$x + 0.58 + $l}] $w
        urect poly [expr {$x + 0.29}] -0.2 [expr {$x + 0.29 + $l}] [expr {$w + 0.13}]
        urect poly [expr {$gx - $pad}] -0.485 [expr {$gx + $pad}] -0.155
        urect pc [expr {$gx - 0.085}] -0.405 [expr {$gx + 0.085}] -0.235
        urect locali [expr {$gx - 0.165}] -0.405 [expr {$gx + 0.165}] -0.235
        urect viali [expr {$gx - 0.085}] -0.405 [expr {$gx + 0.085}] -0.235
        stub $gx -0.175 [lindex $nets 1] g
        foreach cx [list [expr {$x + 0.145}] [expr {$x + 0.435 + $l}]] net [list [lindex $nets 0] [lindex $nets 2]] {
            urect $contact [expr {$cx - 0.085}] 0.06 [expr {$cx + 0.085}] [expr {$w - 0.06}]
            urect locali [expr {$cx - 0.085}] -0.02 [expr {$cx + 0.085}] [expr {$w + 0.02}]
            urect viali [expr {$cx - 0.085}] [expr {$w - 0.23}] [expr {$cx + 0.085}] [expr {$w - 0.06}]
            stub $cx [expr {$w - 0.29}] $net s
        }
    }
}

# draw one n-well per p row, merged across the channel between two p rows
set previous ""
for {set current_row 0} {$current_row < $nrows} {incr current_row} {
    lassign [lindex $row_shapes $current_row] type wmax
    if {$type eq "p"} {
        set edges [list [u_to_y -0.3] [u_to_y [expr {$wmax + 0.18}]]]
        set top [tcl::mathfunc::max {*}$edges]
        rect nwell 0.22 [tcl::mathfunc::min {*}$edges] [expr {$right + 0.18}] $top
        if {$previous eq "p"} {
            rect nwell 0.22 $top [expr {$right + 0.18}] $well_bottom
        }
        set well_bottom [tcl::mathfunc::min {*}$edges]
    }
    set previous $type
}

# draw the spines
puts "slice: drawing tracks and spines"
foreach net [array names spine] {
    set sx $spine($net)
    set ys {}
    foreach name [array names track_y *,$net] { lappend ys $track_y($name) }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    set upper [expr {[lsearch -exact $upper_nets $net] >= 0}]
    if {$upper} {
        rect metal4 [expr {$sx - $spine_width / 2}] [expr {$lo - 0.17}] [expr {$sx + $spine_width / 2}] [expr {$hi + 0.17}]
    } else {
        rect metal3 [expr {$sx - $spine_width / 2}] [expr {$lo - 0.17}] [expr {$sx + $spine_width / 2}] [expr {$hi + 0.17}]
    }
    set ys [lsort -real $ys]
    if {$upper} {
        # join landings closer than 1 um, which would otherwise stand too close on metal3
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            if {$y2 - $y1 < 1.0} { rect metal3 [expr {$sx - 0.2}] $y1 [expr {$sx + 0.2}] $y2 }
        }
    }
    foreach yt $ys {
        rect via2 [expr {$sx - 0.14}] [expr {$yt - 0.14}] [expr {$sx + 0.14}] [expr {$yt + 0.14}]
        if {$upper} {
            # metal3 landing of 0.40 by 0.62 um (its minimum area) under the via to metal4
            rect metal3 [expr {$sx - 0.2}] [expr {$yt - 0.31}] [expr {$sx + 0.2}] [expr {$yt + 0.31}]
            rect via3 [expr {$sx - 0.16}] [expr {$yt - 0.16}] [expr {$sx + 0.16}] [expr {$yt + 0.16}]
        }
    }
}
set right [expr {max($right, $origin + $last_column * $spine_pitch + 0.2)}]
puts "slice: [expr {$last_column + 1}] spine columns, width [format %.2f [expr {$right + 0.4}]] um"

# draw the tracks on metal2
foreach name [array names track_y] {
    set xs $track_x($name)
    set yt $track_y($name)
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.225}] [expr {$yt - 0.14}] [expr {[tcl::mathfunc::max {*}$xs] + 0.225}] [expr {$yt + 0.14}]
}

# label the ports on their first track
set ports {BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PCB KEEPB0 KEEPB1 KEEPB2 KEEPB3 HOLD0 HOLD1 HOLD2 HOLD3 SEL0 SEL1 SEL2 SEL3 DLEQB WDE D SAE Q VDD VSS}
set index 1
foreach net $ports {
    set names [lsort [array names track_y *,$net]]
    if {![llength $names]} { puts "slice: no track for port $net"; continue }
    set name [lindex $names 0]
    set xs $track_x($name)
    set yt $track_y($name)
    set x [expr {[tcl::mathfunc::min {*}$xs] - 0.225}]
    box [format %.3fum $x] [format %.3fum [expr {$yt - 0.14}]] [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$yt + 0.14}]]
    label $net c metal2
    port make $index
    incr index
}

# check the rules and write the GDS
puts "slice: checking design rules"
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "slice: Magic DRC errors: $errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach b [lrange $boxes 0 3] { puts "    at [lmap v $b {format %.3f [expr {$v * 0.005}]}] um" }
    }
}
puts "slice: writing $out/slice.gds"
gds write [file join $out slice.gds]
quit -noprompt
