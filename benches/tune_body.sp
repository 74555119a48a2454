* ============================================================================
* tune_body.sp   oscillator body for the trim search
* ============================================================================
.include analog.spice
.param tune_step       = 100p
.param tune_stop       = 1.6u
.param tune_from       = 1.2u
.param tune_final_stop = 2.0u
.param tune_final_from = 1.4u

iset mirror 0 40u
