* ============================================================================
* preset.spice   settled state of the oscillator at tt, 40 uA
* ============================================================================
.param preset_vref = 1.02
.ic v(xdut.v1)=1.019 v(xdut.v2)=1.045 v(xdut.imax)=0.717
