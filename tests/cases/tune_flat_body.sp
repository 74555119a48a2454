* ============================================================================
* tune_flat_body.sp   trim body whose output does not oscillate
* ============================================================================
.param tune_step = 0.1n
.param tune_stop = 1.5u
.param tune_from = 0.5u
.param tune_final_stop = 1.5u
.param tune_final_from = 0.5u

vcode0 bit0 0 dc 0
vcode1 bit1 0 dc 0
vcode2 bit2 0 dc 0
vcode3 bit3 0 dc 0
vcode4 bit4 0 dc 0
vcode5 bit5 0 dc 0
iset   0 ib dc 40u
rib    ib 0 1k
vout   out_i 0 dc 0.9
