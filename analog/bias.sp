* ==============================================================================
*  bias.sp - ring and tail currents, pump unit, ladder
* ==============================================================================

.subckt bias  en iring itail iunit vlo vhi
+ tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+ vdd vss

* ------------------------------------------------------------------------------
*  Enable
* ------------------------------------------------------------------------------
* minimum inverter
Nen_p   enb     en      vdd     vdd     pmos_lvt  l=20n  nfin=1
Nen_n   enb     en      vss     vss     nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Constant-gm core
* ------------------------------------------------------------------------------
* Beta multiplier at about 10 uA, K = 4. The slvt NMOS pair keeps the stack
* under 0.6 V, so the core still regulates at 0.665 V and 125 C.
Ncg_1   ng      ng      vss     vss     nmos_slvt l=100n nfin=4
Ncg_2   pcg     ng      cgs     vss     nmos_slvt l=100n nfin=16
Rcg     cgs     vss     {7.5k*res_scale}
Ncp_1   pcg     pcg     vdd     vdd     pmos_lvt  l=100n nfin=5
Ncp_2   ng      pcg     vdd     vdd     pmos_lvt  l=100n nfin=5

* off state
Ncg_off ng      enb     vss     vss     nmos_lvt  l=20n  nfin=1
Ncp_off pcg     en      vdd     vdd     pmos_lvt  l=20n  nfin=1

* start-up
* NOR of ng and enb. The long single-fin pull-up keeps su near ground once ng
* is up, so the kick device adds no current to the core in operation.
Nsu_p1  sumid   enb     vdd     vdd     pmos_lvt  l=20n  nfin=1
Nsu_p2  su      ng      sumid   vdd     pmos_lvt  l=100n nfin=1
Nsu_n1  su      ng      vss     vss     nmos_slvt l=20n  nfin=2
Nsu_n2  su      enb     vss     vss     nmos_lvt  l=20n  nfin=1
Nsu_k   pcg     su      vss     vss     nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Amplifier tail bias
* ------------------------------------------------------------------------------
* 2 uA from the core into a long diode matched to the tail
Ntb_s   ntail   pcg     vdd     vdd     pmos_lvt  l=100n nfin=1
Ntb_d   ntail   ntail   vss     vss     nmos_lvt  l=60n  nfin=2
Ntb_off ntail   enb     vss     vss     nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Unit current, VDD fraction over resistor
* ------------------------------------------------------------------------------
* The amplifier holds vr at vlo (5/14 of VDD), so the core current is
* 5/14 VDD over Ri and Icp*R1 does not move with the resistor spread.
* minimum-ratio mirror at 2 uA, slvt pair for headroom at a 0.25 V input
Nota_t  otail   ntail   vss     vss     nmos_lvt  l=60n  nfin=2
Nota_1  omir    vr      otail   vss     nmos_slvt l=20n  nfin=4
Nota_2  gp      vlo     otail   vss     nmos_slvt l=20n  nfin=4
Nota_3  omir    omir    vdd     vdd     pmos_lvt  l=60n  nfin=2
Nota_4  gp      omir    vdd     vdd     pmos_lvt  l=60n  nfin=2
* dominant pole on the gate line
Cc      gp      vdd     {1p*cap_scale}
* off state pull-up
Ngp_off gp      en      vdd     vdd     pmos_lvt  l=20n  nfin=1

* long core and output devices for output resistance
Ncore   vr      gp      vdd     vdd     pmos_lvt  l=60n  nfin=4
Ri      vr      vss     {100k*res_scale}
* half the core current, 1.25 uA
Nout    iunit   gp      vdd     vdd     pmos_lvt  l=60n  nfin=2

* ------------------------------------------------------------------------------
*  Ring and tail currents
* ------------------------------------------------------------------------------
* About 44 uA of VDD/R from gp and 6 uA from the constant-gm core. The core
* runs in weak inversion, so its share rises with absolute temperature and
* offsets the ring's fall at fixed current. The split sets the drift, so
* move it only with the band bench's drift figure at hand.
Nrv_r   iring   gp      vdd     vdd     pmos_lvt  l=60n  nfin=74
Nrv_g   iring   pcg     vdd     vdd     pmos_lvt  l=100n nfin=3

* pump amplifier and comparator tails, 1:1 with the core
Ntail   itail   pcg     vdd     vdd     pmos_lvt  l=100n nfin=5

