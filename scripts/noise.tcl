#!/usr/bin/env tclsh
# ============================================================================
# noise.tcl               window noise estimate from .noise spectra
# ============================================================================
# Usage: tclsh scripts/noise.tcl RUN_DIR
#        tclsh scripts/noise.tcl flips RUN_DIR
# The second form fits the flip probability logged by
# benches/strongarm_noise.sp and sets it against that run's estimate.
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

    # name = number lines of a run log; every name asked for must be there
    proc read_figures {log names} {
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
        foreach name $names {
            if {![dict exists $figures $name] || ![measure::is_number [dict get $figures $name]]} {
                fail "$log has no number for $name"
            }
        }
        return $figures
    }

    # input-referred variance of the pair integrated for the given time
    proc strongarm_variance {spectra patterns time} {
        if {$time <= 0} {
            fail "the StrongARM integration time must be positive"
        }
        set referred [refer_to_input $spectra]
        expr {[integrate $referred $patterns [list noise::integration_weight $time]]
              + [integration_tail $referred $patterns $time]}
    }

    proc estimate {directory} {
        variable offset_limit
        set log [file join $directory run.log]
        set figures [read_figures $log {in_offset cin cf strongarm_time}]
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
        set strongarm [read_spectra [file join $directory strongarm.dat]]

        set terms [dict create]
        dict set terms reset [expr {$input ** 2 * [integrate $reset {.xdut.}]}]
        dict set terms ota [expr {($input + $feedback) ** 2 * [integrate $integrate {.xdut.xfe.}]}]
        dict set terms current [integrate $output {.xdut.xdac. .xdut.xbias.} \
            [list noise::window_weight $feedback]]
        dict set terms comparator [expr {$feedback ** 2 * [integrate $sampled {.xdut.xcmp.}]}]
        dict set terms strongarm [expr {$feedback ** 2 * [strongarm_variance $strongarm \
            {.xdut.xcmp.xinp. .xdut.xcmp.xinn.} [dict get $figures strongarm_time]]}]
        return $terms
    }

    # ------------------------------------------------------------------------
    # Flip probability of the StrongARM under injected noise
    # ------------------------------------------------------------------------

    # Phi(z) from erfc, Numerical Recipes' erfcc (fractional error 1.2e-7)
    proc normal_cdf {z} {
        set x [expr {-$z / sqrt(2.0)}]
        set t [expr {1.0 / (1.0 + 0.5 * abs($x))}]
        set tail [expr {$t * exp(-$x * $x - 1.26551223 + $t * (1.00002368 + $t * (0.37409196
            + $t * (0.09678418 + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398
            + $t * (1.48851587 + $t * (-0.82215223 + $t * 0.17087277)))))))))}]
        if {$x < 0} {
            set tail [expr {2.0 - $tail}]
        }
        expr {0.5 * $tail}
    }

    # "flip OVERDRIVE DECISION" lines of a run log, grouped by overdrive as
    # a dict of {cycles ones}
    proc read_flips {log} {
        if {[catch {open $log} handle]} {
            fail "cannot read $log"
        }
        set groups [dict create]
        set number 0
        while {[gets $handle line] >= 0} {
            incr number
            if {![regexp {^flip\s} $line]} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            lassign $fields -> overdrive decision
            if {[llength $fields] != 3 || ![measure::is_number $overdrive] || $decision ni {0 1}} {
                close $handle
                fail "$log line $number is not a flip: $line"
            }
            set key [expr {double($overdrive)}]
            if {![dict exists $groups $key]} {
                dict set groups $key {0 0}
            }
            lassign [dict get $groups $key] cycles ones
            dict set groups $key [list [incr cycles] [expr {$ones + $decision}]]
        }
        close $handle
        if {[dict size $groups] < 3} {
            fail "$log holds flips at fewer than three overdrives"
        }
        return $groups
    }

    # Probit fit by maximum likelihood, P(1) = Phi(a v + b), by Newton steps
    # from a slope that spans the levels; returns {offset sigma error} in
    # volts, the last being the standard error of sigma.
    proc fit_flips {groups} {
        set levels [lsort -real [dict keys $groups]]
        set below 0
        set above 0
        set mixed 0
        dict for {level group} $groups {
            lassign $group cycles ones
            incr below [expr {$cycles - $ones}]
            incr above $ones
            if {$ones > 0 && $ones < $cycles} {
                incr mixed
            }
        }
        if {$above == 0 || $below == 0} {
            fail "every decision is the same"
        }
        if {$mixed == 0} {
            fail "no overdrive gives mixed decisions, so the spread is below the level step"
        }
        set span [expr {[lindex $levels end] - [lindex $levels 0]}]
        set slope [expr {4.0 / $span}]
        set intercept [expr {-$slope * ([lindex $levels 0] + [lindex $levels end]) / 2}]
        for {set step 0} {$step < 100} {incr step} {
            set gradient_a 0.0
            set gradient_b 0.0
            set hessian_aa 0.0
            set hessian_ab 0.0
            set hessian_bb 0.0
            dict for {level group} $groups {
                lassign $group cycles ones
                set z [expr {$slope * $level + $intercept}]
                set density [expr {exp(-0.5 * $z * $z) / sqrt(2 * acos(-1))}]
                set probability [expr {min(max([normal_cdf $z], 1e-300), 1 - 1e-16)}]
                set ratio_one [expr {$density / $probability}]
                set ratio_zero [expr {$density / (1 - $probability)}]
                set score [expr {$ones * $ratio_one - ($cycles - $ones) * $ratio_zero}]
                set curvature [expr {$ones * $ratio_one * ($z + $ratio_one)
                                     + ($cycles - $ones) * $ratio_zero * ($ratio_zero - $z)}]
                set gradient_a [expr {$gradient_a + $score * $level}]
                set gradient_b [expr {$gradient_b + $score}]
                set hessian_aa [expr {$hessian_aa + $curvature * $level * $level}]
                set hessian_ab [expr {$hessian_ab + $curvature * $level}]
                set hessian_bb [expr {$hessian_bb + $curvature}]
            }
            set determinant [expr {$hessian_aa * $hessian_bb - $hessian_ab ** 2}]
            if {$determinant <= 0} {
                fail "the flip fit is singular"
            }
            set change_a [expr {($hessian_bb * $gradient_a - $hessian_ab * $gradient_b) / $determinant}]
            set change_b [expr {($hessian_aa * $gradient_b - $hessian_ab * $gradient_a) / $determinant}]
            set slope [expr {$slope + $change_a}]
            set intercept [expr {$intercept + $change_b}]
            if {abs($change_a) < 1e-9 * abs($slope) && abs($change_b) < 1e-9 * (1 + abs($intercept))} {
                break
            }
        }
        if {$slope <= 0} {
            fail "the decisions fall as the overdrive rises"
        }
        set error [expr {sqrt($hessian_bb / $determinant) / $slope ** 2}]
        list [expr {-$intercept / $slope}] [expr {1.0 / $slope}] $error
    }

    # fitted spread against the .noise estimate of the same run
    proc flips {directory} {
        set log [file join $directory run.log]
        set figures [read_figures $log {strongarm_time}]
        lassign [fit_flips [read_flips $log]] offset sigma error
        set spectra [read_spectra [file join $directory strongarm.dat]]
        set estimate [expr {sqrt([strongarm_variance $spectra {.xdut.xinp. .xdut.xinn.} \
            [dict get $figures strongarm_time]])}]
        dict create flip_offset $offset flip_sigma $sigma flip_sigma_error $error estimate_sigma $estimate
    }
}

proc main {arguments} {
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "flips"} {
        set result [noise::flips [lindex $arguments 1]]
        foreach name {flip_offset flip_sigma flip_sigma_error estimate_sigma} {
            puts [format "%s_mv = %.4f" $name [expr {[dict get $result $name] * 1e3}]]
        }
        puts [format "flip_ratio = %.3f" [expr {[dict get $result flip_sigma] / [dict get $result estimate_sigma]}]]
        return
    }
    if {[llength $arguments] != 1} {
        puts stderr "usage: noise.tcl RUN_DIR | noise.tcl flips RUN_DIR"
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
