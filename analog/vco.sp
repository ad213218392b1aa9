* ==============================================================================
*  vco.sp - three-stage current-fed ring, range mirror, band bank
* ==============================================================================

.subckt vco   vctrl band4 band3 band2 band1 band0 range2 range1 range0 iring en inj_p inj_n vdd vss

* ------------------------------------------------------------------------------
*  Enable and band decode
* ------------------------------------------------------------------------------

* enb drives the vring clamp and the splitter feedback gate
Nenb_p    enb      en       vdd   vdd  pmos_lvt  l=20n  nfin=2
Nenb_n    enb      en       vss   vss  nmos_lvt  l=20n  nfin=2

* band_n drives the bank switches (bit low puts its capacitors in). Two fins
* charge the 1248 switch fins of bit 4 in about 1 ns by estimate, well inside
* the 33 ns between recharge and bank switching.
Nbn4_p    band_n4  band4    vdd   vdd  pmos_lvt  l=20n  nfin=2
Nbn4_n    band_n4  band4    vss   vss  nmos_lvt  l=20n  nfin=2
Nbn3_p    band_n3  band3    vdd   vdd  pmos_lvt  l=20n  nfin=2
Nbn3_n    band_n3  band3    vss   vss  nmos_lvt  l=20n  nfin=2
Nbn2_p    band_n2  band2    vdd   vdd  pmos_lvt  l=20n  nfin=2
Nbn2_n    band_n2  band2    vss   vss  nmos_lvt  l=20n  nfin=2
Nbn1_p    band_n1  band1    vdd   vdd  pmos_lvt  l=20n  nfin=2
Nbn1_n    band_n1  band1    vss   vss  nmos_lvt  l=20n  nfin=2
Nbn0_p    band_n0  band0    vdd   vdd  pmos_lvt  l=20n  nfin=2
Nbn0_n    band_n0  band0    vss   vss  nmos_lvt  l=20n  nfin=2

* band_d biases the bottom plates of open switches, resistive load only
Nbd4_p    band_d4  band_n4  vdd   vdd  pmos_lvt  l=20n  nfin=1
Nbd4_n    band_d4  band_n4  vss   vss  nmos_lvt  l=20n  nfin=1
Nbd3_p    band_d3  band_n3  vdd   vdd  pmos_lvt  l=20n  nfin=1
Nbd3_n    band_d3  band_n3  vss   vss  nmos_lvt  l=20n  nfin=1
Nbd2_p    band_d2  band_n2  vdd   vdd  pmos_lvt  l=20n  nfin=1
Nbd2_n    band_d2  band_n2  vss   vss  nmos_lvt  l=20n  nfin=1
Nbd1_p    band_d1  band_n1  vdd   vdd  pmos_lvt  l=20n  nfin=1
Nbd1_n    band_d1  band_n1  vss   vss  nmos_lvt  l=20n  nfin=1
Nbd0_p    band_d0  band_n0  vdd   vdd  pmos_lvt  l=20n  nfin=1
Nbd0_n    band_d0  band_n0  vss   vss  nmos_lvt  l=20n  nfin=1

* range_n drives the pull-ups of the off segments
Nrn2_p    range_n2 range2   vdd   vdd  pmos_lvt  l=20n  nfin=1
Nrn2_n    range_n2 range2   vss   vss  nmos_lvt  l=20n  nfin=1
Nrn1_p    range_n1 range1   vdd   vdd  pmos_lvt  l=20n  nfin=1
Nrn1_n    range_n1 range1   vss   vss  nmos_lvt  l=20n  nfin=1
Nrn0_p    range_n0 range0   vdd   vdd  pmos_lvt  l=20n  nfin=1
Nrn0_n    range_n0 range0   vss   vss  nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Ring current mirror
* ------------------------------------------------------------------------------

* input diode, 50 uA at 6 uA a fin
Nird      iring    iring    vss   vss  nmos_lvt  l=60n  nfin=8

* fixed share into the PMOS diode, 2.9 times iring
Nmb       nmb      iring    vss   vss  nmos_lvt  l=60n  nfin=23
Nmb_sw    pbias    en       nmb   vss  nmos_lvt  l=20n  nfin=8

