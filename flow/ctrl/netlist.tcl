# Order monitor mapped to kit cells at the typical corner, for the transistor benches
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(CTRL_NETLIST_DIR)

# the stock flow's unused cells
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2}

yosys read_liberty -lib $lib
yosys read_slang rtl/octophase_ctrl.sv
yosys synth -top octophase_ctrl -flatten
yosys dfflibmap -liberty $lib {*}$dont_use
yosys abc -liberty $lib {*}$dont_use
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $lib
yosys write_json $out/octophase_ctrl.json
yosys write_verilog -noattr $out/octophase_ctrl.v
