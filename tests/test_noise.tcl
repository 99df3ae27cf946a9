#!/usr/bin/env tclsh
# ============================================================================
# test_noise.tcl          tests of the window noise estimate
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# spectra on a log grid; each device is a proc of frequency giving V/rtHz
proc spectra {devices {start 1e2} {stop 1e10} {points_per_decade 200}} {
    set header [list frequency]
    foreach {name density} $devices {
        lappend header $name
    }
    set rows {}
    set decades [expr {log10($stop / $start)}]
    set count [expr {int($decades * $points_per_decade)}]
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$start * 10 ** ($decades * $index / double($count))}]
        set row [list $frequency]
        foreach {name density} $devices {
            lappend row [{*}$density $frequency]
        }
        lappend rows $row
    }
    list $header $rows
}

proc flat {value frequency} {
    return $value
}

# OUT density of a white current noise integrated on Cf
proc integrated_current {current_density feedback frequency} {
    expr {$current_density / (2.0 * acos(-1) * $frequency * $feedback)}
}

proc write_spectra {path spectra} {
    lassign $spectra header rows
    set handle [open $path w]
    puts $handle " [join $header {  }]"
    foreach row $rows {
        puts $handle " [join $row {  }]"
    }
    close $handle
}

# StrongARM spectra: each pair device 2 pA/rtHz at the output, a latch
# device that must not count, and a gain of 2 mS from the input source
proc strongarm_spectra {} {
    set device {flat 2e-12}
    set total [expr {sqrt(3) * 2e-12}]
    spectra [list inoise_spectrum [list flat [expr {$total / 2e-3}]] onoise_spectrum [list flat $total] \
                  onoise_m.xdut.xcmp.xinp.m0 $device onoise_m.xdut.xcmp.xinn.m0 $device \
                  onoise_m.xdut.xcmp.xlnm.m0 $device] 1e2 1e10 100
}

proc run_directory {name {offset 1e-3} {cin 2.5e-13} {strongarm_time 1e-10}} {
    set directory [makeDirectory $name]
    set handle [open [file join $directory run.log] w]
    puts $handle "in_offset = $offset"
    puts $handle "cin = $cin"
    puts $handle "cf = 5e-14"
    puts $handle "strongarm_time = $strongarm_time"
    close $handle
    set flat {flat 1e-9}
    write_spectra [file join $directory reset.dat] \
        [spectra [list onoise_m.xdut.xfe.xota.m1 $flat onoise_r.rbench $flat] 1e2 1e9 20]
    write_spectra [file join $directory integrate.dat] \
        [spectra [list onoise_m.xdut.xfe.xota.m1 $flat onoise_m.xdut.xdac.m2 $flat] 1e2 1e9 20]
    write_spectra [file join $directory output.dat] \
        [spectra [list onoise_m.xdut.xdac.m2 {integrated_current 1e-12 5e-14} \
                       onoise_m.xdut.xfe.xota.m1 $flat] 1e3 1e12 400]
    write_spectra [file join $directory sampled.dat] \
        [spectra [list onoise_m.xdut.xcmp.xswp $flat onoise_m.xdut.xfe.xota.m1 $flat] 1e2 1e9 20]
    write_spectra [file join $directory strongarm.dat] [strongarm_spectra]
    return $directory
}

# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

test white-band "1 nV/rtHz from 100 Hz to 1 GHz is 1e-9 V^2" -body {
    set spectra [spectra {onoise_m.xdut.xfe.m1 {flat 1e-9}} 1e2 1e9 50]
    format %.4e [noise::integrate $spectra {.xdut.}]
} -result 1.0000e-09

test powers-add "two equal devices add in power" -body {
    set spectra [spectra {onoise_m.xdut.xfe.m1 {flat 1e-9} onoise_m.xdut.xfe.m2 {flat 1e-9}} 1e2 1e9 50]
    format %.4e [noise::integrate $spectra {.xdut.xfe.}]
} -result 2.0000e-09

