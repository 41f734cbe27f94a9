set root [file dirname [file dirname [file normalize [info script]]]]
set outdir [file join $root build layout]
file mkdir $outdir
cd $outdir

# no cell of an earlier run may be read back
file delete {*}[glob -nocomplain *.mag *.gds *.ext]

# floorplan

# ota1 rows from the outer edge to the axis, sizes as in the schematic:
# mos model w-per-finger l fingers {gate drain source body}
# res model length segments {one two}, cap size {top bottom}
# Magic extracts a 16-run snake 1.95 um shorter than its runs, so the
# runs of xsensep and xsensen are 27.17 um for 432.8 um in all.
set ota_row_a {
    xzp        res sky130_fd_pr__res_high_po_2p85 3.35 1 {outp zerop}
    xdrvp      mos sky130_fd_pr__nfet_01v8 5 0.5 10 {firstp outp vss vss}
    xsinkp     mos sky130_fd_pr__nfet_01v8 1.6 1 4 {ib firstp vss vss}
    xinp       mos sky130_fd_pr__nfet_01v8_lvt 7.5 1 8 {gp firstp tail vss}
    xtail      mos sky130_fd_pr__nfet_01v8 8 1 16 {ib tail vss vss}
    xinn       mos sky130_fd_pr__nfet_01v8_lvt 7.5 1 8 {gn firstn tail vss}
    xsinkn     mos sky130_fd_pr__nfet_01v8 1.6 1 4 {ib firstn vss vss}
    xdrvn      mos sky130_fd_pr__nfet_01v8 5 0.5 10 {firstn outn vss vss}
    xzn        res sky130_fd_pr__res_high_po_2p85 3.35 1 {outn zeron}
    xbias      mos sky130_fd_pr__nfet_01v8 2 1 4 {ib ib vss vss}
    xrefp      mos sky130_fd_pr__nfet_01v8 3.85 1 4 {ib biasp vss vss}
    xtailsense mos sky130_fd_pr__nfet_01v8 8 1 4 {ib tailsense vss vss}
    xcmsense   mos sky130_fd_pr__nfet_01v8_lvt 2 0.5 8 {sense cmfb tailsense vss}
    xdegen     res sky130_fd_pr__res_high_po_0p69 4 1 {tailsense tailref}
    xcmref     mos sky130_fd_pr__nfet_01v8_lvt 2 0.5 8 {vcm cmref tailref vss}
    xtailref   mos sky130_fd_pr__nfet_01v8 8 1 4 {ib tailref vss vss}
    xsensep    res sky130_fd_pr__res_high_po_0p69 27.17 16 {outp sense}
    xbypassp   cap 20 {outp sense}
    xbypassn   cap 20 {outn sense}
    xsensen    res sky130_fd_pr__res_high_po_0p69 27.17 16 {outn sense}
}
set ota_row_b {
    xccp       cap 28 {zerop firstp}
    xsrcp      mos sky130_fd_pr__pfet_01v8_lvt 8 1 12 {biasp outp vdd vdd}
    xloadp     mos sky130_fd_pr__pfet_01v8_lvt 5.5 1 8 {cmfb firstp vdd vdd}
    xdiodep    mos sky130_fd_pr__pfet_01v8_lvt 1.2 1 4 {biasp biasp vdd vdd}
    xcmdiode   mos sky130_fd_pr__pfet_01v8_lvt 5.1 1 4 {cmfb cmfb vdd vdd}
    xrefdiode  mos sky130_fd_pr__pfet_01v8_lvt 5.1 1 4 {cmref cmref vdd vdd}
    xloadn     mos sky130_fd_pr__pfet_01v8_lvt 5.5 1 8 {cmfb firstn vdd vdd}
    xsrcn      mos sky130_fd_pr__pfet_01v8_lvt 8 1 12 {biasp outn vdd vdd}
    xccn       cap 28 {zeron firstn}
}

# ota1 channel tracks, first one next to row a
set ota_tracks {vss vdd vcm ib gp gn outp outn tail tailsense tailref biasp
    firstp firstn cmfb zerop zeron sense cmref}

