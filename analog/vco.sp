* ==============================================================================
*  vco.sp - three-stage current-starved ring with band bank
* ==============================================================================

.subckt vco   vctrl band4 band3 band2 band1 band0 range2 range1 range0 iring en inj_p inj_n vdd vss

* ------------------------------------------------------------------------------
*  Enable and band decode
* ------------------------------------------------------------------------------

* enb only drives the ring2 hold device
Nenb_p    enb      en       vdd   vdd  pmos_lvt  l=20n  nfin=2
Nenb_n    enb      en       vss   vss  nmos_lvt  l=20n  nfin=2

* band_n drives the bank switches (bit low puts its capacitors in). Two fins
* charge the 192 switch fins of bit 4 in about 30 ps, far faster than needed.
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

* ------------------------------------------------------------------------------
*  Ring current input
* ------------------------------------------------------------------------------

Nird      iring    iring    vss   vss  nmos_lvt  l=40n  nfin=16

* ------------------------------------------------------------------------------
*  Ring
* ------------------------------------------------------------------------------

* inverters, twice minimum length for flicker, 72 fins for about 1 mA
Nring1_p  ring1    ring3    vdd   vdd  pmos_lvt  l=40n  nfin=72
Nring1_n  ring1    ring3    tail1 vss  nmos_lvt  l=40n  nfin=72
Nring2_p  ring2    ring1    vdd   vdd  pmos_lvt  l=40n  nfin=72
Nring2_n  ring2    ring1    tail2 vss  nmos_lvt  l=40n  nfin=72
Nring3_p  ring3    ring2    vdd   vdd  pmos_lvt  l=40n  nfin=72
Nring3_n  ring3    ring2    tail3 vss  nmos_lvt  l=40n  nfin=72

* fixed footers carry most of the current, so vctrl starves lightly
Nfoot1    tail1    en       vss   vss  nmos_lvt  l=40n  nfin=72
Nfoot2    tail2    en       vss   vss  nmos_lvt  l=40n  nfin=72
Nfoot3    tail3    en       vss   vss  nmos_lvt  l=40n  nfin=72

* vctrl footers in triode, sized for about 25 %/V across 0.25 to 0.45 V.
* The series enable switch stays at minimum length to keep its drop small.
Nstarve1  tail1    vctrl    vcsrc1 vss nmos_lvt  l=40n  nfin=56
Nstarve2  tail2    vctrl    vcsrc2 vss nmos_lvt  l=40n  nfin=56
Nstarve3  tail3    vctrl    vcsrc3 vss nmos_lvt  l=40n  nfin=56
Nvcsw1    vcsrc1   en       vss   vss  nmos_lvt  l=20n  nfin=48
Nvcsw2    vcsrc2   en       vss   vss  nmos_lvt  l=20n  nfin=48
Nvcsw3    vcsrc3   en       vss   vss  nmos_lvt  l=20n  nfin=48

* fixed load, sets band 31 near 7.6 GHz
Cfix1     ring1    vss      {43.5f*cap_scale}
Cfix2     ring2    vss      {43.5f*cap_scale}
Cfix3     ring3    vss      {43.5f*cap_scale}

* Held state while en is low: ring1 and ring3 high, ring2 low, footers off.
* The break sits at stage 1, so the ring always starts from the same edge.
* Two fins only need to beat leakage once the footers are off.
Nhold1    ring1    en       vdd   vdd  pmos_lvt  l=20n  nfin=2
Nhold2    ring2    enb      vss   vss  nmos_lvt  l=20n  nfin=2
Nhold3    ring3    en       vdd   vdd  pmos_lvt  l=20n  nfin=2

* ------------------------------------------------------------------------------
*  Band bank
* ------------------------------------------------------------------------------

* Unit 1.79 fF, switch 4 fins per unit (wRC about 0.1 at 6 GHz). An open
* switch leaves its bottom plate on band_d = vdd through R, which keeps the
* plate swing above ground so the switch stays off. R*C is 0.29 ns per bit.

* stage 1
Cbank1_4  ring1    bank1_4  {28.64f*cap_scale}
Cbank1_3  ring1    bank1_3  {14.32f*cap_scale}
Cbank1_2  ring1    bank1_2  {7.16f*cap_scale}
Cbank1_1  ring1    bank1_1  {3.58f*cap_scale}
Cbank1_0  ring1    bank1_0  {1.79f*cap_scale}
Nbsw1_4   bank1_4  band_n4  vss   vss  nmos_lvt  l=20n  nfin=64
Nbsw1_3   bank1_3  band_n3  vss   vss  nmos_lvt  l=20n  nfin=32
Nbsw1_2   bank1_2  band_n2  vss   vss  nmos_lvt  l=20n  nfin=16
Nbsw1_1   bank1_1  band_n1  vss   vss  nmos_lvt  l=20n  nfin=8
Nbsw1_0   bank1_0  band_n0  vss   vss  nmos_lvt  l=20n  nfin=4
Rbias1_4  bank1_4  band_d4  {10k*res_scale}
Rbias1_3  bank1_3  band_d3  {20k*res_scale}
Rbias1_2  bank1_2  band_d2  {40k*res_scale}
Rbias1_1  bank1_1  band_d1  {80k*res_scale}
Rbias1_0  bank1_0  band_d0  {160k*res_scale}

