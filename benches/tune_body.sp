* ============================================================================
* tune_body.sp   oscillator body for the trim search
* ============================================================================
.include analog.spice
.param tune_step = 50p
.param tune_stop = 0.6u
.param tune_from = 0.3u

iset mirror 0 40u
