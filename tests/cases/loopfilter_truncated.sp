* ==============================================================================
*  loopfilter_truncated.sp - filter cut off before its .ends
* ==============================================================================

.subckt loopfilter vp vc1 vctrl vss
R1   vp     vc1    {7.8k*res_scale}
C1   vc1    vss    {50p*cap_scale}
C2   vp     vss    {1.0p*cap_scale}
