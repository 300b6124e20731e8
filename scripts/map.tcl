proc uxtc_fail {message} {
    yosys log -stderr -nolog "UXTC_MAP_FAILED: $message"
    exit 1
}

# inputs from the environment
foreach name {UXTC_LIBERTY UXTC_DESIGN UXTC_TOP UXTC_OUTPUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        uxtc_fail "environment variable $name is not set"
    }
}
set liberty $::env(UXTC_LIBERTY)
set design $::env(UXTC_DESIGN)
set top $::env(UXTC_TOP)
set output $::env(UXTC_OUTPUT)
foreach path [list $liberty $design] {
    if {![file isfile $path]} {
        uxtc_fail "no such file: $path"
    }
}

if {[catch {
    # Yosys caches ABC's reading of a library by path and file time, and a library
    # written again at the same path mapped with the stale cells. We always read it.
    yosys libcache -scl -disable
    file mkdir [file dirname $output]

    # library cells as black boxes for the RTL's instances
    yosys read_liberty -lib $liberty
    yosys read_verilog $design
    yosys synth -flatten -top $top
    yosys abc -liberty $liberty
    yosys opt_clean

    # no Yosys gate left unmapped
    yosys select -assert-none {t:$*}
    yosys write_verilog -noattr $output
} message]} {
    file delete -force $output
    uxtc_fail $message
}
yosys log -stdout -nolog "UXTC_MAPPED $top $output"
exit 0