* stage 2
Cbank2_4  ring2    bank2_4  {28.64f*cap_scale}
Cbank2_3  ring2    bank2_3  {14.32f*cap_scale}
Cbank2_2  ring2    bank2_2  {7.16f*cap_scale}
Cbank2_1  ring2    bank2_1  {3.58f*cap_scale}
Cbank2_0  ring2    bank2_0  {1.79f*cap_scale}
Nbsw2_4   bank2_4  band_n4  vss   vss  nmos_lvt  l=20n  nfin=64
Nbsw2_3   bank2_3  band_n3  vss   vss  nmos_lvt  l=20n  nfin=32
Nbsw2_2   bank2_2  band_n2  vss   vss  nmos_lvt  l=20n  nfin=16
Nbsw2_1   bank2_1  band_n1  vss   vss  nmos_lvt  l=20n  nfin=8
Nbsw2_0   bank2_0  band_n0  vss   vss  nmos_lvt  l=20n  nfin=4
Rbias2_4  bank2_4  band_d4  {10k*res_scale}
Rbias2_3  bank2_3  band_d3  {20k*res_scale}
Rbias2_2  bank2_2  band_d2  {40k*res_scale}
Rbias2_1  bank2_1  band_d1  {80k*res_scale}
Rbias2_0  bank2_0  band_d0  {160k*res_scale}

* stage 3
Cbank3_4  ring3    bank3_4  {28.64f*cap_scale}
Cbank3_3  ring3    bank3_3  {14.32f*cap_scale}
Cbank3_2  ring3    bank3_2  {7.16f*cap_scale}
Cbank3_1  ring3    bank3_1  {3.58f*cap_scale}
Cbank3_0  ring3    bank3_0  {1.79f*cap_scale}
Nbsw3_4   bank3_4  band_n4  vss   vss  nmos_lvt  l=20n  nfin=64
Nbsw3_3   bank3_3  band_n3  vss   vss  nmos_lvt  l=20n  nfin=32
Nbsw3_2   bank3_2  band_n2  vss   vss  nmos_lvt  l=20n  nfin=16
Nbsw3_1   bank3_1  band_n1  vss   vss  nmos_lvt  l=20n  nfin=8
Nbsw3_0   bank3_0  band_n0  vss   vss  nmos_lvt  l=20n  nfin=4
Rbias3_4  bank3_4  band_d4  {10k*res_scale}
Rbias3_3  bank3_3  band_d3  {20k*res_scale}
Rbias3_2  bank3_2  band_d2  {40k*res_scale}
Rbias3_1  bank3_1  band_d1  {80k*res_scale}
Rbias3_0  bank3_0  band_d0  {160k*res_scale}

* ------------------------------------------------------------------------------
*  Splitter
* ------------------------------------------------------------------------------

* small tap keeps the ring load under 1 %
Ntap_p    split    ring1    vdd   vdd  pmos_lvt  l=20n  nfin=4
Ntap_n    split    ring1    vss   vss  nmos_lvt  l=20n  nfin=3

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

Cw_enb      enb      vss  {0.15f*wire_scale}
Cw_iring    iring    vss  {0.15f*wire_scale}
Cw_band_n4  band_n4  vss  {0.15f*wire_scale}
Cw_band_n3  band_n3  vss  {0.15f*wire_scale}
Cw_band_n2  band_n2  vss  {0.15f*wire_scale}
Cw_band_n1  band_n1  vss  {0.15f*wire_scale}
Cw_band_n0  band_n0  vss  {0.15f*wire_scale}
Cw_band_d4  band_d4  vss  {0.15f*wire_scale}
Cw_band_d3  band_d3  vss  {0.15f*wire_scale}
Cw_band_d2  band_d2  vss  {0.15f*wire_scale}
Cw_band_d1  band_d1  vss  {0.15f*wire_scale}
Cw_band_d0  band_d0  vss  {0.15f*wire_scale}
Cw_ring1    ring1    vss  {0.15f*wire_scale}
Cw_ring2    ring2    vss  {0.15f*wire_scale}
Cw_ring3    ring3    vss  {0.15f*wire_scale}
Cw_tail1    tail1    vss  {0.15f*wire_scale}
Cw_tail2    tail2    vss  {0.15f*wire_scale}
Cw_tail3    tail3    vss  {0.15f*wire_scale}
Cw_vcsrc1   vcsrc1   vss  {0.15f*wire_scale}
Cw_vcsrc2   vcsrc2   vss  {0.15f*wire_scale}
Cw_vcsrc3   vcsrc3   vss  {0.15f*wire_scale}
Cw_bank1_4  bank1_4  vss  {0.15f*wire_scale}
Cw_bank1_3  bank1_3  vss  {0.15f*wire_scale}
Cw_bank1_2  bank1_2  vss  {0.15f*wire_scale}
Cw_bank1_1  bank1_1  vss  {0.15f*wire_scale}
Cw_bank1_0  bank1_0  vss  {0.15f*wire_scale}
Cw_bank2_4  bank2_4  vss  {0.15f*wire_scale}
Cw_bank2_3  bank2_3  vss  {0.15f*wire_scale}
Cw_bank2_2  bank2_2  vss  {0.15f*wire_scale}
Cw_bank2_1  bank2_1  vss  {0.15f*wire_scale}
Cw_bank2_0  bank2_0  vss  {0.15f*wire_scale}
Cw_bank3_4  bank3_4  vss  {0.15f*wire_scale}
Cw_bank3_3  bank3_3  vss  {0.15f*wire_scale}
Cw_bank3_2  bank3_2  vss  {0.15f*wire_scale}
Cw_bank3_1  bank3_1  vss  {0.15f*wire_scale}
Cw_bank3_0  bank3_0  vss  {0.15f*wire_scale}
Cw_split    split    vss  {0.15f*wire_scale}
Cw_phase_a  phase_a  vss  {0.15f*wire_scale}
Cw_phase_b  phase_b  vss  {0.15f*wire_scale}

.ends vco
