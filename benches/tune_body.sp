* ============================================================================
* tune_body.sp   oscillator body for the trim search
* ============================================================================
.include analog.spice
.param tune_step = 50p
* bias_en rises from power-down at 10 ns and run follows 0.4 us later, as
* the sequencer releases it
.param en0=0 trun=0.41u
.param tune_stop = 1.6u
.param tune_from = 1.2u

iset mirror 0 40u
