# DEVICE SIZES
# Total width in um, length in um, fingers. Widths are those of the leaf schematics, split
# into fingers of at most the row height.
array set size {
    in_n1     {nmos 8.0   0.13 10}
    in_p1     {pmos 12.0  0.13 10}
    in_n2     {nmos 8.0   0.13 10}
    in_p2     {pmos 12.8  0.13 10}
    delay_n1  {nmos 1.6   0.13 4}
    delay_p1  {pmos 2.6   0.13 4}
    delay_n2  {nmos 2.6   0.13 5}
    delay_p2  {pmos 4.2   0.13 5}
    line_n1   {nmos 1.6   0.13 2}
    line_p1   {pmos 1.86  0.13 2}
    line_n2   {nmos 1.86  0.13 2}
    line_p2   {pmos 4.2   0.13 2}
    cap_n     {nmos 0.30  1.0  1}
    cap_p     {pmos 0.15  0.62 1}
    on_n      {nmos 1.6   0.13 2}
    off_p     {pmos 0.15  0.13 1}
    on_p      {pmos 1.2   0.13 2}
    off_n     {nmos 0.15  0.13 1}
    tap_n     {nmos 1.2   0.13 1}
    tap_p     {pmos 0.2   0.13 1}
    reset_n   {nmos 0.3   0.13 1}
    reset_p   {pmos 3.0   0.13 3}
    latch_n   {nmos 3.0   0.13 3}
    latch_p   {pmos 3.0   0.13 3}
    filt_n    {nmos 0.2   0.13 1}
    filt_p    {pmos 0.3   0.13 1}
    out_n     {nmos 0.4   0.13 1}
    out_p     {pmos 0.8   0.13 1}
    decap     {nmos 1.0   1.0  1}
    decap_low {nmos 0.8   1.0  1}
}

# GRID
# Internal units of 5 nm
set rail_half 48
set column_gap 48

# Rows, each from its VSS rail (y = 0) to its VDD rail (y = top): top edge of the NMOS
# diffusion, bottom edge of the PMOS diffusion and the levels of the gap between them
array set row {
    mutex,n 360   mutex,p 634   mutex,top 942
    line,n  294   line,p  490   line,top  1018
    switch,n 270  switch,p 630  switch,top 906
}
set pad_y(mutex) 416
set n_track 502          ;# the latch nodes on metal3, own half and other half
set nx_track 594
set p_track 734          ;# latch supply node, metal2 over the PMOS row
set pad_y(line) 344      ;# gate pads, line input and output on metal1
set mid_y(line) 440      ;# inner node on metal2, pads of the PMOS capacitors
set pad_y(switch) 328
set control_pitch 82
set controls {EN_A ENB_A EN_B ENB_B}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

proc pad {layer x y} {
    rect $layer [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
}

# Vias from one metal up to another, with pads on every metal between
proc stack {x y first last} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    set bottom [lsearch $vias $first]
    for {set i $bottom} {$i <= [lsearch $vias $last]} {incr i} {
        if {$i == $bottom} {
            pad [lindex $metals $i] $x $y
        } else {
            # Tall enough for the minimum area of a metal that only carries the via
            rect [lindex $metals $i] [expr {$x - 30}] [expr {$y - 65}] [expr {$x + 30}] [expr {$y + 65}]
        }
        via [lindex $vias $i] $x $y
    }
    pad [lindex $metals $i] $x $y
}

