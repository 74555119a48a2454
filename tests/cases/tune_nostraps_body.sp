* ============================================================================
* tune_nostraps_body.sp   stand-in without the strap currents
* ============================================================================
.param tune_step = 0.1n
.param tune_stop = 1.5u
.param tune_from = 0.5u
.param tune_final_stop = 1.5u
.param tune_final_from = 0.5u

* code bits
vcode0 bit0 0 dc 0
vcode1 bit1 0 dc 0
vcode2 bit2 0 dc 0
vcode3 bit3 0 dc 0
vcode4 bit4 0 dc 0
vcode5 bit5 0 dc 0
bcode  code 0 v = u(v(bit0) - vdd/2)      + 2*u(v(bit1) - vdd/2)
+               + 4*u(v(bit2) - vdd/2)    + 8*u(v(bit3) - vdd/2)
+               + 16*u(v(bit4) - vdd/2)   + 32*u(v(bit5) - vdd/2)
rcode  code 0 1meg

* bias, 1 V per mA, through the pin meter
iset     0 ib dc 40u
vibmeter ib ibload 0
rib      ibload 0 1k

* oscillator, f = 70 MHz * (Ib/40u)^0.8 * (0.7 + 0.6*code/63)
* The 1u floor keeps pwr defined while the operating point starts from 0 V.
bfreq  freq 0 v = 70e6 * pwr(max(v(ib), 1u) / 40m, 0.8) * (0.7 + 0.6 * v(code) / 63)
rfreq  freq 0 1meg
bout   out_i 0 v = 0.9 + 0.3 * sin(2 * pi * v(freq) * time)
rout   out_i 0 1meg

