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
# Each input pair is drawn as two units, p n n p between dummies, with
# the tail beside it.
set ota_row_a {
    xzp        res sky130_fd_pr__res_high_po_2p85 3.35 1 {outp zerop}
    xdrvp      mos sky130_fd_pr__nfet_01v8 5 0.5 10 {firstp outp vss vss}
    xsinkp     mos sky130_fd_pr__nfet_01v8 1.6 1 4 {ib firstp vss vss}
    xdummyl    mos sky130_fd_pr__nfet_01v8_lvt 7.5 1 4 {vss vss vss vss}
    xinp1      mos sky130_fd_pr__nfet_01v8_lvt 7.5 1 4 {gp firstp tail vss}
    xinn1      mos sky130_fd_pr__nfet_01v8_lvt 7.5 1 4 {gn firstn tail vss}
    xinn2      mos sky130_fd_pr__nfet_01v8_lvt 7.5 1 4 {gn firstn tail vss}
    xinp2      mos sky130_fd_pr__nfet_01v8_lvt 7.5 1 4 {gp firstp tail vss}
    xdummyr    mos sky130_fd_pr__nfet_01v8_lvt 7.5 1 4 {vss vss vss vss}
    xtail      mos sky130_fd_pr__nfet_01v8 8 1 16 {ib tail vss vss}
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
    xcsp3      mos sky130_fd_pr__nfet_03v3_nvt 2.1 0.5 16 {tune3 platep3 firstp vss}
    xcsp2      mos sky130_fd_pr__nfet_03v3_nvt 2.1 0.5 8 {tune2 platep2 firstp vss}
    xcsp1      mos sky130_fd_pr__nfet_03v3_nvt 2.1 0.5 4 {tune1 platep1 firstp vss}
    xcsp0      mos sky130_fd_pr__nfet_03v3_nvt 2.1 0.5 2 {tune0 platep0 firstp vss}
    xcsn0      mos sky130_fd_pr__nfet_03v3_nvt 2.1 0.5 2 {tune0 platen0 firstn vss}
    xcsn1      mos sky130_fd_pr__nfet_03v3_nvt 2.1 0.5 4 {tune1 platen1 firstn vss}
    xcsn2      mos sky130_fd_pr__nfet_03v3_nvt 2.1 0.5 8 {tune2 platen2 firstn vss}
    xcsn3      mos sky130_fd_pr__nfet_03v3_nvt 2.1 0.5 16 {tune3 platen3 firstn vss}
}
set ota_row_b {
    xccp       cap 24.08 {firstp zerop}
    xcbp3      cap 16.36 {platep3 zerop}
    xcbp2      cap 11.51 {platep2 zerop}
    xcbp1      cap 8.09 {platep1 zerop}
    xcbp0      cap 5.66 {platep0 zerop}
    xctp3      mos sky130_fd_pr__pfet_01v8_lvt 1.2 1 2 {tune3 platep3 zerop platep3}
    xctp2      mos sky130_fd_pr__pfet_01v8_lvt 1.2 1 2 {tune2 platep2 zerop platep2}
    xctp1      mos sky130_fd_pr__pfet_01v8_lvt 1.2 1 2 {tune1 platep1 zerop platep1}
    xctp0      mos sky130_fd_pr__pfet_01v8_lvt 1.2 1 2 {tune0 platep0 zerop platep0}
    xsrcp      mos sky130_fd_pr__pfet_01v8_lvt 8 1 12 {biasp outp vdd vdd}
    xloadp     mos sky130_fd_pr__pfet_01v8_lvt 5.5 1 8 {cmfb firstp vdd vdd}
    xdiodep    mos sky130_fd_pr__pfet_01v8_lvt 1.2 1 4 {biasp biasp vdd vdd}
    xcmdiode   mos sky130_fd_pr__pfet_01v8_lvt 5.1 1 4 {cmfb cmfb vdd vdd}
    xrefdiode  mos sky130_fd_pr__pfet_01v8_lvt 5.1 1 4 {cmref cmref vdd vdd}
    xloadn     mos sky130_fd_pr__pfet_01v8_lvt 5.5 1 8 {cmfb firstn vdd vdd}
    xsrcn      mos sky130_fd_pr__pfet_01v8_lvt 8 1 12 {biasp outn vdd vdd}
    xctn0      mos sky130_fd_pr__pfet_01v8_lvt 1.2 1 2 {tune0 platen0 zeron platen0}
    xctn1      mos sky130_fd_pr__pfet_01v8_lvt 1.2 1 2 {tune1 platen1 zeron platen1}
    xctn2      mos sky130_fd_pr__pfet_01v8_lvt 1.2 1 2 {tune2 platen2 zeron platen2}
    xctn3      mos sky130_fd_pr__pfet_01v8_lvt 1.2 1 2 {tune3 platen3 zeron platen3}
    xcbn0      cap 5.66 {platen0 zeron}
    xcbn1      cap 8.09 {platen1 zeron}
    xcbn2      cap 11.51 {platen2 zeron}
    xcbn3      cap 16.36 {platen3 zeron}
    xccn       cap 24.08 {firstn zeron}
}

