* ============================================================================
* tune_body.sp   oscillator body for the trim search
* ============================================================================
.include analog.spice
.param tune_step = 50p
.param tune_stop = 1.2u
.param tune_from = 0.8u

iset mirror 0 40u
