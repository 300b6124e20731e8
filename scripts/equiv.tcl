# Prove a mapped netlist equal to its RTL with Yosys.
#
#   UXTC_LIBERTY=build/lib/POINT.lib UXTC_DESIGN=tests/cases/designs/NAME.v \
#   UXTC_TOP=NAME UXTC_MAPPED=build/designs/POINT/NAME.v yosys -c scripts/equiv.tcl
#
# Both sides are flattened with the library's cells read as functional models, joined
# by a miter and proved with SAT. Only a proof ends with the line
# "UXTC_EQUIVALENT <top>" and exit status 0. A counterexample, a solver timeout
# (UXTC_SAT_TIMEOUT seconds, default 600), a missing variable or file, a cell that the
# library lacks, a Yosys gate left in the mapped netlist or a Yosys error exits non-zero.
# A failure that the script finds itself prints "UXTC_NOT_EQUIVALENT: ..." on stderr;
# Yosys' own errors (the failed or timed-out proof among them) end the run at once with
# Yosys' ERROR line.

proc uxtc_fail {message} {
    # Yosys buffers its own output, so the line goes through Yosys to keep its place
    yosys log -stderr -nolog "UXTC_NOT_EQUIVALENT: $message"
    exit 1
}

foreach name {UXTC_LIBERTY UXTC_DESIGN UXTC_TOP UXTC_MAPPED} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        uxtc_fail "environment variable $name is not set"
    }
}
set liberty $::env(UXTC_LIBERTY)
set design $::env(UXTC_DESIGN)
set top $::env(UXTC_TOP)
set mapped $::env(UXTC_MAPPED)
set timeout 600
if {[info exists ::env(UXTC_SAT_TIMEOUT)] && $::env(UXTC_SAT_TIMEOUT) ne ""} {
    set timeout $::env(UXTC_SAT_TIMEOUT)
}
foreach path [list $liberty $design $mapped] {
    if {![file isfile $path]} {
        uxtc_fail "no such file: $path"
    }
}

# Read one side with the library's cells as functional models, flatten it and keep it
# as a module named $name.
proc uxtc_side {name liberty source top only_cells} {
    yosys design -reset
    yosys read_liberty $liberty
    yosys read_verilog $source
    if {$only_cells} {
        # A mapped netlist holds library cells and plain connections only
        yosys select -assert-none "$top/t:\$*"
    }
    yosys hierarchy -check -top $top
    yosys proc
    yosys flatten
    yosys opt_clean
    yosys rename $top $name
    yosys design -stash $name
}

if {[catch {
    uxtc_side gold $liberty $design $top 0
    uxtc_side gate $liberty $mapped $top 1
    yosys design -reset
    yosys design -copy-from gold -as gold gold
    yosys design -copy-from gate -as gate gate
    yosys miter -equiv -flatten gold gate miter
    yosys hierarchy -top miter
    # -verify turns a counterexample and a timeout alike into an error
    yosys sat -verify -prove trigger 0 -timeout $timeout miter
} message]} {
    uxtc_fail $message
}
# The last line of a proof, on stdout also under yosys -q
yosys log -stdout -nolog "UXTC_EQUIVALENT $top"
exit 0
