* ==============================================================================
*  vco.sp - three-stage current-fed ring, range mirror, band bank
* ==============================================================================

.subckt vco   vctrl band4 band3 band2 band1 band0 range2 range1 range0 iring en byp inj_p inj_n
+ pfix ptune vdd vss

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

* drain switch gates, low while en and the segment's range bit are high
Nswb_p    sw_b     en       vdd   vdd  pmos_lvt  l=20n  nfin=8
Nswb_n    sw_b     en       vss   vss  nmos_lvt  l=20n  nfin=8
Ns0_pa    sw_0     en       vdd   vdd  pmos_lvt  l=20n  nfin=4
Ns0_pb    sw_0     range0   vdd   vdd  pmos_lvt  l=20n  nfin=4
Ns0_na    sw_0     en       sw_0s vss  nmos_lvt  l=20n  nfin=8
Ns0_nb    sw_0s    range0   vss   vss  nmos_lvt  l=20n  nfin=8
Ns1_pa    sw_1     en       vdd   vdd  pmos_lvt  l=20n  nfin=4
Ns1_pb    sw_1     range1   vdd   vdd  pmos_lvt  l=20n  nfin=4
Ns1_na    sw_1     en       sw_1s vss  nmos_lvt  l=20n  nfin=8
Ns1_nb    sw_1s    range1   vss   vss  nmos_lvt  l=20n  nfin=8
Ns2_pa    sw_2     en       vdd   vdd  pmos_lvt  l=20n  nfin=4
Ns2_pb    sw_2     range2   vdd   vdd  pmos_lvt  l=20n  nfin=4
Ns2_na    sw_2     en       sw_2s vss  nmos_lvt  l=20n  nfin=8
Ns2_nb    sw_2s    range2   vss   vss  nmos_lvt  l=20n  nfin=8

* bypass gate for the PMOS side of the bias filter switch
Nbyn_p    byp_n    byp      vdd   vdd  pmos_lvt  l=20n  nfin=1
Nbyn_n    byp_n    byp      vss   vss  nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Fixed share
* ------------------------------------------------------------------------------
* The feed carries no enable. It stays biased through standby, so that a
* wake never waits for its filters, and only the drain switches stop the ring.

* Input diode and fixed mirror are stacks of sixteen 60 nm devices, the
* FinFET form of a long device. A stack averages sixteen offsets at a low
* gm/I, so the pair adds about 0.3 % to the feed's sigma where one 8-fin
* diode and a 22-fin mirror gave near 7 %. The diode sits at about 0.47 V.

* input diode, 50 uA
Nird_1    iring    iring    ird_s1 vss  nmos_lvt  l=60n  nfin=64
Nird_2    ird_s1   iring    ird_s2 vss  nmos_lvt  l=60n  nfin=64
Nird_3    ird_s2   iring    ird_s3 vss  nmos_lvt  l=60n  nfin=64
Nird_4    ird_s3   iring    ird_s4 vss  nmos_lvt  l=60n  nfin=64
Nird_5    ird_s4   iring    ird_s5 vss  nmos_lvt  l=60n  nfin=64
Nird_6    ird_s5   iring    ird_s6 vss  nmos_lvt  l=60n  nfin=64
Nird_7    ird_s6   iring    ird_s7 vss  nmos_lvt  l=60n  nfin=64
Nird_8    ird_s7   iring    ird_s8 vss  nmos_lvt  l=60n  nfin=64
Nird_9    ird_s8   iring    ird_s9 vss  nmos_lvt  l=60n  nfin=64
Nird_10   ird_s9   iring    ird_s10 vss  nmos_lvt  l=60n  nfin=64
Nird_11   ird_s10  iring    ird_s11 vss  nmos_lvt  l=60n  nfin=64
Nird_12   ird_s11  iring    ird_s12 vss  nmos_lvt  l=60n  nfin=64
Nird_13   ird_s12  iring    ird_s13 vss  nmos_lvt  l=60n  nfin=64
Nird_14   ird_s13  iring    ird_s14 vss  nmos_lvt  l=60n  nfin=64
Nird_15   ird_s14  iring    ird_s15 vss  nmos_lvt  l=60n  nfin=64
Nird_16   ird_s15  iring    vss    vss  nmos_lvt  l=60n  nfin=64

* Bias noise filter, corner near 80 kHz, which leaves the rest to the pfix
* filter. The bypass devices (about 0.5 nA each at 125 C) and the fixed
* mirror's gates load gmb, so the resistor is kept at 50 kohm. gmb then
* sits 0.63 mV under iring at ss 125 C. At 5 Mohm the feed moved 4 %.
Rbf       iring    gmb      {50k*res_scale}
Cbf       gmb      vss      {40p*cap_scale}
Nbf_n     iring    byp      gmb   vss  nmos_lvt  l=20n  nfin=1
Nbf_p     iring    byp_n    gmb   vdd  pmos_lvt  l=20n  nfin=1

