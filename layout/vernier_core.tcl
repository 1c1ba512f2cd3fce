# DEVICE SIZES
# Total width in um, length in um, fingers, as in the leaf schematics
array set size {
    in_n1    {nmos 8.0   0.13  4}
    in_p1    {pmos 12.0  0.13  4}
    in_n2    {nmos 8.0   0.13  4}
    in_p2    {pmos 12.8  0.13  4}
    delay_n1 {nmos 1.6   0.13  2}
    delay_p1 {pmos 2.6   0.13  2}
    delay_n2 {nmos 2.6   0.13  2}
    delay_p2 {pmos 4.2   0.13  2}
    line_n1  {nmos 1.6   0.13  2}
    line_p1  {pmos 1.86  0.13  2}
    line_n2  {nmos 1.86  0.13  2}
    line_p2  {pmos 4.2   0.13  2}
    cap_n    {nmos 0.285 1.0   1}
    cap_p    {pmos 0.15  0.56  1}
    on_n     {nmos 1.6   0.13  1}
    off_p    {pmos 0.3   0.13  1}
    on_p     {pmos 4.0   0.13  1}
    off_n    {nmos 0.3   0.13  1}
    tap_n    {nmos 1.2   0.13  1}
    tap_p    {pmos 0.2   0.13  1}
    latch_p  {pmos 3.0   0.13  1}
    latch_n  {nmos 3.0   0.13  1}
    reset_n  {nmos 0.3   0.13  1}
    filt_n   {nmos 0.2   0.13  1}
    filt_p   {pmos 0.3   0.13  1}
    out_n    {nmos 0.4   0.13  1}
    out_p    {pmos 0.8   0.13  1}
}

# GRID
# Internal units of 5 nm
set track_pitch 100
set low_tracks 7         ;# tracks that lie over the NMOS row
set tab_offset 150       ;# gate via left of the first contact column
set device_gap 50
set edge_margin 150
set rail_half 80         ;# VSS rail is shared by the two halves

# A line buffer's gate and drains are different line nodes, so its gate via stays on a tab
# away from the drain stubs. Other devices with a source on a rail take it over that source.
set side_gate {delay_n1 delay_p1 delay_n2 delay_p2 line_n1 line_p1 line_n2 line_p2}

