#!/usr/bin/env tclsh
# ============================================================================
# flow.tcl                logic through the stock OpenROAD flow
# ============================================================================
# Usage: tclsh scripts/flow.tcl RUN_DIR NETLIST.spice
#        tclsh scripts/flow.tcl figures RUN_DIR
# The flow places and routes the logic cell's own netlist, the one that the
# analog benches simulate, in place of its own synthesis.

namespace eval flow {

    # ------------------------------------------------------------------------
    # Design and corners
    # ------------------------------------------------------------------------

    variable design   receiver_logic
    variable platform sky130hd
    variable derate   0.05
    variable cores    2

    # The slow corner is the library nearest the lowest supply (1.62 V) and
    # the fast one the nearest to the highest (1.98 V). Both lie outside the
    # 0 to 70 degC range on the cold or hot side, which is the safe side.
    variable libraries {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }

    proc fail {message} {
        return -code error "flow: $message"
    }

    # a finite decimal number, as OpenSTA prints it
    proc is_number {text} {
        regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
    }

    proc library_dir {} {
        return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    }

    proc write_file {path text} {
        set handle [open $path w]
        puts -nonewline $handle [string trimleft $text "\n"]
        close $handle
    }

    proc read_file {path} {
        if {![file isfile $path]} {
            fail "missing report $path"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        return $text
    }

    # ------------------------------------------------------------------------
    # Run folder
    # ------------------------------------------------------------------------

    proc config_text {run} {
        variable design
        variable platform
        variable libraries
        variable cores
        set lib [library_dir]
        return [string map [list \
            @DESIGN@   $design \
            @PLATFORM@ $platform \
            @NETLIST@  [file join $run $design.v] \
            @SDC@      [file join $run constraint.sdc] \
            @HOOK@     [file join $run global_route.tcl] \
            @SLOW@     [file join $lib [dict get $libraries slow]] \
            @FAST@     [file join $lib [dict get $libraries fast]] \
            @CORES@    $cores] {
# config.mk: written by scripts/flow.tcl; do not edit
export DESIGN_NAME           = @DESIGN@
export PLATFORM              = @PLATFORM@
export VERILOG_FILES         = @NETLIST@
export SYNTH_NETLIST_FILES   = @NETLIST@
export SDC_FILE              = @SDC@

export CORNERS               = slow fast
export SLOW_LIB_FILES        = @SLOW@
export FAST_LIB_FILES        = @FAST@

export CORE_UTILIZATION      = 35
export PLACE_DENSITY         = 0.60
export HOLD_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT       = 100
export NUM_CORES             = @CORES@
export POST_GLOBAL_ROUTE_TCL = @HOOK@
}]
    }

    proc constraint_text {} {
        variable derate
        return [string map [list @EARLY@ [expr {1.0 - $derate}] @LATE@ [expr {1.0 + $derate}]] {
# constraint.sdc: written by scripts/flow.tcl; do not edit
current_design receiver_logic

# clock
# CLK is high for the 2 ns reset phase, so its falling edge is at 2 ns.
create_clock -name clk -period 10 -waveform {0 2} [get_ports clk]
set_input_transition 0.1 [all_inputs]

# decision from the StrongARM
# DEC is latched about 0.4 ns after the rising edge and held through the
# reset, then taken on the falling edge, so the path has 1.6 ns.
set_input_delay -clock clk -max 0.4 [get_ports dec]
set_input_delay -clock clk -min 0.0 [get_ports dec]

# slow pins
# EN is synchronised inside, and CAL, THR, CODE and DONE are static while
# they are read, so no path through them is timed.
set_false_path -from [get_ports {en cal thr[*]}]
set_false_path -to   [get_ports {code[*] done}]

# DAC code
# The code leaves on the rising edge and must be settled at the DAC by the
# end of the reset phase, which is the falling edge.
set_load 0.005 [get_ports {d[*] h q}]
set_output_delay -clock clk -clock_fall -max 0.0 [get_ports {d[*] h q}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {d[*] h q}]

# data out
# DOUT leaves on the falling edge and is taken by a kit flip-flop on the
# next DCLK rising edge. DCLK is CLK through a buffer, so its edge is
# later than CLK and the hold side allows up to 1 ns of that lag.
set_load 0.002 [get_ports {dout dclk}]
set_output_delay -clock clk -max 0.5  [get_ports dout]
set_output_delay -clock clk -min -1.0 [get_ports dout]

# derate
set_timing_derate -early @EARLY@
set_timing_derate -late  @LATE@
}]
    }

    # The flow's reference SDC, written after global routing, defines the
    # clock again without its waveform, which moves the falling edge to 5 ns
    # for routing, the final report and 6_final.sdc. The constraints are read
    # again before that stage's SDC is written.
    proc hook_text {sdc} {
        return [string map [list @SDC@ $sdc] {
# global_route.tcl: written by scripts/flow.tcl; do not edit
read_sdc @SDC@
set_propagated_clock [all_clocks]
}]
    }

    # OpenROAD on the final database with one corner's library loaded
    proc timing_text {results sdc corner library} {
        return [string map [list @RESULTS@ $results @SDC@ $sdc @CORNER@ $corner @LIBRARY@ $library] {
read_db        @RESULTS@/6_final.odb
read_liberty   @LIBRARY@
read_sdc       @SDC@
read_spef      @RESULTS@/6_final.spef
set_propagated_clock [all_clocks]
puts "corner @CORNER@"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_antennas
exit
}]
    }

    # ------------------------------------------------------------------------
    # Reports
    # ------------------------------------------------------------------------

    # worst setup and hold slack of one corner's timing log
    proc read_slack {path} {
        set setup {}
        set hold {}
        foreach line [split [read_file $path] "\n"] {
            if {[regexp {^worst slack (max|min) (\S+)$} [string trim $line] -> kind value]} {
                if {![is_number $value]} {
                    fail "unparsed slack '$value' in $path"
                }
                if {$kind eq "max"} {
                    lappend setup $value
                } else {
                    lappend hold $value
                }
            }
        }
        if {[llength $setup] != 1 || [llength $hold] != 1} {
            fail "expected one setup and one hold slack in $path"
        }
        return [list $setup $hold]
    }

    # antenna violations in one corner's timing log
    proc read_antennas {path} {
        set nets {}
        foreach line [split [read_file $path] "\n"] {
            if {[regexp {ANT-0002\]\s+Found (\S+) net violations\.} $line -> count]} {
                lappend nets $count
            }
        }
        if {[llength $nets] != 1 || ![string is digit -strict [lindex $nets 0]]} {
            fail "expected one antenna count in $path"
        }
        return [lindex $nets 0]
    }

