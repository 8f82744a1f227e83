# ----------------------------------------------------------------------------
# switches.tcl
# Steering switches of unit_array found by their nets
# ----------------------------------------------------------------------------

namespace eval switches {
    variable units 7
    variable sides {1 VBE1 6 VBE2 t TBUS}
}

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

# Logical lines of a SPICE text: continuations joined, comments dropped
proc switches::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[;$].*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation line with nothing before it: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Element lines of one subcircuit, which must hold no other subcircuit
proc switches::cell_lines {text cell} {
    set inside 0
    set found 0
    set body {}
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$inside} {
                error "subcircuit [lindex $words 1] is nested in $cell"
            }
            if {[string equal -nocase [lindex $words 1] $cell]} {
                if {$found} {
                    error "subcircuit $cell is defined twice"
                }
                set inside 1
                set found 1
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend body $words
        }
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    return $body
}

# Subcircuit instances and MOS elements of a cell as {name node... model}
proc switches::instances {text cell} {
    set instances {}
    foreach words [cell_lines $text $cell] {
        set name [lindex $words 0]
        if {![regexp -nocase {^[xm]} $name]} {
            continue
        }
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nodes $word
        }
        if {[llength $nodes] < 2} {
            continue
        }
        lappend instances [concat [list $name] $nodes]
    }
    return $instances
}

# MOS devices of a cell as {name drain gate source bulk model}
proc switches::devices {text cell} {
    set devices {}
    foreach device [instances $text $cell] {
        if {[llength $device] != 6 || ![regexp -nocase {mos} [lindex $device end]]} {
            continue
        }
        lappend devices $device
    }
    return $devices
}

# ----------------------------------------------------------------------------
# Switch finder
# ----------------------------------------------------------------------------

# Returns a dict from i1_U, i6_U and it_U to {device DEVICE model MODEL}.
# The bus may sit on either terminal, because extraction can swap source
# and drain. A switch that is missing, found twice or wired to the wrong bus
# or unit drain is an error.
proc switches::find {text {cell unit_array}} {
    variable units
    variable sides

    set found {}
    foreach device [devices $text $cell] {
        lassign $device name drain gate source bulk model
        if {![regexp -nocase {^G([16T])_([0-9]+)$} $gate -> side unit]} {
            continue
        }
        set side [string tolower $side]
        if {$unit >= $units} {
            error "device $name has gate $gate, beyond unit [expr {$units - 1}]"
        }
        set bus [dict get $sides $side]
        set drain_bus  [string equal -nocase $drain $bus]
        set source_bus [string equal -nocase $source $bus]
        if {!($drain_bus && [string equal -nocase $source D$unit])
            && !($source_bus && [string equal -nocase $drain D$unit])} {
            error "device $name with gate $gate connects $drain and $source, not $bus and D$unit"
        }
        set key i${side}_$unit
        if {[dict exists $found $key]} {
            error "unit $unit has two switches to $bus: [dict get $found $key device] and $name"
        }
        dict set found $key [dict create device $name model $model]
    }

    set missing {}
    for {set unit 0} {$unit < $units} {incr unit} {
        foreach {side bus} $sides {
            if {![dict exists $found i${side}_$unit]} {
                lappend missing "unit $unit to $bus"
            }
        }
    }
    if {[llength $missing] > 0} {
        error "no switch found for [join $missing {, }]"
    }
    return $found
}

# ngspice vector of a MOS device's parameter, by default its channel
# current, from the instance path of the cell (for example xdut.xcore.xarr). The kit's MOS subcircuit holds one
# PSP device named after its model with an n in front. PSP gives ids in the
# channel's own direction, so a device with source and drain swapped reads
# the same current with the same sign.
proc switches::probe {entry path {parameter ids}} {
    set device [string tolower [dict get $entry device]]
    set model  [string tolower [dict get $entry model]]
    if {[string index $device 0] ne "x"} {
        error "device $device is not an instance of the kit's MOS subcircuit"
    }
    return "@n.$path.$device.n$model\[$parameter\]"
}

proc switches::read_file {path {what netlist}} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}