# ota1 channel tracks, first one next to row a
set ota_tracks {vss vdd vcm ib gp gn outp outn tail tailsense tailref biasp
    firstp firstn cmfb zerop zeron sense cmref platep0 platep1 platep2 platep3
    platen0 platen1 platen2 platen3 tune0 tune1 tune2 tune3}

# c1 banks and the bank of rcref, one column of the table each:
# summing net, output net, prefix of the inner plates, code lines
array set bank {
    A {sip v1in pip tune}
    B {sin v1ip pin tune}
    C {sqp v1qn pqp tune}
    D {sqn v1qp pqn tune}
    E {x rcn pr cal}
}
set bank_order {A C B D E}

# Rows top to bottom, each unit a bank and its part: F the fixed part (top
# plate on the summing net), 0 to 3 the branches (top plate on the inner
# plate). Every part of every bank has its centroid on the same point, and
# so do the I units (A, B) and the Q units (C, D) of each part.
set c1_rows {
    {AF BF CF DF EF EF DF CF BF AF AF BF CF DF EF EF DF CF BF AF}
    {CF DF AF BF EF EF BF AF DF CF CF DF AF BF EF EF BF AF DF CF}
    {A3 B3 C3 D3 E3 E3 D3 C3 B3 A3 A3 B3 C3 D3 E3 E3 D3 C3 B3 A3}
    {C3 D3 A3 B3 E3 E3 B3 A3 D3 C3 C3 D3 A3 B3 E3 E3 B3 A3 D3 C3}
    {A1 B1 C1 D1 E1 EF D0 CF B0 AF A0 BF C0 DF E0 E1 D1 C1 B1 A1}
    {A2 B2 C2 D2 E2 E2 D2 C2 B2 A2 A2 B2 C2 D2 E2 E2 D2 C2 B2 A2}
    {CF DF AF BF EF EF BF AF DF CF CF DF AF BF EF EF BF AF DF CF}
    {AF BF CF DF EF EF DF CF BF AF AF BF CF DF EF EF DF CF BF AF}
}
set c1_fixed 13.8
set c1_branch 13.71
set c1_pitch_x 17.45

# Switches and ties stand right of the array in the band of a row and reach
# the channel under it (down) or the one over it (up):
# band, channel, part, branch, model, w-per-finger, l, fingers
set bank_devices {
    2 2 switch 3 sky130_fd_pr__nfet_03v3_nvt 5 0.5 16
    3 2 tie 3 sky130_fd_pr__pfet_01v8_lvt 1.2 1 2
    4 4 switch 1 sky130_fd_pr__nfet_03v3_nvt 2.5 0.5 8
    4 4 switch 0 sky130_fd_pr__nfet_03v3_nvt 1.25 0.5 8
    5 4 tie 1 sky130_fd_pr__pfet_01v8_lvt 1.2 1 2
    5 4 tie 0 sky130_fd_pr__pfet_01v8_lvt 1.2 1 2
    6 5 switch 2 sky130_fd_pr__nfet_03v3_nvt 5 0.5 8
    6 5 tie 2 sky130_fd_pr__pfet_01v8_lvt 1.2 1 2
}