# c1: A to D are the plate pairs {top bottom} of the xcip, xcin, xcqp and xcqn units
array set c1_pair {A {sip v1in} B {sin v1ip} C {sqp v1qn} D {sqn v1qp}}
set c1_rows {
    {A B C D D C B A A B C D D C B A}
    {C D A B B A D C C D A B B A D C}
}
set c1_unit 24.85
set c1_pitch_x 28.2
set c1_pitch_y 43.0

# Each plate net runs beside the net across its own capacitor, never beside
# its differential partner. The same order holds for the left trunks.
set c1_tracks {sip v1in sqp v1qn sin v1ip sqn v1qp}
set right_trunks {sqp v1qn sip v1in sqn v1qp sin v1ip}

# rc1: rows top to bottom, four segments in series for each resistor
# (E xrcip, F xrcin, G xrcqp, H xrcqn), a pair above and a pair below the middle
#   E E G G F F H H H H F F G G E E
# left ends: net, or the jumper to the other pair of the same resistor
set rc1_length 164.25
set rc1_pitch 3.98
array set rc1_left {
    0 v1qn 15 sip 2 v1ip 13 sqp 4 v1qp 11 sin 6 v1in 9 sqn
    1 jumpE 14 jumpE 3 jumpG 12 jumpG 5 jumpF 10 jumpF 7 jumpH 8 jumpH
}
array set rc1_jumper_offset {jumpE 4.0 jumpG 6.0 jumpF 8.0 jumpH 10.0}

set axis_gap 16.0

