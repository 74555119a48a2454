* ============================================================================
* tune_netlist.sp   empty block netlist for the trim search tests
* ============================================================================