* fixed mirror, 20 times iring into the fixed diode
Nmb_1     pdiode   gmb      mb_s1  vss  nmos_lvt  l=60n  nfin=1325
Nmb_2     mb_s1    gmb      mb_s2  vss  nmos_lvt  l=60n  nfin=1325
Nmb_3     mb_s2    gmb      mb_s3  vss  nmos_lvt  l=60n  nfin=1325
Nmb_4     mb_s3    gmb      mb_s4  vss  nmos_lvt  l=60n  nfin=1325
Nmb_5     mb_s4    gmb      mb_s5  vss  nmos_lvt  l=60n  nfin=1325
Nmb_6     mb_s5    gmb      mb_s6  vss  nmos_lvt  l=60n  nfin=1325
Nmb_7     mb_s6    gmb      mb_s7  vss  nmos_lvt  l=60n  nfin=1325
Nmb_8     mb_s7    gmb      mb_s8  vss  nmos_lvt  l=60n  nfin=1325
Nmb_9     mb_s8    gmb      mb_s9  vss  nmos_lvt  l=60n  nfin=1325
Nmb_10    mb_s9    gmb      mb_s10 vss  nmos_lvt  l=60n  nfin=1325
Nmb_11    mb_s10   gmb      mb_s11 vss  nmos_lvt  l=60n  nfin=1325
Nmb_12    mb_s11   gmb      mb_s12 vss  nmos_lvt  l=60n  nfin=1325
Nmb_13    mb_s12   gmb      mb_s13 vss  nmos_lvt  l=60n  nfin=1325
Nmb_14    mb_s13   gmb      mb_s14 vss  nmos_lvt  l=60n  nfin=1325
Nmb_15    mb_s14   gmb      mb_s15 vss  nmos_lvt  l=60n  nfin=1325
Nmb_16    mb_s15   gmb      vss    vss  nmos_lvt  l=60n  nfin=1325

* Fixed diode at the arrays' density, about 2.65 uA a fin. Its offset
* against the arrays sets most of the feed's sigma (1.2 % of the fixed share
* at 384 fins), so it runs at 1 mA where 48 fins gave 3.4 %.
Npd       pdiode   pdiode   vdd   vdd  pmos_lvt  l=60n  nfin=384

* Array-gate filter, 6.25 us. R*C^2 of 1.6e-15 holds the resistor's own noise
* to 5e-9 of the feed at 1 MHz. Only gates and the bypass's junctions hang on
* pfix, and the bypass sits across Rpf with no voltage on it.
Rpf       pdiode   pfix     {25k*res_scale}
Cpf       pfix     vdd      {250p*cap_scale}
Npf_byp   pdiode   byp      pfix  vss  nmos_lvt  l=20n  nfin=4

* At wake the arrays of the ring and the divide-by-2 leave triode and their
* drains fall, which draws 12 to 25 fC out of pfix. Ckick returns about
* 19 fC from the rising enable, so the feed lands within 0.06 % of its
* settled value instead of 0.15 % (benches/feed_wake.sp).
Ckick     en       pfix     {27f*cap_scale}

* ------------------------------------------------------------------------------
*  Tuning share
* ------------------------------------------------------------------------------

* The amplifier forces vctrl across Rvc, so the share is vctrl/R against a
* base share of VDD/R, and Kvco/f holds over corners and ranges. Its gate
* line is ptune, which drives the tuning arrays straight, so the share
* scales with the range code through the arrays alone (R43).

* Amplifier tail, a 4-stack mirror of the input diode. It carries 60 uA with
* vctrl at the window's top at tt and less lower down, where vtail nears
* ground.
Nvt_1     vtail    iring    vt_s1  vss  nmos_lvt  l=60n  nfin=22
Nvt_2     vt_s1    iring    vt_s2  vss  nmos_lvt  l=60n  nfin=22
Nvt_3     vt_s2    iring    vt_s3  vss  nmos_lvt  l=60n  nfin=22
Nvt_4     vt_s3    iring    vss    vss  nmos_lvt  l=60n  nfin=22

* 16-fin slvt inputs at about 5 to 40 uA each. The pair must sit between two
* limits: with vctrl at the window's top Nva_2's drain (ptune) lies 0.15 V
* under its gate, and at the bottom the tail needs vtail above ground. lvt
* inputs starved the tail at ss -40 C (1.35e-8 of feed noise), and 64-fin
* slvt inputs let vcs fall 5 % short of vctrl at ss 125 C.
Nva_1     vomir    vcs      vtail vss  nmos_slvt l=40n  nfin=16
Nva_2     ptune    vctrl    vtail vss  nmos_slvt l=40n  nfin=16

