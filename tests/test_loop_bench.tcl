package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts loop_bench.tcl]
set cases [file join [file dirname [info script]] cases]

test schematic-pair {the hierarchical schematic gives xm29 on tp and xm30 on tn} -body {
    loop_bench::steering_pair [loop_bench::read_file $cases/loop_cells_schematic.spice]
} -result {xswitch.xm29 xswitch.xm30}

test extracted-pair {the extraction's renumbered devices are found by their nets, isrc on either side} -body {
    loop_bench::steering_pair [loop_bench::read_file $cases/loop_cells_extracted.spice]
} -result {x401 x19}

test two-on-tp {two devices on one path fail} -body {
    loop_bench::steering_pair [loop_bench::read_file $cases/loop_cells_two_on_tp.spice]
} -returnCodes error -result {2 devices steer isrc to tp from dp, one expected}

test garbled {a subcircuit with no .ends fails} -body {
    loop_bench::steering_pair [loop_bench::read_file $cases/loop_cells_garbled.spice]
} -returnCodes error -result {subcircuit core has no .ends}

test missing-file {a missing netlist fails} -body {
    loop_bench::read_file $cases/no_such_cells.spice
} -returnCodes error -match glob -result {couldn't open*}

test deck-probes {the probes move to the devices found, params follow the deck} -body {
    set text [loop_bench::deck [loop_bench::read_file $cases/loop_template.sp] header.spice cells.spice {x401 x19} \
        [dict create vdd 1.08 corner_index 1 input_dbfs -10]]
    list [regexp {@n\.xdut\.xcore\.x401\.nsg13_lv_nmos\[ids\] \+ @n\.xdut\.xcore\.x19\.nsg13_lv_nmos} $text] \
        [regexp {\.subckt inductor} $text] [regexp {input_dbfs=-6.*\.param vdd=1\.08\n\.param corner_index=1\n\.param input_dbfs=-10\n\.end} $text] \
        [lrange [split $text \n] 0 2]
} -result {1 1 1 {{loop template} {.include header.spice} {.include cells.spice}}}

cleanupTests
