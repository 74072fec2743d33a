# Yosys: sar_ctrl to the kit's standard cells, written as a SPICE netlist of kit cells for the
# transistor benches (typ, pd). Run by `make logic` (yosys -c rtl/synth.tcl); writes build/logic/.
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -lib $lib
read_slang -D SYNTHESIS rtl/sar_ctrl.sv --top sar_ctrl
synth -top sar_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
stat -liberty $lib
write_verilog -noattr -noexpr build/logic/sar_ctrl.v
