#!/usr/bin/env tclsh
# ============================================================================
# test_measure.tcl        tests of the bench measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set scratch [makeDirectory measure_scratch]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# DOUT changes after the falling edge of the cycle before the DCLK rising
# edge that presents it, cycle first_bit + latency + k for bit k
proc synthetic_table {bits {shift 0} {invert 0}} {
    set supply 1.8
    set table {}
    set cycles [expr {$measure::first_bit + $measure::latency + [llength $bits] + 4}]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set index [expr {$cycle + 1 - $measure::first_bit - $measure::latency - $shift}]
        set bit [expr {$index >= 0 && $index < [llength $bits] ? [lindex $bits $index] : 0}]
        if {$invert} {
            set bit [expr {1 - $bit}]
        }
        set dout [expr {$bit * $supply}]
        set base [expr {$cycle * 10e-9}]
        # DCLK rises 0.1 ns after the cycle start and falls at 2.1 ns;
        # DOUT changes at 2.1 ns, after the falling edge
        foreach {offset clock} {0 0.0 0.2e-9 1.8 2.0e-9 1.8 2.2e-9 0.0 9.9e-9 0.0} {
            set previous_dout [expr {$offset < 2.1e-9 && [llength $table] ? [lindex $table end 1] : $dout}]
            lappend table [list [expr {$base + $offset}] $previous_dout $clock $supply]
        }
    }
    return $table
}

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# PRBS7
# ----------------------------------------------------------------------------

test prbs7-period "the pattern repeats after 127 bits and not before" -body {
    set long [measure::prbs7 254]
    list [expr {[lrange $long 0 126] eq [lrange $long 127 253]}] \
         [expr {[lrange $long 0 62] eq [lrange $long 1 63]}]
} -result {1 0}

test prbs7-balance "64 ones, longest runs 7 ones and 6 zeros" -body {
    set bits [measure::prbs7 127]
    set text [join $bits ""]
    list [llength [lsearch -all $bits 1]] \
         [string first 1111111 $text] [expr {[string first 11111111 $text$text] < 0}] \
         [expr {[string first 000000 $text] >= 0}] [expr {[string first 0000000 $text$text] < 0}]
} -result {64 0 1 1 1}

# ----------------------------------------------------------------------------
# Bits right
# ----------------------------------------------------------------------------

test bits-all-right "a clean pattern at the bench latency" -body {
    measure::bits_right [synthetic_table [measure::prbs7 127]]
} -result 127

test bits-one-wrong "one flipped bit is one bit wrong" -body {
    set bits [measure::prbs7 127]
    lset bits 50 [expr {1 - [lindex $bits 50]}]
    measure::bits_right [synthetic_table $bits]
} -result 126

test bits-inverted "an inverted output decides nothing right" -body {
    measure::bits_right [synthetic_table [measure::prbs7 127] 0 1]
} -result 0

test bits-late "a bit one cycle late is not taken as right" -body {
    expr {[measure::bits_right [synthetic_table [measure::prbs7 127] 1]] < 80}
} -result 1

test bits-no-clock "no DCLK edges fails" -body {
    set table {}
    for {set step 0} {$step < 3000} {incr step} {
        lappend table [list [expr {$step * 1e-9}] 0.0 0.0 1.8]
    }
    measure::bits_right $table
} -returnCodes error -match glob -result "*no DCLK rising edge*"

test bits-short "data that ends before the last bit fails" -body {
    measure::bits_right [lrange [synthetic_table [measure::prbs7 127]] 0 400]
} -returnCodes error -match glob -result "*"

# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

test table-missing "a missing data file fails" -body {
    measure::read_table [file join $scratch absent.dat] 4
} -returnCodes error -match glob -result "*cannot read*"

test table-garbled "a garbled line fails" -body {
    measure::read_table [write_lines [file join $scratch garbled.dat] {
        "0 0 0 1.8" "1e-9 0 nan? 1.8" "2e-9 0 0 1.8"}] 4
} -returnCodes error -match glob -result "*not a number*"

test table-short-row "a row with a missing field fails" -body {
    measure::read_table [write_lines [file join $scratch short.dat] {"0 0 0 1.8" "1e-9 0 0"}] 4
} -returnCodes error -match glob -result "*fields*"

test figures-missing "a log without a needed figure fails" -body {
    measure::read_figures [write_lines [file join $scratch run.log] {"step = 1.875e-08"}] {step at_8}
} -returnCodes error -match glob -result "*no figure at_8*"

test figures-garbled "a figure that is not a number fails" -body {
    measure::read_figures [write_lines [file join $scratch run2.log] {"step = 1.875e-08" "at_8 = nan"}] {step at_8}
} -returnCodes error -match glob -result "*not a number*"

# ----------------------------------------------------------------------------
# Threshold error
# ----------------------------------------------------------------------------

# slope 2.5e5 V/A; OUT 2.5 mV above the trip at the target is a flip 10 nA low
test threshold-known "10 nA low over 8 ns is 0.08 fC" -body {
    format %.4f [expr {1e15 * [measure::threshold_error 120e-9 18.75e-9 \
        2.5e-3 [expr {2.5e-3 + 2.5e5 * 18.75e-9}] [expr {2.5e-3 - 2.5e5 * 18.75e-9}] 1 0]}]
} -result 0.0800

test threshold-sign "a flip above the target counts the same" -body {
    format %.4f [expr {1e15 * [measure::threshold_error 120e-9 18.75e-9 \
        -2.5e-3 [expr {-2.5e-3 + 2.5e5 * 18.75e-9}] [expr {-2.5e-3 - 2.5e5 * 18.75e-9}] 1 0]}]
} -result 0.0800

test threshold-swapped "OUT falling with the current fails" -body {
    measure::threshold_error 120e-9 18.75e-9 0.0 -1e-3 1e-3 1 0
} -returnCodes error -match glob -result "*does not rise*"

test threshold-unconfirmed "a flip not confirmed counts at least the step" -body {
    format %.4f [expr {1e15 * [measure::threshold_error 120e-9 18.75e-9 0.0 4.6875e-3 -4.6875e-3 0 0]}]
} -result 0.1500

test threshold-worst "the worse code is the figure, in both orders" -body {
    set results {}
    foreach {first second} {2.5e-3 1.25e-3 1.25e-3 2.5e-3} {
        set lines [list "step = 1.875e-08"]
        foreach code {8 15} at [list $first $second] {
            set target [expr {$code * 15e-9}]
            lappend lines "target_$code = $target" "at_$code = $at" \
                "above_$code = [expr {$at + 4.6875e-3}]" "below_$code = [expr {$at - 4.6875e-3}]" \
                "decision_above_$code = 1" "decision_below_$code = 0"
        }
        set log [write_lines [file join $scratch worst.log] $lines]
        set output [exec tclsh [file join $root scripts measure.tcl] threshold $log]
        regexp {error_fc = (\S+)} $output -> worst
        lappend results $worst
    }
    set results
} -result {0.0800 0.0800}

test threshold-missing-log "a missing log fails the command" -body {
    exec tclsh [file join $root scripts measure.tcl] threshold [file join $scratch none.log]
} -returnCodes error -match glob -result "*cannot read*"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
