#!/usr/bin/env tclsh
# ============================================================================
# noise.tcl               window noise estimate from .noise spectra
# ============================================================================
# Usage: tclsh scripts/noise.tcl RUN_DIR
# RUN_DIR holds run.log and the spectra written by benches/noise.sp:
#   reset.dat      IN - VREF, reset state, every device
#   integrate.dat  IN - VREF, integrate state, every device
#   output.dat     OUT - VREF, integrate state, every device
#   sampled.dat    comparator hold capacitors, integrate state, every device
# Charges add in power:
#   reset term     Cin^2 x reset-state noise, frozen on Cin
#   OTA term       (Cin + Cf)^2 x integrate-state frontend noise, one sample
#   current term   DAC and bias noise at OUT weighted by the window
#   comparator     Cf^2 x the noise its own devices leave on its hold
#                  capacitors when they sample

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval noise {

    variable window 8e-9
    variable offset_limit 5e-3

    proc fail {message} {
        return -code error "noise: $message"
    }

    # wrdata with vector names: a header row, then frequency and densities
    proc read_spectra {path} {
        if {[catch {open $path} handle]} {
            fail "cannot read $path"
        }
        set header [regexp -all -inline {\S+} [gets $handle]]
        if {[lindex $header 0] ne "frequency" || [llength $header] < 2} {
            close $handle
            fail "$path has no frequency header"
        }
        set rows [measure::read_rows $handle $path [llength $header] 1]
        if {[llength $rows] < 2} {
            fail "$path holds no spectrum"
        }
        list $header $rows
    }

    # a device's part (onoise_m1_id, onoise.r1.thermal) is its total's name
    # with one more component; ngspice joins names with _ or . depending on
    # its compatibility mode
    proc is_part {name names} {
        foreach separator {_ .} {
            set cut [string last $separator $name]
            if {$cut > 0 && [dict exists $names [string range $name 0 [expr {$cut - 1}]]]} {
                return 1
            }
        }
        return 0
    }

    # device totals whose vector name contains one of the patterns
    proc columns {header patterns} {
        set chosen {}
        set names [dict create]
        foreach name $header {
            dict set names $name 1
        }
        set index 0
        foreach name $header {
            if {$index > 0 && [regexp {^onoise[._]} $name]
                    && $name ni {onoise_spectrum onoise.spectrum}
                    && ![is_part $name $names]} {
                foreach pattern $patterns {
                    if {[string first $pattern $name] >= 0} {
                        lappend chosen $index
                        break
                    }
                }
            }
            incr index
        }
        return $chosen
    }

    # integral of the summed power density times a weight, trapezoids in f
    proc integrate {spectra patterns {weight ""}} {
        lassign $spectra header rows
        set chosen [columns $header $patterns]
        if {[llength $chosen] == 0} {
            fail "no device matches [join $patterns {, }]"
        }
        set total 0.0
        set previous ""
        foreach row $rows {
            set frequency [lindex $row 0]
            set power 0.0
            foreach column $chosen {
                set power [expr {$power + [lindex $row $column] ** 2}]
            }
            if {$weight ne ""} {
                set power [expr {$power * [{*}$weight $frequency]}]
            }
            if {$previous ne ""} {
                lassign $previous last_frequency last_power
                set total [expr {$total + 0.5 * ($power + $last_power) * ($frequency - $last_frequency)}]
            }
            set previous [list $frequency $power]
        }
        return $total
    }

    # OUT voltage to charge through Cf, weighted by the window:
    # |2 pi f Cf|^2 |sin(pi f T) / (pi f)|^2 = 4 Cf^2 sin^2(pi f T)
    proc window_weight {feedback frequency} {
        variable window
        set phase [expr {acos(-1) * $frequency * $window}]
        expr {4.0 * $feedback ** 2 * sin($phase) ** 2}
    }

    proc estimate {directory} {
        variable offset_limit
        set log [file join $directory run.log]
        if {[catch {open $log} handle]} {
            fail "cannot read $log"
        }
        set figures [dict create]
        while {[gets $handle line] >= 0} {
            if {[regexp {^\s*([a-z_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        close $handle
        foreach name {in_offset cin cf} {
            if {![dict exists $figures $name] || ![measure::is_number [dict get $figures $name]]} {
                fail "$log has no number for $name"
            }
        }
        set offset [dict get $figures in_offset]
        if {abs($offset) > $offset_limit} {
            fail "IN is [format %.1f [expr {$offset * 1e3}]] mV from VREF at the operating point"
        }
        set input [dict get $figures cin]
        set feedback [dict get $figures cf]
        if {$input <= 0 || $feedback <= 0} {
            fail "capacitances must be positive"
        }

        set reset     [read_spectra [file join $directory reset.dat]]
        set integrate [read_spectra [file join $directory integrate.dat]]
        set output    [read_spectra [file join $directory output.dat]]
        set sampled   [read_spectra [file join $directory sampled.dat]]

        set terms [dict create]
        dict set terms reset [expr {$input ** 2 * [integrate $reset {.xdut.}]}]
        dict set terms ota [expr {($input + $feedback) ** 2 * [integrate $integrate {.xdut.xfe.}]}]
        dict set terms current [integrate $output {.xdut.xdac. .xdut.xbias.} \
            [list noise::window_weight $feedback]]
        dict set terms comparator [expr {$feedback ** 2 * [integrate $sampled {.xdut.xcmp.}]}]
        return $terms
    }
}

proc main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: noise.tcl RUN_DIR"
        exit 2
    }
    set terms [noise::estimate [lindex $arguments 0]]
    set total 0.0
    dict for {name power} $terms {
        puts [format "%s_fc = %.4f" $name [expr {sqrt($power) * 1e15}]]
        set total [expr {$total + $power}]
    }
    puts [format "noise_fc = %.4f" [expr {sqrt($total) * 1e15}]]
}

if {[info exists argv0] && [file tail $argv0] eq "noise.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
