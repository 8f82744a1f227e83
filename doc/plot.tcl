#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# plot.tcl
# Datasheet curves drawn with gnuplot from recorded runs
# ----------------------------------------------------------------------------

# Usage: tclsh doc/plot.tcl RUNS OUTPUT
#
# RUNS is the folder that 'make datasheet-plots' fills. Every curve whose
# run is missing or unreadable stops the script with an error.

proc fail {message} {
    puts stderr "plot: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh doc/plot.tcl RUNS OUTPUT"
}
lassign $argv runs output
if {[auto_execok gnuplot] eq {}} {
    fail "gnuplot is not installed"
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc find_one {folder pattern} {
    set found [glob -nocomplain -directory $folder -types f {*}$pattern]
    if {[llength $found] != 1} {
        fail "expected one file $pattern under $folder, found [llength $found]"
    }
    return [lindex $found 0]
}

# Figures of one bench line of a 'signoff sim' log, as a dict
proc log_figures {text bench corner} {
    set pattern "(?n)^$bench $corner\\M\[^:\]*: (.*)$"
    if {![regexp $pattern $text -> list]} {
        fail "no $bench figures for $corner"
    }
    set figures {}
    foreach item [split $list ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "no number for $name"
    }
    return [dict get $figures $name]
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

set style {
set terminal pngcairo size 640,400 font "Sans,10"
set grid lc rgb "#d0d0d0"
set key top right
}

proc write_data {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

file mkdir $output [file join $runs data]

# ----------------------------------------------------------------------------
# Ratio against temperature
# ----------------------------------------------------------------------------

set log [read_file [file join $runs sweep.log]]
set curves {}
set colour 0
foreach supply {1v08 1v2 1v32} {
    set rows {}
    foreach temperature {0 27 55 85} {
        set figures [log_figures $log ratio tt_${supply}_${temperature}c]
        lappend rows [list $temperature [figure $figures ratio_err_pct] [figure $figures ratio_chopped_err_pct]]
    }
    set path [file join $runs data ratio_$supply.txt]
    write_data $path $rows
    set volts [string map {v .} $supply]
    incr colour
    lappend curves "'$path' using 1:2 with linespoints lc $colour pt 7 title '$volts V, straight'" \
        "'$path' using 1:3 with linespoints lc $colour dt 2 pt 6 title '$volts V, chopped'"
}
gnuplot "$style
set output '[file join $output ratio_temperature.png]'
set xlabel 'Temperature (C)'
set ylabel 'Averaged ratio error (%)'
set xrange \[-5:90\]
set yrange \[-0.1:0.1\]
plot [join $curves ,]"

# ----------------------------------------------------------------------------
# VBE, DVBE and unit current against temperature
# ----------------------------------------------------------------------------

set vbe_curves {}
set dvbe_curves {}
set colour 0
foreach supply {1v08 1v2 1v32} {
    set rows {}
    foreach temperature {0 27 55 85} {
        set figures [log_figures $log ratio tt_${supply}_${temperature}c]
        lappend rows [list $temperature \
            [figure $figures vbe1_straight_mv] [figure $figures vbe2_straight_mv] \
            [figure $figures vbe1_chopped_mv] [figure $figures vbe2_chopped_mv] \
            [expr {1e-3 * [figure $figures dvbe_straight_uv]}] [expr {1e-3 * [figure $figures dvbe_chopped_uv]}] \
            [figure $figures unit_current_ua]]
    }
    set path [file join $runs data vbe_$supply.txt]
    write_data $path $rows
    set volts [string map {v .} $supply]
    incr colour
    lappend vbe_curves "'$path' using 1:2 with linespoints lc $colour pt 7 title 'VBE1, $volts V'" \
        "'$path' using 1:3 with linespoints lc $colour pt 5 title 'VBE2, $volts V'" \
        "'$path' using 1:4 with linespoints lc $colour dt 2 pt 6 notitle" \
        "'$path' using 1:5 with linespoints lc $colour dt 2 pt 4 notitle"
    lappend dvbe_curves "'$path' using 1:6 with linespoints lc $colour pt 7 title 'DVBE, $volts V'" \
        "'$path' using 1:7 with linespoints lc $colour dt 2 pt 6 notitle" \
        "'$path' using 1:8 axes x1y2 with linespoints lc $colour dt 3 pt 2 title 'unit current, $volts V'"
}
gnuplot "$style
set output '[file join $output vbe_temperature.png]'
set xlabel 'Temperature (C)'
set ylabel 'End-of-period node voltage (mV)'
set xrange \[-5:90\]
set key bottom left
set title 'Solid: straight phase. Dashed: chopped phase, where the roles swap.' font 'Sans,9'
plot [join $vbe_curves ,]"
gnuplot "$style
set output '[file join $output dvbe_temperature.png]'
set xlabel 'Temperature (C)'
set ylabel 'Six-unit side less single side (mV)'
set y2label 'Unit current (uA)'
set y2tics
set ytics nomirror
set xrange \[-5:90\]
set key top left
set title 'Solid: straight phase. Dashed: chopped phase.' font 'Sans,9'
plot [join $dvbe_curves ,]"

# ----------------------------------------------------------------------------
# Start-up transient
# ----------------------------------------------------------------------------

set wave [find_one [file join $runs startup] {startup_wave.txt */startup_wave.txt */*/startup_wave.txt */*/*/startup_wave.txt}]
gnuplot "$style
set output '[file join $output startup.png]'
set xlabel 'Time (us)'
set ylabel 'Bias current (uA)'
set y2label 'VDD (V)'
set y2tics
set ytics nomirror
set key bottom right
plot '$wave' using (\$1*1e6):2 with lines lw 2 title 'sum of emitter currents', \
     '$wave' using (\$3*1e6):4 axes x1y2 with lines dt 2 title 'VDD'"

# ----------------------------------------------------------------------------
# Bias loop gain
# ----------------------------------------------------------------------------

set gain [find_one [file join $runs loop] {loop_gain.txt */loop_gain.txt */*/loop_gain.txt */*/*/loop_gain.txt}]
gnuplot "$style
set output '[file join $output loop_gain.png]'
set logscale x
set format x '10^{%L}'
set xlabel 'Frequency (Hz)'
set ylabel 'Loop gain (dB)'
set y2label 'Phase (deg)'
set y2tics
set ytics nomirror
plot '$gain' using 1:2 with lines lw 2 title 'gain', \
     '$gain' using 3:4 axes x1y2 with lines dt 2 title 'phase'"

# ----------------------------------------------------------------------------
# Per-position ratios of model and transistors
# ----------------------------------------------------------------------------

proc command_figures {path} {
    set figures {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set figures [command_figures [find_one [file join $runs model] {*/*/*/command.log}]]
set rows {}
for {set n 0} {[dict exists $figures model_ratio_$n]} {incr n} {
    set model [figure $figures model_ratio_$n]
    set core [figure $figures core_ratio_$n]
    lappend rows [list $n $model $core [expr {1e6 * ($model / $core - 1)}]]
}
if {[llength $rows] < 7} {
    fail "the model run printed [llength $rows] positions"
}
set path [file join $runs data model_positions.txt]
write_data $path $rows
gnuplot "$style
set output '[file join $output model_positions.png]'
set xlabel 'DEM period of the judged sample cycle'
set ylabel 'VBE2 over VBE1 charge'
set y2label 'Model against transistors (ppm)'
set y2tics
set ytics nomirror
set y2range \[-500:500\]
set xrange \[-0.5:[expr {[llength $rows] - 0.5}]\]
set key top left
plot '$path' using 1:3 with points pt 6 ps 1.5 title 'transistors', \
     '$path' using 1:2 with points pt 2 ps 1.5 title 'model', \
     '$path' using 1:4 axes x1y2 with impulses lw 3 title 'difference'"

# ----------------------------------------------------------------------------
# Modulator noise by DEM scheme
# ----------------------------------------------------------------------------

set figures [command_figures [find_one [file join $runs modulator] {*/*/*/command.log}]]
set rows {}
foreach {scheme label} {matched "matched" k1 "DEM k = 1" k2 "DEM k = 2" off "DEM off"
                        conventional "conventional"} {
    lappend rows [list \"$label\" [figure $figures noise_${scheme}_mk] [figure $figures offset_${scheme}_mk]]
}
set path [file join $runs data modulator_noise.txt]
write_data $path $rows
gnuplot "$style
set output '[file join $output modulator_noise.png]'
set style data histogram
set style histogram clustered gap 0.5
set style fill solid 0.6 border -1
set ylabel 'Conversion noise (mK rms)'
set yrange \[0:*\]
set key off
plot '$path' using 2:xtic(1) lc rgb '#4060a0'"

puts "plots written to $output"
