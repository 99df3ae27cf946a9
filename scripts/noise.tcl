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
#   strongarm.dat  StrongARM drain current difference, held at mid-evaluation
# Charges add in power:
#   reset term     Cin^2 x reset-state noise, frozen on Cin
#   OTA term       (Cin + Cf)^2 x integrate-state frontend noise, one sample
#   current term   DAC and bias noise at OUT weighted by the window
#   comparator     Cf^2 x the noise its own devices leave on its hold
#                  capacitors when they sample
#   StrongARM      Cf^2 x the input pair's noise referred to its input,
#                  weighted by its integration time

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

    # Each device's output density divided by the gain from the noise input
    # source, which is onoise over inoise at each frequency.
    proc refer_to_input {spectra} {
        lassign $spectra header rows
        set input [lsearch -regexp $header {^inoise[._]spectrum$}]
        set output [lsearch -regexp $header {^onoise[._]spectrum$}]
        if {$input < 0 || $output < 0} {
            fail "spectra have no inoise and onoise totals to refer to the input"
        }
        set referred {}
        foreach row $rows {
            set input_density [lindex $row $input]
            set output_density [lindex $row $output]
            if {$input_density <= 0 || $output_density <= 0} {
                fail "zero noise gain at [lindex $row 0] Hz"
            }
            set scale [expr {$input_density / $output_density}]
            set scaled [list [lindex $row 0]]
            foreach value [lrange $row 1 end] {
                lappend scaled [expr {$value * $scale}]
            }
            lappend referred $scaled
        }
        list $header $referred
    }

    # A comparator that integrates its input for a time T sees the density
    # weighted by sinc^2(f T), whose integral over all f is 1 / 2T.
    proc integration_weight {time frequency} {
        set phase [expr {acos(-1) * $frequency * $time}]
        if {$phase == 0} {
            return 1.0
        }
        expr {(sin($phase) / $phase) ** 2}
    }

    # Si(x), by its series up to 20 and its asymptotic form beyond
    proc sine_integral {x} {
        set x [expr {double($x)}]
        if {$x > 20} {
            set auxiliary_f [expr {(1 - 2 / $x ** 2 + 24 / $x ** 4) / $x}]
            set auxiliary_g [expr {(1 - 6 / $x ** 2 + 120 / $x ** 4) / $x ** 2}]
            return [expr {acos(-1) / 2 - $auxiliary_f * cos($x) - $auxiliary_g * sin($x)}]
        }
        set term $x
        set sum $x
        for {set n 1} {$n < 100} {incr n} {
            set term [expr {-$term * $x ** 2 / ((2 * $n) * (2 * $n + 1))}]
            set sum [expr {$sum + $term / (2 * $n + 1)}]
        }
        return $sum
    }

    # The density at the band's top edge continued as white noise to
    # infinite frequency under sinc^2, whose integral from x0 = pi F T is
    # (sin^2(x0) / x0 + pi/2 - Si(2 x0)) / pi T. It adds about 10% for
    # T = 100 ps with the band ending at 10 GHz.
    proc integration_tail {spectra patterns time} {
        lassign $spectra header rows
        set top [lindex $rows end]
        set power 0.0
        foreach column [columns $header $patterns] {
            set power [expr {$power + [lindex $top $column] ** 2}]
        }
        set pi [expr {acos(-1)}]
        set start [expr {$pi * [lindex $top 0] * $time}]
        set weight [expr {(sin($start) ** 2 / $start + $pi / 2 - [sine_integral [expr {2 * $start}]]) / ($pi * $time)}]
        expr {$power * $weight}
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
        foreach name {in_offset cin cf strongarm_time} {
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
        set evaluation [dict get $figures strongarm_time]
        if {$evaluation <= 0} {
            fail "the StrongARM integration time must be positive"
        }

        set reset     [read_spectra [file join $directory reset.dat]]
        set integrate [read_spectra [file join $directory integrate.dat]]
        set output    [read_spectra [file join $directory output.dat]]
        set sampled   [read_spectra [file join $directory sampled.dat]]
        set strongarm [refer_to_input [read_spectra [file join $directory strongarm.dat]]]
        set pair {.xdut.xcmp.xinp. .xdut.xcmp.xinn.}

        set terms [dict create]
        dict set terms reset [expr {$input ** 2 * [integrate $reset {.xdut.}]}]
        dict set terms ota [expr {($input + $feedback) ** 2 * [integrate $integrate {.xdut.xfe.}]}]
        dict set terms current [integrate $output {.xdut.xdac. .xdut.xbias.} \
            [list noise::window_weight $feedback]]
        dict set terms comparator [expr {$feedback ** 2 * [integrate $sampled {.xdut.xcmp.}]}]
        set evaluated [expr {[integrate $strongarm $pair [list noise::integration_weight $evaluation]]
                             + [integration_tail $strongarm $pair $evaluation]}]
        dict set terms strongarm [expr {$feedback ** 2 * $evaluated}]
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
