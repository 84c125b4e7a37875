# ==============================================================================
# netlist.tcl  Yosys synthesis of tune_reg on the typical Liberty
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output  build/logic

# ---- read and map ------------------------------------------------------------
read_liberty -lib $liberty
read_slang rtl/tune_reg.sv --top tune_reg
synth -top tune_reg -flatten

# The platform of the flow leaves dfrbp_2 out, so this netlist does the same.
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
abc -liberty $liberty -dont_use sg13g2_dfrbp_2
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# ---- check and write ---------------------------------------------------------
check -assert
stat -liberty $liberty
write_verilog -noattr $output/tune_reg.v
write_json $output/tune_reg.json
