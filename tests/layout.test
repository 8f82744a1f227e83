# ----------------------------------------------------------------------------
# layout.test
# Emitter return of the drawn npn_pair
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set python $env(PYTHON_EXE)
set check  [file join $root layout emitter_return.py]
set magic  [list magic -dnull -noconsole -rcfile \
    $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc]

# Exit code and output of the check
proc emitter_return {gds cell} {
    global python check
    set code [catch {exec $python $check $gds $cell 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status -1
        }
        return [list $status $output]
    }
    return [list 0 $output]
}

# ----------------------------------------------------------------------------
# Drawn pair
# ----------------------------------------------------------------------------

test layout-1.1 {every emitter of the drawn pair reaches VSS through metal} -body {
    lindex [emitter_return [file join $root build layout npn_pair.gds] npn_pair] 0
} -result 0

# The planted patch draws the return in pieces that meet only through the
# devices' p+ rings, which DRC and LVS both pass.
test layout-1.2 {a return in pieces leaves the inner emitters on diffusion} -setup {
    set copy [makeDirectory emitter_chain]
    file mkdir [file join $copy layout]
    file copy -force [file join $root layout npn_pair.tcl] [file join $root layout common.tcl] \
        [file join $copy layout]
    exec patch -s -d $copy -p1 < [file join $here faults npn_emitter_chain.patch]
    exec {*}$magic [file join $copy layout npn_pair.tcl] </dev/null >[file join $copy magic.log] 2>@1
} -body {
    lassign [emitter_return [file join $copy build layout npn_pair.gds] npn_pair] status output
    list $status [regexp {(\d+) of 22 npn13G2 emitters reach no VSS pin} $output -> count] \
        [expr {$count > 10}] [expr {"Q2A" in [split $output]}]
} -cleanup {
    removeDirectory emitter_chain
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Checks that can't run
# ----------------------------------------------------------------------------

test layout-2.1 {a missing GDS is no pass} -body {
    lindex [emitter_return [file join $root build layout missing_pair.gds] npn_pair] 0
} -result 2

test layout-2.2 {a cell without npn13G2 is no pass} -body {
    lindex [emitter_return [file join $root build layout unit_array.gds] unit_array] 0
} -result 2

test layout-2.3 {a cell name not in the GDS is no pass} -body {
    lindex [emitter_return [file join $root build layout npn_pair.gds] npn_pair_top] 0
} -result 2

cleanupTests
