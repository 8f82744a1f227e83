#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_deck.tcl
# Runs a bench deck with its probes found by net
# ----------------------------------------------------------------------------

# Usage: tclsh bench/run_deck.tcl DECK ?POST?
#
# Extraction renames the devices of unit_array and npn_pair, so a deck names
# them by net through markers such as <<npn xdut.xcore.xnpn VBE1 ie>>, which
# are expanded against $SIGNOFF_NETLIST (bench/measure/probes.tcl). POST is
# a Tcl file sourced in the run folder after a clean run, whose result is a
# dict of further figures. It can check that its files are no older than
# $started. A command bench may source this file for its procedures, with
# run_deck_library set, and run several decks in one folder.

set root [pwd]
source [file join $root bench measure probes.tcl]

namespace eval run_deck {}

proc run_deck::read_text {path {what file}} {
    return [switches::read_file $path $what]
}

proc run_deck::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ----------------------------------------------------------------------------
# Included project files
# ----------------------------------------------------------------------------

# Each file is copied into the run folder with $ROOT filled in, for the
# cosimulation library, as signoff does for plain decks, and its own
# includes with it. Returns the text with the include lines renamed.
proc run_deck::localize {text directory folder copied_name} {
    global root
    upvar 1 $copied_name copied
    set lines {}
    foreach line [split [string map [list {$ROOT} $root] $text] \n] {
        if {![regexp -nocase {^(\s*\.inc\w*\s+)['"]?([^'"\s]+)['"]?\s*$} $line -> keyword name]} {
            lappend lines $line
            continue
        }
        set path [file normalize [file join $directory $name]]
        if {![file exists $path]} {
            set path [file normalize [file join $root $name]]
        }
        set tail [file tail $path]
        if {[dict exists $copied $tail]} {
            if {[dict get $copied $tail] ne $path} {
                error "two included files are named $tail"
            }
        } else {
            dict set copied $tail $path
            write_text [file join $folder $tail] [localize [read_text $path] [file dirname $path] $folder copied]
        }
        lappend lines "$keyword$tail"
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Writes DECK, its includes and .spiceinit into the run folder, with the
# markers expanded against the netlist and the corner's header around it.
# Returns the deck's name.
proc run_deck::prepare {deck_path} {
    global env
    set folder $env(SIGNOFF_DIR)
    set deck_name [file rootname [file tail $deck_path]]

    set netlist [read_text $env(SIGNOFF_NETLIST) netlist]
    set header [read_text $env(SIGNOFF_HEADER) header]
    set text [probes::expand [read_text $deck_path deck] $netlist]
    set copied {}
    set lines [split [localize $text [file dirname $deck_path] $folder copied] \n]

    # The corner's and the row's .param lines go last as well, because the last
    # .param wins over the defaults that the deck and its stimulus hold.
    set parameters [lsearch -all -inline -regexp [split $header \n] {^\s*\.param\s}]

    # A mismatch sample is told so, for a deck that runs less of what only
    # the nominal run needs
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne {}} {
        lappend parameters ".param mismatch_sample=1"
    }
    set spares {}
    for {set n 0} {$n < 100} {incr n} {
        lappend spares signoff_spare$n=0
    }
    set body [lsearch -all -inline -not -regexp [lrange $lines 1 end] {(?i)^\s*\.end\s*$}]
    set deck [join [list [lindex $lines 0] \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        {*}$body {*}$parameters ".param $spares" .end] \n]
    write_text [file join $folder $deck_name.sp] $deck\n

    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi '$env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi'"
    }
    close $handle
    return $deck_name
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# Runs a prepared deck in the run folder and returns its log, with the
# deck's user and system CPU seconds in DECK.cpu. The working folder is the
# run folder afterwards.
proc run_deck::simulate {deck_name} {
    global env
    set folder $env(SIGNOFF_DIR)
    cd $folder
    set status [catch {exec time -f {%U %S} -o $deck_name.cpu ngspice -b $deck_name.sp >& $deck_name.log} message]
    set log [read_text $deck_name.log log]
    if {$status} {
        error "ngspice failed ($message), see [file join $folder $deck_name.log]"
    }

    # ngspice carries on after these lines, so each one voids the run
    set patterns {
        {(?in)^\s*error.*$}
        {(?in)^.*aborted.*$}
        {(?in)^.*timestep too small.*$}
        {(?in)^.*no such vector.*$}
        {(?in)^\s*\.?meas(ure)?\s+\w+\s+\S+.*failed!.*$}
        {(?n)^Warning from checkvalid.*$}
        {(?n)^Warning: (upper|lower) limit.*$}
        {(?n)^Warning : IC on non-existent node.*$}
    }
    foreach pattern $patterns {
        if {[regexp $pattern $log line]} {
            error "ngspice reported '[string trim $line]', see [file join $folder $deck_name.log]"
        }
    }
    return $log
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Every 'name = value' line that print and meas write, as signoff reads
# them from a plain deck's log
proc run_deck::figures {log} {
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]
            && [string trim $rest] ne "bytes."} {
            lappend figures [string tolower $name] $value
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists run_deck_library]} {
    return
}

proc fail {message} {
    global deck_name
    puts stderr "$deck_name: $message"
    exit 1
}

set deck_name run_deck
if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh bench/run_deck.tcl DECK ?POST?"
}
lassign $argv deck_path post_path
set deck_path [file normalize $deck_path]
set deck_name [file rootname [file tail $deck_path]]
if {$post_path ne {}} {
    set post_path [file normalize $post_path]
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set"
    }
}

if {[catch {run_deck::prepare $deck_path} message]} {
    fail $message
}
set started [clock seconds]
if {[catch {run_deck::simulate $deck_name} log]} {
    fail $log
}
foreach {name value} [run_deck::figures $log] {
    puts "$name = $value"
}

if {$post_path ne {}} {
    if {[catch {source $post_path} result]} {
        fail $result
    }
    dict for {name value} $result {
        puts [format "%-20s = %.9g" $name $value]
    }
}
