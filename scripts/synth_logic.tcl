# Synthesis of bagra_logic to the IHP SG13G2 standard cells (typical Liberty, 1.2 V, 25 C),
# for the logic's power estimate (scripts/logic_power.tcl). The sign-off layout comes from
# the stock OpenROAD flow, which synthesises again.
#
#   TMPDIR=/tmp yosys -c scripts/synth_logic.tcl      (from the project's root)
#
# TMPDIR=/tmp: abc hangs when TMPDIR is a long path.
# Output: build/synth/bagra_logic.v, and build/synth/bagra_logic.stat.txt (cell count, area).
#
# The hierarchy is kept (bagra_logic above bagra_encoder and bagra_testmode, instances
# u_encoder and u_testmode), so that the netlist's names follow the RTL (u_encoder/t_q[k],
# u_encoder/d[k]). The two sg13g2_lgcp_1 clock gates are instanced in the RTL and keep their
# names (u_encoder_gate, u_test_gate), so a VCD of the RTL annotates their pins, the gated
# clocks among them. dont_use only keeps the mapper from making more of them.

yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# Cells that the stock flow keeps out of synthesis for this kit.
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use_args {}
foreach cell $dont_use { lappend dont_use_args -dont_use $cell }

file mkdir build/synth

# The cells as black boxes with their pin directions, for check and stat.
read_liberty -lib $lib

read_verilog -sv rtl/bagra_encoder.sv rtl/bagra_testmode.sv rtl/bagra_logic.sv
hierarchy -check -top bagra_logic
synth -top bagra_logic
# Registers with a synchronous reset become plain D flip-flops with the reset in their logic.
dfflibmap -liberty $lib {*}$dont_use_args
abc -liberty $lib {*}$dont_use_args
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean
check -assert
tee -o build/synth/bagra_logic.stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec build/synth/bagra_logic.v