* ------------------------------------------------------------------------------
*  Tuning share
* ------------------------------------------------------------------------------

* The amplifier forces vctrl across Rvc, so the share is vctrl/R against a
* base share of VDD/R, and Kvco/f holds over corners and ranges. 3.25 times
* the Rvc current is added to the PMOS diode.
Nvt       vta      iring    vss   vss  nmos_lvt  l=60n  nfin=2
Nvt_sw    vtail    en       vta   vss  nmos_lvt  l=20n  nfin=2
Nva_1     vomir    vcs      vtail vss  nmos_slvt l=20n  nfin=4
Nva_2     gvc      vctrl    vtail vss  nmos_slvt l=20n  nfin=4
Nva_3     vomir    vomir    vdd   vdd  pmos_lvt  l=60n  nfin=2
Nva_4     gvc      vomir    vdd   vdd  pmos_lvt  l=60n  nfin=2
Cvc       gvc      vdd      {10f*cap_scale}
Ngvc_off  gvc      en       vdd   vdd  pmos_lvt  l=20n  nfin=1

* 9 uA at mid-window
Nvp       vcs      gvc      vdd   vdd  pmos_lvt  l=60n  nfin=4
Rvc       vcs      vcb      {38k*res_scale}
Nvc_sw    vcb      en       vss   vss  nmos_lvt  l=20n  nfin=2

* copy into an NMOS diode, then 3.25x into the PMOS diode
Nvp_c     vcn      gvc      vdd   vdd  pmos_lvt  l=60n  nfin=4
Nvd       vcn      vcn      vss   vss  nmos_lvt  l=60n  nfin=4
Nvm       pbias    vcn      vss   vss  nmos_lvt  l=60n  nfin=13

* PMOS diode, about 3 uA a fin like the outputs, so the output array stays
* in saturation with 0.15 V across it at ss
Npd       pbias    pbias    vdd   vdd  pmos_lvt  l=60n  nfin=48
Npd_off   pbias    en       vdd   vdd  pmos_lvt  l=20n  nfin=2

* Output array of 7 + 2*range units of 100 fins into vring. The range
* segments switch at the gate, so the output carries no series switch.
Nrs_base  vring    pbias    vdd   vdd  pmos_lvt  l=60n  nfin=700
Nrs_0     vring    rg0      vdd   vdd  pmos_lvt  l=60n  nfin=200
Nrs_1     vring    rg1      vdd   vdd  pmos_lvt  l=60n  nfin=400
Nrs_2     vring    rg2      vdd   vdd  pmos_lvt  l=60n  nfin=800

* segment gate switches
Nrg0_n    rg0      range0   pbias vss  nmos_lvt  l=20n  nfin=2
Nrg0_p    rg0      range_n0 pbias vdd  pmos_lvt  l=20n  nfin=2
Nrg0_off  rg0      range0   vdd   vdd  pmos_lvt  l=20n  nfin=2
Nrg1_n    rg1      range1   pbias vss  nmos_lvt  l=20n  nfin=2
Nrg1_p    rg1      range_n1 pbias vdd  pmos_lvt  l=20n  nfin=2
Nrg1_off  rg1      range1   vdd   vdd  pmos_lvt  l=20n  nfin=2
Nrg2_n    rg2      range2   pbias vss  nmos_lvt  l=20n  nfin=2
Nrg2_p    rg2      range_n2 pbias vdd  pmos_lvt  l=20n  nfin=2
Nrg2_off  rg2      range2   vdd   vdd  pmos_lvt  l=20n  nfin=2

* ring supply decoupling, vring pole near 1 GHz by estimate
Cdec      vring    vss      {2p*cap_scale}
Nvr_off   vring    enb      vss   vss  nmos_lvt  l=20n  nfin=4

* ------------------------------------------------------------------------------
*  Ring
* ------------------------------------------------------------------------------