# drawing primitives, in um on the 5 nm grid

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [on_grid [expr {min($x1, $x2)}]]
    set right [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top [on_grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

array set via_size {via1 0.26 via2 0.28 via3 0.32}
array set via_below {via1 metal1 via2 metal2 via3 metal3}
array set via_above {via1 metal2 via2 metal3 via3 metal4}

proc via {kind x y} {
    global via_size via_below via_above
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$via_size($kind) / 2.0}]
    # 0.5 um pads meet the metal3 minimum area where a stack stands alone
    set pad [expr {$kind in {via2 via3} ? 0.25 : $half + 0.06}]
    rect $via_below($kind) [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $via_above($kind) [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 up to metal3
proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

proc label_port {name layer x y index} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

# kit devices, one generated cell for each parameter set, placed by its origin

array set generated {}

proc device {model x y orient args} {
    global generated
    set key "$model $args"
    if {![info exists generated($key)]} {
        set use generated[array size generated]
        box values 0 0 0 0
        magic::gencell sky130::$model $use {*}$args
        set generated($key) [instance list celldef $use]
        select cell $use
        delete
        select clear
    }
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $generated($key) $orient child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# Fingers strapped by a gate bar on metal1 over the top contacts and source and
# drain bars on metal2. The access points of body, source, drain and gate
# lie 1.6 um apart on metal3, so the fingers must span at least 4.1 um.
proc mosfet {model x y w l nf} {
    device $model $x $y 0 w $w l $l nf $nf viagb 100
    set pitch [expr {$l + 0.29}]
    set span [expr {$nf * $pitch / 2.0}]
    set reach [expr {$span + 0.35}]
    set half [expr {$w / 2.0}]

    # gate bar
    set gate_y [expr {$y + $half + 0.5}]
    rect metal1 [expr {$x - $span + 0.27}] [expr {$y + $half + 0.205}] \
        [expr {$x + max($span - 0.27, 2.59)}] [expr {$y + $half + 0.69}]
    stack [expr {$x + 2.4}] $gate_y

    # source and drain bars
    set drain_y [expr {$y + $half - 0.3}]
    set source_y [expr {$y - $half + 0.3}]
    horizontal metal2 $drain_y [expr {$x - $reach}] [expr {$x + $reach}] 0.4
    horizontal metal2 $source_y [expr {$x - $reach}] [expr {$x + $reach}] 0.4
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {via via1 $strip $source_y} else {via via1 $strip $drain_y}
    }
    via via2 [expr {$x - 0.8}] $source_y
    via via2 [expr {$x + 0.8}] $drain_y

    # body, on the bottom side of the guard ring
    set body_y [expr {$y - $half - 0.81}]
    rect metal1 [expr {$x - $span - 0.545}] [expr {$body_y - 0.19}] \
        [expr {$x + $span + 0.545}] [expr {$body_y + 0.19}]
    stack [expr {$x - 2.4}] $body_y

    return [list [list [expr {$x + 2.4}] $gate_y] [list [expr {$x + 0.8}] $drain_y] \
        [list [expr {$x - 0.8}] $source_y] [list [expr {$x - 2.4}] $body_y]]
}

# Toward is 1 when the channel lies above. The top plate leaves on metal4 and
# lands on metal3 past the bottom plate, the bottom plate leaves on metal3.
proc mimcap {x y size toward} {
    device sky130_fd_pr__cap_mim_m3_1 $x $y 0 w $size l $size
    set plate_edge [expr {$y + $toward * ($size / 2.0 + 0.2)}]
    set top_edge [expr {$y + $toward * ($size / 2.0 - 0.195)}]
    set top_x [expr {$x - 4.8}]
    set bottom_x [expr {$x + 4.8}]
    # metal3 keeps 1.34 um from the capacitor
    set landing [expr {$plate_edge + $toward * 1.6}]
    vertical metal4 $top_x $top_edge [expr {$landing + $toward * 0.22}] 0.6
    via via3 $top_x $landing
    vertical metal3 $bottom_x [expr {$plate_edge - $toward * 0.5}] $plate_edge 0.4
    return [list [list $top_x $landing] [list $bottom_x $plate_edge]]
}

# Straight or snaked, standing upright with its ends toward the channel above.
# Each end is carried on metal1 over to a column at an offset from x.
proc resistor {model x y length segments offset} {
    if {$segments > 1} {
        device $model $x $y v l $length nx $segments snake 1
        # a snake ends in one row, its contacts on local interconnect only
        set end_x [expr {($segments - 1) / 2.0 * 1.17}]
        set end_y [expr {$y + $length / 2.0 + 0.26}]
        set ends [list [list [expr {$x - $end_x}] $end_y] [list [expr {$x + $end_x}] $end_y]]
        foreach end $ends {
            lassign $end px py
            rect mcon [expr {$px - 0.17}] [expr {$py - 0.7}] [expr {$px + 0.17}] [expr {$py + 0.7}]
            rect metal1 [expr {$px - 0.23}] [expr {$py - 0.76}] [expr {$px + 0.23}] [expr {$py + 0.76}]
        }
    } else {
        device $model $x $y v l $length
        set end_y [expr {$length / 2.0 + 0.9975}]
        set ends [list [list $x [expr {$y + $end_y}]] [list $x [expr {$y - $end_y}]]]
    }
    set points {}
    foreach end $ends column [list [expr {$x - $offset}] [expr {$x + $offset}]] {
        lassign $end px py
        rect metal1 [expr {min($px, $column) - 0.19}] [expr {$py - 0.19}] \
            [expr {max($px, $column) + 0.19}] [expr {$py + 0.19}]
        stack $column $py
        lappend points [list $column $py]
    }
    return $points
}

# ota1

# Row a sits under the channel and row b over it. Every terminal rises or
# falls on metal3 to its metal2 track. Row a uses the columns on multiples of
# 1.6 um and row b those between, so that no two terminals meet.

set track_pitch 1.0
set index 0
foreach net $ota_tracks {
    set track($net) [expr {1.5 + $index * $track_pitch}]
    incr index
}
set channel_height [expr {$track([lindex $ota_tracks end]) + 1.5}]
set ota_bottom 0.0
set terminals {}

proc column {cursor half phase} {
    return [expr {ceil(($cursor + $half - $phase) / 1.6) * 1.6 + $phase}]
}

proc lowest {y} {
    global ota_bottom
    set ota_bottom [expr {min($ota_bottom, $y)}]
}

proc attach {nets points} {
    global terminals
    foreach net $nets point $points {
        lappend terminals [list $net {*}$point]
    }
}

proc place_mos {row cursor model w l nf nets} {
    global channel_height
    set span [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
    set x [column $cursor $span [expr {$row eq "a" ? 0.8 : 0.0}]]
    if {$row eq "a"} {
        set y [expr {-1.0 - $w / 2.0 - 0.785}]
        lowest [expr {$y - $w / 2.0 - 1.0}]
    } else {
        set y [expr {$channel_height + 1.0 + $w / 2.0 + 1.0}]
    }
    attach $nets [mosfet $model $x $y $w $l $nf]
    return [expr {$x + $span + 2.0}]
}

proc place_cap {row cursor size nets} {
    global channel_height
    set half [expr {$size / 2.0 + 0.93}]
    set x [column $cursor $half [expr {$row eq "a" ? 0.0 : 0.8}]]
    if {$row eq "a"} {
        set y [expr {-2.0 - $size / 2.0 - 0.2}]
        lowest [expr {$y - $size / 2.0 - 0.2}]
        attach $nets [mimcap $x $y $size 1]
    } else {
        set y [expr {$channel_height + 2.0 + $size / 2.0 + 0.2}]
        attach $nets [mimcap $x $y $size -1]
    }
    return [expr {$x + $half + 2.0}]
}

proc place_res {row cursor model length segments nets} {
    if {$row ne "a"} {error "resistors stand in row a only"}
    if {$segments > 1} {
        set half [expr {($segments - 1) / 2.0 * 1.17 + 0.91}]
        set height [expr {$length / 2.0 + 1.905}]
        set offset [expr {max(floor(($segments - 1) / 2.0 * 1.17 / 1.6) * 1.6, 0.8)}]
    } else {
        set half 1.99
        set height [expr {$length / 2.0 + 2.645}]
        set offset 0.8
    }
    set phase [expr {abs(fmod($offset, 1.6)) < 0.01 ? 0.0 : 0.8}]
    set x [column $cursor $half $phase]
    set y [expr {-1.5 - $height}]
    lowest [expr {$y - $height}]
    attach $nets [resistor $model $x $y $length $segments $offset]
    return [expr {$x + $half + 2.0}]
}

proc place_row {row devices} {
    # the outer 6 um carry the output drops
    set cursor 6.0
    foreach line [split $devices \n] {
        if {[llength $line] == 0} continue
        set parameters [lassign $line name kind]
        set cursor [place_$kind $row $cursor {*}$parameters]
    }
    return $cursor
}

proc draw_ota {} {
    global ota_row_a ota_row_b track terminals ota_width ota_bottom

    set ota_width [expr {max([place_row a $ota_row_a], [place_row b $ota_row_b]) + 2.0}]

    # stubs to the tracks
    foreach net [array names track] {
        set low($net) 1e9
        set high($net) -1e9
    }
    foreach terminal $terminals {
        lassign $terminal net x y
        vertical metal3 $x $y $track($net) 0.4
        via via2 $x $track($net)
        set low($net) [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
    }

    # tracks, supplies and inputs out to the inner edge
    foreach net [array names track] {
        set left [expr {$low($net) - 0.2}]
        set right [expr {$high($net) + 0.2}]
        if {$net in {vss vdd vcm ib gp gn}} {set right $ota_width}
        if {$net eq "outp"} {set left 0.8}
        if {$net eq "outn"} {set left 2.8}
        horizontal metal2 $track($net) $left $right 0.4
    }

    # output drops in the outer zone
    set ota_bottom [expr {$ota_bottom - 1.0}]
    foreach {net x} {outp 1.0 outn 3.0} {
        via via2 $x $track($net)
        vertical metal3 $x $ota_bottom $track($net) 0.6
    }
}

# c1 array

# Two active rows of sixteen units inside a ring of dummies. A channel of
# metal3 tracks runs under each active row and the plates reach it on metal4.
proc c1_track_y {row_y index} {
    return [expr {$row_y - 12.625 - 2.0 - $index * 2.0}]
}

proc draw_c1 {} {
    global c1_unit c1_pitch_x c1_pitch_y c1_tracks c1_rows c1_pair trunk c1_top c1_bottom
    set columns [expr {[llength [lindex $c1_rows 0]] + 2}]
    set rows [expr {[llength $c1_rows] + 2}]
    set ring_left [expr {-($columns - 1) / 2.0 * $c1_pitch_x - 14.5}]
    set ring_right [expr {($columns - 1) / 2.0 * $c1_pitch_x + 14.6}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $c1_pitch_y}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {($column - ($columns - 1) / 2.0) * $c1_pitch_x}]
            device sky130_fd_pr__cap_mim_m3_1 $x $y 0 w $c1_unit l $c1_unit
            set top_x [expr {$x - 6.0}]
            set bottom_x [expr {$x + 13.095}]
            if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
                # dummy, both plates on the vss bar under its row
                vertical metal4 $top_x [expr {$y - 12.23}] [expr {$y - 13.9}] 1.0
                vertical metal4 $bottom_x [expr {$y - 12.565}] [expr {$y - 13.9}] 0.48
                set left [expr {$column == 0 ? $ring_left : $top_x - 0.5}]
                set right [expr {$column == $columns - 1 ? $ring_right : $bottom_x + 0.24}]
                horizontal metal4 [expr {$y - 13.6}] $left $right 0.6
                continue
            }
            set unit [lindex $c1_rows [expr {$row - 1}] [expr {$column - 1}]]
            lassign $c1_pair($unit) top bottom
            set top_y [c1_track_y $y [lsearch $c1_tracks $top]]
            set bottom_y [c1_track_y $y [lsearch $c1_tracks $bottom]]
            vertical metal4 $top_x [expr {$y - 12.23}] [expr {$top_y - 0.22}] 1.0
            via via3 $top_x $top_y
            vertical metal4 $bottom_x [expr {$y - 12.565}] [expr {$bottom_y - 0.22}] 0.48
            via via3 $bottom_x $bottom_y
        }
        if {$row >= 1 && $row <= $rows - 2} {
            foreach net $c1_tracks {
                set track_y [c1_track_y $y [lsearch $c1_tracks $net]]
                horizontal metal3 $track_y [expr {$trunk(left,$net) - 0.5}] [expr {$trunk(right,$net) + 0.5}] 0.6
                via via3 $trunk(left,$net) $track_y
                via via3 $trunk(right,$net) $track_y
            }
        }
    }

    # vss ring, the dummy rows joined outside the array
    set top_bar [expr {($rows - 1) * $c1_pitch_y - 13.6}]
    vertical metal4 $ring_left -13.9 [expr {$top_bar + 0.3}] 0.6
    vertical metal4 $ring_right -13.9 [expr {$top_bar + 0.3}] 0.6
    horizontal metal4 -13.6 $ring_left $ring_right 0.6
    horizontal metal4 $top_bar $ring_left $ring_right 0.6

    set c1_top [expr {($rows - 1) * $c1_pitch_y + 12.625}]
    set c1_bottom [expr {[c1_track_y $c1_pitch_y [expr {[llength $c1_tracks] - 1}]] - 0.5}]
}

# rc1 array

# Segments lie across, a dummy above and below. Neighbours join on metal1 at
# the right end. At the left end metal2 runs out to a jumper riser on metal3
# or to the net's trunk.
proc draw_rc1 {top_y} {
    global rc1_length rc1_pitch rc1_left rc1_jumper_offset trunk rc1_bottom rc1_dummies
    set end_x [expr {$rc1_length / 2.0 + 0.9975}]
    for {set row -1} {$row <= 16} {incr row} {
        set y($row) [expr {$top_y - 1.99 - ($row + 1) * $rc1_pitch}]
        device sky130_fd_pr__res_high_po_2p85 0 $y($row) 90 l $rc1_length
    }

    # dummies shorted end to end
    foreach row {-1 16} {
        horizontal metal1 $y($row) -$end_x $end_x 0.5
        lappend rc1_dummies $y($row)
    }

    # right-end pairs
    foreach row {0 2 4 6 8 10 12 14} {
        vertical metal1 $end_x $y($row) $y([expr {$row + 1}]) 1.0
    }

    # left ends
    foreach {row net} [array get rc1_left] {
        via via1 -$end_x $y($row)
        if {[info exists rc1_jumper_offset($net)]} {
            set x [expr {-$end_x - $rc1_jumper_offset($net)}]
            lappend riser($net) $y($row)
        } else {
            set x $trunk(left,$net)
            via via3 $x $y($row)
        }
        horizontal metal2 $y($row) $x -$end_x 0.4
        via via2 $x $y($row)
    }
    foreach net [array names riser] {
        set x [expr {-$end_x - $rc1_jumper_offset($net)}]
        vertical metal3 $x [tcl::mathfunc::min {*}$riser($net)] [tcl::mathfunc::max {*}$riser($net)] 0.4
    }
    set rc1_bottom [expr {$y(16) - 2.0}]
}

# int1

load ota1
draw_ota
save ota1

# trunks beside the c1 array from the outside in
set ota_left [expr {-$ota_width - $axis_gap / 2.0}]
set trunk_inner [expr {([llength [lindex $c1_rows 0]] + 1) / 2.0 * $c1_pitch_x + 17.1}]
foreach left_net $c1_tracks right_net $right_trunks offset {14 12 10 8 6 4 2 0} {
    set trunk(left,$left_net) [expr {-$trunk_inner - $offset}]
    set trunk(right,$right_net) [expr {$trunk_inner + $offset}]
}

load int1
draw_c1
draw_rc1 -18.0

# amplifiers mirrored about the axis
set ota_y [expr {$c1_top + 8.0 - $ota_bottom}]
box values 0 0 0 0
getcell ota1 child 0 0 parent [on_grid $ota_left]um [on_grid $ota_y]um
getcell ota1 h child 0 0 parent [on_grid [expr {-$ota_left}]]um [on_grid $ota_y]um

# Outputs leave the drops on metal4 for their trunks. The one bound for the
# outer trunk crosses lower.
set ota_base [expr {$ota_y + $ota_bottom}]
foreach {side net drop height} {left v1ip 1.0 6.5 left v1in 3.0 5.0 right v1qp 1.0 6.5 right v1qn 3.0 5.0} {
    set x [expr {($side eq "left" ? 1 : -1) * ($ota_left + $drop)}]
    set y [expr {$c1_top + $height}]
    vertical metal3 $x $y [expr {$ota_base + 0.5}] 0.6
    via via3 $x $y
    horizontal metal4 $y $x $trunk($side,$net) 1.0
    set trunk_top($side,$net) [expr {$y + 0.5}]
}
# only the left trunks go on down to rc1
foreach side {left right} bottom [list $rc1_bottom $c1_bottom] {
    foreach net $c1_tracks {
        set top [expr {[info exists trunk_top($side,$net)] ? $trunk_top($side,$net) : $c1_top}]
        vertical metal4 $trunk($side,$net) $bottom $top 1.0
    }
}

# supplies and common mode across the axis
foreach net {vdd vss vcm} {
    horizontal metal2 [expr {$ota_y + $track($net)}] [expr {-$axis_gap / 2.0 - 0.5}] [expr {$axis_gap / 2.0 + 0.5}] 0.4
}

# vss spine down the axis, between the middle columns of c1, to the dummies
set spine_top [expr {$ota_y + $track(vss)}]
via via2 0 $spine_top
via via3 0 $spine_top
foreach dummy_y $rc1_dummies {
    stack 0 $dummy_y
    via via3 0 $dummy_y
}
vertical metal4 0 [tcl::mathfunc::min {*}$rc1_dummies] [expr {$spine_top + 0.22}] 0.4

# ports in the order of the int1 subcircuit
set index 1
foreach net {vdd vss vcm} {
    label_port $net metal2 -4.0 [expr {$ota_y + $track($net)}] $index
    incr index
}
proc inner_port {net ota_net side index} {
    global axis_gap ota_y track
    set x [expr {($side eq "left" ? -1 : 1) * ($axis_gap / 2.0 + 0.3)}]
    set y [expr {$ota_y + $track($ota_net)}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label_port $net metal2 $x $y $index
}
inner_port ibi ib left $index
inner_port ibq ib right [incr index]
incr index
foreach net {sip sin sqp sqn} {
    label_port $net metal4 $trunk(left,$net) [expr {$c1_top - 1.0}] $index
    incr index
}
foreach {net ota_net side} {gip gp left gin gn left gqp gp right gqn gn right} {
    inner_port $net $ota_net $side $index
    incr index
}
foreach net {v1ip v1in v1qp v1qn} {
    label_port $net metal4 $trunk(left,$net) [expr {$c1_top - 1.0}] $index
    incr index
}

save int1
gds write int1.gds
quit -noprompt
