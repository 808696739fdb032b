yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(LNA_CTRL_OUT)

# ELABORATE
read_slang rtl/lna_ctrl.sv
hierarchy -check -top lna_ctrl
read_liberty -lib $liberty

# MAP TO THE KIT'S CELLS
synth -top lna_ctrl -flatten
dfflibmap -liberty $liberty
opt -purge
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

# REPORT AND WRITE
tee -o $out/lna_ctrl.stat.txt stat -liberty $liberty
write_json $out/lna_ctrl.json
write_verilog -noattr $out/lna_ctrl.v
