#!/usr/bin/env tclsh
# ============================================================================
# measure.tcl             figures from receiver bench output
# ============================================================================
# Usage: tclsh scripts/measure.tcl prbs7     DATA_FILE
#        tclsh scripts/measure.tcl threshold RUN_LOG
#        tclsh scripts/measure.tcl stimulus  OUT_FILE

namespace eval measure {

    # ------------------------------------------------------------------------
    # Bench timing
    # ------------------------------------------------------------------------

    variable period      10e-9
    variable window      8e-9
    variable first_bit   40      ;# clock cycle of the first PRBS7 bit
    variable latency     2       ;# bit window to DCLK edge that presents it
    variable bits        127
    variable one_levels  {2e-6 0.25e-6}
    variable zero_level  20e-9
    variable edge        0.5e-9
    variable bit_delay   1e-9    ;# bit edges after the CLK rising edge

    proc fail {message} {
        return -code error "measure: $message"
    }

    # a finite decimal number, as ngspice prints it
    proc is_number {text} {
        regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
    }

    # PRBS7, x^7 + x^6 + 1, from the all-ones state
    proc prbs7 {count} {
        set state 0x7F
        set pattern {}
        for {set index 0} {$index < $count} {incr index} {
            set feedback [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
            lappend pattern [expr {($state >> 6) & 1}]
            set state [expr {(($state << 1) | $feedback) & 0x7F}]
        }
        return $pattern
    }

    # ------------------------------------------------------------------------
    # Input
    # ------------------------------------------------------------------------

    # numeric rows of an open file, every one of the same width
    proc read_rows {handle path columns {number 0}} {
        set rows {}
        while {[gets $handle line] >= 0} {
            incr number
            if {[string trim $line] eq ""} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $columns} {
                close $handle
                fail "$path line $number has [llength $fields] fields, $columns expected"
            }
            foreach field $fields {
                if {![is_number $field]} {
                    close $handle
                    fail "$path line $number: '$field' is not a number"
                }
            }
            lappend rows $fields
        }
        close $handle
        return $rows
    }

    # wrdata columns: time value [time value ...]
    proc read_table {path columns} {
        if {[catch {open $path} handle]} {
            fail "cannot read $path"
        }
        set table [read_rows $handle $path $columns]
        if {[llength $table] < 2} {
            fail "$path holds no data"
        }
        return $table
    }

