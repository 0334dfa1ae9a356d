set liberty $::env(LIBERTY)
set run_dir $::env(RUN_DIR)

# READ
yosys read_liberty -lib $liberty
yosys read_verilog block/rtl/row_block.v
yosys hierarchy -check -top row_block

# MAP
yosys synth -top row_block -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# CHECK AND WRITE
yosys check -assert
yosys select -assert-none {t:$*}
yosys select -assert-count 17 t:limber_inv_1
yosys select -assert-count 4 t:limber_dff_1
yosys select -assert-count 4 t:limber_dly4_1
yosys select -assert-count 4 t:limber_sdcff_1
yosys tee -o $run_dir/synth_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $run_dir/row_block.v
