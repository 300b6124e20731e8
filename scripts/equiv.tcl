proc uxtc_fail {message} {
    yosys log -stderr -nolog "UXTC_NOT_EQUIVALENT: $message"
    exit 1
}

# inputs from the environment
foreach name {UXTC_LIBERTY UXTC_DESIGN UXTC_TOP UXTC_MAPPED} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        uxtc_fail "environment variable $name is not set"
    }
}
set liberty $::env(UXTC_LIBERTY)
set design $::env(UXTC_DESIGN)
set top $::env(UXTC_TOP)
set mapped $::env(UXTC_MAPPED)
foreach path [list $liberty $design $mapped] {
    if {![file isfile $path]} {
        uxtc_fail "no such file: $path"
    }
}

# One side, flattened with the cells read as functional models
proc uxtc_side {name liberty source top only_cells} {
    yosys design -reset
    yosys read_liberty $liberty
    yosys read_verilog $source
    if {$only_cells} {
        yosys select -assert-none "$top/t:\$*"
    }
    yosys hierarchy -check -top $top
    yosys proc
    yosys flatten
    yosys opt_clean
    yosys rename $top $name
    yosys design -stash $name
}

# The proof runs without a time limit, so it ends in a proof or a counterexample.
if {[catch {
    uxtc_side gold $liberty $design $top 0
    uxtc_side gate $liberty $mapped $top 1
    yosys design -reset
    yosys design -copy-from gold -as gold gold
    yosys design -copy-from gate -as gate gate
    yosys miter -equiv -flatten gold gate miter
    yosys hierarchy -top miter
    yosys sat -verify -prove trigger 0 miter
} message]} {
    uxtc_fail $message
}
yosys log -stdout -nolog "UXTC_EQUIVALENT $top"
exit 0