* ------------------------------------------------------------------------------
*  Window ladder
* ------------------------------------------------------------------------------
* Taps 1 to 30 lie between vlo and vhi, and the tap select takes all 32.
* 51.6 uA at 0.7 V. End segments are 5/14 of the string, the 31 window
* segments 4/14 between them, so the taps step VDD*4/434.
* About 3.4 kohm behind each tap keeps pre_lvl within 1 mV when every tap
* node sinks a few nA (leakage at 125 C, the loop decks' 1 Gohm node shunt).
* At 24 times this resistance the shunt alone pulled the window down 7 mV.
Rlad_bot vss     vlo     {4.84375k*res_scale}
Rlad_1   vlo     tap1    {125*res_scale}
Rlad_2   tap1    tap2    {125*res_scale}
Rlad_3   tap2    tap3    {125*res_scale}
Rlad_4   tap3    tap4    {125*res_scale}
Rlad_5   tap4    tap5    {125*res_scale}
Rlad_6   tap5    tap6    {125*res_scale}
Rlad_7   tap6    tap7    {125*res_scale}
Rlad_8   tap7    tap8    {125*res_scale}
Rlad_9   tap8    tap9    {125*res_scale}
Rlad_10  tap9    tap10   {125*res_scale}
Rlad_11  tap10   tap11   {125*res_scale}
Rlad_12  tap11   tap12   {125*res_scale}
Rlad_13  tap12   tap13   {125*res_scale}
Rlad_14  tap13   tap14   {125*res_scale}
Rlad_15  tap14   tap15   {125*res_scale}
Rlad_16  tap15   tap16   {125*res_scale}
Rlad_17  tap16   tap17   {125*res_scale}
Rlad_18  tap17   tap18   {125*res_scale}
Rlad_19  tap18   tap19   {125*res_scale}
Rlad_20  tap19   tap20   {125*res_scale}
Rlad_21  tap20   tap21   {125*res_scale}
Rlad_22  tap21   tap22   {125*res_scale}
Rlad_23  tap22   tap23   {125*res_scale}
Rlad_24  tap23   tap24   {125*res_scale}
Rlad_25  tap24   tap25   {125*res_scale}
Rlad_26  tap25   tap26   {125*res_scale}
Rlad_27  tap26   tap27   {125*res_scale}
Rlad_28  tap27   tap28   {125*res_scale}
Rlad_29  tap28   tap29   {125*res_scale}
Rlad_30  tap29   tap30   {125*res_scale}
Rlad_31  tap30   vhi     {125*res_scale}
Rlad_top vhi     vdd     {4.84375k*res_scale}

* Window comparators kick vlo and vhi at each clock edge, and the short
* window segments carry the kick to the selected tap. 2 pF holds it to tens of uV.
Clad_lo  vlo     vss     {2p*cap_scale}
Clad_hi  vhi     vss     {2p*cap_scale}

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
Cw_enb      enb     vss     {0.15f*wire_scale}
Cw_ng       ng      vss     {0.15f*wire_scale}
Cw_pcg      pcg     vss     {0.15f*wire_scale}
Cw_cgs      cgs     vss     {0.15f*wire_scale}
Cw_sumid    sumid   vss     {0.15f*wire_scale}
Cw_su       su      vss     {0.15f*wire_scale}
Cw_ntail    ntail   vss     {0.15f*wire_scale}
Cw_otail    otail   vss     {0.15f*wire_scale}
Cw_omir     omir    vss     {0.15f*wire_scale}
Cw_gp       gp      vss     {0.15f*wire_scale}
Cw_vr       vr      vss     {0.15f*wire_scale}
Cw_tap1     tap1    vss     {0.15f*wire_scale}
Cw_tap2     tap2    vss     {0.15f*wire_scale}
Cw_tap3     tap3    vss     {0.15f*wire_scale}
Cw_tap4     tap4    vss     {0.15f*wire_scale}
Cw_tap5     tap5    vss     {0.15f*wire_scale}
Cw_tap6     tap6    vss     {0.15f*wire_scale}
Cw_tap7     tap7    vss     {0.15f*wire_scale}
Cw_tap8     tap8    vss     {0.15f*wire_scale}
Cw_tap9     tap9    vss     {0.15f*wire_scale}
Cw_tap10    tap10   vss     {0.15f*wire_scale}
Cw_tap11    tap11   vss     {0.15f*wire_scale}
Cw_tap12    tap12   vss     {0.15f*wire_scale}
Cw_tap13    tap13   vss     {0.15f*wire_scale}
Cw_tap14    tap14   vss     {0.15f*wire_scale}
Cw_tap15    tap15   vss     {0.15f*wire_scale}
Cw_tap16    tap16   vss     {0.15f*wire_scale}
Cw_tap17    tap17   vss     {0.15f*wire_scale}
Cw_tap18    tap18   vss     {0.15f*wire_scale}
Cw_tap19    tap19   vss     {0.15f*wire_scale}
Cw_tap20    tap20   vss     {0.15f*wire_scale}
Cw_tap21    tap21   vss     {0.15f*wire_scale}
Cw_tap22    tap22   vss     {0.15f*wire_scale}
Cw_tap23    tap23   vss     {0.15f*wire_scale}
Cw_tap24    tap24   vss     {0.15f*wire_scale}
Cw_tap25    tap25   vss     {0.15f*wire_scale}
Cw_tap26    tap26   vss     {0.15f*wire_scale}
Cw_tap27    tap27   vss     {0.15f*wire_scale}
Cw_tap28    tap28   vss     {0.15f*wire_scale}
Cw_tap29    tap29   vss     {0.15f*wire_scale}
Cw_tap30    tap30   vss     {0.15f*wire_scale}

.ends bias
