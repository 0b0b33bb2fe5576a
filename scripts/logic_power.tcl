# Power of bagra_logic from a VCD of a co-simulation, with OpenSTA (the sta binary;
# openroad would want the technology LEF before link_design).
#
#   BAGRA_VCD=path/bagra_logic.vcd sta -no_init -no_splash -exit scripts/logic_power.tcl
#
# From the project's root. Reads the synthesised netlist (build/synth/bagra_logic.v, from
# scripts/synth_logic.tcl; BAGRA_NETLIST overrides it), the typical Liberty (1.2 V, 25 C),
# a 5 ns clock on clk, and the VCD named by BAGRA_VCD. Prints the activity annotation, the
# power report, and two figures:
#   logic_mw = total power (internal, switching and leakage) in mW
#   logic_vcd_pin_fraction = share of the pins whose activity the VCD gave
#
# Names: the VCD comes from rtl/bagra_cosim.sv, whose instance u_logic is bagra_logic, so
# the VCD scope bagra_cosim/u_logic is the netlist's top (BAGRA_VCD_SCOPE overrides it).
# read_vcd annotates only the pins that it finds by name: the top's ports, and the pins of
# leaf cells. A VCD of the RTL has no leaf cells, so only the 45 ports get their activity
# from it (6% of the 759 pins); OpenSTA propagates the rest from them through the gates and
# flip-flops. Compiling the wrapper against the netlist (build/synth/bagra_logic.v and the
# kit's Verilog models) in place of the RTL makes a VCD of every cell pin, all of which
# annotate (on a 128-cycle ramp: 0.441 mW against 0.405 mW from the RTL's VCD).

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

read_liberty $lib
read_verilog $netlist
link_design bagra_logic

create_clock -name clk -period 5.0 [get_ports clk]
set_input_transition 0.1 [all_inputs]
# Each output drives a kit inverter's input (about 3 fF) and some wire.
set_load 0.005 [all_outputs]

read_vcd -scope $scope $vcd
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
