# ----------------------------------------------------------------------------
# probes.tcl
# Deck probe markers expanded from the netlist
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] switches.tcl]

namespace eval probes {}

# ----------------------------------------------------------------------------
# Device finders
# ----------------------------------------------------------------------------

# npn13G2 of npn_pair with collector and base on one net, as {name model}
proc probes::find_npn {text net} {
    set found {}
    foreach instance [switches::instances $text npn_pair] {
        set model [lindex $instance end]
        if {![string equal -nocase $model npn13g2]} {
            continue
        }
        if {[llength $instance] != 6} {
            error "device [lindex $instance 0] has [expr {[llength $instance] - 2}] terminals, not 4"
        }
        lassign $instance name collector base
        if {[string equal -nocase $collector $net] && [string equal -nocase $base $net]} {
            lappend found [list $name $model]
        }
    }
    if {[llength $found] == 0} {
        error "no npn13G2 of npn_pair has its collector and base on $net"
    }
    return $found
}

# Steering switch of unit_array by its gate net (G1_3, G6_0, GT_5). The
# switch finder checks its bus and unit drain.
proc probes::find_switch {text net} {
    if {![regexp -nocase {^G([16T])_([0-9]+)$} $net -> side unit]} {
        error "$net is no switch gate net of unit_array"
    }
    set key i[string tolower $side]_$unit
    set found [switches::find $text]
    if {![dict exists $found $key]} {
        error "no switch of unit_array has its gate on $net"
    }
    set entry [dict get $found $key]
    return [list [list [dict get $entry device] [dict get $entry model]]]
}

# Unit sources of unit_array on the drain net of their unit (D0 to D6).
# Extraction may split a source into parallel devices, so all are kept.
proc probes::find_source {text net} {
    set found {}
    foreach device [switches::devices $text unit_array] {
        lassign $device name drain gate source bulk model
        if {![string equal -nocase $gate VBP]} {
            continue
        }
        if {([string equal -nocase $drain $net] && [string equal -nocase $source VDD])
            || ([string equal -nocase $source $net] && [string equal -nocase $drain VDD])} {
            lappend found [list $name $model]
        }
    }
    if {[llength $found] == 0} {
        error "no unit source of unit_array has its drain on $net"
    }
    return $found
}

# ----------------------------------------------------------------------------
# Markers
# ----------------------------------------------------------------------------

# ngspice vectors of one marker's devices. The kit's npn13G2 subcircuit
# holds one device named after the model with q in front.
proc probes::vectors {text marker} {
    set words [regexp -all -inline {\S+} $marker]
    if {[llength $words] != 4} {
        error "marker <<$marker>> is not <<KIND PATH NET PARAMETER>>"
    }
    lassign $words kind path net parameter
    if {$kind ni {npn switch source}} {
        error "marker <<$marker>> has unknown kind $kind"
    }
    if {![regexp {^[A-Za-z_][\w.]*$} $path] || ![regexp {^\w+$} $parameter]} {
        error "marker <<$marker>> has no instance path or parameter"
    }
    set vectors {}
    foreach device [find_$kind $text $net] {
        lassign $device name model
        if {$kind ne "npn"} {
            lappend vectors [switches::probe [dict create device $name model $model] $path $parameter]
            continue
        }
        set name [string tolower $name]
        if {[string index $name 0] ne "x"} {
            error "device $name is not an instance of the kit's npn13G2 subcircuit"
        }
        lappend vectors [string tolower "@q.$path.$name.q$model\[$parameter\]"]
    }
    return $vectors
}

# Every marker in a deck replaced: on a .save line by the vectors, on an
# alter line by one line for each vector, elsewhere by their sum
proc probes::expand {deck text} {
    set lines {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^(\s*alter\s+)<<([^<>]*)>>(.*)$} $line -> command inner rest]} {
            if {[regexp {<<|>>} $rest]} {
                error "alter line '[string trim $line]' holds more than one marker"
            }
            foreach vector [vectors $text $inner] {
                lappend lines "$command$vector$rest"
            }
            continue
        }
        set save [regexp -nocase {^\s*\.save\s} $line]
        set result {}
        while {[regexp -indices {<<([^<>]*)>>} $line whole inner]} {
            set vectors [vectors $text [string range $line {*}$inner]]
            if {$save} {
                set replacement [join $vectors]
            } else {
                set replacement "([join $vectors { + }])"
            }
            append result [string range $line 0 [lindex $whole 0]-1] $replacement
            set line [string range $line [lindex $whole 1]+1 end]
        }
        append result $line
        if {[regexp {<<|>>} $result]} {
            error "unclosed marker in '[string trim $result]'"
        }
        lappend lines $result
    }
    return [join $lines \n]
}
