* ==============================================================================
*  ports_split.sp - test netlist, one subcircuit over continuation lines
* ==============================================================================

.subckt pump up upb dn dnb iunit itail
+ vp vc1 vctrl en vdd vss  ratio=2
R1 vp vss 1k
.ends pump

.SUBCKT ring vctrl en out vdd vss
R1 out vss 1k
.ends ring
