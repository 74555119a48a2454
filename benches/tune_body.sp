* ============================================================================
* tune_body.sp   oscillator body for the trim search
* ============================================================================
.include analog.spice
.param tune_step = 50p
.param tune_stop = 1.6u
.param tune_from = 1.2u

iset mirror 0 40u
