* ==============================================================================
*  loopfilter.sp - passive third-order loop filter
* ==============================================================================

.subckt loopfilter vp vc1 vctrl vss

* ------------------------------------------------------------------------------
*  Zero and integrating capacitor
* ------------------------------------------------------------------------------
* R1 sets 3 MHz with the calibrated pump current, the zero sits at 680 kHz,
* and R1*C1 of 234 ns bounds the slow tail of every settling (R38)
R1   vp     vc1    {7.8k*res_scale}
C1   vc1    vss    {30p*cap_scale}

* ------------------------------------------------------------------------------
*  Ripple capacitor at the pump output
* ------------------------------------------------------------------------------
* pole near 20 MHz with R1
C2   vp     vss    {1.0p*cap_scale}

* ------------------------------------------------------------------------------
*  Third pole
* ------------------------------------------------------------------------------
* 106 MHz, which costs 1.6 deg at 3 MHz
R3   vp     vctrl  {6k*res_scale}
C3   vctrl  vss    {0.25p*cap_scale}

.ends loopfilter
