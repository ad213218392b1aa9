* ==============================================================================
*  chargepump.sp - current-steering pump, precharge and comparators
* ==============================================================================

.subckt chargepump up upb dn dnb icp4 icp3 icp2 icp1 icp0 iunit itail vp vc1 vctrl
+ pre_en pre_lvl cmp_clk cmp_ref vlo vhi win_hi win_lo cmp_out en vdd vss

* ------------------------------------------------------------------------------
*  Enables
* ------------------------------------------------------------------------------
* minimum gates, static loads
Nen1_p          en_b          en        vdd           vdd  pmos_lvt   l=20n  nfin=1
Nen1_n          en_b          en        vss           vss  nmos_lvt   l=20n  nfin=1
Nen2_p          en_on         en_b      vdd           vdd  pmos_lvt   l=20n  nfin=1
Nen2_n          en_on         en_b      vss           vss  nmos_lvt   l=20n  nfin=1

* The reference also runs while only pre_en is high, so the filter can be
* precharged before the pump is enabled on wake.
Nref_nor_pa     ref_nm        en        vdd           vdd  pmos_lvt   l=20n  nfin=1
Nref_nor_pb     ref_off       pre_en    ref_nm        vdd  pmos_lvt   l=20n  nfin=1
Nref_nor_na     ref_off       en        vss           vss  nmos_lvt   l=20n  nfin=1
Nref_nor_nb     ref_off       pre_en    vss           vss  nmos_lvt   l=20n  nfin=1
Nref_inv_p      ref_on        ref_off   vdd           vdd  pmos_lvt   l=20n  nfin=1
Nref_inv_n      ref_on        ref_off   vss           vss  nmos_lvt   l=20n  nfin=1

* two stages so that the gate pair of each switch flips within a few ps
Npre1_p         pre_off       pre_en    vdd           vdd  pmos_lvt   l=20n  nfin=4
Npre1_n         pre_off       pre_en    vss           vss  nmos_lvt   l=20n  nfin=4
Npre2_p         pre_on        pre_off   vdd           vdd  pmos_lvt   l=20n  nfin=4
Npre2_n         pre_on        pre_off   vss           vss  nmos_lvt   l=20n  nfin=4