    # name = value lines of a log; the last value of each name stands
    proc read_figures {path names} {
        if {[catch {open $path} handle]} {
            fail "cannot read $path"
        }
        set figures [dict create]
        while {[gets $handle line] >= 0} {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        close $handle
        foreach name $names {
            if {![dict exists $figures $name]} {
                fail "$path has no figure $name"
            }
            if {![is_number [dict get $figures $name]]} {
                fail "$path: $name = '[dict get $figures $name]' is not a number"
            }
        }
        return $figures
    }

    # ------------------------------------------------------------------------
    # Waveforms
    # ------------------------------------------------------------------------

    # times where a column rises through a level, interpolated
    proc rising_crossings {table column level} {
        set crossings {}
        set previous ""
        foreach row $table {
            set time  [lindex $row 0]
            set value [lindex $row $column]
            if {$previous ne ""} {
                lassign $previous last_time last_value
                if {$last_value < $level && $value >= $level} {
                    lappend crossings [expr {$last_time + ($level - $last_value)
                        * ($time - $last_time) / ($value - $last_value)}]
                }
            }
            set previous [list $time $value]
        }
        return $crossings
    }

    proc value_at {table column time} {
        set previous ""
        foreach row $table {
            set row_time [lindex $row 0]
            if {$row_time >= $time} {
                if {$previous eq ""} {
                    return [lindex $row $column]
                }
                lassign $previous last_time last_value
                set value [lindex $row $column]
                if {$row_time == $last_time} {
                    return $value
                }
                return [expr {$last_value + ($value - $last_value)
                    * ($time - $last_time) / ($row_time - $last_time)}]
            }
            set previous [list $row_time [lindex $row $column]]
        }
        fail "time $time is past the end of the data"
    }

    # ------------------------------------------------------------------------
    # PRBS7 bits right
    # ------------------------------------------------------------------------

    # table columns: time dout dclk vdd
    # Bit k is read at the first DCLK rising edge after the CLK edge that
    # presents it, and compared with the pattern at that fixed latency.
    proc bits_right {table} {
        variable period
        variable first_bit
        variable latency
        variable bits
        set pattern [prbs7 $bits]
        set supply [value_at $table 3 [lindex $table end 0]]
        set edges [rising_crossings $table 2 [expr {$supply / 2}]]
        set right 0
        for {set index 0} {$index < $bits} {incr index} {
            set due [expr {($first_bit + $latency + $index) * $period}]
            set found ""
            foreach edge $edges {
                if {$edge >= $due - 0.2 * $period && $edge < $due + 0.5 * $period} {
                    set found $edge
                    break
                }
            }
            if {$found eq ""} {
                fail "no DCLK rising edge near [format %.1f [expr {$due * 1e9}]] ns"
            }
            set level [value_at $table 1 $found]
            set bit [expr {$level > $supply / 2 ? 1 : 0}]
            if {$bit == [lindex $pattern $index]} {
                incr right
            }
        }
        return $right
    }

    # ------------------------------------------------------------------------
    # Threshold error
    # ------------------------------------------------------------------------

    # For each code: OUT - VREF at the sampling edge with the programmed
    # threshold current (at), and with it a step above and below (above,
    # below), and the decisions there. The flip current comes from the slope
    # across the two steps; a decision that contradicts the step marks the
    # error as at least the step.
    proc threshold_error {target step at above below decision_above decision_below} {
        variable window
        if {$step <= 0} {
            fail "step must be positive"
        }
        set slope [expr {($above - $below) / (2.0 * $step)}]
        if {$slope <= 0} {
            fail "OUT does not rise with the input current"
        }
        set flip [expr {$target - $at / $slope}]
        set error [expr {abs($flip - $target) * $window}]
        if {$decision_above != 1 || $decision_below != 0} {
            set error [expr {max($error, $step * $window)}]
        }
        return $error
    }

    # ------------------------------------------------------------------------
    # Stimulus
    # ------------------------------------------------------------------------

    # photocurrent PWL for the prbs7 bench, ones alternating their two levels
    proc stimulus {} {
        variable period
        variable first_bit
        variable bits
        variable one_levels
        variable zero_level
        variable edge
        variable bit_delay
        set points [list 0 0]
        set level 0.0
        set ones 0
        set index 0
        foreach bit [prbs7 $bits] {
            if {$bit} {
                set next [lindex $one_levels [expr {$ones % 2}]]
                incr ones
            } else {
                set next $zero_level
            }
            set start [expr {($first_bit + $index) * $period + $bit_delay}]
            lappend points $start $level [expr {$start + $edge}] $next
            set level $next
            incr index
        }
        set start [expr {($first_bit + $bits) * $period + $bit_delay}]
        lappend points $start $level [expr {$start + $edge}] 0
        return $points
    }
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc main {arguments} {
    lassign $arguments command path
    switch -- $command {
        prbs7 {
            set table [measure::read_table $path 4]
            puts "bits_right = [measure::bits_right $table]"
        }
        threshold {
            set names {}
            foreach code {8 15} {
                lappend names target_$code step at_$code above_$code below_$code \
                    decision_above_$code decision_below_$code
            }
            set figures [measure::read_figures $path $names]
            set worst 0.0
            foreach code {8 15} {
                set error [measure::threshold_error \
                    [dict get $figures target_$code] [dict get $figures step] \
                    [dict get $figures at_$code] [dict get $figures above_$code] \
                    [dict get $figures below_$code] [dict get $figures decision_above_$code] \
                    [dict get $figures decision_below_$code]]
                puts [format "error_%d_fc = %.4f" $code [expr {$error * 1e15}]]
                set worst [expr {max($worst, $error)}]
            }
            puts [format "error_fc = %.4f" [expr {$worst * 1e15}]]
        }
        stimulus {
            set handle [open $path w]
            puts $handle "* prbs7_stimulus.spice: generated by scripts/measure.tcl stimulus; do not edit"
            puts $handle ".subckt prbs7_light OUT VSS"
            puts $handle "Isignal OUT VSS pwl("
            foreach {time value} [measure::stimulus] {
                puts $handle [format "+ %.4e %.4e" $time $value]
            }
            puts $handle "+ )"
            puts $handle ".ends prbs7_light"
            close $handle
        }
        default {
            puts stderr "usage: measure.tcl prbs7 DATA | threshold LOG | stimulus OUT"
            exit 2
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "measure.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
