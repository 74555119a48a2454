* ============================================================================
* tune_broken_netlist.sp   block netlist that includes a missing file
* ============================================================================
.include "/nonexistent/borquad_blocks.spice"
