# ============================================================================
# synth.tcl   sequencer synthesis to sky130_fd_sc_hd cells
# ============================================================================
yosys -import

set pdk     $::env(PDK_ROOT)
set liberty $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/seq/seq.v

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang rtl/seq.sv --top seq

# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------
synth -top seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants to tie cells and port feedthroughs to buffers
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports -format ___
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------
check -assert -mapped
stat -liberty $liberty

file mkdir [file dirname $out]
write_verilog -noattr -noexpr -nohex -nodec $out