* loads at Nvp's density, so vomir sits at ptune's level and the mirror sees
* matched drains
Nva_3     vomir    vomir    vdd   vdd  pmos_lvt  l=60n  nfin=12
Nva_4     ptune    vomir    vdd   vdd  pmos_lvt  l=60n  nfin=12
Cvc       ptune    vdd      {10f*cap_scale}

* Output device at the arrays' density, 221 uA at mid-window. The share's
* relative noise and offset fall with its current, and at 9 uA the device
* and Rvc alone put 2.4e-8 on the feed at 1 MHz.
Nvp       vcs      ptune    vdd   vdd  pmos_lvt  l=60n  nfin=96
Rvc       vcs      vss      {1.58k*res_scale}

* ------------------------------------------------------------------------------
*  Output arrays
* ------------------------------------------------------------------------------
* 7 + 2*range units, each 100 fins on pfix and 25 on ptune, so the tuning
* share keeps its old ratio to the fixed share. Each segment reaches vring
* through its own drain switch at about 2.6 times its fins, 12 mV at ss,
* range 7, band 31 and the window's top, which costs 2.2 % of the array
* current. Switching in the drains keeps the filtered gate line free of
* switch noise and leakage.
Nrf_b     drn_b    pfix     vdd   vdd  pmos_lvt  l=60n  nfin=700
Nrt_b     drn_b    ptune    vdd   vdd  pmos_lvt  l=60n  nfin=175
Nrf_0     drn_0    pfix     vdd   vdd  pmos_lvt  l=60n  nfin=200
Nrt_0     drn_0    ptune    vdd   vdd  pmos_lvt  l=60n  nfin=50
Nrf_1     drn_1    pfix     vdd   vdd  pmos_lvt  l=60n  nfin=400
Nrt_1     drn_1    ptune    vdd   vdd  pmos_lvt  l=60n  nfin=100
Nrf_2     drn_2    pfix     vdd   vdd  pmos_lvt  l=60n  nfin=800
Nrt_2     drn_2    ptune    vdd   vdd  pmos_lvt  l=60n  nfin=200

Nds_b     vring    sw_b     drn_b vdd  pmos_slvt l=20n  nfin=1800
Nds_0     vring    sw_0     drn_0 vdd  pmos_slvt l=20n  nfin=512
Nds_1     vring    sw_1     drn_1 vdd  pmos_slvt l=20n  nfin=1024
Nds_2     vring    sw_2     drn_2 vdd  pmos_slvt l=20n  nfin=2048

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