test select-block "only the named block's devices count" -body {
    set spectra [spectra {onoise_m.xdut.xfe.m1 {flat 1e-9} onoise_m.xdut.xdac.m2 {flat 3e-9}} 1e2 1e9 50]
    format %.4e [noise::integrate $spectra {.xdut.xdac.}]
} -result 9.0000e-09

test select-totals "a device's parts are not counted again" -body {
    set spectra [spectra {onoise_m.xdut.xfe.m1 {flat 2e-9} onoise_m.xdut.xfe.m1_id {flat 1e-9}
                          onoise_m.xdut.xfe.m1_1overf {flat 1e-9} onoise_spectrum {flat 2e-9}} 1e2 1e9 50]
    format %.4e [noise::integrate $spectra {.xdut.xfe.}]
} -result 4.0000e-09

test select-dotted "dotted names, as in the hsa mode, are read the same" -body {
    set spectra [spectra {onoise.m.xdut.xfe.m1 {flat 2e-9} onoise.m.xdut.xfe.m1.id {flat 1e-9}
                          onoise.m.xdut.xdac.m2 {flat 1e-9} onoise.spectrum {flat 2e-9}} 1e2 1e9 50]
    format %.4e [noise::integrate $spectra {.xdut.xfe.}]
} -result 4.0000e-09

test select-none "a block with no device fails" -body {
    noise::integrate [spectra {onoise_m.xdut.xfe.m1 {flat 1e-9}}] {.xdut.xcmp.}
} -returnCodes error -match glob -result "*no device matches*"

# white current noise S on Cf, weighted by the window, is S T / 2
test window-shot "1 pA/rtHz over 8 ns is sqrt(4e-33) C" -body {
    set spectra [spectra {onoise_m.xdut.xdac.m1 {integrated_current 1e-12 5e-14}} 1e3 1e12 400]
    set charge [expr {sqrt([noise::integrate $spectra {.xdut.xdac.} {noise::window_weight 5e-14}])}]
    expr {abs($charge / sqrt(1e-24 * 8e-9 / 2) - 1) < 0.02}
} -result 1

test sine-integral "Si(pi) and Si(30)" -body {
    list [format %.5f [noise::sine_integral [expr {acos(-1)}]]] [format %.5f [noise::sine_integral 30]]
} -result {1.85194 1.56676}

# white noise integrated for T has the variance S / 2T
test integration-white "1 nV/rtHz integrated for 100 ps is 1e-18 V^2/Hz over 2 T" -body {
    set spectra [spectra {onoise_m.xdut.xcmp.xinp {flat 1e-9}} 1e2 1e10 100]
    set variance [expr {[noise::integrate $spectra {.xcmp.} {noise::integration_weight 1e-10}]
                        + [noise::integration_tail $spectra {.xcmp.} 1e-10]}]
    expr {abs($variance / (1e-18 / 2e-10) - 1) < 0.01}
} -result 1

test refer-gain "output densities divided by the gain" -body {
    lassign [noise::refer_to_input [strongarm_spectra]] header rows
    format %.3e [lindex $rows 0 [lsearch $header onoise_m.xdut.xcmp.xinp.m0]]
} -result 1.000e-09

test refer-no-total "spectra without inoise fail" -body {
    noise::refer_to_input [spectra {onoise_spectrum {flat 1e-9} onoise_m.xdut.xcmp.xinp {flat 1e-9}}]
} -returnCodes error -match glob -result "*no inoise and onoise*"

# ----------------------------------------------------------------------------
# Whole estimate
# ----------------------------------------------------------------------------

test estimate-terms "each term from its own state and devices" -body {
    set terms [noise::estimate [run_directory estimate]]
    list [format %.4f [expr {sqrt([dict get $terms reset]) * 1e15}]] \
         [format %.4f [expr {sqrt([dict get $terms ota]) * 1e15}]] \
         [format %.4f [expr {sqrt([dict get $terms current]) * 1e15}]] \
         [format %.4f [expr {sqrt([dict get $terms comparator]) * 1e15}]] \
         [format %.4f [expr {sqrt([dict get $terms strongarm]) * 1e15}]]
} -result {0.0079 0.0095 0.0632 0.0016 0.0050}