* ------------------------------------------------------------------------------
*  Pump code decode
* ------------------------------------------------------------------------------
* minimum gates, leg is on when its bit and en are both high
Ncode4_nand_pa  code4_off     icp4      vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode4_nand_pb  code4_off     en_on     vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode4_nand_na  code4_off     icp4      code4_nand_m  vss  nmos_lvt   l=20n  nfin=1
Ncode4_nand_nb  code4_nand_m  en_on     vss           vss  nmos_lvt   l=20n  nfin=1
Ncode4_inv_p    code4_on      code4_off vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode4_inv_n    code4_on      code4_off vss           vss  nmos_lvt   l=20n  nfin=1
Ncode3_nand_pa  code3_off     icp3      vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode3_nand_pb  code3_off     en_on     vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode3_nand_na  code3_off     icp3      code3_nand_m  vss  nmos_lvt   l=20n  nfin=1
Ncode3_nand_nb  code3_nand_m  en_on     vss           vss  nmos_lvt   l=20n  nfin=1
Ncode3_inv_p    code3_on      code3_off vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode3_inv_n    code3_on      code3_off vss           vss  nmos_lvt   l=20n  nfin=1
Ncode2_nand_pa  code2_off     icp2      vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode2_nand_pb  code2_off     en_on     vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode2_nand_na  code2_off     icp2      code2_nand_m  vss  nmos_lvt   l=20n  nfin=1
Ncode2_nand_nb  code2_nand_m  en_on     vss           vss  nmos_lvt   l=20n  nfin=1
Ncode2_inv_p    code2_on      code2_off vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode2_inv_n    code2_on      code2_off vss           vss  nmos_lvt   l=20n  nfin=1
Ncode1_nand_pa  code1_off     icp1      vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode1_nand_pb  code1_off     en_on     vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode1_nand_na  code1_off     icp1      code1_nand_m  vss  nmos_lvt   l=20n  nfin=1
Ncode1_nand_nb  code1_nand_m  en_on     vss           vss  nmos_lvt   l=20n  nfin=1
Ncode1_inv_p    code1_on      code1_off vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode1_inv_n    code1_on      code1_off vss           vss  nmos_lvt   l=20n  nfin=1
Ncode0_nand_pa  code0_off     icp0      vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode0_nand_pb  code0_off     en_on     vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode0_nand_na  code0_off     icp0      code0_nand_m  vss  nmos_lvt   l=20n  nfin=1
Ncode0_nand_nb  code0_nand_m  en_on     vss           vss  nmos_lvt   l=20n  nfin=1
Ncode0_inv_p    code0_on      code0_off vdd           vdd  pmos_lvt   l=20n  nfin=1
Ncode0_inv_n    code0_on      code0_off vss           vss  nmos_lvt   l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Unit reference
* ------------------------------------------------------------------------------
* Self-cascode pair (rvt under slvt) as the unit device, 2 fins each at
* 1.25 uA. The lower threshold of the top device holds the drain of the
* bottom one nearly still, which lifts the output resistance about ten times.
Nref_a          ref_m         nbias     vss           vss  nmos_rvt   l=20n  nfin=2
Nref_b          iunit         nbias     ref_m         vss  nmos_slvt  l=20n  nfin=2
* diode closure opens when off, so the bias output drops to zero current
Nref_on         iunit         ref_on    nbias         vss  nmos_lvt   l=20n  nfin=1
Nref_off        nbias         ref_off   vss           vss  nmos_lvt   l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Tail reference
* ------------------------------------------------------------------------------
* itail (10 uA, constant gm) into a plain rvt diode at the same current per
* fin as the tails below, so each tail is its fin count over 16 of itail.
Ntl_d           itail         itail     vss           vss  nmos_rvt   l=20n  nfin=16
Ngt_on          itail         en_on     gtail         vss  nmos_lvt   l=20n  nfin=1
Ngt_off         gtail         en_b      vss           vss  nmos_lvt   l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Leg gate switches
* ------------------------------------------------------------------------------
* Each leg gate is tied to its bias or to the rail, so the legs need no
* series switch and keep their headroom. Minimum devices, no DC current.
Ngnb_on         nbias         en_on     gnb           vss  nmos_lvt   l=20n  nfin=1
Ngnb_off        gnb           en_b      vss           vss  nmos_lvt   l=20n  nfin=1
Ngpb_on         pbias         en_b      gpb           vdd  pmos_lvt   l=20n  nfin=1
Ngpb_off        gpb           en_on     vdd           vdd  pmos_lvt   l=20n  nfin=1
Ngn4_on         nbias         code4_on  gn4           vss  nmos_lvt   l=20n  nfin=1
Ngn4_off        gn4           code4_off vss           vss  nmos_lvt   l=20n  nfin=1
Ngp4_on         pbias         code4_off gp4           vdd  pmos_lvt   l=20n  nfin=1
Ngp4_off        gp4           code4_on  vdd           vdd  pmos_lvt   l=20n  nfin=1
Ngn3_on         nbias         code3_on  gn3           vss  nmos_lvt   l=20n  nfin=1
Ngn3_off        gn3           code3_off vss           vss  nmos_lvt   l=20n  nfin=1
Ngp3_on         pbias         code3_off gp3           vdd  pmos_lvt   l=20n  nfin=1
Ngp3_off        gp3           code3_on  vdd           vdd  pmos_lvt   l=20n  nfin=1
Ngn2_on         nbias         code2_on  gn2           vss  nmos_lvt   l=20n  nfin=1
Ngn2_off        gn2           code2_off vss           vss  nmos_lvt   l=20n  nfin=1
Ngp2_on         pbias         code2_off gp2           vdd  pmos_lvt   l=20n  nfin=1
Ngp2_off        gp2           code2_on  vdd           vdd  pmos_lvt   l=20n  nfin=1
Ngn1_on         nbias         code1_on  gn1           vss  nmos_lvt   l=20n  nfin=1
Ngn1_off        gn1           code1_off vss           vss  nmos_lvt   l=20n  nfin=1
Ngp1_on         pbias         code1_off gp1           vdd  pmos_lvt   l=20n  nfin=1
Ngp1_off        gp1           code1_on  vdd           vdd  pmos_lvt   l=20n  nfin=1
Ngn0_on         nbias         code0_on  gn0           vss  nmos_lvt   l=20n  nfin=1
Ngn0_off        gn0           code0_off vss           vss  nmos_lvt   l=20n  nfin=1
Ngp0_on         pbias         code0_off gp0           vdd  pmos_lvt   l=20n  nfin=1
Ngp0_off        gp0           code0_on  vdd           vdd  pmos_lvt   l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Current source arrays
* ------------------------------------------------------------------------------
* Legs of 12 (always on), 16, 8, 4, 2 and 1 units. Main arrays use 2 fins a
* unit, the replica 1 fin, so the replica runs at half the pump current.

* down
Ndnb_a          dn_m          gnb       vss           vss  nmos_rvt   l=20n  nfin=24
Ndnb_b          nsrc          gnb       dn_m          vss  nmos_slvt  l=20n  nfin=24
Ndn4_a          dn_m          gn4       vss           vss  nmos_rvt   l=20n  nfin=32
Ndn4_b          nsrc          gn4       dn_m          vss  nmos_slvt  l=20n  nfin=32
Ndn3_a          dn_m          gn3       vss           vss  nmos_rvt   l=20n  nfin=16
Ndn3_b          nsrc          gn3       dn_m          vss  nmos_slvt  l=20n  nfin=16
Ndn2_a          dn_m          gn2       vss           vss  nmos_rvt   l=20n  nfin=8
Ndn2_b          nsrc          gn2       dn_m          vss  nmos_slvt  l=20n  nfin=8
Ndn1_a          dn_m          gn1       vss           vss  nmos_rvt   l=20n  nfin=4
Ndn1_b          nsrc          gn1       dn_m          vss  nmos_slvt  l=20n  nfin=4
Ndn0_a          dn_m          gn0       vss           vss  nmos_rvt   l=20n  nfin=2
Ndn0_b          nsrc          gn0       dn_m          vss  nmos_slvt  l=20n  nfin=2

