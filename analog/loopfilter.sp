* ==============================================================================
*  loopfilter.sp - passive third-order loop filter
* ==============================================================================

.subckt loopfilter vp vc1 vctrl vss

* ------------------------------------------------------------------------------
*  Zero and integrating capacitor
* ------------------------------------------------------------------------------
R1   vp     vc1    {7.8k*res_scale}
C1   vc1    vss    {50p*cap_scale}

* ------------------------------------------------------------------------------
*  Ripple capacitor at the pump output
* ------------------------------------------------------------------------------
C2   vp     vss    {1.0p*cap_scale}

* ------------------------------------------------------------------------------
*  Third pole
* ------------------------------------------------------------------------------
R3   vp     vctrl  {6k*res_scale}
C3   vctrl  vss    {0.25p*cap_scale}

.ends loopfilter
