* ============================================================================
* tune_body.sp   oscillator body for the trim search
* ============================================================================
.include analog.spice
.param tune_step = 50p
.param tune_stop = 0.8u
.param tune_from = 0.4u

iset mirror 0 40u