# Each plate net runs beside the net across its own capacitor, never beside
# its differential partner. The same order holds for the left trunks, with
# those of rcref outermost.
set c1_tracks {x rcn sip v1in sqp v1qn sin v1ip sqn v1qp}
set right_trunks {sqp v1qn sip v1in sqn v1qp sin v1ip}
set control_lines {cal0 cal1 cal2 cal3 tune0 tune1 tune2 tune3}

# rc1: rows top to bottom, four segments in series for each resistor
# (E xrcip, F xrcin, G xrcqp, H xrcqn), a pair above and a pair below the middle,
# then the segment of rcref (R)
#   E E G G F F H H H H F F G G E E R
# left ends: net, or the jumper to the other pair of the same resistor
set rc1_length 164.25
set rc1_pitch 3.98
array set rc1_left {
    0 v1qn 15 sip 2 v1ip 13 sqp 4 v1qp 11 sin 6 v1in 9 sqn 16 x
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
# lie 1.6 um apart on metal3; the gate and body bars reach past the fingers
# of a narrow device to the outer two. Fingers must be at least 1.2 um wide
# to keep the source and drain bars apart.
proc ring_gap {model} {
    # the thick-oxide generator draws its guard ring 0.18 um further out
    return [expr {[string match *03v3* $model] ? 0.18 : 0.0}]
}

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
    set body_y [expr {$y - $half - 0.81 - [ring_gap $model]}]
    rect metal1 [expr {$x - max($span + 0.545, 2.69)}] [expr {$body_y - 0.19}] \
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
    # a top plate under 10 um wide does not reach 4.8 um left of the centre
    set offset [expr {$size < 10.0 ? 1.6 : 4.8}]
    set top_x [expr {$x - $offset}]
    set bottom_x [expr {$x + $offset}]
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
    set gap [ring_gap $model]
    set span [expr {max($nf * ($l + 0.29) / 2.0 + 0.57 + $gap, 2.95)}]
    set x [column $cursor $span [expr {$row eq "a" ? 0.8 : 0.0}]]
    if {$row eq "a"} {
        set y [expr {-1.0 - $w / 2.0 - 0.785 - $gap}]
        lowest [expr {$y - $w / 2.0 - 1.0 - $gap}]
    } else {
        set y [expr {$channel_height + 1.0 + $w / 2.0 + 1.0 + $gap}]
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
    # the ends must land on the columns of row a
    set phase [expr {round($offset / 0.8) % 2 == 0 ? 0.0 : 0.8}]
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
        if {[string match tune* $net]} {
            set left -1.0
            set right $ota_width
        }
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

# Twenty columns of units in eight rows inside a ring of dummies. A channel
# of metal3 tracks runs under each row and the plates reach it on metal4.

# {top bottom} of the unit of a bank and part
proc part_nets {token} {
    global bank
    lassign $bank([string index $token 0]) summing output prefix
    set part [string index $token 1]
    if {$part eq "F"} {return [list $summing $output]}
    return [list $prefix$part $output]
}

# Tracks of a channel: for each bank the nets that its units and its
# switches or ties there need, then the code lines. A vss track shields the
# replica's bank from the others, so that its RC product does not depend on
# the state of the amplifiers.
proc channel_nets {row} {
    global c1_rows bank bank_order bank_devices
    foreach letter $bank_order {set need($letter) {}}
    foreach token [lindex $c1_rows $row] {
        lappend need([string index $token 0]) {*}[part_nets $token]
    }
    set controls {}
    foreach {band channel part bit model w l nf} $bank_devices {
        if {$channel != $row} continue
        foreach letter $bank_order {
            lassign $bank($letter) summing output prefix control
            lappend need($letter) $prefix$bit [expr {$part eq "switch" ? $summing : $output}]
            lappend controls $control$bit
        }
    }
    set nets {}
    foreach letter $bank_order {
        lassign $bank($letter) summing output prefix
        if {$letter eq "E"} {lappend nets vss}
        foreach net [list $summing ${prefix}0 ${prefix}1 ${prefix}2 ${prefix}3 $output] {
            if {$net in $need($letter)} {lappend nets $net}
        }
    }
    return [concat $nets [lsort -unique $controls]]
}

# Rows stack up from the bottom dummy row at y = 0, each as tall as its channel.
proc layout_rows {} {
    global c1_rows c1_fixed row_y channel
    set count [llength $c1_rows]
    set row_y($count) 0.0
    set y 0.0
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set channel($row) [channel_nets $row]
        set y [expr {$y + $c1_fixed + 0.4 + 1.75 + 2.0 * [llength $channel($row)]}]
        set row_y($row) $y
    }
    set row_y(-1) [expr {$y + 18.0}]
}

proc track_y {row net} {
    global row_y channel c1_fixed
    set index [lsearch -exact $channel($row) $net]
    if {$index < 0} {error "no track $net in the channel of row $row"}
    return [expr {$row_y($row) - $c1_fixed / 2.0 - 0.2 - 2.0 - $index * 2.0}]
}

# metal4 from a terminal on metal3 to its track
proc drop {x y row net} {
    set track [track_y $row $net]
    via via3 $x $y
    vertical metal4 $x $y $track 0.4
    via via3 $x $track
}

# Switches and ties right of the trunks, and jumpers for inner plates with
# tracks in two channels. Bands that reach down use the columns on multiples
# of 1.6 um and bands that reach up those between.
proc draw_zone {} {
    global bank bank_order bank_devices channel row_y zone_left zone_end zone_rows c1_rows
    set count [llength $c1_rows]
    set zone_rows {}
    set x $zone_left
    foreach letter $bank_order {
        set prefix [lindex $bank($letter) 2]
        foreach bit {0 1 2 3} {
            set rows {}
            for {set row 0} {$row < $count} {incr row} {
                if {"$prefix$bit" in $channel($row)} {lappend rows $row}
            }
            if {[llength $rows] < 2} continue
            set x [expr {$x + 1.6}]
            set top [track_y [lindex $rows 0] $prefix$bit]
            set bottom [track_y [lindex $rows end] $prefix$bit]
            via via3 $x $top
            via via3 $x $bottom
            vertical metal4 $x $bottom $top 0.4
            lappend zone_rows {*}$rows
        }
    }
    set start [expr {ceil(($x + 2.0) / 1.6) * 1.6}]
    set zone_end $start
    foreach {band reach part bit model w l nf} $bank_devices {
        lappend zone_rows $reach
        if {![info exists cursor($band)]} {set cursor($band) $start}
        set phase [expr {$band == $reach ? 0.0 : 0.8}]
        set half [expr {max($nf * ($l + 0.29) / 2.0 + 0.57 + [ring_gap $model], 2.95)}]
        foreach letter $bank_order {
            lassign $bank($letter) summing output prefix control
            set x [column $cursor($band) $half $phase]
            if {$part eq "switch"} {
                set nets [list $control$bit $prefix$bit $summing vss]
            } else {
                set nets [list $control$bit $prefix$bit $output $prefix$bit]
            }
            foreach net $nets point [mosfet $model $x $row_y($band) $w $l $nf] {
                drop {*}$point $reach $net
            }
            set cursor($band) [expr {$x + $half + 2.0}]
            set zone_end [expr {max($zone_end, $cursor($band))}]
        }
    }
    set zone_rows [lsort -unique -integer $zone_rows]
}

proc draw_c1 {} {
    global c1_rows c1_fixed c1_branch c1_pitch_x row_y channel trunk ring_left ring_right
    global zone_end zone_rows control_x c1_top c1_bottom
    set count [llength $c1_rows]
    set columns [expr {[llength [lindex $c1_rows 0]] + 2}]
    for {set row -1} {$row <= $count} {incr row} {
        set y $row_y($row)
        set bar [expr {$y - $c1_fixed / 2.0 - 1.175}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {($column - ($columns - 1) / 2.0) * $c1_pitch_x}]
            set dummy [expr {$row < 0 || $row == $count || $column == 0 || $column == $columns - 1}]
            set size $c1_fixed
            if {!$dummy} {
                set token [lindex $c1_rows $row [expr {$column - 1}]]
                if {[string index $token 1] ne "F"} {set size $c1_branch}
            }
            device sky130_fd_pr__cap_mim_m3_1 $x $y 0 w $size l $size
            set top_x [expr {$x - 6.0}]
            set bottom_x [expr {$x + $size / 2.0 + 0.67}]
            set top_start [expr {$y - $size / 2.0 + 0.195}]
            set bottom_start [expr {$y - $size / 2.0 - 0.14}]
            if {$dummy} {
                # both plates on the vss bar under its row
                vertical metal4 $top_x $top_start [expr {$bar - 0.3}] 1.0
                vertical metal4 $bottom_x $bottom_start [expr {$bar - 0.3}] 0.48
                set left [expr {$column == 0 ? $ring_left : $top_x - 0.5}]
                set right [expr {$column == $columns - 1 ? $ring_right : $bottom_x + 0.24}]
                horizontal metal4 $bar $left $right 0.6
                continue
            }
            lassign [part_nets $token] top bottom
            set top_y [track_y $row $top]
            set bottom_y [track_y $row $bottom]
            vertical metal4 $top_x $top_start [expr {$top_y - 0.22}] 1.0
            via via3 $top_x $top_y
            vertical metal4 $bottom_x $bottom_start [expr {$bottom_y - 0.22}] 0.48
            via via3 $bottom_x $bottom_y
        }
    }

    # Every track of a channel runs from the outer left trunk to the right
    # trunks, or on to the switches where the channel serves them.
    set outer_left [tcl::mathfunc::min {*}[lmap key [array names trunk left,*] {set trunk($key)}]]
    set outer_right [tcl::mathfunc::max {*}[lmap key [array names trunk right,*] {set trunk($key)}]]
    for {set row 0} {$row < $count} {incr row} {
        set right [expr {$row in $zone_rows ? $zone_end : $outer_right + 0.5}]
        foreach net $channel($row) {
            set y [track_y $row $net]
            set end [expr {[info exists control_x($net)] ? $control_x($net) + 0.5 : $right}]
            horizontal metal3 $y [expr {$outer_left - 0.5}] $end 0.6
            foreach side {left right} {
                if {[info exists trunk($side,$net)]} {via via3 $trunk($side,$net) $y}
            }
            if {[info exists control_x($net)]} {via via3 $control_x($net) $y}
            if {$net eq "vss"} {via via3 $ring_right $y}
        }
    }

    # vss ring, the dummy rows joined outside the array
    set top_bar [expr {$row_y(-1) - $c1_fixed / 2.0 - 1.175}]
    set bottom_bar [expr {$row_y($count) - $c1_fixed / 2.0 - 1.175}]
    vertical metal4 $ring_left [expr {$bottom_bar - 0.3}] [expr {$top_bar + 0.3}] 0.6
    vertical metal4 $ring_right [expr {$bottom_bar - 0.3}] [expr {$top_bar + 0.3}] 0.6
    horizontal metal4 $bottom_bar $ring_left $ring_right 0.6
    horizontal metal4 $top_bar $ring_left $ring_right 0.6

    set c1_top [expr {$row_y(-1) + $c1_fixed / 2.0 + 0.2}]
    set last [expr {$count - 1}]
    set c1_bottom [expr {[track_y $last [lindex $channel($last) end]] - 0.5}]
}