* up
Nupb_a          up_m          gpb       vdd           vdd  pmos_lvt   l=20n  nfin=24
Nupb_b          psrc          gpb       up_m          vdd  pmos_slvt  l=20n  nfin=24
Nup4_a          up_m          gp4       vdd           vdd  pmos_lvt   l=20n  nfin=32
Nup4_b          psrc          gp4       up_m          vdd  pmos_slvt  l=20n  nfin=32
Nup3_a          up_m          gp3       vdd           vdd  pmos_lvt   l=20n  nfin=16
Nup3_b          psrc          gp3       up_m          vdd  pmos_slvt  l=20n  nfin=16
Nup2_a          up_m          gp2       vdd           vdd  pmos_lvt   l=20n  nfin=8
Nup2_b          psrc          gp2       up_m          vdd  pmos_slvt  l=20n  nfin=8
Nup1_a          up_m          gp1       vdd           vdd  pmos_lvt   l=20n  nfin=4
Nup1_b          psrc          gp1       up_m          vdd  pmos_slvt  l=20n  nfin=4
Nup0_a          up_m          gp0       vdd           vdd  pmos_lvt   l=20n  nfin=2
Nup0_b          psrc          gp0       up_m          vdd  pmos_slvt  l=20n  nfin=2

* replica down
Nrnb_a          rn_m          gnb       vss           vss  nmos_rvt   l=20n  nfin=12
Nrnb_b          rnsrc         gnb       rn_m          vss  nmos_slvt  l=20n  nfin=12
Nrn4_a          rn_m          gn4       vss           vss  nmos_rvt   l=20n  nfin=16
Nrn4_b          rnsrc         gn4       rn_m          vss  nmos_slvt  l=20n  nfin=16
Nrn3_a          rn_m          gn3       vss           vss  nmos_rvt   l=20n  nfin=8
Nrn3_b          rnsrc         gn3       rn_m          vss  nmos_slvt  l=20n  nfin=8
Nrn2_a          rn_m          gn2       vss           vss  nmos_rvt   l=20n  nfin=4
Nrn2_b          rnsrc         gn2       rn_m          vss  nmos_slvt  l=20n  nfin=4
Nrn1_a          rn_m          gn1       vss           vss  nmos_rvt   l=20n  nfin=2
Nrn1_b          rnsrc         gn1       rn_m          vss  nmos_slvt  l=20n  nfin=2
Nrn0_a          rn_m          gn0       vss           vss  nmos_rvt   l=20n  nfin=1
Nrn0_b          rnsrc         gn0       rn_m          vss  nmos_slvt  l=20n  nfin=1

* replica up
Nrpb_a          rp_m          gpb       vdd           vdd  pmos_lvt   l=20n  nfin=12
Nrpb_b          rpsrc         gpb       rp_m          vdd  pmos_slvt  l=20n  nfin=12
Nrp4_a          rp_m          gp4       vdd           vdd  pmos_lvt   l=20n  nfin=16
Nrp4_b          rpsrc         gp4       rp_m          vdd  pmos_slvt  l=20n  nfin=16
Nrp3_a          rp_m          gp3       vdd           vdd  pmos_lvt   l=20n  nfin=8
Nrp3_b          rpsrc         gp3       rp_m          vdd  pmos_slvt  l=20n  nfin=8
Nrp2_a          rp_m          gp2       vdd           vdd  pmos_lvt   l=20n  nfin=4
Nrp2_b          rpsrc         gp2       rp_m          vdd  pmos_slvt  l=20n  nfin=4
Nrp1_a          rp_m          gp1       vdd           vdd  pmos_lvt   l=20n  nfin=2
Nrp1_b          rpsrc         gp1       rp_m          vdd  pmos_slvt  l=20n  nfin=2
Nrp0_a          rp_m          gp0       vdd           vdd  pmos_lvt   l=20n  nfin=1
Nrp0_b          rpsrc         gp0       rp_m          vdd  pmos_slvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Steering switches
* ------------------------------------------------------------------------------
* rvt and 8 fins: an open switch leaks under 1 % of Icp at 125 C, and the
* closed one still drops little enough to leave the sources saturated
Nsw_up          vp            upb       psrc          vdd  pmos_rvt   l=20n  nfin=8
Nsw_upd         dummy         up        psrc          vdd  pmos_rvt   l=20n  nfin=8
Nsw_dn          vp            dn        nsrc          vss  nmos_rvt   l=20n  nfin=8
Nsw_dnd         dummy         dnb       nsrc          vss  nmos_rvt   l=20n  nfin=8

* 0.5 fF on nsrc slows its fall while both down switches are off at an edge,
* which trims the kick into the down-array gates. Sized to centre the offset
* over corners and temperature (failure log 4.9).
Cnsrc           nsrc          vss       {0.5f*cap_scale}

* replica copies of the closed switches, half size
Nrsw_p          rep           vss       rpsrc         vdd  pmos_rvt   l=20n  nfin=4
Nrsw_n          rep           vdd       rnsrc         vss  nmos_rvt   l=20n  nfin=4

* ------------------------------------------------------------------------------
*  Replica amplifier
* ------------------------------------------------------------------------------
* Sets pbias so that the replica up and down currents agree with their
* common node at vp, which matches the pump up and down currents at any vp.
* 2.5 uA tail, slvt pair for a 0.25 V input, 2 pF sets the loop pole.
Nra_t           ra_tail       gtail     vss           vss  nmos_rvt   l=20n  nfin=4
Nra_1           ra_mir        rep       ra_tail       vss  nmos_slvt  l=20n  nfin=4
Nra_2           pbias         vp        ra_tail       vss  nmos_slvt  l=20n  nfin=4
Nra_3           ra_mir        ra_mir    vdd           vdd  pmos_lvt   l=20n  nfin=2
Nra_4           pbias         ra_mir    vdd           vdd  pmos_lvt   l=20n  nfin=2
Nra_off         pbias         en_on     vdd           vdd  pmos_lvt   l=20n  nfin=1
Cra             pbias         vdd       {2p*cap_scale}

