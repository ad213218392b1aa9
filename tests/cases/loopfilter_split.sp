* ==============================================================================
*  loopfilter_split.sp - planned filter with R1 in two halves
* ==============================================================================

.subckt loopfilter vp vc1 vctrl boost vss
R1a  vp     mid    {3.9k*res_scale}
R1b  mid    vc1    {3.9k*res_scale}
Nsw  vp     boost  mid    vss  nmos_lvt  l=20n  nfin=8
C1   vc1    vss    {50p*cap_scale}
C2   vp     vss    {1.0p*cap_scale}
R3   vp     vctrl  {6k*res_scale}
C3   vctrl  vss    {0.25p*cap_scale}
Cw   mid    vss    {0.15f*wire_scale}
.ends loopfilter
