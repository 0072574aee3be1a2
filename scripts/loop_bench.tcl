# whole-loop bench under signoff: benches/loop.sp with the steering pair found in the netlist that runs,
# so that the DAC current is read at the same two devices on the schematic and on the extracted core

namespace eval loop_bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# netlist lines with '+' continuations joined, comments dropped, in lower case as ngspice reads them
proc loop_bench::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "continuation line with nothing before it: $line" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines [string tolower $line]
    }
    return $lines
}

# subcircuits as name -> {ports body}
proc loop_bench::subcircuits {text} {
    set found [dict create]
    set name ""
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                if {$name ne ""} { error "subcircuit [lindex $words 1] opens inside $name" }
                set name [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
                set body {}
            }
            .ends {
                if {$name eq ""} { error ".ends outside a subcircuit" }
                dict set found $name [list $ports $body]
                set name ""
            }
            default {
                if {$name ne ""} { lappend body $words }
            }
        }
    }
    if {$name ne ""} { error "subcircuit $name has no .ends" }
    return $found
}

# every MOS device below cell, as {path drain gate source model}, nets named at cell's level
proc loop_bench::devices {circuits cell {prefix ""} {map {}}} {
    if {![dict exists $circuits $cell]} { error "no subcircuit $cell in the netlist" }
    lassign [dict get $circuits $cell] ports body
    set result {}
    foreach words $body {
        set instance [lindex $words 0]
        if {[string index $instance 0] ne "x"} continue
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend nodes $word
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set outer {}
        foreach node $nodes {
            lappend outer [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
        }
        if {[string match sg13_*_?mos $model]} {
            lassign $outer drain gate source
            lappend result [list $prefix$instance $drain $gate $source $model]
        } elseif {[dict exists $circuits $model]} {
            set inner [lindex [dict get $circuits $model] 0]
            if {[llength $inner] != [llength $outer]} { error "$instance has [llength $outer] nodes, $model [llength $inner] ports" }
            set below {}
            foreach port $inner node $outer { dict set below $port $node }
            lappend result {*}[devices $circuits $model "$prefix$instance." $below]
        }
    }
    return $result
}

# the steering devices of the core: gate on dp (or dn), channel between isrc and tp (or tn)
proc loop_bench::steering_pair {text} {
    set circuits [subcircuits $text]
    set core [lindex [dict get $circuits core] 0]
    set map {}
    foreach port $core { dict set map $port $port }
    set pair {}
    foreach {gate drain} {dp tp dn tn} {
        set hits {}
        foreach device [devices $circuits core "" $map] {
            lassign $device path d g s model
            if {$g eq $gate && [lsort [list $d $s]] eq [lsort [list isrc $drain]] && $model eq "sg13_lv_nmos"} {
                lappend hits $path
            }
        }
        if {[llength $hits] != 1} { error "[llength $hits] devices steer isrc to $drain from $gate, one expected" }
        lappend pair [lindex $hits 0]
    }
    return $pair
}

proc loop_bench::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the deck as signoff would run it: header and cells, own includes inlined, corner and row params last
proc loop_bench::deck {template header netlist pair params} {
    variable root
    set lines [split $template \n]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\.\./(\S+)$} $line -> relative]} {
            # KRESA_TRIM names another trim file, as `make loop-extracted` does for the extracted core's trim
            if {$relative eq "trim/trim.spice" && [info exists ::env(KRESA_TRIM)]} {
                set text [read_file [file normalize $::env(KRESA_TRIM)]]
                lappend out "* trim from $::env(KRESA_TRIM)" $text
                continue
            }
            set text [read_file [file join $root $relative]]
            lappend out [string map [list {$ROOT/build/sequencer/sequencer.vvp} ./sequencer.vvp] $text]
            continue
        }
        lappend out $line
    }
    set text [join $out \n]
    foreach {old} {xm29 xm30} new $pair {
        set text [string map [list "@n.xdut.xcore.xswitch.$old.nsg13_lv_nmos" "@n.xdut.xcore.$new.nsg13_lv_nmos"] $text]
    }
    set tail {}
    dict for {name value} $params { lappend tail ".param $name=$value" }
    return [regsub {\.end\s*$} $text "[join $tail \n]\n.end\n"]
}

proc loop_bench::main {} {
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER_INDEX SIGNOFF_INPUT_DBFS} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    set folder $::env(SIGNOFF_DIR)
    file mkdir $folder
    set pair [steering_pair [read_file $::env(SIGNOFF_NETLIST)]]
    puts "steering devices: [join $pair {, }]"
    set params [dict create vdd $::env(SIGNOFF_VDD) corner_index $::env(SIGNOFF_CORNER_INDEX) input_dbfs $::env(SIGNOFF_INPUT_DBFS)]
    set text [deck [read_file [file join $root benches loop.sp]] $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $pair $params]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
    file delete [file join $folder sequencer.vvp]
    file link -symbolic [file join $folder sequencer.vvp] [file join $root build sequencer sequencer.vvp]

    cd $folder
    if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
        error "ngspice failed: $message (see run.log)"
    }
    if {[regexp -line {^.*(Error|error:).*$} [read_file run.log] line]} {
        error "ngspice reported: $line"
    }
    cd $root
    set ::env(SIGNOFF_DIR) $folder
    puts [exec python3 [file join $root scripts loop_post.py] 2>@1]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch loop_bench::main message]} {
        puts "error: $message"
        exit 1
    }
}