Cw_enb         enb      vss  {0.15f*wire_scale}
Cw_iring       iring    vss  {0.15f*wire_scale}
Cw_gmb         gmb      vss  {0.15f*wire_scale}
Cw_pdiode      pdiode   vss  {0.15f*wire_scale}
Cw_pfix        pfix     vss  {0.15f*wire_scale}
Cw_ptune       ptune    vss  {0.15f*wire_scale}
Cw_sw_b        sw_b     vss  {0.15f*wire_scale}
Cw_sw_0        sw_0     vss  {0.15f*wire_scale}
Cw_sw_1        sw_1     vss  {0.15f*wire_scale}
Cw_sw_2        sw_2     vss  {0.15f*wire_scale}
Cw_sw_0s       sw_0s    vss  {0.15f*wire_scale}
Cw_sw_1s       sw_1s    vss  {0.15f*wire_scale}
Cw_sw_2s       sw_2s    vss  {0.15f*wire_scale}
Cw_byp_n       byp_n    vss  {0.15f*wire_scale}
Cw_drn_b       drn_b    vss  {0.15f*wire_scale}
Cw_drn_0       drn_0    vss  {0.15f*wire_scale}
Cw_drn_1       drn_1    vss  {0.15f*wire_scale}
Cw_drn_2       drn_2    vss  {0.15f*wire_scale}
Cw_band_n4     band_n4  vss  {0.15f*wire_scale}
Cw_band_n3     band_n3  vss  {0.15f*wire_scale}
Cw_band_n2     band_n2  vss  {0.15f*wire_scale}
Cw_band_n1     band_n1  vss  {0.15f*wire_scale}
Cw_band_n0     band_n0  vss  {0.15f*wire_scale}
Cw_band_d4     band_d4  vss  {0.15f*wire_scale}
Cw_band_d3     band_d3  vss  {0.15f*wire_scale}
Cw_band_d2     band_d2  vss  {0.15f*wire_scale}
Cw_band_d1     band_d1  vss  {0.15f*wire_scale}
Cw_band_d0     band_d0  vss  {0.15f*wire_scale}
Cw_vcs         vcs      vss  {0.15f*wire_scale}
Cw_vtail       vtail    vss  {0.15f*wire_scale}
Cw_vomir       vomir    vss  {0.15f*wire_scale}
Cw_vring       vring    vss  {0.15f*wire_scale}
Cw_ring1       ring1    vss  {0.15f*wire_scale}
Cw_ring2       ring2    vss  {0.15f*wire_scale}
Cw_ring3       ring3    vss  {0.15f*wire_scale}
Cw_hold        hold     vss  {0.15f*wire_scale}
Cw_bank1_4     bank1_4  vss  {0.15f*wire_scale}
Cw_bank1_3     bank1_3  vss  {0.15f*wire_scale}
Cw_bank1_2     bank1_2  vss  {0.15f*wire_scale}
Cw_bank1_1     bank1_1  vss  {0.15f*wire_scale}
Cw_bank1_0     bank1_0  vss  {0.15f*wire_scale}
Cw_bank2_4     bank2_4  vss  {0.15f*wire_scale}
Cw_bank2_3     bank2_3  vss  {0.15f*wire_scale}
Cw_bank2_2     bank2_2  vss  {0.15f*wire_scale}
Cw_bank2_1     bank2_1  vss  {0.15f*wire_scale}
Cw_bank2_0     bank2_0  vss  {0.15f*wire_scale}
Cw_bank3_4     bank3_4  vss  {0.15f*wire_scale}
Cw_bank3_3     bank3_3  vss  {0.15f*wire_scale}
Cw_bank3_2     bank3_2  vss  {0.15f*wire_scale}
Cw_bank3_1     bank3_1  vss  {0.15f*wire_scale}
Cw_bank3_0     bank3_0  vss  {0.15f*wire_scale}
Cw_tap_in      tap_in   vss  {0.15f*wire_scale}
Cw_tap_fb      tap_fb   vss  {0.15f*wire_scale}
Cw_split       split    vss  {0.15f*wire_scale}
Cw_phase_a     phase_a  vss  {0.15f*wire_scale}
Cw_phase_b     phase_b  vss  {0.15f*wire_scale}
Cw_ird_s1      ird_s1   vss  {0.15f*wire_scale}
Cw_ird_s2      ird_s2   vss  {0.15f*wire_scale}
Cw_ird_s3      ird_s3   vss  {0.15f*wire_scale}
Cw_ird_s4      ird_s4   vss  {0.15f*wire_scale}
Cw_ird_s5      ird_s5   vss  {0.15f*wire_scale}
Cw_ird_s6      ird_s6   vss  {0.15f*wire_scale}
Cw_ird_s7      ird_s7   vss  {0.15f*wire_scale}
Cw_ird_s8      ird_s8   vss  {0.15f*wire_scale}
Cw_ird_s9      ird_s9   vss  {0.15f*wire_scale}
Cw_ird_s10     ird_s10  vss  {0.15f*wire_scale}
Cw_ird_s11     ird_s11  vss  {0.15f*wire_scale}
Cw_ird_s12     ird_s12  vss  {0.15f*wire_scale}
Cw_ird_s13     ird_s13  vss  {0.15f*wire_scale}
Cw_ird_s14     ird_s14  vss  {0.15f*wire_scale}
Cw_ird_s15     ird_s15  vss  {0.15f*wire_scale}
Cw_mb_s1       mb_s1    vss  {0.15f*wire_scale}
Cw_mb_s2       mb_s2    vss  {0.15f*wire_scale}
Cw_mb_s3       mb_s3    vss  {0.15f*wire_scale}
Cw_mb_s4       mb_s4    vss  {0.15f*wire_scale}
Cw_mb_s5       mb_s5    vss  {0.15f*wire_scale}
Cw_mb_s6       mb_s6    vss  {0.15f*wire_scale}
Cw_mb_s7       mb_s7    vss  {0.15f*wire_scale}
Cw_mb_s8       mb_s8    vss  {0.15f*wire_scale}
Cw_mb_s9       mb_s9    vss  {0.15f*wire_scale}
Cw_mb_s10      mb_s10   vss  {0.15f*wire_scale}
Cw_mb_s11      mb_s11   vss  {0.15f*wire_scale}
Cw_mb_s12      mb_s12   vss  {0.15f*wire_scale}
Cw_mb_s13      mb_s13   vss  {0.15f*wire_scale}
Cw_mb_s14      mb_s14   vss  {0.15f*wire_scale}
Cw_mb_s15      mb_s15   vss  {0.15f*wire_scale}
Cw_vt_s1       vt_s1    vss  {0.15f*wire_scale}
Cw_vt_s2       vt_s2    vss  {0.15f*wire_scale}
Cw_vt_s3       vt_s3    vss  {0.15f*wire_scale}

.ends vco
