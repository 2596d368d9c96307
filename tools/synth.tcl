yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# dfflibmap needs the cells read as a library first, or rst_n is left undriven
read_liberty -lib $liberty
read_slang rtl/por_sync.sv
hierarchy -check -top por_sync
synth -flatten -top por_sync
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -q -o build/logic/por_sync_cells.txt stat
write_verilog -noattr -noexpr build/logic/por_sync.v