# rc1 array

# Segments lie across, a dummy above and below. Neighbours join on metal1 at
# the right end. At the left end metal2 runs out to a jumper riser on metal3
# or to the net's trunk. The segment of rcref ends in rcp on the right.
proc draw_rc1 {top_y} {
    global rc1_length rc1_pitch rc1_left rc1_jumper_offset trunk rc1_bottom rc1_dummies rcp_point
    set end_x [expr {$rc1_length / 2.0 + 0.9975}]
    for {set row -1} {$row <= 17} {incr row} {
        set y($row) [expr {$top_y - 1.99 - ($row + 1) * $rc1_pitch}]
        device sky130_fd_pr__res_high_po_2p85 0 $y($row) 90 l $rc1_length
    }

    # dummies shorted end to end
    foreach row {-1 17} {
        horizontal metal1 $y($row) -$end_x $end_x 0.5
        lappend rc1_dummies $y($row)
    }

    # right-end pairs
    foreach row {0 2 4 6 8 10 12 14} {
        vertical metal1 $end_x $y($row) $y([expr {$row + 1}]) 1.0
    }
    via via1 $end_x $y(16)
    horizontal metal2 $y(16) $end_x [expr {$end_x + 4.0}] 0.4
    set rcp_point [list [expr {$end_x + 3.5}] $y(16)]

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
    set rc1_bottom [expr {$y(17) - 2.0}]
}