* ------------------------------------------------------------------------------
*  Dummy node buffer
* ------------------------------------------------------------------------------
* Unity-gain follower holding dummy at vp. The 100 uA tail carries the whole
* pump current at code 31 when only one source is steered into vp: 54 uA at
* tt and 70 uA at ff, where the unit current rises 30 % and itail does not.
* Otherwise dummy runs to a rail and the open switch beside it leaks at 125 C.
Nbf_t           bf_tail       gtail     vss           vss  nmos_rvt   l=20n  nfin=160
Nbf_1           bf_mir        vp        bf_tail       vss  nmos_slvt  l=20n  nfin=32
Nbf_2           dummy         dummy     bf_tail       vss  nmos_slvt  l=20n  nfin=32
Nbf_3           bf_mir        bf_mir    vdd           vdd  pmos_lvt   l=20n  nfin=16
Nbf_4           dummy         bf_mir    vdd           vdd  pmos_lvt   l=20n  nfin=16
* holds dummy through the PFD edges
Cdum            dummy         vss       {1p*cap_scale}

* ------------------------------------------------------------------------------
*  Precharge follower
* ------------------------------------------------------------------------------
* Mirror OTA in unity gain, output mirrors 8:1, so 1/Gm is about 150 ohm and
* C1 sets the dominant pole. Self-cascode mirrors hold the gain error under
* 1 mV across the window. Runs only while pre_en is high.
Npf_on          itail         pre_on    pf_gate       vss  nmos_lvt   l=20n  nfin=1
Npf_off         pf_gate       pre_off   vss           vss  nmos_lvt   l=20n  nfin=1
* 60 uA tail, wide slvt pair for a 0.25 V input
Npf_t           pf_tail       pf_gate   vss           vss  nmos_rvt   l=20n  nfin=96
Npf_1           pf_a          fout      pf_tail       vss  nmos_slvt  l=20n  nfin=72
Npf_2           pf_b          pre_lvl   pf_tail       vss  nmos_slvt  l=20n  nfin=72
* loads at 1.25 uA a fin to leave the pair headroom at a 0.45 V input
Npf_3a          pf_am         pf_a      vdd           vdd  pmos_lvt   l=20n  nfin=24
Npf_3b          pf_a          pf_a      pf_am         vdd  pmos_slvt  l=20n  nfin=24
Npf_4a          pf_bm         pf_b      vdd           vdd  pmos_lvt   l=20n  nfin=24
Npf_4b          pf_b          pf_b      pf_bm         vdd  pmos_slvt  l=20n  nfin=24
* output source, 8 times the load
Npf_5a          pf_5m         pf_b      vdd           vdd  pmos_lvt   l=20n  nfin=192
Npf_5b          fout          pf_b      pf_5m         vdd  pmos_slvt  l=20n  nfin=192
* turn the other side round to an nmos sink, 8 times
Npf_6a          pf_6m         pf_a      vdd           vdd  pmos_lvt   l=20n  nfin=24
Npf_6b          pf_c          pf_a      pf_6m         vdd  pmos_slvt  l=20n  nfin=24
Npf_7a          pf_7m         pf_c      vss           vss  nmos_rvt   l=20n  nfin=12
Npf_7b          pf_c          pf_c      pf_7m         vss  nmos_slvt  l=20n  nfin=12
Npf_8a          pf_8m         pf_c      vss           vss  nmos_rvt   l=20n  nfin=96
Npf_8b          fout          pf_c      pf_8m         vss  nmos_slvt  l=20n  nfin=96
* off state
Npf_aoff        pf_a          pre_on    vdd           vdd  pmos_lvt   l=20n  nfin=1
Npf_boff        pf_b          pre_on    vdd           vdd  pmos_lvt   l=20n  nfin=1
Npf_coff        pf_c          pre_off   vss           vss  nmos_lvt   l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Precharge gates
* ------------------------------------------------------------------------------
* The vc1 gate carries the C1 charge and is wide for about 60 ohm. The vp and
* vctrl gates only pin the small capacitors and are kept small to limit
* injection into C3.
Ntg_c1n         fout          pre_on    vc1           vss  nmos_slvt  l=20n  nfin=96
Ntg_c1p         fout          pre_off   vc1           vdd  pmos_slvt  l=20n  nfin=96
Ntg_vpn         fout          pre_on    vp            vss  nmos_slvt  l=20n  nfin=4
Ntg_vpp         fout          pre_off   vp            vdd  pmos_slvt  l=20n  nfin=4
Ntg_vcn         fout          pre_on    vctrl         vss  nmos_slvt  l=20n  nfin=2
Ntg_vcp         fout          pre_off   vctrl         vdd  pmos_slvt  l=20n  nfin=2

