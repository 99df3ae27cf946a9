#!/usr/bin/env tclsh
# ============================================================================
# test_flow.tcl           tests of the flow's report reading
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]
set scratch [makeDirectory flow_scratch]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# one corner's timing log as OpenROAD prints it
proc timing_log {path setup hold {antennas 0}} {
    write_lines $path [list \
        "OpenROAD 26Q2 " \
        "corner slow" \
        "worst slack max $setup" \
        "worst slack min $hold" \
        "\[INFO ANT-0002\] Found $antennas net violations." \
        "\[INFO ANT-0001\] Found $antennas pin violations."]
}

# a run folder with a router report and both corners' logs
proc run_folder {name slow fast {drc {}}} {
    set run [file join $::scratch $name]
    set reports [file join $run reports sky130hd receiver_logic base]
    file mkdir $reports
    write_lines [file join $reports 5_route_drc.rpt] $drc
    timing_log [file join $run timing_slow.log] {*}$slow
    timing_log [file join $run timing_fast.log] {*}$fast
    return $run
}

set short_violation {
    "violation type: Short"
    "    srcs: net12 net40"
    "    bbox = ( 20.2, 31.1 ) - ( 20.4, 31.3 ) on Layer met2"
}

# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

test slack-known "setup and hold slack of one corner as printed" -body {
    flow::read_slack [timing_log [file join $scratch known.log] 0.4123 -0.0871]
} -result {0.4123 -0.0871}

test slack-missing "a missing timing log fails" -body {
    flow::read_slack [file join $scratch absent.log]
} -returnCodes error -match glob -result "*missing report*"

test slack-infinite "an unconstrained corner's INF is not read as a figure" -body {
    flow::read_slack [timing_log [file join $scratch inf.log] INF 0.2]
} -returnCodes error -match glob -result "*unparsed slack 'INF'*"

test slack-garbled "a log without its hold line fails" -body {
    flow::read_slack [write_lines [file join $scratch cut.log] {
        "corner fast"
        "worst slack max 1.2500"
    }]
} -returnCodes error -match glob -result "*one setup and one hold*"

test antennas-known "net violations are counted, pin violations not twice" -body {
    flow::read_antennas [timing_log [file join $scratch antenna.log] 1 1 3]
} -result 3

test antennas-missing "a log without the antenna check fails" -body {
    flow::read_antennas [write_lines [file join $scratch noant.log] {
        "worst slack max 1.0"
        "worst slack min 0.1"
    }]
} -returnCodes error -match glob -result "*one antenna count*"

# ----------------------------------------------------------------------------
# Router report
# ----------------------------------------------------------------------------

test drc-empty "an empty router report is no violation" -body {
    flow::read_route_drc [write_lines [file join $scratch clean.rpt] {}]
} -result 0

test drc-two "two violations are two" -body {
    flow::read_route_drc [write_lines [file join $scratch two.rpt] \
        [concat $short_violation $short_violation]]
} -result 2

test drc-garbled "an unknown line in the router report fails" -body {
    flow::read_route_drc [write_lines [file join $scratch odd.rpt] \
        [concat $short_violation {"Segmentation fault"}]]
} -returnCodes error -match glob -result "*unparsed line*"

test drc-missing "a missing router report fails" -body {
    flow::read_route_drc [file join $scratch none.rpt]
} -returnCodes error -match glob -result "*missing report*"

# ----------------------------------------------------------------------------
# Worst of both corners
# ----------------------------------------------------------------------------

test worst-slow "slow corner worse in setup, fast in hold" -body {
    flow::figures [run_folder slow_worse {0.3000 0.5000} {2.1000 0.0400}]
} -result {0 0.3000 0.0400}

test worst-fast "fast corner worse in setup, slow in hold" -body {
    flow::figures [run_folder fast_worse {1.5000 0.0200} {-0.2500 0.6000}]
} -result {0 -0.2500 0.0200}

# Both corners check the same wires, so the antenna count is the larger one.
test worst-violations "route violations and the larger antenna count add up" -body {
    flow::figures [run_folder violations {0.3 0.1 2} {0.4 0.2 1} $short_violation]
} -result {3 0.3 0.1}

test worst-one-corner "a run with one corner's log fails" -body {
    set run [run_folder one_corner {0.3 0.1} {0.4 0.2}]
    file delete [file join $run timing_fast.log]
    flow::figures $run
} -returnCodes error -match glob -result "*missing report*timing_fast.log"

test command-missing "the command exits non-zero and prints no figure for a folder without reports" -body {
    set run [file join $scratch empty]
    file mkdir $run
    list [catch {exec tclsh [file join $root scripts flow.tcl] figures $run} output] \
         [regexp {=} $output]
} -result {1 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