# two pair devices at 1 nV/rtHz each: 1e-4 V rms over 100 ps, 1.4e-4 V over 50 ps
test estimate-strongarm-time "half the integration time is sqrt 2 more charge" -body {
    set terms [noise::estimate [run_directory short_evaluation 1e-3 2.5e-13 5e-11]]
    expr {abs(sqrt([dict get $terms strongarm]) / (sqrt(2) * 5e-18) - 1) < 0.01}
} -result 1

test estimate-strongarm-missing "a missing StrongARM spectrum fails" -body {
    set directory [run_directory strongarm_missing]
    file delete [file join $directory strongarm.dat]
    noise::estimate $directory
} -returnCodes error -match glob -result "*cannot read*strongarm.dat*"

test estimate-strongarm-no-time "a log without the integration time fails" -body {
    set directory [run_directory strongarm_no_time]
    set handle [open [file join $directory run.log] w]
    puts $handle "in_offset = 1e-3\ncin = 2.5e-13\ncf = 5e-14"
    close $handle
    noise::estimate $directory
} -returnCodes error -match glob -result "*no number for strongarm_time*"

test estimate-strongarm-zero-time "a zero integration time fails" -body {
    noise::estimate [run_directory strongarm_zero_time 1e-3 2.5e-13 0]
} -returnCodes error -match glob -result "*integration time must be positive*"

test estimate-offset "IN 6 mV from VREF fails" -body {
    noise::estimate [run_directory offset 6e-3]
} -returnCodes error -match glob -result "*6.0 mV from VREF*"

test estimate-offset-negative "IN 6 mV below VREF fails too" -body {
    noise::estimate [run_directory offset_negative -6e-3]
} -returnCodes error -match glob -result "*mV from VREF*"

test estimate-missing-file "a missing spectrum fails" -body {
    set directory [run_directory missing]
    file delete [file join $directory output.dat]
    noise::estimate $directory
} -returnCodes error -match glob -result "*cannot read*output.dat*"

test estimate-garbled "a garbled spectrum fails" -body {
    set directory [run_directory garbled]
    set handle [open [file join $directory integrate.dat] a]
    puts $handle " 2e9  nan  1e-9"
    close $handle
    noise::estimate $directory
} -returnCodes error -match glob -result "*not a number*"

test estimate-missing-figure "a log without Cin fails" -body {
    set directory [run_directory nocin]
    set handle [open [file join $directory run.log] w]
    puts $handle "in_offset = 1e-3"
    close $handle
    noise::estimate $directory
} -returnCodes error -match glob -result "*no number for cin*"

# ----------------------------------------------------------------------------
# Flip probability fit
# ----------------------------------------------------------------------------

# Exact expected counts of ones at nine levels 0.25 mV apart, 1000 cycles
# each, for a comparator with the given offset and spread.
proc flip_groups {offset sigma {step 0.25e-3}} {
    set groups [dict create]
    for {set index -4} {$index <= 4} {incr index} {
        set level [expr {$index * $step}]
        set ones [expr {round(1000 * [noise::normal_cdf [expr {($level - $offset) / $sigma}]])}]
        dict set groups $level [list 1000 $ones]
    }
    return $groups
}

proc flip_log {name lines {time 1e-10}} {
    set directory [makeDirectory $name]
    set handle [open [file join $directory run.log] w]
    puts $handle "strongarm_time = $time"
    foreach line $lines {
        puts $handle $line
    }
    close $handle
    write_spectra [file join $directory strongarm.dat] [strongarm_spectra_comparator]
    return $directory
}

