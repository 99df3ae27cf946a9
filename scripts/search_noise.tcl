#!/usr/bin/env tclsh
# ============================================================================
# search_noise.tcl        calibrated threshold spread from window noise
# ============================================================================
# Usage: tclsh scripts/search_noise.tcl VVP SIGMAS FIRST LAST STEP CALIBRATIONS SEED
# VVP is the noisy bench built by make noisy-logic. Balance points and
# results are in half steps, and sigma is the window noise in half steps.

namespace eval search_noise {

    # fC per half step, 7.5 nA over a 7.5 ns window
    variable half_step_fc 0.05625

    proc fail {message} {
        return -code error "search_noise: $message"
    }

    # histogram of one run: result lines, then the calibration count
    proc parse {text} {
        set histogram [dict create]
        set total 0
        set calibrations {}
        foreach line [split [string trim $text] \n] {
            if {$calibrations ne {}} {
                fail "line after the calibration count: $line"
            }
            if {[regexp {^result (\d+) (\d+)$} $line -> result count]} {
                if {$result > 127 || $count == 0 || [dict exists $histogram $result]} {
                    fail "bad result line: $line"
                }
                dict set histogram $result $count
                incr total $count
            } elseif {[regexp {^calibrations = (\d+)$} $line -> calibrations]} {
            } else {
                fail "unparsed line: $line"
            }
        }
        if {$calibrations eq {}} {
            fail "no calibration count"
        }
        if {$total != $calibrations || $total == 0} {
            fail "results add up to $total, not $calibrations"
        }
        return $histogram
    }

    # noiseless result, the rounding of the search itself (a half rounds down)
    proc ideal {balance} {
        expr {max(0, min(127, int(ceil($balance + 0.5)) - 1))}
    }

    # mean, population standard deviation and share one half step or more low
    proc statistics {histogram balance} {
        set total 0
        set sum 0.0
        dict for {result count} $histogram {
            incr total $count
            set sum [expr {$sum + $result * $count}]
        }
        if {$total == 0} {
            fail "empty histogram"
        }
        set mean [expr {$sum / $total}]
        set square 0.0
        set low 0
        set target [ideal $balance]
        dict for {result count} $histogram {
            set square [expr {$square + ($result - $mean) ** 2 * $count}]
            if {$result <= $target - 1} {
                incr low $count
            }
        }
        dict create mean $mean sigma [expr {sqrt($square / $total)}] \
            low_share [expr {double($low) / $total}] ideal $target
    }

    # row with the largest value of key
    proc worst {rows key} {
        if {[llength $rows] == 0} {
            fail "no rows"
        }
        set chosen [lindex $rows 0]
        foreach row $rows {
            if {[dict get $row $key] > [dict get $chosen $key]} {
                set chosen $row
            }
        }
        return $chosen
    }

    proc run {vvp sigma balance calibrations seed} {
        if {![file exists $vvp]} {
            fail "no bench at $vvp"
        }
        if {[catch {exec vvp -n $vvp +sigma=$sigma +balance=$balance \
                        +calibrations=$calibrations +seed=$seed} output]} {
            fail "bench failed at sigma $sigma, balance $balance: $output"
        }
        parse $output
    }

    proc number {value name} {
        if {![string is double -strict $value]} {
            fail "bad $name: $value"
        }
        return $value
    }

    # balance points from first to last, then one run per sigma and point
    proc sweep {vvp sigmas first last step calibrations seed} {
        variable half_step_fc
        foreach value [list $first $last $step] name {first last step} {
            number $value $name
        }
        if {$step <= 0 || $last < $first} {
            fail "bad balance range $first to $last in $step"
        }
        if {![string is integer -strict $calibrations] || $calibrations < 1} {
            fail "bad calibration count: $calibrations"
        }
        set points [expr {int(round(($last - $first) / $step))}]
        set rows {}
        foreach sigma $sigmas {
            number $sigma sigma
            for {set index 0} {$index <= $points} {incr index} {
                set balance [expr {$first + $index * $step}]
                set histogram [run $vvp $sigma $balance $calibrations [expr {$seed + $index}]]
                set row [statistics $histogram $balance]
                dict set row sigma_fc [expr {[dict get $row sigma] * $half_step_fc}]
                dict set row noise $sigma
                dict set row balance $balance
                dict set row histogram $histogram
                lappend rows $row
            }
        }
        return $rows
    }
}

proc main {arguments} {
    if {[llength $arguments] != 7} {
        puts stderr "usage: search_noise.tcl VVP SIGMAS FIRST LAST STEP CALIBRATIONS SEED"
        exit 2
    }
    lassign $arguments vvp sigmas first last step calibrations seed
    set rows [search_noise::sweep $vvp $sigmas $first $last $step $calibrations $seed]

    puts [format "%-6s %-8s %-6s %-8s %-8s %-8s %-6s  %s" \
              sigma balance ideal mean sd sd_fc low histogram]
    foreach row $rows {
        set counts {}
        dict for {result count} [dict get $row histogram] {
            lappend counts $result:$count
        }
        puts [format "%-6.2f %-8.2f %-6d %-8.3f %-8.3f %-8.4f %-6.4f  %s" \
                  [dict get $row noise] [dict get $row balance] [dict get $row ideal] \
                  [dict get $row mean] [dict get $row sigma] [dict get $row sigma_fc] \
                  [dict get $row low_share] $counts]
    }

    foreach sigma $sigmas {
        set group {}
        foreach row $rows {
            if {[dict get $row noise] == $sigma} {
                lappend group $row
            }
        }
        set spread [search_noise::worst $group sigma]
        set low [search_noise::worst $group low_share]
        puts [format "worst_sd at sigma %.2f = %.3f half steps, %.4f fC (balance %.2f)" $sigma \
                  [dict get $spread sigma] [dict get $spread sigma_fc] [dict get $spread balance]]
        puts [format "worst_low at sigma %.2f = %.4f (balance %.2f)" $sigma \
                  [dict get $low low_share] [dict get $low balance]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "search_noise.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
