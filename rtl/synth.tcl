# tha_control on the kit's standard cells: gates for the logic bench, JSON for the decks
yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SYNTH_OUT)

read_liberty -lib $liberty
read_slang rtl/tha_control.sv
hierarchy -check -top tha_control
synth -top tha_control -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty

write_verilog -noattr -noexpr $out/tha_control_gates.v
write_json $out/tha_control.json