# int1

load ota1
draw_ota
save ota1

layout_rows

# trunks beside the c1 array from the outside in, the switches beyond the right ones
set ota_left [expr {-$ota_width - $axis_gap / 2.0}]
set columns [expr {[llength [lindex $c1_rows 0]] + 2}]
set edge [expr {($columns - 1) / 2.0 * $c1_pitch_x}]
set ring_left [expr {-$edge - $c1_fixed / 2.0 - 2.1}]
set ring_right [expr {$edge + $c1_fixed / 2.0 + 2.175}]
set trunk_inner [expr {$ring_right + 2.5}]
foreach side {left right} nets [list $c1_tracks $right_trunks] sign {-1 1} {
    set offset [expr {2 * ([llength $nets] - 1)}]
    foreach net $nets {
        set trunk($side,$net) [expr {$sign * ($trunk_inner + $offset)}]
        incr offset -2
    }
}
set zone_left [expr {$trunk(right,[lindex $right_trunks 0]) + 2.5}]

load int1
draw_zone

# code lines beyond the switches and the amplifier
set x [expr {max($zone_end, $ota_width + $axis_gap / 2.0) + 3.0}]
foreach net $control_lines {
    set control_x($net) $x
    set x [expr {$x + 2.0}]
}

draw_c1
draw_rc1 [expr {-$c1_fixed / 2.0 - 1.175 - 4.4}]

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
    foreach net [expr {$side eq "left" ? $c1_tracks : $right_trunks}] {
        set top [expr {[info exists trunk_top($side,$net)] ? $trunk_top($side,$net) : $c1_top}]
        vertical metal4 $trunk($side,$net) $bottom $top 1.0
    }
}