# the StrongARM spectra with the comparator at the top level
proc strongarm_spectra_comparator {} {
    set device {flat 2e-12}
    set total [expr {sqrt(2) * 2e-12}]
    spectra [list inoise_spectrum [list flat [expr {$total / 2e-3}]] onoise_spectrum [list flat $total] \
                  onoise_m.xdut.xinp.m0 $device onoise_m.xdut.xinn.m0 $device] 1e2 1e10 100
}

test normal-cdf "Phi(1) and Phi(-2)" -body {
    list [format %.6f [noise::normal_cdf 1]] [format %.6f [noise::normal_cdf -2]]
} -result {0.841345 0.022750}

test fit-known "offset 0.1 mV and sigma 0.4 mV come back" -body {
    lassign [noise::fit_flips [flip_groups 0.1e-3 0.4e-3]] offset sigma error
    list [format %.2f [expr {$offset * 1e3}]] [format %.2f [expr {$sigma * 1e3}]]
} -result {0.10 0.40}

test fit-double "twice the spread is twice sigma, offset below zero" -body {
    lassign [noise::fit_flips [flip_groups -0.2e-3 0.8e-3]] offset sigma error
    list [format %.2f [expr {$offset * 1e3}]] [format %.2f [expr {$sigma * 1e3}]]
} -result {-0.20 0.80}

# 9000 cycles over +-1 sigma leave sigma known to about 2%
test fit-error "the standard error of sigma shrinks with the cycles" -body {
    lassign [noise::fit_flips [flip_groups 0 0.4e-3 0.1e-3]] offset sigma error
    set groups [dict create]
    dict for {level group} [flip_groups 0 0.4e-3 0.1e-3] {
        lassign $group cycles ones
        dict set groups $level [list [expr {$cycles / 10}] [expr {round($ones / 10.0)}]]
    }
    lassign [noise::fit_flips $groups] - - fewer
    list [expr {$error / $sigma > 0.01 && $error / $sigma < 0.03}] [format %.1f [expr {$fewer / $error}]]
} -result {1 3.2}

test fit-inverted "decisions that fall with the overdrive fail" -body {
    set groups [dict create]
    dict for {level group} [flip_groups 0 0.4e-3] {
        lassign $group cycles ones
        dict set groups $level [list $cycles [expr {$cycles - $ones}]]
    }
    noise::fit_flips $groups
} -returnCodes error -match glob -result "*fall as the overdrive rises*"

test fit-separated "a clean step gives no spread to fit" -body {
    noise::fit_flips {-1e-3 {40 0} 0 {40 0} 1e-3 {40 40}}
} -returnCodes error -match glob -result "*below the level step*"

test fit-constant "every decision the same fails" -body {
    noise::fit_flips {-1e-3 {40 40} 0 {40 40} 1e-3 {40 40}}
} -returnCodes error -match glob -result "*every decision is the same*"

test flips-run "a run log's flips against its estimate" -body {
    set lines {}
    dict for {level group} [flip_groups 0 0.1e-3 0.05e-3] {
        lassign $group cycles ones
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            lappend lines "flip $level [expr {$cycle < $ones}]"
        }
    }
    set result [noise::flips [flip_log flips $lines]]
    list [format %.3f [expr {[dict get $result flip_sigma] * 1e3}]] \
         [format %.3f [expr {[dict get $result estimate_sigma] * 1e3}]]
} -result {0.100 0.100}

test flips-garbled "a flip line without a decision fails" -body {
    noise::flips [flip_log flips_garbled {"flip 1e-4 0" "flip 2e-4 1" "flip 3e-4"}]
} -returnCodes error -match glob -result "*is not a flip*"

test flips-missing "a log without flips fails" -body {
    noise::flips [flip_log flips_missing {}]
} -returnCodes error -match glob -result "*fewer than three overdrives*"

test flips-no-time "a log without the integration time fails" -body {
    set directory [flip_log flips_no_time {"flip 1e-4 0"}]
    set handle [open [file join $directory run.log] w]
    puts $handle "flip 1e-4 0"
    close $handle
    noise::flips $directory
} -returnCodes error -match glob -result "*no number for strongarm_time*"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
