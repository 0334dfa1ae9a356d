set liberty $::env(LIBERTY)
set run_dir $::env(RUN_DIR)

# READ
yosys read_liberty -lib $liberty
yosys read_verilog block/rtl/inv_chain.v
yosys hierarchy -check -top inv_chain

# MAP
yosys synth -top inv_chain -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# CHECK AND WRITE
yosys check -assert
yosys select -assert-none {t:$*}
yosys select -assert-min 1 t:limber_inv_1
yosys tee -o $run_dir/synth_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $run_dir/inv_chain.v