# Via from metal1 onto a metal2 line that passes
proc drop {x y} {
    pad metal1 $x $y
    via via1 $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Poly contact with its metal1 pad
proc gate_pad {x y} {
    rect poly [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    rect polycont [expr {$x - 16}] [expr {$y - 16}] [expr {$x + 16}] [expr {$y + 16}]
    rect metal1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# The taps' drain contacts stand off from the gate, which keeps the line's coupling to the
# request node, the tap's own output, small
array set contact_reach {tap_n 0.3 tap_p 0.3}

# DEVICE CELLS
# Each size is drawn once by the kit's generator, without gate contacts, and read back from
# its .mag for the contact columns and the gate fingers.
proc read_mag {file} {
    set rects {}
    set layer ""
    set scale 2
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set scale [expr {2 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]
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

proc make_device {key} {
    global size geometry contact_reach
    lassign $size($key) type width length fingers
    set finger [expr {$width / $fingers}]
    foreach value [list $finger $length] {
        set steps [expr {$value * 200}]
        if {abs($steps - round($steps)) > 1e-6 || round($steps) % 2} {
            error "$key: $value um is not on the 10 nm grid"
        }
    }
    set parameters [dict create w $finger l $length nf $fingers m 1 guard 0 conn_gates 0 \
        full_metal 1 viagate 0 viadrn 0 viasrc 0 doports 0 topc 0 botc 0]
    if {[info exists contact_reach($key)]} {
        dict set parameters gate_to_diffcont $contact_reach($key)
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
    set d [string index $type 0]
    set diff [bounds [concat [dict get $rects $type] [dict get $rects ${d}diff]]]
    set spans {}
    foreach c [dict get $rects ${d}diffc] {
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
    set gates {}
    foreach g [lsort -integer -index 0 [dict get $rects $type]] {
        lappend gates [list [lindex $g 0] [lindex $g 2]]
    }
    set geometry($key) [dict create cell $cell type $type columns $columns gates $gates diff $diff]
}

# COLUMNS
# A column is one NMOS and one PMOS (either may be missing) sharing a gate net, drawn like a
# standard cell: the NMOS diffusion hangs from the gap's lower edge, the PMOS stands on its upper
# edge, the first drain columns line up, drains on the same net are joined by a metal1 strap
# across the gap, and the gate fingers are joined in poly to one contact pad. Contact columns
# alternate source and drain from the left, so even finger counts are source-drain-source.
# Sources on a rail reach it in metal1. Every other terminal is returned for the caller.

proc place_device {key x_drain kind} {
    global geometry row current
    set g $geometry($key)
    set columns [dict get $g columns]
    lassign [dict get $g diff] dx1 dy1 dx2 dy2
    set dx [expr {$x_drain - [lindex $columns 1 0]}]
    if {[dict get $g type] eq "nmos"} {
        set dy [expr {$row($kind,n) - $dy2}]
    } else {
        set dy [expr {$row($kind,p) - $dy1}]
    }
    getcell [dict get $g cell] child 0 0 parent $dx $dy
    set placed {}
    foreach c $columns {
        lassign $c cx y1 y2
        lappend placed [list [expr {$cx + $dx}] [expr {$y1 + $dy}] [expr {$y2 + $dy}]]
    }
    set fingers [lmap f [dict get $g gates] {
        list [expr {[lindex $f 0] + $dx}] [expr {[lindex $f 1] + $dx}]
    }]
    return [dict create columns $placed fingers $fingers \
        diff [list [expr {$dx1 + $dx}] [expr {$dy1 + $dy}] [expr {$dx2 + $dx}] [expr {$dy2 + $dy}]]]
}

# Width of a column left and right of its first drain
proc column_extent {keys} {
    global geometry
    set left 0
    set right 0
    foreach key $keys {
        set g $geometry($key)
        set xd [lindex [dict get $g columns] 1 0]
        lassign [dict get $g diff] x1 y1 x2 y2
        set left [expr {max($left, $xd - $x1)}]
        set right [expr {max($right, $x2 - $xd)}]
    }
    return [list $left $right]
}

# spec: n {key gate drain source} p {...} pad_y Y pad_x left|outside|outer
proc column {kind cursor spec} {
    global row column_gap pad_y
    set keys {}
    foreach side {n p} {
        if {[dict exists $spec $side]} {lappend keys [lindex [dict get $spec $side] 0]}
    }
    lassign [column_extent $keys] left right
    set where [expr {[dict exists $spec pad_x] ? [dict get $spec pad_x] : "left"}]
    set pitch 102
    if {$where eq "outside"} {set left [expr {$left + $pitch}]}
    if {$where eq "outer"} {set left [expr {$left + 130}]}
    set xd [expr {$cursor + $left}]
    set result [dict create x_drain $xd right [expr {$xd + $right + $column_gap}]]
    set y_pad [expr {[dict exists $spec pad_y] ? [dict get $spec pad_y] : $pad_y($kind)}]
    set fingers {}
    set terminals {}
    foreach side {n p} {
        if {![dict exists $spec $side]} continue
        lassign [dict get $spec $side] key gate drain source
        set placed [place_device $key $xd $kind]
        dict set result $side $placed
        set index 0
        foreach c [dict get $placed columns] {
            lassign $c cx y1 y2
            set net [expr {$index % 2 ? $drain : $source}]
            if {$net eq "VSS"} {
                rect metal1 [expr {$cx - 20}] 0 [expr {$cx + 20}] $y2
            } elseif {$net eq "VDD"} {
                rect metal1 [expr {$cx - 20}] $y1 [expr {$cx + 20}] $row($kind,top)
            } else {
                dict lappend terminals $net [list $side $cx $y1 $y2]
            }
            incr index
        }
        foreach f [dict get $placed fingers] {
            lappend fingers [list $side {*}$f]
        }
    }

    # Drain straps
    set straps {}
    dict for {net points} $terminals {
        foreach a $points {
            foreach b $points {
                if {[lindex $a 0] eq "n" && [lindex $b 0] eq "p" && [lindex $a 1] == [lindex $b 1]} {
                    set cx [lindex $a 1]
                    rect metal1 [expr {$cx - 26}] [lindex $a 3] [expr {$cx + 26}] [lindex $b 2]
                    dict lappend straps $net $cx
                }
            }
        }
    }
    dict set result terminals $terminals
    dict set result straps $straps

    # Gate fingers into the gap, a bar and the pad
    if {$where eq "none"} {return $result}
    set first [tcl::mathfunc::min {*}[lmap side {n p} {
        expr {[dict exists $result $side] ? [lindex [dict get $result $side columns] 0 0] : 1e9}
    }]]
    set x_pad [expr {$where eq "outside" ? $first - $pitch : $first}]
    if {$where eq "outer"} {
        # Pad beside the NMOS source, on the rail side, for a gate reached from outside the row.
        # The finger turns away from the drain below the diffusion.
        set x_pad [expr {$first - 112}]
        set bottom [lindex [dict get $result n diff] 1]
        set y_pad [expr {$bottom + 10}]
        set bar [expr {$bottom - 29}]
        foreach f $fingers {
            lassign $f side fx1 fx2
            if {$side ne "n" || $fx2 > $xd - 26} continue
            rect poly $fx1 [expr {$bar - 15}] $fx2 $bottom
            rect poly [expr {$x_pad - 13}] [expr {$bar - 15}] $fx2 [expr {$bar + 15}]
        }
        rect poly [expr {$x_pad - 13}] [expr {$bar - 15}] [expr {$x_pad + 13}] $y_pad
        # The fingers left of the drain are joined through the gap well clear of the drain
        # strap, on a poly run beyond the first contact column, so that the request node sees
        # little of the gate
        set xs [expr {$first - 30}]
        set low [expr {$row($kind,n) + 29}]
        set high [expr {$row($kind,p) - 29}]
        rect poly [expr {$xs - 13}] [expr {$low - 15}] [expr {$xs + 13}] [expr {$high + 15}]
        foreach f $fingers {
            lassign $f side fx1 fx2
            if {$fx2 > $xd - 26} continue
            if {$side eq "n"} {
                rect poly $fx1 $row($kind,n) $fx2 [expr {$low + 15}]
                rect poly [expr {$xs - 13}] [expr {$low - 15}] $fx2 [expr {$low + 15}]
            } else {
                rect poly $fx1 [expr {$high - 15}] $fx2 $row($kind,p)
                rect poly [expr {$xs - 13}] [expr {$high - 15}] $fx2 [expr {$high + 15}]
            }
        }
        gate_pad $x_pad $y_pad
    } else {
        set x2 $x_pad
        foreach f $fingers {
            lassign $f side fx1 fx2
            if {$side eq "n"} {
                rect poly $fx1 $row($kind,n) $fx2 [expr {$y_pad + 30}]
            } else {
                rect poly $fx1 [expr {$y_pad - 30}] $fx2 $row($kind,p)
            }
            set x2 [expr {max($x2, $fx2)}]
        }
        rect poly [expr {$x_pad - 30}] [expr {$y_pad - 30}] $x2 [expr {$y_pad + 30}]
        gate_pad $x_pad $y_pad
    }
    dict set result pad [list $x_pad $y_pad]
    return $result
}

# Rails of a row, width in internal units. A rail shared by two rows is drawn by one of them.
proc rails {kind width which} {
    global row rail_half
    set top $row($kind,top)
    if {"VSS" in $which} {
        rect metal1 0 [expr {-$rail_half}] $width $rail_half
        rect psd 50 -35 [expr {$width - 50}] 35
        rect psc 70 -16 [expr {$width - 70}] 16
    }
    rect nwell 0 [expr {$row($kind,p) - 62}] $width $top
    if {"VDD" in $which} {
        rect nwell 0 $top $width [expr {$top + 100}]
        rect nsd 50 [expr {$top - 35}] [expr {$width - 50}] [expr {$top + 35}]
        rect nsc 70 [expr {$top - 16}] [expr {$width - 70}] [expr {$top + 16}]
        rect metal1 0 [expr {$top - $rail_half}] $width [expr {$top + $rail_half}]
    }
}

# A capacitor whose gate is a line node: single finger, its plate columns joined beyond the
# diffusion on the side away from the gap, where the plate leaves on metal2
proc capacitor {kind cursor key side y_pad} {
    global row column_gap
    lassign [column_extent [list $key]] left right
    set xd [expr {$cursor + $left}]
    set placed [place_device $key $xd $kind]
    lassign [dict get $placed diff] dx1 dy1 dx2 dy2
    lassign [lindex [dict get $placed fingers] 0] fx1 fx2
    set columns [dict get $placed columns]
    set xs [lindex $columns 0 0]
    if {$side eq "n"} {
        set link [expr {$dy1 - 66}]
        foreach c $columns {
            lassign $c cx y1 y2
            rect metal1 [expr {$cx - 20}] [expr {$link - 20}] [expr {$cx + 20}] $y2
        }
        rect poly $fx1 $dy2 $fx2 [expr {$y_pad + 30}]
    } else {
        set link [expr {$dy2 + 66}]
        foreach c $columns {
            lassign $c cx y1 y2
            rect metal1 [expr {$cx - 20}] $y1 [expr {$cx + 20}] [expr {$link + 20}]
        }
        rect poly $fx1 [expr {$y_pad - 30}] $fx2 $dy1
    }
    rect metal1 [expr {$xs - 30}] [expr {$link - 30}] [expr {$xd + 20}] [expr {$link + 30}]
    set x_pad [expr {($fx1 + $fx2) / 2}]
    gate_pad $x_pad $y_pad
    return [dict create right [expr {$xd + $right + $column_gap}] pad [list $x_pad $y_pad] \
        plate [list $xs [expr {$xd - 10}] $link]]
}

proc hline {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - 20}] [expr {max($x1, $x2)}] [expr {$y + 20}]
}

proc vline {layer x y1 y2} {
    rect $layer [expr {$x - 20}] [expr {min($y1, $y2)}] [expr {$x + 20}] [expr {max($y1, $y2)}]
}

proc decoupling {kind x count {key decap}} {
    global row
    for {set i 0} {$i < $count} {incr i} {
        set c [column $kind $x [dict create n [list $key VDD VSS VSS]]]
        lassign [dict get $c pad] px py
        rect metal1 [expr {$px - 20}] $py [expr {$px + 20}] $row($kind,top)
        set x [dict get $c right]
    }
    return $x
}

# LINE ROW
# One line stage: the two inverters, the PMOS capacitors on the inner node right after them,
# then the NMOS capacitors on the output, which runs on to the next stage past the tap.
proc line_row {name} {
    global pad_y mid_y
    load $name
    set inv1 [column line 150 {n {line_n1 IN MID VSS} p {line_p1 IN MID VDD}}]
    set inv2 [column line [dict get $inv1 right] {n {line_n2 MID OUT VSS} p {line_p2 MID OUT VDD}}]
    set x [dict get $inv2 right]
    set caps {}
    foreach set {A B} {
        set c [capacitor line $x cap_p p $mid_y(line)]
        dict set caps P$set $c
        set x [dict get $c right]
    }
    foreach set {A B} {
        set c [capacitor line $x cap_n n $pad_y(line)]
        dict set caps N$set $c
        set x [dict get $c right]
    }

    # Input, inner node on metal1 to the second gate and on metal2 to the PMOS capacitors
    set y $pad_y(line)
    lassign [dict get $inv1 pad] px
    hline metal1 0 [expr {$px + 26}] $y
    set d1 [dict get $inv1 straps MID]
    lassign [dict get $inv2 pad] px
    hline metal1 [expr {$d1 - 20}] [expr {$px + 26}] $y
    set ym $mid_y(line)
    stack $d1 $ym via1 via1
    set last [lindex [dict get $caps PB pad] 0]
    hline metal2 [expr {$d1 - 30}] [expr {$last + 30}] $ym
    foreach set {A B} {
        stack {*}[dict get $caps P$set pad] via1 via1
    }
    set plates {}
    foreach name_c {PA PB NA NB} {
        dict set plates $name_c [dict get $caps $name_c plate]
    }
    set tap [expr {$x + 40}]
    return [dict create right [expr {$x + 200}] out [dict get $inv2 straps OUT] \
        last [lindex [dict get $caps NB pad] 0] tap $tap plates $plates]
}

# Output to the cell's edge, or only to the last capacitor at the end of the line, the tap,
# and the rails
proc finish_line {name line width tap} {
    global pad_y
    load $name
    set y $pad_y(line)
    set end [expr {$tap ? $width : [dict get $line last] + 26}]
    hline metal1 [expr {[dict get $line out] - 20}] $end $y
    if {$tap} {
        set x [dict get $line tap]
        rect metal1 [expr {$x - 30}] [expr {$y - 21}] [expr {$x + 30}] [expr {$y + 21}]
        via via1 $x $y
        vline metal2 $x 0 [expr {$y + 30}]
    }
    rails line $width {VSS VDD}
    save $name
}

# SWITCH ROW
# The plate switches of one stage, each column over the plate it drives and its gate on its
# control track. Drawn with VSS at the outer edge and flipped onto the line's VDD rail.
proc switch_row {name plates} {
    global row control_pitch
    load $name
    set columns {
        PA {n {off_n ENB_A PLATEP_A VSS} p {on_p ENB_A PLATEP_A VDD}}
        PB {n {off_n ENB_B PLATEP_B VSS} p {on_p ENB_B PLATEP_B VDD}}
        NA {n {on_n EN_A PLATEN_A VSS} p {off_p EN_A PLATEN_A VDD}}
        NB {n {on_n EN_B PLATEN_B VSS} p {off_p EN_B PLATEN_B VDD}}
    }
    set cursor 0
    set chosen {}
    foreach {plate spec} $columns {
        lassign [dict get $plates $plate] first last link
        set keys [list [lindex [dict get $spec n] 0] [lindex [dict get $spec p] 0]]
        lassign [column_extent $keys] left right
        set target [expr {max($first, $cursor + $left)}]
        if {$target > $last} {error "$name: switch $plate does not fit over its plate"}
        set start [expr {$target - $left}]
        dict set chosen $plate [list $target $link]
        set y [control_y [lindex [dict get $spec n] 1]]
        set c [column switch $start [dict create n [dict get $spec n] p [dict get $spec p] pad_y $y]]
        drop {*}[dict get $c pad]

        # Plate from the line row, on the drain column near the VDD rail
        set py [expr {$row(switch,p) + 100}]
        set p_drain [lindex [dict get $c p columns] 1]
        rect metal1 [expr {$target - 26}] [lindex $p_drain 1] [expr {$target + 26}] [expr {$py + 30}]
        stack $target $py via1 via1
        set cursor [dict get $c right]
    }
    return [dict create right $cursor plates $chosen]
}

proc control_y {net} {
    global pad_y control_pitch controls
    return [expr {$pad_y(switch) + [lsearch $controls $net] * $control_pitch}]
}

proc finish_switch {name width nets} {
    load $name
    foreach net $nets {
        hline metal2 0 $width [control_y $net]
    }
    rails switch $width VSS
    save $name
}

# MUTEX HALF
# One request side of the mutex, drawn with its VSS rail as the shield against the line row and
# its VDD rail on the core's centre line. The other half is the same cell mirrored. The latch
# nodes of both halves run on metal3 tracks from the jumper slot before the reset devices.
proc mutex_half {name tap_x} {
    global pad_y n_track nx_track p_track
    load $name
    lassign [column_extent {tap_n tap_p}] left right
    set tap [column mutex [expr {$tap_x - $left}] \
        {n {tap_n R RB VSS} p {tap_p R RB VDD} pad_x outer}]
    set slot [dict get $tap right]
    set jumpers [list [expr {$slot + 20}] [expr {$slot + 130}]]
    set reset [column mutex [expr {$slot + 200}] {n {reset_n RB N VSS} p {reset_p RB P VDD}}]
    set latch [column mutex [dict get $reset right] {n {latch_n NX N VSS} p {latch_p NX N P}}]
    set filter [column mutex [dict get $latch right] \
        {n {filt_n N GB NX} p {filt_p N GB VDD} pad_x outside}]
    set out [column mutex [dict get $filter right] {n {out_n GB G VSS} p {out_p GB G VDD}}]
    set y $pad_y(mutex)

    # Request to the reset devices, filter to output
    lassign [dict get $reset pad] px
    hline metal1 [expr {[dict get $tap straps RB] - 20}] [expr {$px + 26}] $y
    lassign [dict get $out pad] px
    hline metal1 [expr {[dict get $filter straps GB] - 20}] [expr {$px + 26}] $y

    # Latch node N: reset drain, latch drains, filter gate
    lassign [lindex [dict get $reset terminals N] 0] - rx ry1 ry2
    rect metal1 [expr {$rx - 26}] $ry2 [expr {$rx + 26}] $y
    stack $rx $y via1 via1
    rect metal2 [expr {$rx - 30}] $y [expr {$rx + 30}] $n_track
    stack $rx $n_track via2 via2
    set straps [dict get $latch straps N]
    hline metal1 [expr {[lindex $straps 0] - 20}] [expr {[lindex $straps end] + 20}] $y
    stack [lindex $straps 0] $n_track via1 via2
    lassign [dict get $filter pad] fx
    stack $fx $y via1 via1
    rect metal2 [expr {$fx - 30}] $y [expr {$fx + 30}] $n_track
    stack $fx $n_track via2 via2
    hline metal3 [expr {[lindex $jumpers 0] - 30}] [expr {$fx + 30}] $n_track

    # Other half's node NX: latch gate, filter source
    lassign [dict get $latch pad] gx
    stack $gx $y via1 via1
    rect metal2 [expr {$gx - 30}] $y [expr {$gx + 30}] $nx_track
    stack $gx $nx_track via2 via2
    lassign [lindex [dict get $filter terminals NX] 0] - sx sy1 sy2
    rect metal1 [expr {$sx - 26}] $sy2 [expr {$sx + 26}] $y
    stack $sx $y via1 via1
    rect metal2 [expr {$sx - 30}] $y [expr {$sx + 30}] $nx_track
    stack $sx $nx_track via2 via2
    hline metal3 [expr {[lindex $jumpers 0] - 30}] [expr {$sx + 30}] $nx_track

    # Latch supply node P over the PMOS row
    set p_points {}
    foreach t [concat [dict get $reset terminals P] [dict get $latch terminals P]] {
        set px [lindex $t 1]
        stack $px $p_track via1 via1
        lappend p_points $px
    }
    hline metal2 [expr {[tcl::mathfunc::min {*}$p_points] - 30}] \
        [expr {[tcl::mathfunc::max {*}$p_points] + 30}] $p_track

    # Grant up to metal4, where the half cell takes it out on metal5
    set gx [dict get $out straps G]
    stack $gx $n_track via1 via4
    return [dict create right [dict get $out right] jumpers $jumpers \
        tap [dict get $tap pad] grant $gx]
}

proc finish_mutex {name x width decaps} {
    load $name
    set x [decoupling mutex $x $decaps]
    if {$x + 90 > $width} {error "$name: $decaps capacitors need [expr {$x + 90}], not $width"}
    save $name
}

# CONTROL TIES AND RANGE DRIVER
proc tie {x net rail} {
    global row
    set y [control_y $net]
    drop $x $y
    if {$rail eq "VSS"} {
        vline metal1 $x 0 $y
    } else {
        vline metal1 $x $y $row(switch,top)
    }
}

# Ties of the stop side, or the start side's ties and RANGE driver
proc tail_switch {name side width} {
    load $name
    set x 150
    set ends {}
    if {$side eq "stop"} {
        foreach {net rail} {EN_A VSS ENB_A VDD EN_B VSS ENB_B VDD} {
            tie $x $net $rail
            dict set ends $net [expr {$x + 30}]
            incr x 110
        }
    } else {
        foreach {net rail} {EN_A VDD ENB_A VSS} {
            tie $x $net $rail
            dict set ends $net [expr {$x + 30}]
            incr x 110
        }
        set inv1 [column switch $x [dict create n {delay_n1 RANGE ENB_B VSS} \
            p {delay_p1 RANGE ENB_B VDD} pad_y [control_y EN_A]]]
        set inv2 [column switch [dict get $inv1 right] [dict create n {delay_n2 ENB_B EN_B VSS} \
            p {delay_p2 ENB_B EN_B VDD} pad_y [control_y ENB_B]]]
        foreach inv [list $inv1 $inv2] net {ENB_B EN_B} {
            set straps [dict get $inv straps $net]
            hline metal1 [expr {[lindex $straps 0] - 20}] [expr {[lindex $straps end] + 20}] \
                [control_y EN_A]
            drop [lindex $straps 0] [control_y $net]
        }
        dict set ends ENB_B [expr {[lindex [dict get $inv2 pad] 0] + 30}]
        drop {*}[dict get $inv2 pad]
        dict set ends EN_B [expr {[lindex [dict get $inv2 straps EN_B] 0] + 30}]
        lassign [dict get $inv1 pad] rx ry
        drop $rx $ry
        hline metal2 [expr {$rx - 30}] $width $ry
        dict set ends RANGE [list $rx $ry]
        if {[dict get $inv2 right] > $width - 300} {error "$name: the driver needs more room"}
    }
    dict for {net end} $ends {
        if {$net ne "RANGE"} {hline metal2 0 $end [control_y $net]}
    }
    rails switch $width VSS
    save $name
    return $ends
}

# FRONT
# Input buffer, then the launch buffer (its dummy on the stop side) on the buffer's output,
# which goes on to stage 1 over the NMOS row
proc front_line {name} {
    global pad_y mid_y
    load $name
    set in1 [column line 150 {n {in_n1 IN INMID VSS} p {in_p1 IN INMID VDD}}]
    set in2 [column line [dict get $in1 right] {n {in_n2 INMID OUT VSS} p {in_p2 INMID OUT VDD}}]
    set ln1 [column line [dict get $in2 right] {n {delay_n1 OUT LMID VSS} p {delay_p1 OUT LMID VDD}}]
    set ln2 [column line [dict get $ln1 right] \
        {n {delay_n2 LMID LAUNCH VSS} p {delay_p2 LMID LAUNCH VDD}}]
    set y $pad_y(line)
    hline metal1 0 [expr {[lindex [dict get $in1 pad] 0] + 26}] $y
    foreach from [list $in1 $in2 $ln1] to [list $in2 $ln1 $ln2] net {INMID OUT LMID} {
        set straps [dict get $from straps $net]
        hline metal1 [expr {[lindex $straps 0] - 20}] [expr {[lindex [dict get $to pad] 0] + 26}] $y
    }
    set straps [dict get $ln2 straps LAUNCH]
    hline metal1 [expr {[lindex $straps 0] - 20}] [expr {[lindex $straps end] + 20}] $y
    set launch [lindex $straps end]
    stack $launch $mid_y(line) via1 via4

    # Buffer output to stage 1
    set out [lindex [dict get $in2 terminals OUT] end 1]
    set yo 220
    stack $out $yo via1 via1
    set xe [expr {[dict get $ln2 right] + 60}]
    hline metal2 [expr {$out - 30}] [expr {$xe + 30}] $yo
    stack $xe $yo via1 via1
    vline metal1 $xe $yo $y
    set width [expr {$xe + 150}]
    hline metal1 [expr {$xe - 20}] $width $y
    rails line $width {VSS VDD}
    save $name
    return [dict create width $width launch $launch]
}

# HALVES
# The start half: mutex row flipped with its VSS rail up, the line row on that rail (the
# shield), and the switch row flipped onto the line's VDD rail. The stop half is the same cell
# mirrored about the centre line.
proc heights {} {
    global row
    return [list $row(mutex,top) [expr {$row(mutex,top) + $row(line,top)}] \
        [expr {$row(mutex,top) + $row(line,top) + $row(switch,top)}]]
}

proc half {name mutex line switch wiring} {
    global row pad_y mid_y
    lassign [heights] shield vdd edge
    load $name
    if {[dict exists $wiring mutex_x]} {
        # The stage's mutex is drawn with its tap first and placed mirrored, tap last
        getcell $mutex 180 child 0 0 parent [dict get $wiring mutex_x] $shield
    } else {
        getcell $mutex v child 0 0 parent 0 $shield
    }
    getcell $line child 0 0 parent 0 $shield
    getcell $switch v child 0 0 parent 0 $edge
    set width [dict get $wiring width]
    rect nwell 0 0 $width [expr {$shield - $row(mutex,p) + 62}]

    if {[dict exists $wiring tap]} {
        set x [dict get $wiring tap]
        set y [expr {$shield - [dict get $wiring tap_y]}]
        vline metal2 $x [expr {$y - 30}] $shield
        rect metal1 [expr {$x - 45}] [expr {$y - 21}] [expr {$x + 45}] [expr {$y + 21}]
        via via1 $x $y
    }
    if {[dict exists $wiring plates]} {
        set top [expr {$edge - $row(switch,p) - 100}]
        dict for {plate point} [dict get $wiring plates] {
            lassign $point x y
            set y [expr {$shield + $y}]
            vline metal2 $x [expr {$y - 30}] [expr {$top + 30}]
            via via1 $x $y
        }
    }
    if {[dict exists $wiring grant]} {
        set x [dict get $wiring grant]
        set y [expr {$shield - [dict get $wiring grant_y]}]
        vline metal5 $x [expr {$y - 30}] $edge
    }
    if {[dict exists $wiring launch]} {
        vline metal5 [dict get $wiring launch] [expr {$shield + $mid_y(line) - 30}] $edge
    }
    save $name
}

# Centre VDD rail, and straps that join the rails of both halves on metal3
proc centre {width {x 0}} {
    global rail_half
    set end [expr {$x + $width}]
    rect metal1 $x [expr {-$rail_half}] $end $rail_half
    rect nsd [expr {$x + 50}] -35 [expr {$end - 50}] 35
    rect nsc [expr {$x + 70}] -16 [expr {$end - 70}] 16
    rect nwell $x -100 $end 100
}

proc straps {x} {
    lassign [heights] shield vdd edge
    set vss [expr {$x}]
    set vdd_x [expr {$x + 110}]
    vline metal3 $vss [expr {-$edge}] $edge
    vline metal3 $vdd_x [expr {-$vdd}] $vdd
    foreach y [list $shield $edge [expr {-$shield}] [expr {-$edge}]] {
        stack $vss $y via1 via2
    }
    foreach y [list 0 $vdd [expr {-$vdd}]] {
        stack $vdd_x $y via1 via2
    }
}

proc pair {name half width} {
    load $name
    getcell $half child 0 0 parent 0 0
    getcell $half v child 0 0 parent 0 0
    centre $width
    save $name
}

# BUILD
drc off
snap internal
units internal
foreach key [array names size] {
    make_device $key
}
lassign [heights] shield vdd edge

# STAGE
set line [line_row stage_line]
set mutex [mutex_half stage_mutex 300]
set mutex_x [expr {[dict get $line tap] + [lindex [dict get $mutex tap] 0]}]
set switch [switch_row stage_switch [dict get $line plates]]
set stage_width [expr {max([dict get $line right], $mutex_x - 132 + 90, \
    [dict get $switch right] + 90)}]
if {$mutex_x - [dict get $mutex right] < 90} {error "stage: the mutex runs past the stage's start"}
finish_line stage_line $line $stage_width 1
finish_mutex stage_mutex [dict get $mutex right] $stage_width 0
finish_switch stage_switch $stage_width $controls
half stage_half stage_mutex stage_line stage_switch [dict create width $stage_width mutex_x $mutex_x \
    tap [dict get $line tap] tap_y [lindex [dict get $mutex tap] 1] \
    plates [dict get $switch plates] grant [expr {$mutex_x - [dict get $mutex grant]}] \
    grant_y $n_track]
pair stage stage_half $stage_width

# The latch nodes cross the centre line on two metal2 jumpers of equal length
load stage
lassign [lmap j [dict get $mutex jumpers] {expr {$mutex_x - $j}}] j1 j2
set n_y [expr {$shield - $n_track}]
set nx_y [expr {$shield - $nx_track}]
foreach {x upper lower} [list $j1 $n_y [expr {-$nx_y}] $j2 $nx_y [expr {-$n_y}]] {
    vline metal2 $x [expr {$lower - 30}] [expr {$upper + 30}]
    stack $x $upper via2 via2
    stack $x $lower via2 via2
}
save stage

# END DUMMY
set end_decaps 6
set line [line_row end_line]
set switch [switch_row end_switch [dict get $line plates]]
load end_mutex
set end_width [expr {max([dict get $line right], [dict get $switch right] + 90, \
    [decoupling mutex 150 $end_decaps] + 90)}]
save end_mutex
finish_line end_line $line $end_width 0
finish_mutex end_mutex 0 $end_width 0
finish_switch end_switch $end_width $controls
half end_half end_mutex end_line end_switch [dict create width $end_width \
    plates [dict get $switch plates]]
pair end end_half $end_width

# FRONT
set front_decaps 8
set front_low_decaps 8
set front [front_line front_line]
set front_width [dict get $front width]
load front_mutex
set front_width [expr {max($front_width, [decoupling mutex 150 $front_decaps] + 90)}]
save front_mutex
finish_mutex front_mutex 0 $front_width 0
load front_switch
if {[decoupling switch 300 $front_low_decaps decap_low] + 90 > $front_width} {
    error "front: $front_low_decaps capacitors do not fit in the switch row"
}
rails switch $front_width VSS
save front_switch
half front_half front_mutex front_line front_switch [dict create width $front_width \
    launch [dict get $front launch]]
load front
getcell front_half child 0 0 parent 0 0
getcell front_half v child 0 0 parent 0 0
centre $front_width
straps 40
save front

# TAIL
# Control ties and the RANGE driver, with the rails' straps
set tail_decaps 4
set tail_low_decaps 4
load tail_mutex
set tail_width [expr {[decoupling mutex 150 $tail_decaps] + 90}]
save tail_mutex
set tail_width [expr {max($tail_width, 2200)}]
finish_mutex tail_mutex 0 $tail_width 0
load tail_line
if {[decoupling line 150 $tail_low_decaps decap_low] + 90 > $tail_width - 250} {
    error "tail: $tail_low_decaps capacitors do not fit in the line row"
}
rails line $tail_width {VSS VDD}
save tail_line
set range [dict get [tail_switch tail_start start $tail_width] RANGE]
tail_switch tail_stop stop $tail_width
half tail_start_half tail_mutex tail_line tail_start [dict create width $tail_width]
half tail_stop_half tail_mutex tail_line tail_stop [dict create width $tail_width]
load tail
getcell tail_start_half child 0 0 parent 0 0
getcell tail_stop_half v child 0 0 parent 0 0
centre $tail_width
straps [expr {$tail_width - 200}]
save tail

# ONE STAGE ALONE
# Matched against vernier_stage, with the start side's set A and the stop side's controls tied
# as at the end of the core, and set B's controls as pins
set check_width 700
load check_mutex
save check_mutex
load check_line
rails line $check_width {VSS VDD}
save check_line
load check_start
foreach {x net rail} {150 EN_A VDD 260 ENB_A VSS} {
    tie $x $net $rail
    hline metal2 0 [expr {$x + 30}] [control_y $net]
}
foreach net {EN_B ENB_B} {hline metal2 0 $check_width [control_y $net]}
rails switch $check_width VSS
save check_start
load check_stop
foreach {x net rail} {150 EN_A VSS 260 ENB_A VDD 370 EN_B VSS 480 ENB_B VDD} {
    tie $x $net $rail
    hline metal2 0 [expr {$x + 30}] [control_y $net]
}
rails switch $check_width VSS
save check_stop
half check_start_half check_mutex check_line check_start [dict create width $check_width]
half check_stop_half check_mutex check_line check_stop [dict create width $check_width]

load vernier_stage
getcell stage child 0 0 parent 0 0
getcell check_start_half child 0 0 parent $stage_width 0
getcell check_stop_half v child 0 0 parent $stage_width 0
centre $check_width $stage_width
straps [expr {$stage_width + 560}]
set line_y [expr {$shield + $pad_y(line)}]
pin START_IN metal1 0 [expr {$line_y - 20}] 60 [expr {$line_y + 20}]
pin STOP_IN metal1 0 [expr {-$line_y - 20}] 60 [expr {-$line_y + 20}]
set x $stage_width
pin START_OUT metal1 [expr {$x - 60}] [expr {$line_y - 20}] $x [expr {$line_y + 20}]
pin STOP_OUT metal1 [expr {$x - 60}] [expr {-$line_y - 20}] $x [expr {-$line_y + 20}]
foreach {name net} {EN EN_B ENB ENB_B} {
    set y [expr {$edge - [control_y $net]}]
    pin $name metal2 0 [expr {$y - 20}] 60 [expr {$y + 20}]
}
set gx [expr {$mutex_x - [dict get $mutex grant]}]
pin WIN_START metal5 [expr {$gx - 20}] [expr {$edge - 60}] [expr {$gx + 20}] $edge
pin WIN_STOP metal5 [expr {$gx - 20}] [expr {-$edge}] [expr {$gx + 20}] [expr {-$edge + 60}]
pin VDD metal1 0 -40 60 40
pin VSS metal1 0 [expr {$shield - 40}] 60 [expr {$shield + 40}]
save vernier_stage
gds write vernier_stage.gds

# CORE
load vernier_core
getcell front child 0 0 parent 0 0
pin START metal1 0 [expr {$line_y - 20}] 60 [expr {$line_y + 20}]
pin STOP metal1 0 [expr {-$line_y - 20}] 60 [expr {-$line_y + 20}]
set lx [dict get $front launch]
pin LAUNCH metal5 [expr {$lx - 20}] [expr {$edge - 60}] [expr {$lx + 20}] $edge
pin VDD metal1 0 -40 60 40
pin VSS metal1 0 [expr {$shield - 40}] 60 [expr {$shield + 40}]
set x $front_width
for {set k 1} {$k <= 16} {incr k} {
    getcell stage child 0 0 parent $x 0
    set gx [expr {$x + $mutex_x - [dict get $mutex grant]}]
    pin WIN_START$k metal5 [expr {$gx - 20}] [expr {$edge - 60}] [expr {$gx + 20}] $edge
    pin WIN_STOP$k metal5 [expr {$gx - 20}] [expr {-$edge}] [expr {$gx + 20}] [expr {-$edge + 60}]
    set x [expr {$x + $stage_width}]
}
getcell end child 0 0 parent $x 0
set x [expr {$x + $end_width}]
getcell tail child 0 0 parent $x 0
lassign $range rx ry
set ry [expr {$edge - $ry}]
set x [expr {$x + $tail_width}]
pin RANGE metal2 [expr {$x - 60}] [expr {$ry - 20}] $x [expr {$ry + 20}]
save vernier_core
gds write vernier_core.gds
puts "core [expr {$x / 200.0}] um long, [expr {2 * $edge / 200.0}] um between its outer rails, stage pitch [expr {$stage_width / 200.0}] um"
quit -noprompt