* The ring hangs from the current source, so vring settles where the ring
* draws the mirrored current and f = I/(3*C*vring). slvt and 800 fins keep
* vring low enough that the output array stays in saturation at ss.
Nring1_p  ring1    ring3    vring vdd  pmos_slvt l=40n  nfin=800
Nring1_n  ring1    ring3    vss   vss  nmos_slvt l=40n  nfin=800
Nring2_p  ring2    ring1    vring vdd  pmos_slvt l=40n  nfin=800
Nring2_n  ring2    ring1    vss   vss  nmos_slvt l=40n  nfin=800
Nring3_p  ring3    ring2    vring vdd  pmos_slvt l=40n  nfin=800
Nring3_n  ring3    ring2    vss   vss  nmos_slvt l=40n  nfin=800

* Fixed load as inverted MOS capacitors to vdd, about 250 fF each. Their
* gate capacitance rises at ff and falls at ss, against the drive, where a
* passive capacitor would follow cap_scale with it. Gate at vdd keeps the
* channel inverted across the ring swing.
Ncap1     ring1    vdd      ring1 vss  nmos_slvt l=100n nfin=1100
Ncap2     ring2    vdd      ring2 vss  nmos_slvt l=100n nfin=1100
Ncap3     ring3    vdd      ring3 vss  nmos_slvt l=100n nfin=1100

* Start from a known edge. While vring is below the detector's threshold
* ring1 is held low, so the first edge is ring1 rising once vring is up.
* The detector is skewed to trip well under the lowest running vring.
Nhd_p     hold     vring    vdd   vdd  pmos_lvt  l=60n  nfin=1
Nhd_n     hold     vring    vss   vss  nmos_slvt l=20n  nfin=4
Nhold1    ring1    hold     vss   vss  nmos_lvt  l=20n  nfin=16

* ------------------------------------------------------------------------------
*  Band bank
* ------------------------------------------------------------------------------

* Binary bank on each node, unit 12 fF with 26 switch fins per unit (wRC about
* 0.1 at 6 GHz). An open switch leaves its bottom plate on band_d = vdd
* through R, which keeps the plate swing above ground so the switch stays off.

* stage 1
Cbank1_4  ring1    bank1_4  {192f*cap_scale}
Cbank1_3  ring1    bank1_3  {96f*cap_scale}
Cbank1_2  ring1    bank1_2  {48f*cap_scale}
Cbank1_1  ring1    bank1_1  {24f*cap_scale}
Cbank1_0  ring1    bank1_0  {12f*cap_scale}
Nbsw1_4   bank1_4  band_n4  vss   vss  nmos_lvt  l=20n  nfin=416
Nbsw1_3   bank1_3  band_n3  vss   vss  nmos_lvt  l=20n  nfin=208
Nbsw1_2   bank1_2  band_n2  vss   vss  nmos_lvt  l=20n  nfin=104
Nbsw1_1   bank1_1  band_n1  vss   vss  nmos_lvt  l=20n  nfin=52
Nbsw1_0   bank1_0  band_n0  vss   vss  nmos_lvt  l=20n  nfin=26
Rbias1_4  bank1_4  band_d4  {1.55k*res_scale}
Rbias1_3  bank1_3  band_d3  {3.1k*res_scale}
Rbias1_2  bank1_2  band_d2  {6.2k*res_scale}
Rbias1_1  bank1_1  band_d1  {12.5k*res_scale}
Rbias1_0  bank1_0  band_d0  {25k*res_scale}

* stage 2
Cbank2_4  ring2    bank2_4  {192f*cap_scale}
Cbank2_3  ring2    bank2_3  {96f*cap_scale}
Cbank2_2  ring2    bank2_2  {48f*cap_scale}
Cbank2_1  ring2    bank2_1  {24f*cap_scale}
Cbank2_0  ring2    bank2_0  {12f*cap_scale}
Nbsw2_4   bank2_4  band_n4  vss   vss  nmos_lvt  l=20n  nfin=416
Nbsw2_3   bank2_3  band_n3  vss   vss  nmos_lvt  l=20n  nfin=208
Nbsw2_2   bank2_2  band_n2  vss   vss  nmos_lvt  l=20n  nfin=104
Nbsw2_1   bank2_1  band_n1  vss   vss  nmos_lvt  l=20n  nfin=52
Nbsw2_0   bank2_0  band_n0  vss   vss  nmos_lvt  l=20n  nfin=26
Rbias2_4  bank2_4  band_d4  {1.55k*res_scale}
Rbias2_3  bank2_3  band_d3  {3.1k*res_scale}
Rbias2_2  bank2_2  band_d2  {6.2k*res_scale}
Rbias2_1  bank2_1  band_d1  {12.5k*res_scale}
Rbias2_0  bank2_0  band_d0  {25k*res_scale}