* Keeper ties the idle follower output to dummy, which sits at vp. Without it
* the output stage leakage lifts fout and the open gates leak about 1 % of Icp
* into vc1 and vp at 125 C.
Nkeep_n         fout          pre_off   dummy         vss  nmos_lvt   l=20n  nfin=1
Nkeep_p         fout          pre_on    dummy         vdd  pmos_lvt   l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Comparator clocks
* ------------------------------------------------------------------------------
* Gated by en, so the comparators rest in reset while the pump is off. The
* cmp_ref comparator also stops while pre_en is high, because its kickback
* would ripple the ladder tap that the follower is copying.
Nck_nand_pa     clk_b         cmp_clk   vdd           vdd  pmos_lvt   l=20n  nfin=1
Nck_nand_pb     clk_b         en_on     vdd           vdd  pmos_lvt   l=20n  nfin=1
Nck_nand_na     clk_b         cmp_clk   ck_nand_m     vss  nmos_lvt   l=20n  nfin=1
Nck_nand_nb     ck_nand_m     en_on     vss           vss  nmos_lvt   l=20n  nfin=1
Nck_inv_p       clk_on        clk_b     vdd           vdd  pmos_lvt   l=20n  nfin=4
Nck_inv_n       clk_on        clk_b     vss           vss  nmos_lvt   l=20n  nfin=4
Nckc_nand_pa    clkc_b        cmp_clk   vdd           vdd  pmos_lvt   l=20n  nfin=1
Nckc_nand_pb    clkc_b        en_on     vdd           vdd  pmos_lvt   l=20n  nfin=1
Nckc_nand_pc    clkc_b        pre_off   vdd           vdd  pmos_lvt   l=20n  nfin=1
Nckc_nand_na    clkc_b        cmp_clk   ckc_nand_m1   vss  nmos_lvt   l=20n  nfin=1
Nckc_nand_nb    ckc_nand_m1   en_on     ckc_nand_m2   vss  nmos_lvt   l=20n  nfin=1
Nckc_nand_nc    ckc_nand_m2   pre_off   vss           vss  nmos_lvt   l=20n  nfin=1
Nckc_inv_p      clkc_on       clkc_b    vdd           vdd  pmos_lvt   l=20n  nfin=2
Nckc_inv_n      clkc_on       clkc_b    vss           vss  nmos_lvt   l=20n  nfin=2

