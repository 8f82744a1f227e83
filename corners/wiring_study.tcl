#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# wiring_study.tcl
# Drawn pair wiring against ideal wiring, per layout
# ----------------------------------------------------------------------------
#
# Usage: tclsh corners/wiring_study.tcl FOLDER
#
# Each layout is built into FOLDER, meshed by layout/wiring.py and run by
# the wiring bench at slow_cold and fast_hot. The table goes to
# FOLDER/wiring.log. A layout that can't be built, meshed or run ends the
# study with an error after the others.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set folder [file normalize [lindex $argv 0]]
if {$folder eq {}} {
    puts stderr "usage: wiring_study.tcl FOLDER"
    exit 2
}
file mkdir $folder

set magic [list magic -dnull -noconsole -rcfile \
    $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc]
set python $env(PYTHON_EXE)

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

# name, how it is built, largest mesh cell (um), what it is
set layouts {
    end_fed      end_fed       0.5  "before the redraw: read where fed, return in pieces"
    chain_broken chain_broken  0.5  "redraw with the return in pieces (the planted fault)"
    drawn        drawn         0.5  "the pair as drawn"
    drawn_fine   drawn         0.25 "the pair as drawn, mesh halved"
}

proc build {how folder} {
    global root magic
    switch -- $how {
        end_fed {
            exec {*}$magic $root/corners/wiring/npn_pair_end_fed.tcl </dev/null >$folder/magic.log 2>@1
            return $root/build/wiring/end_fed
        }
        chain_broken {
            set copy $folder/source
            file delete -force $copy
            file mkdir $copy/layout
            file copy $root/layout/npn_pair.tcl $root/layout/common.tcl $copy/layout
            exec patch -s -d $copy -p1 <$root/tests/faults/npn_emitter_chain.patch
            exec {*}$magic $copy/layout/npn_pair.tcl </dev/null >$folder/magic.log 2>@1
            return $copy/build/layout
        }
        drawn {
            return $root/build/layout
        }
    }
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set columns {wire_straight_uv wire_swapped_uv wire_chopped_uv wire_straight_per_ua wire_swapped_per_ua
    wire_chopped_per_ua wire_vbe1_six_uv feed_drop_six_uv}
set table {}
set broken {}

foreach {name how hmax about} $layouts {
    set out $folder/$name
    file mkdir $out
    if {[catch {
        set built [build $how $out]
        set nodes [read_file $root/corners/wiring.nodes][read_file $built/npn_pair.points]
        set handle [open $out/nodes w]
        puts -nonewline $handle $nodes
        close $handle

        set return [catch {exec $python $root/layout/emitter_return.py $built/npn_pair.gds npn_pair} check]
        set env(WIRING_HMAX) $hmax
        exec $python $root/layout/wiring.py $built/npn_pair.gds npn_pair $out/nodes $out/npn_pair_drawn.spice
        file copy -force $out/npn_pair_drawn.spice $root/build/wiring/npn_pair_drawn.spice
        catch {exec signoff sim corners/wiring.toml wiring --corner slow_cold,fast_hot --samples 0 \
            --out $out/sim 2>@1} printed
        set handle [open $out/sim.log w]
        puts $handle $printed
        close $handle
    } message]} {
        lappend broken "$name: $message"
        continue
    }
    foreach corner {slow_cold fast_hot} {
        if {![regexp -line "^wiring $corner: (.*)\$" $printed -> values]} {
            lappend broken "$name at $corner: no figures, see $out/sim.log"
            continue
        }
        set row [list $name $corner]
        foreach column $columns {
            if {![regexp "(?:^|, )$column=(\[^,\]+)" $values -> value]} {
                lappend broken "$name at $corner: no $column"
                set value -
            }
            lappend row $value
        }
        lappend row [expr {$return == 0 ? "metal" : "broken"}]
        lappend table $row
    }
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

set log [open $folder/wiring.log w]
foreach channel [list stdout $log] {
    puts $channel "Drawn wiring's share of DVBE against ideal wiring, uV, at 0.4 uA a unit"
    foreach {name how hmax about} $layouts {
        puts $channel [format "  %-13s %s (mesh %s um)" $name $about $hmax]
    }
    puts $channel "  the three columns ending in /uA are the change per uA of unit current"
    set form "%-13s %-10s %9s %9s %9s %9s %9s %9s %9s %9s  %s"
    puts $channel [format $form layout corner straight swapped chopped straight/uA swapped/uA \
        chopped/uA vbe1 feed return]
    foreach row $table {
        puts $channel [format $form {*}$row]
    }
    foreach line $broken {
        puts $channel "not run: $line"
    }
}
close $log
exit [expr {[llength $broken] > 0}]