# supplies, common mode and code across the axis
foreach net {vdd vss vcm tune0 tune1 tune2 tune3} {
    horizontal metal2 [expr {$ota_y + $track($net)}] [expr {-$axis_gap / 2.0 - 0.5}] [expr {$axis_gap / 2.0 + 0.5}] 0.4
}

# code lines: tune out of the outer edge of the right amplifier and down, cal
# from the channels only
set pin_y [expr {$rc1_bottom - 1.0}]
foreach net $control_lines {
    set x $control_x($net)
    if {[string match tune* $net]} {
        set y [expr {$ota_y + $track($net)}]
        horizontal metal2 $y [expr {-$ota_left + 0.5}] [expr {$x + 0.3}] 0.4
        via via2 $x $y
        via via3 $x $y
        set top [expr {$y + 0.25}]
    } else {
        set top [expr {$c1_top - 1.0}]
    }
    vertical metal4 $x [expr {$pin_y - 0.5}] $top 0.6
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
foreach net {tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3} {
    label_port $net metal4 $control_x($net) $pin_y $index
    incr index
}
label_port rcp metal2 {*}$rcp_point $index
label_port rcn metal4 $trunk(left,rcn) [expr {$c1_top - 1.0}] [incr index]

save int1
gds write int1.gds
quit -noprompt