* ------------------------------------------------------------------------------
*  Comparator, vctrl above vhi
* ------------------------------------------------------------------------------
* StrongARM. Two-fin slvt inputs keep the kick into C3 small and still
* resolve a 1 mV input within the 2 ns evaluation phase.
Nchi_tail       chi_tail      clk_on    vss           vss  nmos_lvt   l=20n  nfin=4
Nchi_in_p       chi_x1        vctrl     chi_tail      vss  nmos_slvt  l=20n  nfin=2
Nchi_in_n       chi_x2        vhi       chi_tail      vss  nmos_slvt  l=20n  nfin=2
Nchi_lat_n1     chi_on        chi_op    chi_x1        vss  nmos_lvt   l=20n  nfin=2
Nchi_lat_n2     chi_op        chi_on    chi_x2        vss  nmos_lvt   l=20n  nfin=2
Nchi_lat_p1     chi_on        chi_op    vdd           vdd  pmos_lvt   l=20n  nfin=2
Nchi_lat_p2     chi_op        chi_on    vdd           vdd  pmos_lvt   l=20n  nfin=2
* reset
Nchi_rst1       chi_on        clk_on    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nchi_rst2       chi_op        clk_on    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nchi_rst3       chi_x1        clk_on    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nchi_rst4       chi_x2        clk_on    vdd           vdd  pmos_lvt   l=20n  nfin=1
* Equal inverters isolate the StrongARM from the latch. Loading it directly
* gave a state-dependent Miller charge and several mV of hysteresis.
Nchi_buf1_p     chi_set       chi_on    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nchi_buf1_n     chi_set       chi_on    vss           vss  nmos_lvt   l=20n  nfin=1
Nchi_buf2_p     chi_rst       chi_op    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nchi_buf2_n     chi_rst       chi_op    vss           vss  nmos_lvt   l=20n  nfin=1
* NOR set-reset latch holds the decision through the reset phase. The spare
* input on the set side is grounded to match, and en clears the output.
Nchi_lat_q_pa   chi_lat_q_m1  chi_rst   vdd           vdd  pmos_lvt   l=20n  nfin=1
Nchi_lat_q_pb   chi_lat_q_m2  chi_qb    chi_lat_q_m1  vdd  pmos_lvt   l=20n  nfin=1
Nchi_lat_q_pc   chi_q         en_b      chi_lat_q_m2  vdd  pmos_lvt   l=20n  nfin=1
Nchi_lat_q_na   chi_q         chi_rst   vss           vss  nmos_lvt   l=20n  nfin=1
Nchi_lat_q_nb   chi_q         chi_qb    vss           vss  nmos_lvt   l=20n  nfin=1
Nchi_lat_q_nc   chi_q         en_b      vss           vss  nmos_lvt   l=20n  nfin=1
Nchi_lat_qb_pa  chi_lat_qb_m1 chi_set   vdd           vdd  pmos_lvt   l=20n  nfin=1
Nchi_lat_qb_pb  chi_lat_qb_m2 chi_q     chi_lat_qb_m1 vdd  pmos_lvt   l=20n  nfin=1
Nchi_lat_qb_pc  chi_qb        vss       chi_lat_qb_m2 vdd  pmos_lvt   l=20n  nfin=1
Nchi_lat_qb_na  chi_qb        chi_set   vss           vss  nmos_lvt   l=20n  nfin=1
Nchi_lat_qb_nb  chi_qb        chi_q     vss           vss  nmos_lvt   l=20n  nfin=1
Nchi_lat_qb_nc  chi_qb        vss       vss           vss  nmos_lvt   l=20n  nfin=1
Nchi_out_p      win_hi        chi_qb    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nchi_out_n      win_hi        chi_qb    vss           vss  nmos_lvt   l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Comparator, vctrl below vlo
* ------------------------------------------------------------------------------
* StrongARM. Two-fin slvt inputs keep the kick into C3 small and still
* resolve a 1 mV input within the 2 ns evaluation phase.
Nclo_tail       clo_tail      clk_on    vss           vss  nmos_lvt   l=20n  nfin=4
Nclo_in_p       clo_x1        vlo       clo_tail      vss  nmos_slvt  l=20n  nfin=2
Nclo_in_n       clo_x2        vctrl     clo_tail      vss  nmos_slvt  l=20n  nfin=2
Nclo_lat_n1     clo_on        clo_op    clo_x1        vss  nmos_lvt   l=20n  nfin=2
Nclo_lat_n2     clo_op        clo_on    clo_x2        vss  nmos_lvt   l=20n  nfin=2
Nclo_lat_p1     clo_on        clo_op    vdd           vdd  pmos_lvt   l=20n  nfin=2
Nclo_lat_p2     clo_op        clo_on    vdd           vdd  pmos_lvt   l=20n  nfin=2
* reset
Nclo_rst1       clo_on        clk_on    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nclo_rst2       clo_op        clk_on    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nclo_rst3       clo_x1        clk_on    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nclo_rst4       clo_x2        clk_on    vdd           vdd  pmos_lvt   l=20n  nfin=1
* Equal inverters isolate the StrongARM from the latch. Loading it directly
* gave a state-dependent Miller charge and several mV of hysteresis.
Nclo_buf1_p     clo_set       clo_on    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nclo_buf1_n     clo_set       clo_on    vss           vss  nmos_lvt   l=20n  nfin=1
Nclo_buf2_p     clo_rst       clo_op    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nclo_buf2_n     clo_rst       clo_op    vss           vss  nmos_lvt   l=20n  nfin=1
* NOR set-reset latch holds the decision through the reset phase. The spare
* input on the set side is grounded to match, and en clears the output.
Nclo_lat_q_pa   clo_lat_q_m1  clo_rst   vdd           vdd  pmos_lvt   l=20n  nfin=1
Nclo_lat_q_pb   clo_lat_q_m2  clo_qb    clo_lat_q_m1  vdd  pmos_lvt   l=20n  nfin=1
Nclo_lat_q_pc   clo_q         en_b      clo_lat_q_m2  vdd  pmos_lvt   l=20n  nfin=1
Nclo_lat_q_na   clo_q         clo_rst   vss           vss  nmos_lvt   l=20n  nfin=1
Nclo_lat_q_nb   clo_q         clo_qb    vss           vss  nmos_lvt   l=20n  nfin=1
Nclo_lat_q_nc   clo_q         en_b      vss           vss  nmos_lvt   l=20n  nfin=1
Nclo_lat_qb_pa  clo_lat_qb_m1 clo_set   vdd           vdd  pmos_lvt   l=20n  nfin=1
Nclo_lat_qb_pb  clo_lat_qb_m2 clo_q     clo_lat_qb_m1 vdd  pmos_lvt   l=20n  nfin=1
Nclo_lat_qb_pc  clo_qb        vss       clo_lat_qb_m2 vdd  pmos_lvt   l=20n  nfin=1
Nclo_lat_qb_na  clo_qb        clo_set   vss           vss  nmos_lvt   l=20n  nfin=1
Nclo_lat_qb_nb  clo_qb        clo_q     vss           vss  nmos_lvt   l=20n  nfin=1
Nclo_lat_qb_nc  clo_qb        vss       vss           vss  nmos_lvt   l=20n  nfin=1
Nclo_out_p      win_lo        clo_qb    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nclo_out_n      win_lo        clo_qb    vss           vss  nmos_lvt   l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Comparator, vctrl against cmp_ref
* ------------------------------------------------------------------------------
* StrongARM. Two-fin slvt inputs keep the kick into C3 small and still
* resolve a 1 mV input within the 2 ns evaluation phase.
Nccm_tail       ccm_tail      clkc_on   vss           vss  nmos_lvt   l=20n  nfin=4
Nccm_in_p       ccm_x1        vctrl     ccm_tail      vss  nmos_slvt  l=20n  nfin=2
Nccm_in_n       ccm_x2        cmp_ref   ccm_tail      vss  nmos_slvt  l=20n  nfin=2
Nccm_lat_n1     ccm_on        ccm_op    ccm_x1        vss  nmos_lvt   l=20n  nfin=2
Nccm_lat_n2     ccm_op        ccm_on    ccm_x2        vss  nmos_lvt   l=20n  nfin=2
Nccm_lat_p1     ccm_on        ccm_op    vdd           vdd  pmos_lvt   l=20n  nfin=2
Nccm_lat_p2     ccm_op        ccm_on    vdd           vdd  pmos_lvt   l=20n  nfin=2
* reset
Nccm_rst1       ccm_on        clkc_on   vdd           vdd  pmos_lvt   l=20n  nfin=1
Nccm_rst2       ccm_op        clkc_on   vdd           vdd  pmos_lvt   l=20n  nfin=1
Nccm_rst3       ccm_x1        clkc_on   vdd           vdd  pmos_lvt   l=20n  nfin=1
Nccm_rst4       ccm_x2        clkc_on   vdd           vdd  pmos_lvt   l=20n  nfin=1
* Equal inverters isolate the StrongARM from the latch. Loading it directly
* gave a state-dependent Miller charge and several mV of hysteresis.
Nccm_buf1_p     ccm_set       ccm_on    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nccm_buf1_n     ccm_set       ccm_on    vss           vss  nmos_lvt   l=20n  nfin=1
Nccm_buf2_p     ccm_rst       ccm_op    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nccm_buf2_n     ccm_rst       ccm_op    vss           vss  nmos_lvt   l=20n  nfin=1
* NOR set-reset latch holds the decision through the reset phase. The spare
* input on the set side is grounded to match, and en clears the output.
Nccm_lat_q_pa   ccm_lat_q_m1  ccm_rst   vdd           vdd  pmos_lvt   l=20n  nfin=1
Nccm_lat_q_pb   ccm_lat_q_m2  ccm_qb    ccm_lat_q_m1  vdd  pmos_lvt   l=20n  nfin=1
Nccm_lat_q_pc   ccm_q         en_b      ccm_lat_q_m2  vdd  pmos_lvt   l=20n  nfin=1
Nccm_lat_q_na   ccm_q         ccm_rst   vss           vss  nmos_lvt   l=20n  nfin=1
Nccm_lat_q_nb   ccm_q         ccm_qb    vss           vss  nmos_lvt   l=20n  nfin=1
Nccm_lat_q_nc   ccm_q         en_b      vss           vss  nmos_lvt   l=20n  nfin=1
Nccm_lat_qb_pa  ccm_lat_qb_m1 ccm_set   vdd           vdd  pmos_lvt   l=20n  nfin=1
Nccm_lat_qb_pb  ccm_lat_qb_m2 ccm_q     ccm_lat_qb_m1 vdd  pmos_lvt   l=20n  nfin=1
Nccm_lat_qb_pc  ccm_qb        vss       ccm_lat_qb_m2 vdd  pmos_lvt   l=20n  nfin=1
Nccm_lat_qb_na  ccm_qb        ccm_set   vss           vss  nmos_lvt   l=20n  nfin=1
Nccm_lat_qb_nb  ccm_qb        ccm_q     vss           vss  nmos_lvt   l=20n  nfin=1
Nccm_lat_qb_nc  ccm_qb        vss       vss           vss  nmos_lvt   l=20n  nfin=1
Nccm_out_p      cmp_out       ccm_qb    vdd           vdd  pmos_lvt   l=20n  nfin=1
Nccm_out_n      cmp_out       ccm_qb    vss           vss  nmos_lvt   l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
Cw_en_b            en_b          vss  {0.15f*wire_scale}
Cw_en_on           en_on         vss  {0.15f*wire_scale}
Cw_ref_nm          ref_nm        vss  {0.15f*wire_scale}
Cw_ref_off         ref_off       vss  {0.15f*wire_scale}
Cw_ref_on          ref_on        vss  {0.15f*wire_scale}
Cw_pre_off         pre_off       vss  {0.15f*wire_scale}
Cw_pre_on          pre_on        vss  {0.15f*wire_scale}
Cw_code4_nand_m    code4_nand_m  vss  {0.15f*wire_scale}
Cw_code4_off       code4_off     vss  {0.15f*wire_scale}
Cw_code4_on        code4_on      vss  {0.15f*wire_scale}
Cw_code3_nand_m    code3_nand_m  vss  {0.15f*wire_scale}
Cw_code3_off       code3_off     vss  {0.15f*wire_scale}
Cw_code3_on        code3_on      vss  {0.15f*wire_scale}
Cw_code2_nand_m    code2_nand_m  vss  {0.15f*wire_scale}
Cw_code2_off       code2_off     vss  {0.15f*wire_scale}
Cw_code2_on        code2_on      vss  {0.15f*wire_scale}
Cw_code1_nand_m    code1_nand_m  vss  {0.15f*wire_scale}
Cw_code1_off       code1_off     vss  {0.15f*wire_scale}
Cw_code1_on        code1_on      vss  {0.15f*wire_scale}
Cw_code0_nand_m    code0_nand_m  vss  {0.15f*wire_scale}
Cw_code0_off       code0_off     vss  {0.15f*wire_scale}
Cw_code0_on        code0_on      vss  {0.15f*wire_scale}
Cw_ref_m           ref_m         vss  {0.15f*wire_scale}
Cw_nbias           nbias         vss  {0.15f*wire_scale}
Cw_gtail           gtail         vss  {0.15f*wire_scale}
Cw_gnb             gnb           vss  {0.15f*wire_scale}
Cw_gpb             gpb           vss  {0.15f*wire_scale}
Cw_gn4             gn4           vss  {0.15f*wire_scale}
Cw_gp4             gp4           vss  {0.15f*wire_scale}
Cw_gn3             gn3           vss  {0.15f*wire_scale}
Cw_gp3             gp3           vss  {0.15f*wire_scale}
Cw_gn2             gn2           vss  {0.15f*wire_scale}
Cw_gp2             gp2           vss  {0.15f*wire_scale}
Cw_gn1             gn1           vss  {0.15f*wire_scale}
Cw_gp1             gp1           vss  {0.15f*wire_scale}
Cw_gn0             gn0           vss  {0.15f*wire_scale}
Cw_gp0             gp0           vss  {0.15f*wire_scale}
Cw_dn_m            dn_m          vss  {0.15f*wire_scale}
Cw_nsrc            nsrc          vss  {0.15f*wire_scale}
Cw_up_m            up_m          vss  {0.15f*wire_scale}
Cw_psrc            psrc          vss  {0.15f*wire_scale}
Cw_rn_m            rn_m          vss  {0.15f*wire_scale}
Cw_rnsrc           rnsrc         vss  {0.15f*wire_scale}
Cw_rp_m            rp_m          vss  {0.15f*wire_scale}
Cw_rpsrc           rpsrc         vss  {0.15f*wire_scale}
Cw_dummy           dummy         vss  {0.15f*wire_scale}
Cw_rep             rep           vss  {0.15f*wire_scale}
Cw_ra_tail         ra_tail       vss  {0.15f*wire_scale}
Cw_ra_mir          ra_mir        vss  {0.15f*wire_scale}
Cw_pbias           pbias         vss  {0.15f*wire_scale}
Cw_bf_tail         bf_tail       vss  {0.15f*wire_scale}
Cw_bf_mir          bf_mir        vss  {0.15f*wire_scale}
Cw_pf_gate         pf_gate       vss  {0.15f*wire_scale}
Cw_pf_tail         pf_tail       vss  {0.15f*wire_scale}
Cw_pf_a            pf_a          vss  {0.15f*wire_scale}
Cw_pf_b            pf_b          vss  {0.15f*wire_scale}
Cw_pf_am           pf_am         vss  {0.15f*wire_scale}
Cw_pf_bm           pf_bm         vss  {0.15f*wire_scale}
Cw_pf_5m           pf_5m         vss  {0.15f*wire_scale}
Cw_pf_6m           pf_6m         vss  {0.15f*wire_scale}
Cw_pf_c            pf_c          vss  {0.15f*wire_scale}
Cw_pf_7m           pf_7m         vss  {0.15f*wire_scale}
Cw_pf_8m           pf_8m         vss  {0.15f*wire_scale}
Cw_fout            fout          vss  {0.15f*wire_scale}
Cw_ck_nand_m       ck_nand_m     vss  {0.15f*wire_scale}
Cw_ckc_nand_m1     ckc_nand_m1   vss  {0.15f*wire_scale}
Cw_ckc_nand_m2     ckc_nand_m2   vss  {0.15f*wire_scale}
Cw_clk_b           clk_b         vss  {0.15f*wire_scale}
Cw_clk_on          clk_on        vss  {0.15f*wire_scale}
Cw_clkc_b          clkc_b        vss  {0.15f*wire_scale}
Cw_clkc_on         clkc_on       vss  {0.15f*wire_scale}
Cw_chi_lat_q_m1    chi_lat_q_m1  vss  {0.15f*wire_scale}
Cw_chi_lat_q_m2    chi_lat_q_m2  vss  {0.15f*wire_scale}
Cw_chi_lat_qb_m1   chi_lat_qb_m1 vss  {0.15f*wire_scale}
Cw_chi_lat_qb_m2   chi_lat_qb_m2 vss  {0.15f*wire_scale}
Cw_chi_tail        chi_tail      vss  {0.15f*wire_scale}
Cw_chi_x1          chi_x1        vss  {0.15f*wire_scale}
Cw_chi_x2          chi_x2        vss  {0.15f*wire_scale}
Cw_chi_on          chi_on        vss  {0.15f*wire_scale}
Cw_chi_op          chi_op        vss  {0.15f*wire_scale}
Cw_chi_set         chi_set       vss  {0.15f*wire_scale}
Cw_chi_rst         chi_rst       vss  {0.15f*wire_scale}
Cw_chi_q           chi_q         vss  {0.15f*wire_scale}
Cw_chi_qb          chi_qb        vss  {0.15f*wire_scale}
Cw_clo_lat_q_m1    clo_lat_q_m1  vss  {0.15f*wire_scale}
Cw_clo_lat_q_m2    clo_lat_q_m2  vss  {0.15f*wire_scale}
Cw_clo_lat_qb_m1   clo_lat_qb_m1 vss  {0.15f*wire_scale}
Cw_clo_lat_qb_m2   clo_lat_qb_m2 vss  {0.15f*wire_scale}
Cw_clo_tail        clo_tail      vss  {0.15f*wire_scale}
Cw_clo_x1          clo_x1        vss  {0.15f*wire_scale}
Cw_clo_x2          clo_x2        vss  {0.15f*wire_scale}
Cw_clo_on          clo_on        vss  {0.15f*wire_scale}
Cw_clo_op          clo_op        vss  {0.15f*wire_scale}
Cw_clo_set         clo_set       vss  {0.15f*wire_scale}
Cw_clo_rst         clo_rst       vss  {0.15f*wire_scale}
Cw_clo_q           clo_q         vss  {0.15f*wire_scale}
Cw_clo_qb          clo_qb        vss  {0.15f*wire_scale}
Cw_ccm_lat_q_m1    ccm_lat_q_m1  vss  {0.15f*wire_scale}
Cw_ccm_lat_q_m2    ccm_lat_q_m2  vss  {0.15f*wire_scale}
Cw_ccm_lat_qb_m1   ccm_lat_qb_m1 vss  {0.15f*wire_scale}
Cw_ccm_lat_qb_m2   ccm_lat_qb_m2 vss  {0.15f*wire_scale}
Cw_ccm_tail        ccm_tail      vss  {0.15f*wire_scale}
Cw_ccm_x1          ccm_x1        vss  {0.15f*wire_scale}
Cw_ccm_x2          ccm_x2        vss  {0.15f*wire_scale}
Cw_ccm_on          ccm_on        vss  {0.15f*wire_scale}
Cw_ccm_op          ccm_op        vss  {0.15f*wire_scale}
Cw_ccm_set         ccm_set       vss  {0.15f*wire_scale}
Cw_ccm_rst         ccm_rst       vss  {0.15f*wire_scale}
Cw_ccm_q           ccm_q         vss  {0.15f*wire_scale}
Cw_ccm_qb          ccm_qb        vss  {0.15f*wire_scale}

.ends chargepump
