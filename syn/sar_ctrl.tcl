# Yosys synthesis of sar_ctrl to sky130_fd_sc_hd
yosys -import

set liberty $::env(LIBERTY)
set out_dir $::env(OUT_DIR)
set cell_prefix sky130_fd_sc_hd__

# read
read_liberty -lib $liberty
read_slang $::env(RTL) --top sar_ctrl --keep-hierarchy
hierarchy -check -top sar_ctrl

# generic synthesis
synth -top sar_ctrl
opt_clean -purge

# flip-flops, latches and gates
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# drive strength
# track_n feeds six gates of the control registers, so its register is upsized.
chtype -map ${cell_prefix}dfrtp_1 ${cell_prefix}dfrtp_2 w:track_n %ci1

# The DAC hierarchy is flattened only after mapping, and no opt_merge runs
# afterwards, so the four DACs keep separate MSB gates.
setattr -mod -unset keep_hierarchy
flatten
opt_clean -purge

# ties and port buffers
# Every constant output bit gets its own tie cell, and an output that shares
# its net with another output gets a buffer, because a SPICE subcircuit cannot
# join two of its ports without an element between them.
hilomap -hicell ${cell_prefix}conb_1 HI -locell ${cell_prefix}conb_1 LO
opt_clean
insbuf -buf ${cell_prefix}buf_1 A X
opt_clean

# checks and reports
check -assert
tee -o $out_dir/sar_ctrl_stat.txt stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $out_dir/sar_ctrl.v
write_json $out_dir/sar_ctrl.json
