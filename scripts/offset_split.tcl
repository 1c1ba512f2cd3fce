source [file join [file dirname [info script]] staircase.tcl]

namespace eval split {
    # GROUPS
    # Nets of the extracted core that the channels of each group drive, lower case
    variable groups {
        input {start_in_mid start0 stop_in_mid stop0}
        launch {launch_mid launch launch_dummy_mid launch_dummy}
        stage1 {xstage1_start_mid start1 xstage1_stop_mid stop1}
        mutex1 {xstage1_xmutex_rb1 xstage1_xmutex_rb2 xstage1_xmutex_p1 xstage1_xmutex_p2
            xstage1_xmutex_n1 xstage1_xmutex_n2 xstage1_xmutex_g1b xstage1_xmutex_g2b
            win_start1 win_stop1}
    }

    variable core vernier_core
    variable rails {vdd vss}
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# NETLIST

# Tokens of one logical line, without its continuation marks and inline comments
proc split::tokens {line} {
    set pieces {}
    foreach piece [split $line \n] {
        regsub {^\+} $piece {} piece
        regsub {\s[$;].*$} $piece {} piece
        lappend pieces $piece
    }
    regsub -all {\s*=\s*} [join $pieces " "] = text
    return [regexp -all -inline {\S+} $text]
}

# The netlist as logical lines, each holding its continuation lines, and its MOS devices as
# {line name subckt model d g s b}
proc split::parse {text} {
    variable mos_models
    variable core
    set lines {}
    foreach physical [split $text \n] {
        if {[string match +* $physical] && $lines ne {}} {
            lset lines end "[lindex $lines end]\n$physical"
        } else {
            lappend lines $physical
        }
    }

    set defined {}
    foreach line $lines {
        set words [tokens $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            lappend defined [string tolower [lindex $words 1]]
        }
    }

    set devices {}
    set subckt ""
    set index -1
    foreach line $lines {
        incr index
        set words [tokens $line]
        set name [lindex $words 0]
        set first [string tolower $name]
        if {$first eq ".subckt"} {
            set subckt [string tolower [lindex $words 1]]
            continue
        }
        if {$first eq ".ends"} {
            set subckt ""
            continue
        }
        if {![string match x* $first]} {
            if {$subckt eq $core && [regexp {^[a-z]} $first]
                    && ![regexp {^[cr]} $first]} {
                error "$name in $subckt is neither a MOS device nor a parasitic"
            }
            continue
        }
        set positional {}
        foreach word $words {
            if {[string first = $word] >= 0} break
            lappend positional [string tolower $word]
        }
        set model [lindex $positional end]
        if {$model in $mos_models} {
            if {[llength $positional] != 6} {
                error "$name in [expr {$subckt eq "" ? "the top level" : $subckt}] has\
                    [expr {[llength $positional] - 2}] nodes, 4 expected"
            }
            lappend devices [list $index $name $subckt $model {*}[lrange $positional 1 4]]
        } elseif {$subckt eq $core} {
            error "$name in $subckt is an instance of $model, so its devices cannot be grouped"
        } elseif {$model ni $defined} {
            error "$name is a $model, whose mismatch this bench cannot hold"
        }
    }
    return [dict create lines $lines devices $devices]
}

# GROUP MEMBERS

# Devices of the core in one group, as line indices. A channel-connected component belongs to a
# group when it drives one of the group's nets. A component that drives no gate and no port (a
# MOS capacitor with its plate switches) belongs instead to the group of the nets on its gates,
# because Magic leaves the plates of the stop line's unit loads unnamed.
proc split::members {netlist group} {
    variable groups
    variable core
    variable rails
    if {![dict exists $groups $group]} {
        error "unknown group '$group', not one of [join [dict keys $groups] {, }]"
    }
    set nets [dict get $groups $group]

    set devices {}
    foreach device [dict get $netlist devices] {
        if {[lindex $device 2] eq $core} { lappend devices $device }
    }
    if {$devices eq {}} {
        error "no MOS device in subcircuit $core"
    }

    set ports {}
    foreach line [dict get $netlist lines] {
        set words [tokens $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $core]} {
            set ports [lmap word [lrange $words 2 end] {string tolower $word}]
        }
    }

