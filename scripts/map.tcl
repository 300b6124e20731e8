# Map one design to one merged library with Yosys and ABC.
#
#   UXTC_LIBERTY=build/lib/POINT.lib UXTC_DESIGN=tests/cases/designs/NAME.v \
#   UXTC_TOP=NAME UXTC_OUTPUT=build/designs/POINT/NAME.v yosys -c scripts/map.tcl
#
# Any failure (a missing variable or file, a Yosys or ABC error, a mapped netlist that
# holds anything but the library's cells) exits non-zero, and no netlist is written. A
# failure that the script finds itself prints "UXTC_MAP_FAILED: ..." on stderr; a Yosys
# error (ABC's among them) ends the run at once with Yosys' own ERROR line. Success ends
# with the line "UXTC_MAPPED <top> <output>" on stdout. Constants that ABC leaves are
# plain assigns and need no cell.

proc uxtc_fail {message} {
    # Yosys buffers its own output, so the line goes through Yosys to keep its place
    yosys log -stderr -nolog "UXTC_MAP_FAILED: $message"
    exit 1
}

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
    # Yosys keeps ABC's reading of a library in a cache under the temp directory, keyed
    # by path and modification time, so a library written again at the same path within
    # the same second (or with an older time) maps with the stale cells. Always read it.
    yosys libcache -scl -disable
    file mkdir [file dirname $output]
    # The library's cells as black boxes, so that the RTL can instantiate them
    yosys read_liberty -lib $liberty
    yosys read_verilog $design
    yosys synth -flatten -top $top
    yosys abc -liberty $liberty
    yosys opt_clean
    # Only the library's cells may remain: no Yosys gate that ABC left unmapped
    yosys select -assert-none {t:$*}
    yosys write_verilog -noattr $output
} message]} {
    file delete -force $output
    uxtc_fail $message
}
yosys log -stdout -nolog "UXTC_MAPPED $top $output"
exit 0
