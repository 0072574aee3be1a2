# behavioural estimate of row 3 beside the transistor figure, corner by corner:
# the ideal loop run with each corner's measured tank Q, loop delay and loop pulse
#   tclsh scripts/estimate.tcl KRESA_RUN CORE_RUN
package require csv

namespace eval estimate {}

proc estimate::fail {message} {
    return -code error "estimate: $message"
}

# value of one row at each place it was measured, keyed by the place's first word (the corner)
proc estimate::row_values {path row} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set header [csv::split [lindex $lines 0]]
    if {[lrange $header 0 2] ne {row where value}} {
        fail "$path has no row, where, value header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] name where value
        if {$name ne $row} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$path: $row at $where is not a number ($value)"
        }
        dict set values [lindex [split $where] 0] $value
    }
    if {[dict size $values] == 0} {
        fail "$path has no row $row"
    }
    return $values
}

proc estimate::ideal_loop {q delay shape} {
    set output [exec python3 scripts/ideal_loop.py --q $q --delay $delay --kind $shape \
        --records 16 --seeds 1 2 3 --dbfs -6]
    if {![regexp {fundamental per peak: ([0-9.]+)} $output -> fundamental]
        || ![regexp {replica (-?[0-9.]+) dB mean, (-?[0-9.]+) dB worst} $output -> mean worst]} {
        fail "unparsed estimate: $output"
    }
    return [list $fundamental $mean $worst]
}

proc estimate::main {kresa core} {
    set q [row_values $kresa/spec/values.csv tank_q]
    set replica [row_values $kresa/spec/values.csv replica]
    set delay [row_values $core/spec/values.csv loop_delay]
    puts [format "%-14s %6s %7s %7s %11s %15s %6s" corner q delay_t pulse transistor estimate gap_db]
    dict for {corner figure} $replica {
        foreach {name table} [list tank_q $q loop_delay $delay] {
            if {![dict exists $table $corner]} {
                fail "no $name at $corner"
            }
        }
        set shape $kresa/spec/loop/${corner}_input_dbfs_-6/pulse_shape.txt
        if {![file readable $shape]} {
            fail "no measured pulse at $corner ($shape)"
        }
        lassign [ideal_loop [dict get $q $corner] [dict get $delay $corner] $shape] fundamental mean worst
        puts [format "%-14s %6.1f %7.3f %7.3f %8.1f dB %5.1f / %5.1f dB %6.1f" $corner [dict get $q $corner] \
            [dict get $delay $corner] $fundamental $figure $mean $worst [expr {$mean - $figure}]]
    }
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/estimate.tcl KRESA_RUN CORE_RUN"
        exit 2
    }
    if {[catch {estimate::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
