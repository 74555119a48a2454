* ============================================================================
* tune_header.sp   corner header for the trim search tests
* ============================================================================
.temp 27
.param vdd = 1.8