* stage 3
Cbank3_4  ring3    bank3_4  {192f*cap_scale}
Cbank3_3  ring3    bank3_3  {96f*cap_scale}
Cbank3_2  ring3    bank3_2  {48f*cap_scale}
Cbank3_1  ring3    bank3_1  {24f*cap_scale}
Cbank3_0  ring3    bank3_0  {12f*cap_scale}
Nbsw3_4   bank3_4  band_n4  vss   vss  nmos_lvt  l=20n  nfin=416
Nbsw3_3   bank3_3  band_n3  vss   vss  nmos_lvt  l=20n  nfin=208
Nbsw3_2   bank3_2  band_n2  vss   vss  nmos_lvt  l=20n  nfin=104
Nbsw3_1   bank3_1  band_n1  vss   vss  nmos_lvt  l=20n  nfin=52
Nbsw3_0   bank3_0  band_n0  vss   vss  nmos_lvt  l=20n  nfin=26
Rbias3_4  bank3_4  band_d4  {1.55k*res_scale}
Rbias3_3  bank3_3  band_d3  {3.1k*res_scale}
Rbias3_2  bank3_2  band_d2  {6.2k*res_scale}
Rbias3_1  bank3_1  band_d1  {12.5k*res_scale}
Rbias3_0  bank3_0  band_d0  {25k*res_scale}

* ------------------------------------------------------------------------------
*  Splitter
* ------------------------------------------------------------------------------

* The ring swings from ground to vring only, so the tap is AC-coupled into a
* self-biased inverter. en low opens the feedback and pulls tap_in to vdd,
* which holds split low and the injection outputs at fixed levels.
Ccp       ring1    tap_in   {10f*cap_scale}
Rsb       split    tap_fb   {50k*res_scale}
Nsb_n     tap_fb   en       tap_in vss nmos_lvt  l=20n  nfin=1
Nsb_p     tap_fb   enb      tap_in vdd pmos_lvt  l=20n  nfin=1
Nsb_off   tap_in   en       vdd   vdd  pmos_lvt  l=20n  nfin=1
Ntap_p    split    tap_in   vdd   vdd  pmos_lvt  l=20n  nfin=4
Ntap_n    split    tap_in   vss   vss  nmos_lvt  l=20n  nfin=3

* inverting arm
Narma_p   phase_a  split    vdd   vdd  pmos_lvt  l=20n  nfin=3
Narma_n   phase_a  split    vss   vss  nmos_lvt  l=20n  nfin=2

* pass-gate arm matches the inverter delay
Narmb_n   split    vdd      phase_b vss nmos_lvt l=20n  nfin=3
Narmb_p   split    vss      phase_b vdd pmos_lvt l=20n  nfin=3

* weak cross-coupled pair pulls the two arms into antiphase
Nlatab_p  phase_b  phase_a  vdd   vdd  pmos_lvt  l=20n  nfin=1
Nlatab_n  phase_b  phase_a  vss   vss  nmos_lvt  l=20n  nfin=1
Nlatba_p  phase_a  phase_b  vdd   vdd  pmos_lvt  l=20n  nfin=1
Nlatba_n  phase_a  phase_b  vss   vss  nmos_lvt  l=20n  nfin=1

* drivers for one injection gate each
Ninjp_p   inj_p    phase_a  vdd   vdd  pmos_lvt  l=20n  nfin=4
Ninjp_n   inj_p    phase_a  vss   vss  nmos_lvt  l=20n  nfin=3
Ninjn_p   inj_n    phase_b  vdd   vdd  pmos_lvt  l=20n  nfin=4
Ninjn_n   inj_n    phase_b  vss   vss  nmos_lvt  l=20n  nfin=3

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------

