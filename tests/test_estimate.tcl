package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts estimate.tcl]
set cases [file join [file dirname [info script]] cases]

test rows-by-corner {each corner keeps its own value} -body {
    estimate::row_values $cases/values_rows.csv tank_q
} -result {tt_1v20_27c 44.1 ss_1v08_m20c 45.3}

test missing-row {a row that is not there fails} -body {
    estimate::row_values $cases/values_rows.csv loop_delay
} -returnCodes error -match glob -result {*has no row loop_delay}

test garbled-value {a value that is no number fails} -body {
    estimate::row_values $cases/values_rows.csv replica
} -returnCodes error -match glob -result {*is not a number (nan)}

test missing-file {a missing file fails} -body {
    estimate::row_values $cases/no_such_values.csv tank_q
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