    set on_channel {}
    set gates {}
    set count [llength $devices]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lrange [lindex $devices $k] 4 6] drain gate source
        lappend gates $gate
        foreach net [list $drain $source] {
            if {$net ni $rails} { dict lappend on_channel $net $k }
        }
    }

    foreach net $nets {
        if {![dict exists $on_channel $net]} {
            error "net $net of group $group drives no device channel in $core"
        }
    }

    set component_of [lrepeat $count -1]
    set found {}
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $component_of $k] >= 0} continue
        set component {}
        set queue [list $k]
        lset component_of $k $k
        while {$queue ne {}} {
            set queue [lassign $queue here]
            lappend component $here
            lassign [lrange [lindex $devices $here] 4 6] drain - source
            foreach net [list $drain $source] {
                if {![dict exists $on_channel $net]} continue
                foreach other [dict get $on_channel $net] {
                    if {[lindex $component_of $other] < 0} {
                        lset component_of $other $k
                        lappend queue $other
                    }
                }
            }
        }

        set channel {}
        set inputs {}
        foreach member $component {
            lassign [lrange [lindex $devices $member] 4 6] drain gate source
            foreach net [list $drain $source] {
                if {$net ni $rails && $net ni $channel} { lappend channel $net }
            }
            if {$gate ni $rails} { lappend inputs $gate }
        }
        set drives 0
        foreach net $channel {
            if {$net in $gates || $net in $ports} { set drives 1 }
        }
        set in_group 0
        foreach net [expr {$drives ? $channel : $inputs}] {
            if {$net in $nets} { set in_group 1 }
        }
        if {$in_group} {
            foreach member $component { lappend found [lindex $devices $member 0] }
        }
    }
    if {$found eq {}} {
        error "group $group holds no device of $core"
    }
    return [lsort -integer $found]
}

# REWRITE

# The netlist with mm_ok=0 on every MOS device outside the group; the group's own devices
# lose any mm_ok they had, so they take the kit's default and keep their mismatch.
# Returns {text kept total}.
proc split::rewrite {text group} {
    set netlist [parse $text]
    set members [members $netlist $group]
    set lines [dict get $netlist lines]
    foreach device [dict get $netlist devices] {
        set index [lindex $device 0]
        set pieces {}
        foreach piece [split [lindex $lines $index] \n] {
            regsub {\s[$;].*$} $piece {} piece
            regsub -all -nocase {\s+mm_ok\s*=\s*\S+} $piece {} piece
            lappend pieces $piece
        }
        set line [join $pieces \n]
        if {$index ni $members} { append line " mm_ok=0" }
        lset lines $index $line
    }
    return [list [join $lines \n] [llength $members] [llength [dict get $netlist devices]]]
}

# RUN

# The sign-off's header without the group's line. Every at condition reaches the header as a
# .param, and ngspice stops on the group's name.
proc split::header {text group} {
    if {![regexp -line {^\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w+_mismatch\s*$} $text]} {
        error "the header draws no MOS mismatch, so group $group would run without it"
    }
    join [lsearch -all -inline -not -regexp [split $text \n] {(?i)^\.param\s+group\s*=}] \n
}

proc split::read_file {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc split::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info script] eq $argv0} {
    set root [pwd]
    staircase::guard offset_split {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_GROUP} {
            if {![info exists env($name)]} { error "$name is not set" }
        }
        set group $env(SIGNOFF_GROUP)
        lassign [split::rewrite [split::read_file $env(SIGNOFF_NETLIST) netlist] $group] cells kept

        set header [split::header [split::read_file $env(SIGNOFF_HEADER) header] $group]

        set body [split::read_file [file join $root benches offset.sp] deck]
        set body [join [lrange [split $body \n] 1 end] \n]

        cd $env(SIGNOFF_DIR)
        file delete offset.txt
        split::write_file header_split.spice $header
        split::write_file cells_split.spice $cells
        split::write_file offset_split.sp [join [list \
            "vernier core offset with mismatch in group $group only" \
            ".include header_split.spice" ".include cells_split.spice" $body] \n]
        staircase::run_deck offset_split.sp
    }
    cd $root
    staircase::figure mismatch_devices $kept %d
    exec tclsh [file join $root scripts offset_post.tcl] >@ stdout 2>@ stderr
}
