#!/usr/bin/env tclsh
# ============================================================================
# test_search_noise.tcl   tests of the noisy logic bench and its sweep
# ============================================================================

package require tcltest
package require math::special
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts search_noise.tcl]

set bench [file join $root build test_noisy]
set vvp   [file join $bench noisy.vvp]
exec make -s -C $root noisy-logic BENCH=$bench

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc bench {sigma balance calibrations seed} {
    search_noise::run $::vvp $sigma $balance $calibrations $seed
}

proc exit_code {arguments} {
    if {[catch {exec vvp -n $::vvp {*}$arguments} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        return [expr {$code eq "CHILDSTATUS" ? "failed" : "error $output"}]
    }
    return "passed"
}

proc normal {value} {
    expr {0.5 * (1.0 + [math::special::erf [expr {$value / sqrt(2.0)}]])}
}

# exact outcome distribution of the search with independent votes
proc exact {balance sigma} {
    set paths [dict create 64 1.0]
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set next [dict create]
        dict for {trial weight} $paths {
            set vote [normal [expr {($balance - $trial + 0.5) / $sigma}]]
            set keep [expr {$vote ** 3 + 3.0 * $vote ** 2 * (1.0 - $vote)}]
            set cleared [expr {$trial - (1 << $bit)}]
            set added [expr {$bit > 0 ? 1 << ($bit - 1) : 0}]
            dict incr next [expr {$trial + $added}] 0
            dict incr next [expr {$cleared + $added}] 0
            dict set next [expr {$trial + $added}] \
                [expr {[dict get $next [expr {$trial + $added}]] + $weight * $keep}]
            dict set next [expr {$cleared + $added}] \
                [expr {[dict get $next [expr {$cleared + $added}]] + $weight * (1.0 - $keep)}]
        }
        set paths $next
    }
    set mean 0.0
    dict for {result weight} $paths {
        set mean [expr {$mean + $result * $weight}]
    }
    set square 0.0
    dict for {result weight} $paths {
        set square [expr {$square + ($result - $mean) ** 2 * $weight}]
    }
    list $mean [expr {sqrt($square)}]
}

# ----------------------------------------------------------------------------
# Noiseless bench
# ----------------------------------------------------------------------------

foreach {balance expected} {0.0 0  0.4 0  73.0 73  73.49 73  73.51 74  74.6 75  126.9 127  127.6 127} {
    test noiseless-$balance "S = 0 gives round(B) at B = $balance" -body {
        bench 0 $balance 4 1
    } -result [dict create $expected 4]
}

test exact-noiseless "the reference distribution collapses at small sigma" -body {
    lassign [exact 73.3 0.01] mean sigma
    list [format %.3f $mean] [expr {$sigma < 1e-3}]
} -result {73.000 1}

# ----------------------------------------------------------------------------
# Noisy bench
# ----------------------------------------------------------------------------

test seed-repeats "one seed gives one histogram" -body {
    expr {[bench 1.7 73.0 200 5] eq [bench 1.7 73.0 200 5]}
} -result 1

test seed-differs "another seed gives another histogram" -body {
    expr {[bench 1.7 73.0 200 5] eq [bench 1.7 73.0 200 6]}
} -result 0

# against the exact distribution, within 4 standard errors of the mean
# and 10% of the standard deviation
foreach {sigma balance} {1.0 73.25  1.7 73.0  0.3 72.5} {
    test exact-$sigma-$balance "bench matches the exact distribution" -body {
        lassign [exact $balance $sigma] mean deviation
        set measured [search_noise::statistics [bench $sigma $balance 2000 11] $balance]
        set mean_error [expr {abs([dict get $measured mean] - $mean)}]
        set ratio [expr {[dict get $measured sigma] / $deviation}]
        list [expr {$mean_error < 4.0 * $deviation / sqrt(2000)}] [expr {abs($ratio - 1.0) < 0.1}]
    } -result {1 1}
}

# ----------------------------------------------------------------------------
# Bad runs
# ----------------------------------------------------------------------------

foreach {name arguments} {
    sigma        {+balance=73 +calibrations=2 +seed=1}
    balance      {+sigma=1 +calibrations=2 +seed=1}
    calibrations {+sigma=1 +balance=73 +seed=1}
    seed         {+sigma=1 +balance=73 +calibrations=2}
    garbled      {+sigma=1.7x +balance=73 +calibrations=2 +seed=1}
    empty        {+sigma= +balance=73 +calibrations=2 +seed=1}
    none         {+sigma=1 +balance=73 +calibrations=0 +seed=1}
    negative     {+sigma=-1 +balance=73 +calibrations=2 +seed=1}
} {
    test plusarg-$name "a missing or bad plusarg fails" -body {
        exit_code $arguments
    } -result failed
}

test missing-bench "a missing bench fails" -body {
    search_noise::run [file join $bench none.vvp] 1.0 73 2 1
} -returnCodes error -match glob -result "*no bench*"

# ----------------------------------------------------------------------------
# Parsing and statistics
# ----------------------------------------------------------------------------

test parse-good "histogram and count" -body {
    search_noise::parse "result 72 3\nresult 73 5\ncalibrations = 8\n"
} -result {72 3 73 5}

foreach {name text} {
    unparsed  "result 72 3\nwarning: late\ncalibrations = 3"
    short     "result 72 3\nresult 73 5\ncalibrations = 9"
    no_count  "result 72 3"
    empty     ""
    range     "result 128 3\ncalibrations = 3"
    repeated  "result 72 1\nresult 72 1\ncalibrations = 2"
    trailing  "result 72 3\ncalibrations = 3\nresult 73 1"
} {
    test parse-$name "a garbled run fails" -body {
        search_noise::parse $text
    } -returnCodes error -match glob -result "search_noise:*"
}

test statistics-known "mean, population deviation and low share" -body {
    set row [search_noise::statistics {72 1 73 2 75 1} 73.2]
    list [dict get $row mean] [dict get $row sigma] [dict get $row low_share] [dict get $row ideal]
} -result {73.25 1.0897247358851685 0.25 73}

test statistics-low-edge "a result one half step low counts, the rounding result does not" -body {
    list [dict get [search_noise::statistics {73 3 74 1} 73.5] low_share] \
         [dict get [search_noise::statistics {73 3 74 1} 73.51] low_share]
} -result {0.0 0.75}

test ideal-rounding "the search rounds a half down" -body {
    list [search_noise::ideal 73.5] [search_noise::ideal 73.49] [search_noise::ideal 73.51] \
         [search_noise::ideal -2.0] [search_noise::ideal 130.0]
} -result {73 73 74 0 127}

test worst-first "the worst row first" -body {
    dict get [search_noise::worst {{sigma 2.0 balance 1} {sigma 1.0 balance 2}} sigma] balance
} -result 1

test worst-last "the worst row last" -body {
    dict get [search_noise::worst {{sigma 1.0 balance 1} {sigma 2.0 balance 2}} sigma] balance
} -result 2

test worst-none "no rows fails" -body {
    search_noise::worst {} sigma
} -returnCodes error -match glob -result "*no rows*"

test sweep-range "a bad balance range fails" -body {
    search_noise::sweep $vvp 1.0 74 73 0.25 2 1
} -returnCodes error -match glob -result "*bad balance range*"

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {
    exit 1
}