Cw_enb       enb      vss  {0.15f*wire_scale}
Cw_iring     iring    vss  {0.15f*wire_scale}
Cw_range_n2  range_n2 vss  {0.15f*wire_scale}
Cw_range_n1  range_n1 vss  {0.15f*wire_scale}
Cw_range_n0  range_n0 vss  {0.15f*wire_scale}
Cw_band_n4   band_n4  vss  {0.15f*wire_scale}
Cw_band_n3   band_n3  vss  {0.15f*wire_scale}
Cw_band_n2   band_n2  vss  {0.15f*wire_scale}
Cw_band_n1   band_n1  vss  {0.15f*wire_scale}
Cw_band_n0   band_n0  vss  {0.15f*wire_scale}
Cw_band_d4   band_d4  vss  {0.15f*wire_scale}
Cw_band_d3   band_d3  vss  {0.15f*wire_scale}
Cw_band_d2   band_d2  vss  {0.15f*wire_scale}
Cw_band_d1   band_d1  vss  {0.15f*wire_scale}
Cw_band_d0   band_d0  vss  {0.15f*wire_scale}
Cw_nmb       nmb      vss  {0.15f*wire_scale}
Cw_vcs       vcs      vss  {0.15f*wire_scale}
Cw_vcb       vcb      vss  {0.15f*wire_scale}
Cw_vta       vta      vss  {0.15f*wire_scale}
Cw_vtail     vtail    vss  {0.15f*wire_scale}
Cw_vomir     vomir    vss  {0.15f*wire_scale}
Cw_gvc       gvc      vss  {0.15f*wire_scale}
Cw_vcn       vcn      vss  {0.15f*wire_scale}
Cw_pbias     pbias    vss  {0.15f*wire_scale}
Cw_rg0       rg0      vss  {0.15f*wire_scale}
Cw_rg1       rg1      vss  {0.15f*wire_scale}
Cw_rg2       rg2      vss  {0.15f*wire_scale}
Cw_vring     vring    vss  {0.15f*wire_scale}
Cw_ring1     ring1    vss  {0.15f*wire_scale}
Cw_ring2     ring2    vss  {0.15f*wire_scale}
Cw_ring3     ring3    vss  {0.15f*wire_scale}
Cw_hold      hold     vss  {0.15f*wire_scale}
Cw_bank1_4   bank1_4  vss  {0.15f*wire_scale}
Cw_bank1_3   bank1_3  vss  {0.15f*wire_scale}
Cw_bank1_2   bank1_2  vss  {0.15f*wire_scale}
Cw_bank1_1   bank1_1  vss  {0.15f*wire_scale}
Cw_bank1_0   bank1_0  vss  {0.15f*wire_scale}
Cw_bank2_4   bank2_4  vss  {0.15f*wire_scale}
Cw_bank2_3   bank2_3  vss  {0.15f*wire_scale}
Cw_bank2_2   bank2_2  vss  {0.15f*wire_scale}
Cw_bank2_1   bank2_1  vss  {0.15f*wire_scale}
Cw_bank2_0   bank2_0  vss  {0.15f*wire_scale}
Cw_bank3_4   bank3_4  vss  {0.15f*wire_scale}
Cw_bank3_3   bank3_3  vss  {0.15f*wire_scale}
Cw_bank3_2   bank3_2  vss  {0.15f*wire_scale}
Cw_bank3_1   bank3_1  vss  {0.15f*wire_scale}
Cw_bank3_0   bank3_0  vss  {0.15f*wire_scale}
Cw_tap_in    tap_in   vss  {0.15f*wire_scale}
Cw_tap_fb    tap_fb   vss  {0.15f*wire_scale}
Cw_split     split    vss  {0.15f*wire_scale}
Cw_phase_a   phase_a  vss  {0.15f*wire_scale}
Cw_phase_b   phase_b  vss  {0.15f*wire_scale}

.ends vco
