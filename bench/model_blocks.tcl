# ----------------------------------------------------------------------------
# model_blocks.tcl
# Block runs that give the model its parameters
# ----------------------------------------------------------------------------

# Sourced by the model and modulator benches after bench/run_deck.tcl and
# bench/measure/model.tcl, in a script that defines fail.

# Runs one deck of the bench in the run folder and returns its log. Each of
# 'overrides' is a .param line put after the corner's, so that it wins. A
# run given its own name keeps its deck and log under that name.
proc simulate {deck {overrides {}} {name {}}} {
    global root env
    cd $root
    if {[catch {run_deck::prepare [file join $root bench $deck.sp]} prepared]} {
        fail $prepared
    }
    if {$name eq {}} {
        set name $prepared
    } else {
        file rename -force [file join $env(SIGNOFF_DIR) $prepared.sp] [file join $env(SIGNOFF_DIR) $name.sp]
    }
    if {[llength $overrides] > 0} {
        set path [file join $env(SIGNOFF_DIR) $name.sp]
        set text [run_deck::read_text $path deck]
        if {![regsub {\n\.end\n$} $text "\n[join $overrides \n]\n.end\n" text]} {
            fail "$name.sp does not end in .end"
        }
        run_deck::write_text $path $text
    }
    if {[catch {run_deck::simulate $name} log]} {
        fail $log
    }
    cd $root
    return $log
}

proc fresh {path started} {
    if {![file readable $path] || [file mtime $path] < $started} {
        fail "the run wrote no [file tail $path]"
    }
    return $path
}

proc seconds {log} {
    if {![regexp {Total analysis time \(seconds\) = ([0-9.]+)} $log -> time]} {
        return 0.0
    }
    return $time
}

# Unit currents, output resistances and VBE nodes from a DC run of
# unit_array into the NPN pair, then the transition charges from a
# steering run of unit_array with steer_bank at DEM rate k, and from a
# second one in the chopped phase when chopped is set. Returns a dict with
# the model's parameters.
proc block_parameters {k {overrides {}} {chopped 0}} {
    global env
    set folder $env(SIGNOFF_DIR)
    set units $model::units

    set started [clock seconds]
    simulate model_units $overrides
    set wanted {position shift v1 v2 bus1 bus2}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend wanted s1_$unit s6_$unit st_$unit
    }
    if {[catch {
        set table [model::read_table [fresh [file join $folder model_units.dat] $started] position $wanted]
        set nodes [model::read_table [fresh [file join $folder model_nodes.dat] $started] frequency {node1 node2}]
        model::unit_parameters $table $nodes $env(SIGNOFF_TEMP)
    } parameters]} {
        fail $parameters
    }

    # The second rotation of the steering run is taken, each window starting
    # 1 ns ahead of its edge. A transition's charge is what its bus takes
    # beyond the unit currents over the whole DEM period, so that a slow
    # release or a slow recovery of VCAS is counted wherever it ends.
    set dem_period [expr {30.517578125e-6 / (7 * $k)}]
    if {$chopped} {
        set started [clock seconds]
        simulate model_steer [list {*}$overrides {.param chop = 1}] model_steer_chopped
        set path [file join $folder model_steer_chopped.dat]
        if {[catch {
            file rename -force [fresh [file join $folder model_steer.dat] $started] $path
            set steer [model::read_table $path time {time bus1 bus2 emitter1 emitter2 vbe1 vbe2} 1]
            set parameters [dict merge $parameters [model::transition_charges $parameters $steer \
                [expr {7 * $dem_period - 1e-9}] $dem_period $dem_period 1]]
        } message]} {
            fail $message
        }
    }

    set started [clock seconds]
    simulate model_steer $overrides
    if {[catch {
        set steer [model::read_table [fresh [file join $folder model_steer.dat] $started] time \
            {time bus1 bus2 emitter1 emitter2 vbe1 vbe2} 1]
        set parameters [dict merge $parameters [model::transition_charges $parameters $steer \
            [expr {7 * $dem_period - 1e-9}] $dem_period $dem_period]]
    } message]} {
        fail $message
    }
    return $parameters
}