# The seven lowest tracks run over the NMOS row, and the channel between the rows holds three.
# The line lies next to the NMOS row and the buffer's inner node next to the PMOS row, because
# most of their contacts are on those sides. The arbiter's nodes share the tracks of the inner
# node and the plates ahead of the buffer, which leaves the channel room to keep the PMOS plates
# well clear of both line nodes.
array set track {
    ENB_B 0  EN_B 1  ENB_A 2  EN_A 3  NX 4  N 5  PLATEN 6
    LINE 7.5  PLATEP 9.25  MID 10.5
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# The kit's poly contact distance leaves the gate bar of a 0.15 um device 0.12 um from its
# contact pads, so the capacitor's bar is moved out
array set gate_reach {cap_p 0.29}

# DEVICE CELLS
# Each size is drawn once by the kit's generator and read back from its .mag for the
# positions of the contact columns and the gate bar.
proc read_mag {file} {
    set rects {}
    set layer ""
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    return $rects
}

proc bounds {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach box $boxes {
        lassign $box left bottom right top
        set x1 [expr {min($x1, $left)}]
        set y1 [expr {min($y1, $bottom)}]
        set x2 [expr {max($x2, $right)}]
        set y2 [expr {max($y2, $top)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc make_device {key railed} {
    global size geometry gate_reach
    lassign $size($key) type width length fingers
    set finger [expr {$width / $fingers}]
    if {$type eq "nmos"} {
        set gate {topc 1 botc 0}
    } else {
        set gate {topc 0 botc 1}
    }
    set parameters [dict create w $finger l $length nf $fingers m 1 guard 0 conn_gates 1 \
        full_metal 1 viagate 0 viadrn 30 viasrc [expr {$railed ? 0 : 30}] doports 0 {*}$gate]
    if {[info exists gate_reach($key)]} {
        dict set parameters gate_to_polycont $gate_reach($key)
    }
    load scratch
    box values 0 0 0 0
    set instance [magic::gencell_create sg13_lv_$type sg13g2 $parameters]
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    load $cell
    save $cell
    set rects [read_mag $cell.mag]

    # The generator grows the gate by half the length each way, so a length that is an odd
    # number of grid steps comes out one step long. Trim the gate and its poly on the east
    # side, keeping the full width around the gate contact.
    set drawn [expr {round($length * 200)}]
    lassign [bounds [dict get $rects poly]] px1 py1 px2 py2
    lassign [bounds [dict get $rects polycont]] cx1 cy1 cx2 cy2
    foreach gate [dict get $rects $type] {
        lassign $gate x1 y1 x2 y2
        if {$x2 - $x1 > $drawn} {
            set x1 [expr {$x1 + $drawn}]
            if {$type eq "nmos"} {
                box values $x1 $py1 $x2 [expr {$cy1 - 14}]
            } else {
                box values $x1 [expr {$cy2 + 14}] $x2 $py2
            }
            erase poly
            box values $x1 $y1 $x2 $y2
            erase $type
            paint [string index $type 0]diff
        }
    }
    save $cell
    set rects [read_mag $cell.mag]

    # An odd width (0.285 um) comes out one step wide in the same way. Trim the gate and the
    # diffusion beside it on the side away from the gate contact, up to the contact pads.
    set drawn [expr {round($finger * 200)}]
    set pads [dict get $rects [string index $type 0]diffc]
    foreach gate [dict get $rects $type] {
        lassign $gate x1 y1 x2 y2
        set extra [expr {$y2 - $y1 - $drawn}]
        if {$extra <= 0} continue
        if {$type eq "nmos"} {
            set y2 [expr {$y1 + $extra}]
        } else {
            set y1 [expr {$y2 - $extra}]
        }
        set left [tcl::mathfunc::max {*}[lmap pad $pads {
            expr {[lindex $pad 2] <= $x1 ? [lindex $pad 2] + 14 : -1e9}}]]
        set right [tcl::mathfunc::min {*}[lmap pad $pads {
            expr {[lindex $pad 0] >= $x2 ? [lindex $pad 0] - 14 : 1e9}}]]
        box values $left $y1 $right $y2
        erase $type
        erase [string index $type 0]diff
        box values $x1 $y1 $x2 $y2
        paint poly
    }
    save $cell
    set rects [read_mag $cell.mag]
    set diff [bounds [concat [dict get $rects ${type}] \
        [dict get $rects [string index $type 0]diff]]]
    set spans {}
    foreach c [dict get $rects [string index $type 0]diffc] {
        lassign $c x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2}]
        if {[dict exists $spans $cx]} {
            lassign [dict get $spans $cx] a b
            set y1 [expr {min($a, $y1)}]
            set y2 [expr {max($b, $y2)}]
        }
        dict set spans $cx [list $y1 $y2]
    }
    set columns {}
    foreach cx [lsort -integer [dict keys $spans]] {
        lappend columns [list $cx {*}[dict get $spans $cx]]
    }
    set bar {}
    foreach m [dict get $rects metal1] {
        if {[lindex $m 1] >= [lindex $diff 3] || [lindex $m 3] <= [lindex $diff 1]} {
            lappend bar $m
        }
    }
    set outline [bounds [concat [dict get $rects poly] [dict get $rects metal1] \
        [dict get $rects [string index $type 0]diff]]]
    set geometry($key,$railed) [dict create cell $cell type $type columns $columns \
        bar [bounds $bar] diff $diff outline $outline]
}

# HALF CELLS
# A half is one line and its share of the arbiter, drawn once with the NMOS row next to the
# shared VSS rail, a channel of metal3 tracks, and the PMOS row under the VDD rail. The stop
# half is the same cell flipped about the VSS rail.

proc row_heights {} {
    global geometry nmos_height pmos_height
    set nmos_height 0
    set pmos_height 0
    foreach key [array names geometry] {
        set g $geometry($key)
        lassign [dict get $g diff] dx1 dy1 dx2 dy2
        lassign [dict get $g bar] bx1 by1 bx2 by2
        if {[dict get $g type] eq "nmos"} {
            set nmos_height [expr {max($nmos_height, $by2 - $dy1)}]
        } else {
            set pmos_height [expr {max($pmos_height, $dy2 - $by1)}]
        }
    }
}

proc set_levels {} {
    global nmos_height pmos_height track_pitch low_tracks rail_half level track
    set level(nmos_top) [expr {$rail_half + 70 + $nmos_height}]
    set level(track0) [expr {max($level(nmos_top) + 80, 150 + $low_tracks * $track_pitch) \
        - $low_tracks * $track_pitch}]
    set highest [tcl::mathfunc::max {*}[lmap {net row} [array get track] {set row}]]
    set level(pmos_bottom) [expr {$level(track0) + round($highest * $track_pitch) + 150}]
    set level(pmos_top) [expr {$level(pmos_bottom) + $pmos_height}]
    set level(vdd) [expr {$level(pmos_top) + 180}]
    set level(top) [expr {$level(pmos_top) + 320}]
}

proc track_y {net} {
    global track level track_pitch
    return [expr {$level(track0) + round($track($net) * $track_pitch)}]
}

# Record one terminal on its net and draw its stub to the track
proc connect {net row x y} {
    global level terminals
    dict lappend terminals $net $x
    set ty [track_y [row_of $net]]
    if {$row eq "n"} {
        set y1 [expr {min($y, $ty) - 30}]
        set y2 [expr {max($y, $ty) + 30}]
        rect metal2 [expr {$x - 20}] [expr {min($y1, $y2 - 150)}] [expr {$x + 20}] $y2
        via via2 $x $ty
    } else {
        rect metal2 [expr {$x - 20}] [expr {$y - 80}] [expr {$x + 20}] [expr {$y + 80}]
        via via2 $x $y
        rect metal3 [expr {$x - 20}] [expr {$y - 80}] [expr {$x + 20}] [expr {$y + 80}]
        via via3 $x $y
        rect metal4 [expr {$x - 20}] [expr {min($ty, $y - 100) - 30}] [expr {$x + 20}] [expr {$y + 30}]
        via via3 $x $ty
    }
}

proc row_of {net} {
    global row_map
    if {[info exists row_map($net)]} {return $row_map($net)}
    return $net
}

proc place {device x} {
    global geometry level tab_offset side_gate exit_points
    lassign $device name key gate drain source
    set railed [expr {$source in {VSS VDD}}]
    set g $geometry($key,$railed)
    set type [dict get $g type]
    lassign [dict get $g outline] ox1 oy1 ox2 oy2
    lassign [dict get $g bar] bx1 by1 bx2 by2
    set columns [dict get $g columns]
    set first [lindex $columns 0 0]
    if {$railed && $key ni $side_gate} {
        set tab [lindex $columns 1 0]
        set left $ox1
    } else {
        set tab [expr {$first - $tab_offset}]
        set left [expr {min($ox1, $tab - 30)}]
    }
    set dx [expr {$x - $left}]
    if {$type eq "nmos"} {
        set dy [expr {$level(nmos_top) - $by2}]
        set row n
    } else {
        set dy [expr {$level(pmos_bottom) - $by1}]
        set row p
    }
    getcell [dict get $g cell] child 0 0 parent $dx $dy

    # Gate via, over the first source contact or on a tab to the left. The bar can be a
    # step thinner than the via needs, so the pad grows away from the contact columns.
    set tx [expr {$tab + $dx}]
    if {$row eq "n"} {
        set pad_bottom [expr {$by1 + $dy}]
    } else {
        set pad_bottom [expr {$by2 + $dy - 42}]
    }
    set ty [expr {$pad_bottom + 21}]
    rect metal1 [expr {min($tx - 30, $bx1 + $dx)}] [expr {$by1 + $dy}] \
        [expr {max($tx + 30, $bx2 + $dx)}] [expr {$by2 + $dy}]
    rect metal1 [expr {$tx - 30}] $pad_bottom [expr {$tx + 30}] [expr {$pad_bottom + 42}]
    via via1 $tx $ty
    connect $gate $row $tx $ty
    set points(G) [list $tx $ty]

    # Contact columns, drains on even columns and sources on odd ones
    set index 0
    foreach column $columns {
        lassign $column cx cy1 cy2
        set cx [expr {$cx + $dx}]
        set cy1 [expr {$cy1 + $dy}]
        set cy2 [expr {$cy2 + $dy}]
        set cy [expr {($cy1 + $cy2) / 2}]
        set net [expr {$index % 2 ? $source : $drain}]
        if {$net eq "VSS"} {
            rect metal1 [expr {$cx - 20}] 40 [expr {$cx + 20}] [expr {$cy1 + 10}]
        } elseif {$net eq "VDD"} {
            rect metal1 [expr {$cx - 20}] [expr {$cy2 - 10}] [expr {$cx + 20}] $level(vdd)
        } elseif {$row eq "n"} {
            rect metal1 [expr {$cx - 20}] [expr {min($cy1, $cy2 - 100)}] [expr {$cx + 20}] $cy2
            connect $net $row $cx $cy
        } else {
            rect metal1 [expr {$cx - 20}] $cy1 [expr {$cx + 20}] [expr {max($cy2, $cy1 + 100)}]
            connect $net $row $cx $cy
        }

        set terminal [expr {$index % 2 ? "S" : "D"}]
        if {![info exists points($terminal)]} {
            set points($terminal) [list $cx $cy]
        }
        incr index
    }
    set exit_points($name) [array get points]
    return [expr {$ox2 + $dx}]
}

# Rails, taps and well of one half, width in internal units
proc rails {width} {
    global level rail_half
    rect metal1 0 0 $width $rail_half
    rect psd 50 0 [expr {$width - 50}] 70
    rect psc 70 24 [expr {$width - 70}] 56
    rect nwell 0 [expr {$level(pmos_bottom) - 60}] $width $level(top)
    rect nsd 50 [expr {$level(vdd) - 70}] [expr {$width - 50}] [expr {$level(vdd) + 70}]
    rect nsc 70 [expr {$level(vdd) - 16}] [expr {$width - 70}] [expr {$level(vdd) + 16}]
    rect metal1 0 [expr {$level(vdd) - 80}] $width [expr {$level(vdd) + 80}]
}

# Groups of devices, each {nmos devices} {pmos devices}; both rows of a group start together
proc build_half {name groups options} {
    global terminals exit_points device_gap edge_margin level track
    set terminals {}
    array unset exit_points
    load $name
    set lead [expr {[dict exists $options lead] ? [dict get $options lead] : 0}]
    set first [expr {$edge_margin + $lead}]
    set x $first
    set jumps {}
    foreach group $groups {
        if {[lindex $group 0] eq "jump"} {
            lassign $group - upper lower
            set jx [expr {$x + 100}]
            dict lappend terminals $upper $jx
            dict lappend terminals $lower $jx
            lappend jumps $jx $upper $lower
            set x [expr {$jx + 100}]
            continue
        }
        lassign $group nmos pmos
        set end $x
        foreach row [list $nmos $pmos] {
            set cursor $x
            foreach device $row {
                set cursor [expr {[place $device $cursor] + $device_gap}]
            }
            set end [expr {max($end, $cursor)}]
        }
        set x $end
    }
    set width [expr {$x + [dict get $options margin]}]

    # Extra points on nets: jumpers, ties and the cell edges. A negative offset lies in the
    # lead before the first group, a positive one after the last.
    foreach {net where} [dict get $options reach] {
        switch $where {
            left    {dict lappend terminals $net 0}
            right   {dict lappend terminals $net $width}
            default {
                if {$where < 0} {
                    dict lappend terminals $net [expr {$first + $where}]
                } else {
                    dict lappend terminals $net [expr {$x + $where}]
                }
            }
        }
    }

    # Tracks, with a check that nets sharing a track do not overlap
    set used {}
    dict for {net points} $terminals {
        set x1 [expr {max(0, [tcl::mathfunc::min {*}$points] - 30)}]
        set x2 [expr {min($width, [tcl::mathfunc::max {*}$points] + 30)}]
        if {$x2 - $x1 < 150} {
            set x1 [expr {($x1 + $x2) / 2 - 75}]
            set x2 [expr {$x1 + 150}]
        }
        set row [row_of $net]
        foreach {other ox1 ox2} [dict get [dict merge [dict create $row {}] $used] $row] {
            if {$x1 < $ox2 + 60 && $ox1 < $x2 + 60} {
                error "$name: $net overlaps $other on track $row"
            }
        }
        dict lappend used $row $net $x1 $x2
        set y [track_y $row]
        rect metal3 $x1 [expr {$y - 20}] $x2 [expr {$y + 20}]
    }

    # Jumpers that join two tracks of one net
    foreach {jx upper lower} $jumps {
        set y1 [track_y [row_of $upper]]
        set y2 [track_y [row_of $lower]]
        rect metal2 [expr {$jx - 20}] [expr {min($y1, $y2) - 30}] [expr {$jx + 20}] \
            [expr {max($y1, $y2) + 30}]
        via via2 $jx $y1
        via via2 $jx $y2
    }

    # Ties of control tracks to a rail, each in its own column after the devices
    foreach {net rail offset} [dict get $options ties] {
        set tx [expr {$x + $offset}]
        set y [track_y [row_of $net]]
        if {$rail eq "VSS"} {
            rect metal2 [expr {$tx - 20}] 15 [expr {$tx + 20}] [expr {$y + 30}]
            via via1 $tx 45
            via via2 $tx $y
        } else {
            rect metal4 [expr {$tx - 20}] [expr {$y - 30}] [expr {$tx + 20}] [expr {$level(vdd) + 80}]
            via via3 $tx $y
            foreach v {via1 via2 via3} {
                via $v $tx $level(vdd)
            }
            foreach m {metal2 metal3} {
                rect $m [expr {$tx - 20}] [expr {$level(vdd) - 80}] [expr {$tx + 20}] [expr {$level(vdd) + 80}]
            }
        }
    }

    # VDD rail up to metal5, for the strap that joins the two halves
    foreach offset [dict get $options strap] {
        set sx [expr {$x + $offset}]
        foreach v {via1 via2 via3 via4} {
            via $v $sx $level(vdd)
        }
        foreach m {metal2 metal3 metal4} {
            rect $m [expr {$sx - 20}] [expr {$level(vdd) - 80}] [expr {$sx + 20}] [expr {$level(vdd) + 80}]
        }
    }

    # Exits on metal5 to the outer edge
    set exits {}
    foreach {device terminal} [dict get $options exits] {
        lassign [dict get $exit_points($device) $terminal] ex ey
        via via4 $ex $ey
        rect metal5 [expr {$ex - 20}] [expr {$ey - 30}] [expr {$ex + 20}] $level(top)
        dict set exits $device $ex
    }

    rails $width
    save $name
    return [dict create width $width first $first x $x exits $exits]
}

# NETLISTS OF THE HALVES
set buffer {
    {{{n1 line_n1 IN MID VSS}} {{p1 line_p1 IN MID VDD}}}
    {{{n2 line_n2 MID OUT VSS}} {{p2 line_p2 MID OUT VDD}}}
}
proc unit_load {set} {
    return [list [list \
        [list [list cn$set cap_n OUT PLATEN_$set PLATEN_$set] \
              [list sn$set on_n EN_$set PLATEN_$set VSS] \
              [list sp$set off_n ENB_$set PLATEP_$set VSS]] \
        [list [list np$set off_p EN_$set PLATEN_$set VDD] \
              [list cp$set cap_p MID PLATEP_$set PLATEP_$set] \
              [list pp$set on_p ENB_$set PLATEP_$set VDD]]]]
}
set line_groups [concat $buffer [unit_load A] [unit_load B]]
set mutex_groups {
    {{{nt tap_n TAP RB VSS}} {{pt tap_p TAP RB VDD}}}
    {{{nr reset_n RB N VSS} {nx latch_n NX N VSS}} {{pr latch_p RB P VDD} {px latch_p NX N P}}}
    {{{nf filt_n N GB NX}} {{pf filt_p N GB VDD}}}
    {{{no out_n GB G VSS}} {{po out_p GB G VDD}}}
}
array set row_map {
    IN LINE  OUT LINE  MID MID  RB MID  G MID
    PLATEN_A PLATEN  PLATEN_B PLATEN  GB PLATEN  TAP PLATEN
    PLATEP_A PLATEP  PLATEP_B PLATEP  P PLATEP
    LAUNCH PLATEN  INMID MID  LMID PLATEP  RANGE LINE
    ENB_B ENB_B  EN_B EN_B
}
set controls {EN_A left EN_A right ENB_A left ENB_A right EN_B left EN_B right ENB_B left ENB_B right}

# BUILD
drc off
snap internal
units internal
foreach key [array names size] {
    make_device $key 0
    make_device $key 1
}
row_heights
set_levels

# The arbiter comes first in its stage, under the stage's input, which has settled before the
# arbiter decides. Its latch and filter nodes swing only on the side that wins, so next to the
# output they slowed the winning line and made the step depend on the decisions. The tap
# reaches the output on its own track and a jumper after the first inverter.
set stage [build_half stage_half [concat [lreverse $mutex_groups] [lrange $buffer 0 0] \
        {{jump TAP OUT}} [lrange $line_groups 1 end]] \
    [dict create lead 300 margin 100 ties {} strap {} exits {po D} \
        reach [concat {IN left OUT right N -200 N -100 NX -200 NX -100} $controls]]]
set end [build_half end_half $line_groups \
    [dict create margin 100 ties {} strap {} exits {} \
        reach [concat {IN left OUT right} $controls]]]
set front [build_half front_half {
    {{{in1 in_n1 IN INMID VSS}} {{ip1 in_p1 IN INMID VDD}}}
    {{{in2 in_n2 INMID OUT VSS}} {{ip2 in_p2 INMID OUT VDD}}}
    {{{ln1 delay_n1 OUT LMID VSS}} {{lp1 delay_p1 OUT LMID VDD}}}
    {{{ln2 delay_n2 LMID LAUNCH VSS}} {{lp2 delay_p2 LMID LAUNCH VDD}}}
} [dict create margin 100 ties {} strap {} exits {lp2 D} reach {IN left OUT right}]]
set driver [build_half driver_half {
    {{{rn1 delay_n1 RANGE ENB_B VSS}} {{rp1 delay_p1 RANGE ENB_B VDD}}}
    {{{rn2 delay_n2 ENB_B EN_B VSS}} {{rp2 delay_p2 ENB_B EN_B VDD}}}
} [dict create margin 400 ties {EN_A VDD 100 ENB_A VSS 200} strap {300} exits {rp1 G} \
    reach {EN_A left ENB_A left EN_B left ENB_B left EN_A 100 ENB_A 200}]]

# The stop side's controls are tied in a cell of the driver's width, with its strap in line
set shift [expr {[dict get $driver x] - $edge_margin}]
set tie [build_half tie_half {} [dict create margin [expr {$shift + 400}] \
    ties {EN_A VSS 100 ENB_A VDD 200 EN_B VSS 300 ENB_B VDD 400} \
    strap [expr {$shift + 300}] exits {} \
    reach {EN_A left ENB_A left EN_B left ENB_B left EN_A 100 ENB_A 200 EN_B 300 ENB_B 400}]]

# STAGE
# The two arbiter halves are crossed by two metal2 jumpers before the devices.
load stage
getcell stage_half child 0 0 parent 0 0
getcell stage_half v child 0 0 parent 0 0
set n_y [track_y N]
set nx_y [track_y NX]
foreach {offset upper lower} [list -200 $n_y $nx_y -100 $nx_y $n_y] {
    set jx [expr {[dict get $stage first] + $offset}]
    rect metal2 [expr {$jx - 20}] [expr {-$lower - 30}] [expr {$jx + 20}] [expr {$upper + 30}]
    via via2 $jx $upper
    via via2 $jx [expr {-$lower}]
}
save stage

set top $level(top)
set line_y [track_y LINE]

# One stage alone for its own match, with the start side's set A and the stop side's
# controls tied as at the end of the core
set check [build_half check_half {} [dict create margin [expr {$shift + 400}] \
    ties [list EN_A VDD [expr {$shift + 100}] ENB_A VSS [expr {$shift + 200}]] \
    strap [expr {$shift + 300}] exits {} \
    reach [list EN_A left ENB_A left EN_A [expr {$shift + 100}] ENB_A [expr {$shift + 200}]]]]
load vernier_stage
getcell stage child 0 0 parent 0 0
set x [dict get $stage width]
getcell check_half child 0 0 parent $x 0
getcell tie_half v child 0 0 parent $x 0
set sx [expr {$x + $shift + $edge_margin + 300}]
rect metal5 [expr {$sx - 20}] [expr {-$level(vdd) - 80}] [expr {$sx + 20}] [expr {$level(vdd) + 80}]
pin START_IN metal3 0 [expr {$line_y - 20}] 60 [expr {$line_y + 20}]
pin STOP_IN metal3 0 [expr {-$line_y - 20}] 60 [expr {-$line_y + 20}]
pin START_OUT metal3 [expr {$x - 60}] [expr {$line_y - 20}] $x [expr {$line_y + 20}]
pin STOP_OUT metal3 [expr {$x - 60}] [expr {-$line_y - 20}] $x [expr {-$line_y + 20}]
foreach {name net} {EN EN_B ENB ENB_B} {
    set y [track_y $net]
    pin $name metal3 0 [expr {$y - 20}] 60 [expr {$y + 20}]
}
set gx [dict get $stage exits po]
pin WIN_START metal5 [expr {$gx - 20}] [expr {$top - 60}] [expr {$gx + 20}] $top
pin WIN_STOP metal5 [expr {$gx - 20}] [expr {-$top}] [expr {$gx + 20}] [expr {-$top + 60}]
pin VDD metal1 0 [expr {$level(vdd) - 80}] 100 [expr {$level(vdd) + 80}]
pin VSS metal1 0 -80 100 80
save vernier_stage
gds write vernier_stage.gds

# CORE
load vernier_core
set x 0

getcell front_half child 0 0 parent $x 0
getcell front_half v child 0 0 parent $x 0
pin START metal3 $x [expr {$line_y - 20}] [expr {$x + 60}] [expr {$line_y + 20}]
pin STOP metal3 $x [expr {-$line_y - 20}] [expr {$x + 60}] [expr {-$line_y + 20}]
set lx [expr {$x + [dict get $front exits lp2]}]
pin LAUNCH metal5 [expr {$lx - 20}] [expr {$top - 60}] [expr {$lx + 20}] $top
pin VDD metal1 $x [expr {$level(vdd) - 80}] [expr {$x + 100}] [expr {$level(vdd) + 80}]
pin VSS metal1 $x -80 [expr {$x + 100}] 80
set x [expr {$x + [dict get $front width]}]

for {set k 1} {$k <= 16} {incr k} {
    getcell stage child 0 0 parent $x 0
    set gx [expr {$x + [dict get $stage exits po]}]
    pin WIN_START$k metal5 [expr {$gx - 20}] [expr {$top - 60}] [expr {$gx + 20}] $top
    pin WIN_STOP$k metal5 [expr {$gx - 20}] [expr {-$top}] [expr {$gx + 20}] [expr {-$top + 60}]
    set x [expr {$x + [dict get $stage width]}]
}

getcell end_half child 0 0 parent $x 0
getcell end_half v child 0 0 parent $x 0
set x [expr {$x + [dict get $end width]}]

getcell driver_half child 0 0 parent $x 0
getcell tie_half v child 0 0 parent $x 0
set rx [expr {$x + [dict get $driver exits rp1]}]
pin RANGE metal5 [expr {$rx - 20}] [expr {$top - 60}] [expr {$rx + 20}] $top
set sx [expr {$x + $shift + $edge_margin + 300}]
rect metal5 [expr {$sx - 20}] [expr {-$level(vdd) - 80}] [expr {$sx + 20}] [expr {$level(vdd) + 80}]

save vernier_core
gds write vernier_core.gds
quit -noprompt
