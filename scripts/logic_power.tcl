# Power of bagra_logic from a VCD of a co-simulation, with OpenSTA (the sta binary;
# openroad would want the technology LEF before link_design).
#
#   BAGRA_VCD=path/bagra_logic.vcd sta -no_init -no_splash -exit scripts/logic_power.tcl
#
# From the project's root. Reads the synthesised netlist (build/synth/bagra_logic.v, from
# scripts/synth_logic.tcl; BAGRA_NETLIST overrides it), the typical Liberty (1.2 V, 25 C),
# a 5 ns clock on clk, and the VCD named by BAGRA_VCD. BAGRA_VCD_START (in seconds) drops
# what the VCD holds before that time, so that the figure covers the interval over which a
# bench averages its supply current rather than the reset and wake-up before it. Prints the
# activity annotation, the power report, and two figures:
#   logic_mw = total power (internal, switching and leakage) in mW
#   logic_vcd_pin_fraction = share of the pins whose activity the VCD gave
#
# Names: the VCD comes from rtl/bagra_cosim.sv, whose instance u_logic is bagra_logic, so
# the VCD scope bagra_cosim/u_logic is the netlist's top (BAGRA_VCD_SCOPE overrides it).
# read_vcd annotates only the pins that it finds by name: the top's ports, and the pins of
# leaf cells. The RTL's only leaf cells are its two sg13g2_lgcp_1 clock gates, so a VCD of
# the RTL gives the 45 ports and the gates' pins their activity (51 of the 2,930 pins),
# among them both gated clocks, and a register behind a shut gate gets no clock activity.
# OpenSTA propagates the rest through the gates and flip-flops. Compiling the wrapper
# against the netlist (build/synth/bagra_logic.v and the kit's Verilog models) in place of
# the RTL makes a VCD of every cell pin, all of which annotate (on a 690 ns run shaped like
# the convert bench: 0.480 mW against 0.492 mW from the RTL's VCD).

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set netlist [env_or BAGRA_NETLIST build/synth/bagra_logic.v]
if {![info exists ::env(BAGRA_VCD)]} {
    puts "Error: set BAGRA_VCD to the VCD of bagra_logic"
    exit 1
}
set vcd $::env(BAGRA_VCD)
set scope [env_or BAGRA_VCD_SCOPE bagra_cosim/u_logic]
set start [env_or BAGRA_VCD_START 0]

# Copy of a VCD from start_s (seconds) on. The changes before it become the copy's initial
# values, and its times count from start_s.
proc trim_vcd {source start_s target} {
    set file [open $source r]
    set text [read $file]
    close $file
    if {![regexp {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $text -> number unit]} {
        error "no timescale in $source"
    }
    set per_second [dict get {s 1 ms 1e3 us 1e6 ns 1e9 ps 1e12 fs 1e15} $unit]
    set start [expr {wide(round($start_s * $per_second / $number))}]
    set split [string first {$enddefinitions} $text]
    set split [expr {[string first "\n" $text $split] + 1}]
    set header [string range $text 0 [expr {$split - 1}]]

    set values [dict create]
    set changes {}
    set time 0
    set comment 0
    foreach line [split [string range $text $split end] "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$comment} {
            if {[string match {*$end*} $line]} { set comment 0 }
            continue
        }
        if {[string match {$comment*} $line]} {
            if {![string match {*$end*} $line]} { set comment 1 }
            continue
        }
        if {[string index $line 0] eq "\$"} continue
        if {[string index $line 0] eq "#"} {
            set time [string range $line 1 end]
            if {$time >= $start} { lappend changes "#[expr {$time - $start}]" }
            continue
        }
        # Identifiers may hold braces and quotes, so lines are cut as strings, not lists.
        if {$time < $start} {
            if {[string first " " $line] > 0} {
                dict set values [string range $line [expr {[string first " " $line] + 1}] end] $line
            } else {
                dict set values [string range $line 1 end] $line
            }
        } else {
            lappend changes $line
        }
    }
    if {$time <= $start} { error "$source ends at $time, before the window's start $start" }

    set file [open $target w]
    puts -nonewline $file $header
    puts $file "#0\n\$dumpvars"
    dict for {code line} $values { puts $file $line }
    puts $file "\$end"
    foreach line $changes { if {$line ne "#0"} { puts $file $line } }
    close $file
}

if {$start > 0} {
    set trimmed [file rootname $vcd]_from_start.vcd
    trim_vcd $vcd $start $trimmed
    puts [format "vcd_start_s = %g" $start]
    set vcd $trimmed
}

read_liberty $lib
read_verilog $netlist
link_design bagra_logic

create_clock -name clk -period 5.0 [get_ports clk]
set_input_transition 0.1 [all_inputs]
# Each output drives a kit inverter's input (about 3 fF) and some wire.
set_load 0.005 [all_outputs]

read_vcd -scope $scope $vcd
# OpenSTA gives a tie cell's output the default input activity (0.1 of the clock), which
# lands on every register's RESET_B, so the tie outputs are set constant here.
foreach cell [get_cells -hierarchical -quiet -filter "ref_name == sg13g2_tiehi"] {
    set_power_activity -pins [get_pins -of_objects $cell] -activity 0 -duty 1
}
foreach cell [get_cells -hierarchical -quiet -filter "ref_name == sg13g2_tielo"] {
    set_power_activity -pins [get_pins -of_objects $cell] -activity 0 -duty 0
}
sta::redirect_string_begin
report_activity_annotation
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
report_power

# Share of the netlist's pins whose activity came from the VCD (the rest is propagated).
if {[regexp {vcd\s+(\d+)} $annotation -> from_vcd] && [regexp {unannotated\s+(\d+)} $annotation -> left]} {
    puts [format "logic_vcd_pin_fraction = %.4f" [expr {double($from_vcd) / ($from_vcd + $left)}]]
}

# design_power gives internal, switching, leakage and total power in W, first for the whole
# design.
set power [sta::design_power [sta::cmd_scene]]
set total_w [lindex $power 3]
puts [format "logic_mw = %.6g" [expr {$total_w * 1e3}]]