    # violations left by the detailed router
    proc read_route_drc {path} {
        set count 0
        foreach line [split [read_file $path] "\n"] {
            set line [string trim $line]
            if {$line eq ""} {
                continue
            }
            if {[string match "violation type:*" $line]} {
                incr count
            } elseif {![regexp {^(srcs:|bbox = )} $line]} {
                fail "unparsed line '$line' in $path"
            }
        }
        return $count
    }

    # worst of both corners
    proc worst {slacks} {
        if {[dict size $slacks] != 2} {
            fail "expected two corners, got [dict keys $slacks]"
        }
        set setup {}
        set hold {}
        dict for {corner pair} $slacks {
            lappend setup [lindex $pair 0]
            lappend hold  [lindex $pair 1]
        }
        return [list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]]
    }

    proc figures {run} {
        variable design
        variable platform
        variable libraries
        set reports [file join $run reports $platform $design base]
        set violations [read_route_drc [file join $reports 5_route_drc.rpt]]
        set slacks {}
        set antennas 0
        dict for {corner library} $libraries {
            set log [file join $run timing_$corner.log]
            dict set slacks $corner [read_slack $log]
            set antennas [expr {max($antennas, [read_antennas $log])}]
        }
        lassign [worst $slacks] setup hold
        return [list [expr {$violations + $antennas}] $setup $hold]
    }

    # ------------------------------------------------------------------------
    # Flow
    # ------------------------------------------------------------------------

    proc run {root run netlist} {
        variable design
        variable platform
        variable libraries
        file mkdir $run
        if {[catch {exec tclsh [file join $root scripts spice_verilog.tcl] $netlist \
                [file join $run $design.v]} message]} {
            fail "netlist: $message"
        }
        write_file [file join $run config.mk] [config_text $run]
        write_file [file join $run constraint.sdc] [constraint_text]
        write_file [file join $run global_route.tcl] [hook_text [file join $run constraint.sdc]]

        # stock flow, synthesis to final reports
        set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
        set ::env(TMPDIR) /tmp
        set log [file join $run flow.log]
        if {[catch {exec make -C $flow_home DESIGN_CONFIG=[file join $run config.mk] \
                WORK_HOME=$run finish >& $log}]} {
            fail "stock flow failed, see $log"
        }

        # timing at each corner
        # Each corner is timed in a session of its own with only its library
        # loaded, so that no clock latency mixes the two corners.
        set results [file join $run results $platform $design base]
        dict for {corner library} $libraries {
            set script [file join $run timing_$corner.tcl]
            write_file $script [timing_text $results [file join $run constraint.sdc] $corner \
                [file join [library_dir] $library]]
            if {[catch {exec openroad -no_init -exit $script >& [file join $run timing_$corner.log]}]} {
                fail "timing run at $corner failed"
            }
        }
        return [figures $run]
    }
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc main {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[lindex $arguments 0] eq "figures"} {
        set figures [flow::figures [file normalize [lindex $arguments 1]]]
    } elseif {[llength $arguments] == 2} {
        lassign $arguments run netlist
        set figures [flow::run $root [file normalize $run] [file normalize $netlist]]
    } else {
        puts stderr "usage: flow.tcl RUN_DIR NETLIST | figures RUN_DIR"
        exit 2
    }
    lassign $figures violations setup hold
    puts "violations = $violations"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}

if {[info exists argv0] && [file tail $argv0] eq "flow.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
