* ==============================================================================
*  loopfilter_garbled.sp - filter whose R1 value does not parse
* ==============================================================================

.subckt loopfilter vp vc1 vctrl vss
R1   vp     vc1    {7.8k*res_scale*cap_scale}
C1   vc1    vss    {50p*cap_scale}
C2   vp     vss    {1.0p*cap_scale}
R3   vp     vctrl  {6k*res_scale}
C3   vctrl  vss    {0.25p*cap_scale}
.ends loopfilter
