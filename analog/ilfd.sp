* ==============================================================================
*  ilfd.sp - tracking injection-locked divide-by-2
* ==============================================================================

.subckt ilfd inj_p inj_n vctrl band4 band3 band2 band1 band0 range2 range1 range0 iring en
+ i q ib qb vdd vss

* ------------------------------------------------------------------------------
*  Enable, range and band decode
* ------------------------------------------------------------------------------

Nenb_p    enb      en       vdd      vdd  pmos_lvt  l=20n  nfin=2
Nenb_n    enb      en       vss      vss  nmos_lvt  l=20n  nfin=2

Nrn2_p    range_n2 range2   vdd      vdd  pmos_lvt  l=20n  nfin=1
Nrn2_n    range_n2 range2   vss      vss  nmos_lvt  l=20n  nfin=1
Nrn1_p    range_n1 range1   vdd      vdd  pmos_lvt  l=20n  nfin=1
Nrn1_n    range_n1 range1   vss      vss  nmos_lvt  l=20n  nfin=1
Nrn0_p    range_n0 range0   vdd      vdd  pmos_lvt  l=20n  nfin=1
Nrn0_n    range_n0 range0   vss      vss  nmos_lvt  l=20n  nfin=1

* band_n closes the bank switches (bit low puts its capacitors in)
Nbn4_p    band_n4  band4    vdd      vdd  pmos_lvt  l=20n  nfin=2
Nbn4_n    band_n4  band4    vss      vss  nmos_lvt  l=20n  nfin=2
Nbn3_p    band_n3  band3    vdd      vdd  pmos_lvt  l=20n  nfin=2
Nbn3_n    band_n3  band3    vss      vss  nmos_lvt  l=20n  nfin=2
Nbn2_p    band_n2  band2    vdd      vdd  pmos_lvt  l=20n  nfin=2
Nbn2_n    band_n2  band2    vss      vss  nmos_lvt  l=20n  nfin=2
Nbn1_p    band_n1  band1    vdd      vdd  pmos_lvt  l=20n  nfin=2
Nbn1_n    band_n1  band1    vss      vss  nmos_lvt  l=20n  nfin=2
Nbn0_p    band_n0  band0    vdd      vdd  pmos_lvt  l=20n  nfin=2
Nbn0_n    band_n0  band0    vss      vss  nmos_lvt  l=20n  nfin=2

* band_d holds the plates of open switches at vdd through the bias resistors
Nbd4_p    band_d4  band_n4  vdd      vdd  pmos_lvt  l=20n  nfin=1
Nbd4_n    band_d4  band_n4  vss      vss  nmos_lvt  l=20n  nfin=1
Nbd3_p    band_d3  band_n3  vdd      vdd  pmos_lvt  l=20n  nfin=1
Nbd3_n    band_d3  band_n3  vss      vss  nmos_lvt  l=20n  nfin=1
Nbd2_p    band_d2  band_n2  vdd      vdd  pmos_lvt  l=20n  nfin=1
Nbd2_n    band_d2  band_n2  vss      vss  nmos_lvt  l=20n  nfin=1
Nbd1_p    band_d1  band_n1  vdd      vdd  pmos_lvt  l=20n  nfin=1
Nbd1_n    band_d1  band_n1  vss      vss  nmos_lvt  l=20n  nfin=1
Nbd0_p    band_d0  band_n0  vdd      vdd  pmos_lvt  l=20n  nfin=1
Nbd0_n    band_d0  band_n0  vss      vss  nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Ring current and vctrl share
* ------------------------------------------------------------------------------

* input diode, 16 fins for matching, same length as the ring's
Niring_d  iring    iring    vss      vss  nmos_lvt  l=60n  nfin=16

* The vctrl share has the ring's form (slvt, 60 nm, degenerated) and enters
* the diode, so the range legs scale it with the rest of the current. The
* 8:7 mirror makes it 1/3.5 of iring at the current density of the ring's
* earlier 16-fin, 10 k share.
Nvc       vc_p     vctrl    vc_s     vss  nmos_slvt l=60n  nfin=4
Rvc       vc_s     vc_sw    {40k*res_scale}
Nvc_sw    vc_sw    en       vss      vss  nmos_lvt  l=20n  nfin=2
Nvc_d     vc_p     vc_p     vdd      vdd  pmos_lvt  l=60n  nfin=7
Nvc_m     iring    vc_p     vdd      vdd  pmos_lvt  l=60n  nfin=8
Nvc_off   vc_p     en       vdd      vdd  pmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Gate lines
* ------------------------------------------------------------------------------

* The legs switch at the gate, so no tail carries a series switch. The
* switches pass no current, so one fin each.
Ngon_n    gate_on  en       iring    vss  nmos_lvt  l=20n  nfin=1
Ngon_p    gate_on  enb      iring    vdd  pmos_lvt  l=20n  nfin=1
Ngon_off  gate_on  enb      vss      vss  nmos_lvt  l=20n  nfin=1
Ngr0_n    gate_r0  range0   gate_on  vss  nmos_lvt  l=20n  nfin=1
Ngr0_p    gate_r0  range_n0 gate_on  vdd  pmos_lvt  l=20n  nfin=1
Ngr0_off  gate_r0  range_n0 vss      vss  nmos_lvt  l=20n  nfin=1
Ngr1_n    gate_r1  range1   gate_on  vss  nmos_lvt  l=20n  nfin=1
Ngr1_p    gate_r1  range_n1 gate_on  vdd  pmos_lvt  l=20n  nfin=1
Ngr1_off  gate_r1  range_n1 vss      vss  nmos_lvt  l=20n  nfin=1
Ngr2_n    gate_r2  range2   gate_on  vss  nmos_lvt  l=20n  nfin=1
Ngr2_p    gate_r2  range_n2 gate_on  vdd  pmos_lvt  l=20n  nfin=1
Ngr2_off  gate_r2  range_n2 vss      vss  nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Tails
* ------------------------------------------------------------------------------

* Every tail is 7 + 2*range units, as the ring's stage current is. Forward
* units are 14 fins, of which the injection pair supplies 4 on average,
* and latch units 15 fins, so the latch carries 1.5 times the forward pair.
Ntf1_b    tail1    gate_on  vss      vss  nmos_lvt  l=60n  nfin=98
Ntf1_0    tail1    gate_r0  vss      vss  nmos_lvt  l=60n  nfin=28
Ntf1_1    tail1    gate_r1  vss      vss  nmos_lvt  l=60n  nfin=56
Ntf1_2    tail1    gate_r2  vss      vss  nmos_lvt  l=60n  nfin=112
Ntf2_b    tail2    gate_on  vss      vss  nmos_lvt  l=60n  nfin=98
Ntf2_0    tail2    gate_r0  vss      vss  nmos_lvt  l=60n  nfin=28
Ntf2_1    tail2    gate_r1  vss      vss  nmos_lvt  l=60n  nfin=56
Ntf2_2    tail2    gate_r2  vss      vss  nmos_lvt  l=60n  nfin=112

Ntl1_b    ltail1   gate_on  vss      vss  nmos_lvt  l=60n  nfin=105
Ntl1_0    ltail1   gate_r0  vss      vss  nmos_lvt  l=60n  nfin=30
Ntl1_1    ltail1   gate_r1  vss      vss  nmos_lvt  l=60n  nfin=60
Ntl1_2    ltail1   gate_r2  vss      vss  nmos_lvt  l=60n  nfin=120
Ntl2_b    ltail2   gate_on  vss      vss  nmos_lvt  l=60n  nfin=105
Ntl2_0    ltail2   gate_r0  vss      vss  nmos_lvt  l=60n  nfin=30
Ntl2_1    ltail2   gate_r1  vss      vss  nmos_lvt  l=60n  nfin=60
Ntl2_2    ltail2   gate_r2  vss      vss  nmos_lvt  l=60n  nfin=120

* ------------------------------------------------------------------------------
*  Delay cells
* ------------------------------------------------------------------------------

* The free-running frequency is I1/(I2*R*C) for forward current I1 and
* latch current I2 (Fast Hopping High-Frequency Carrier Generation in
* Digital CMOS Technology, section 3.5.1), so both tails come from the same
* legs and their ratio is fixed. The slvt latch pairs run near 2.5 uA a fin
* at the crossing, where gm/I is high enough for the latch to beat the load
* at 125 C. The forward pairs only steer and take 40 fins.
Nfwd1_a   i        q        tail1    vss  nmos_lvt  l=20n  nfin=40
Nfwd1_b   ib       qb       tail1    vss  nmos_lvt  l=20n  nfin=40
Nlat1_a   i        ib       ltail1   vss  nmos_slvt l=20n  nfin=120
Nlat1_b   ib       i        ltail1   vss  nmos_slvt l=20n  nfin=120

* stage 2 takes stage 1 with the twist
Nfwd2_a   q        ib       tail2    vss  nmos_lvt  l=20n  nfin=40
Nfwd2_b   qb       i        tail2    vss  nmos_lvt  l=20n  nfin=40
Nlat2_a   q        qb       ltail2   vss  nmos_slvt l=20n  nfin=120
Nlat2_b   qb       q        ltail2   vss  nmos_slvt l=20n  nfin=120

* symmetric loads, 62 fins pass the whole cell current within the swing
Nld_i     i        i        vdd      vdd  pmos_lvt  l=20n  nfin=62
Nlb_i     i        vbp      vdd      vdd  pmos_lvt  l=20n  nfin=62
Nld_ib    ib       ib       vdd      vdd  pmos_lvt  l=20n  nfin=62
Nlb_ib    ib       vbp      vdd      vdd  pmos_lvt  l=20n  nfin=62
Nld_q     q        q        vdd      vdd  pmos_lvt  l=20n  nfin=62
Nlb_q     q        vbp      vdd      vdd  pmos_lvt  l=20n  nfin=62
Nld_qb    qb       qb       vdd      vdd  pmos_lvt  l=20n  nfin=62
Nlb_qb    qb       vbp      vdd      vdd  pmos_lvt  l=20n  nfin=62

* ------------------------------------------------------------------------------
*  Swing reference
* ------------------------------------------------------------------------------

* The ring runs from vring, set where its slvt inverters pass the mirrored
* current, not from vdd. An slvt NMOS and PMOS diode pair on a range-scaled
* leg drops a voltage of the same kind below vdd, and 0.65 of it is the
* swing. One fin each gives about 0.5 V at 40 uA (range 3), and the divider
* sets the ratio, so res_scale does not move it.
Nsw_n     vdd      vdd      swing_x  vss  nmos_slvt l=40n  nfin=1
Nsw_p     swing_x  swing_x  vdd      vdd  pmos_slvt l=40n  nfin=1
Ntx_b     swing_x  gate_on  vss      vss  nmos_lvt  l=60n  nfin=7
Ntx_0     swing_x  gate_r0  vss      vss  nmos_lvt  l=60n  nfin=2
Ntx_1     swing_x  gate_r1  vss      vss  nmos_lvt  l=60n  nfin=4
Ntx_2     swing_x  gate_r2  vss      vss  nmos_lvt  l=60n  nfin=8
Rsw_t     vdd      vref     {260k*res_scale}
Rsw_b     vref     swing_x  {140k*res_scale}

* ------------------------------------------------------------------------------
*  Load replica and its amplifier
* ------------------------------------------------------------------------------

* A delay cell with its whole current on one side, the tail at 1/12.5 and
* the load at 1/15.5 of a cell. The amplifier moves vbp until the replica
* output sits at vref. The cells' swing is steep in these sizes (failure
* log 3.15), so they are the ones measured.
Ntr_b     rep_t    gate_on  vss      vss  nmos_lvt  l=60n  nfin=14
Ntr_0     rep_t    gate_r0  vss      vss  nmos_lvt  l=60n  nfin=4
Ntr_1     rep_t    gate_r1  vss      vss  nmos_lvt  l=60n  nfin=8
Ntr_2     rep_t    gate_r2  vss      vss  nmos_lvt  l=60n  nfin=16
Nrep_in   rep      vdd      rep_t    vss  nmos_lvt  l=20n  nfin=10
Nrep_ld   rep      rep      vdd      vdd  pmos_lvt  l=20n  nfin=4
Nrep_lb   rep      vbp      vdd      vdd  pmos_lvt  l=20n  nfin=4

* slvt inputs for headroom near 0.37 V, vbp rises when rep is above vref.
* The 25 uA tail slews vbp from vdd in about 1 ns.
Nota_t    ota_t    gate_on  vss      vss  nmos_lvt  l=60n  nfin=8
Nota_a    ota_m    rep      ota_t    vss  nmos_slvt l=20n  nfin=8
Nota_b    vbp      vref     ota_t    vss  nmos_slvt l=20n  nfin=8
Nota_ma   ota_m    ota_m    vdd      vdd  pmos_lvt  l=40n  nfin=4
Nota_mb   vbp      ota_m    vdd      vdd  pmos_lvt  l=40n  nfin=4

* dominant pole, referred to vdd like the load gates
Cvbp      vbp      vdd      {35f*cap_scale}
Nvbp_off  vbp      en       vdd      vdd  pmos_lvt  l=20n  nfin=2

* ------------------------------------------------------------------------------
*  Injection
* ------------------------------------------------------------------------------

* Both tails are injected in antiphase at twice the output frequency, which
* keeps the outputs in quadrature at equal amplitude across the lock range
* and widens it against injection into one cell (same dissertation, section
* 3.5.3). Because the divider copies the ring's current, range, band and
* vctrl, the lock range only has to cover the tracking error, which lets a
* small injection current do (A CMOS Frequency Synthesizer with an
* Injection-Locked Frequency Divider for a 5 GHz Wireless LAN Receiver,
* Tracking ILFD). The steering pair takes 8 fins a unit through a 1:2
* mirror. Held-off inputs (both low) split its current evenly, the same
* average as in lock, so the free-running frequency is the centre of the
* lock range.
Nti_b     inj_b    gate_on  vss      vss  nmos_lvt  l=60n  nfin=28
Nti_0     inj_b    gate_r0  vss      vss  nmos_lvt  l=60n  nfin=8
Nti_1     inj_b    gate_r1  vss      vss  nmos_lvt  l=60n  nfin=16
Nti_2     inj_b    gate_r2  vss      vss  nmos_lvt  l=60n  nfin=32
Ninj_d    inj_b    inj_b    vdd      vdd  pmos_lvt  l=60n  nfin=16
Ninj_m    inj_s    inj_b    vdd      vdd  pmos_lvt  l=60n  nfin=32
Ninj1     tail1    inj_p    inj_s    vdd  pmos_lvt  l=20n  nfin=32
Ninj2     tail2    inj_n    inj_s    vdd  pmos_lvt  l=20n  nfin=32
Ninj_off  inj_b    en       vdd      vdd  pmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Hold state
* ------------------------------------------------------------------------------

* With en low only the diode loads remain, so i and q sit a diode drop
* below ib and qb and the ring restarts from the same edge. Two fins are
* enough against the diode loads alone.
Nhold_i   i        enb      vss      vss  nmos_lvt  l=20n  nfin=2
Nhold_q   q        enb      vss      vss  nmos_lvt  l=20n  nfin=2
Ndum_ib   ib       vss      vss      vss  nmos_lvt  l=20n  nfin=2
Ndum_qb   qb       vss      vss      vss  nmos_lvt  l=20n  nfin=2

* ------------------------------------------------------------------------------
*  Fixed load and band bank
* ------------------------------------------------------------------------------

* Fixed load as slvt NMOS gate capacitors, gate on the node, so that it
* follows the ring's MOS load over corners (failure log 3.18). The outputs
* stay above 0.38 V (ss), well over the slvt threshold, which keeps the
* channel inverted. 317 fins at 100 nm replace 72 fF of passive load at tt.
Nfix_i    vss      i        vss      vss  nmos_slvt l=100n nfin=317
Nfix_ib   vss      ib       vss      vss  nmos_slvt l=100n nfin=317
Nfix_q    vss      q        vss      vss  nmos_slvt l=100n nfin=317
Nfix_qb   vss      qb       vss      vss  nmos_slvt l=100n nfin=317

* Binary bank of 2.42 fF units on each node, near the ring's ratio of bank
* to fixed load. An open switch leaves its plate on band_d through R (0.55
* ns a bit, about twice the ring's for half the frequency), which keeps the
* plate above ground so the switch stays off.

Cbank_i4   i        bank_i4   {38.72f*cap_scale}
Cbank_i3   i        bank_i3   {19.36f*cap_scale}
Cbank_i2   i        bank_i2   {9.68f*cap_scale}
Cbank_i1   i        bank_i1   {4.84f*cap_scale}
Cbank_i0   i        bank_i0   {2.42f*cap_scale}
Nbsw_i4    bank_i4   band_n4  vss      vss  nmos_lvt  l=20n  nfin=32
Nbsw_i3    bank_i3   band_n3  vss      vss  nmos_lvt  l=20n  nfin=16
Nbsw_i2    bank_i2   band_n2  vss      vss  nmos_lvt  l=20n  nfin=8
Nbsw_i1    bank_i1   band_n1  vss      vss  nmos_lvt  l=20n  nfin=4
Nbsw_i0    bank_i0   band_n0  vss      vss  nmos_lvt  l=20n  nfin=2
Rbias_i4   bank_i4   band_d4  {14.2k*res_scale}
Rbias_i3   bank_i3   band_d3  {28.3k*res_scale}
Rbias_i2   bank_i2   band_d2  {56.6k*res_scale}
Rbias_i1   bank_i1   band_d1  {113k*res_scale}
Rbias_i0   bank_i0   band_d0  {226k*res_scale}

Cbank_ib4  ib       bank_ib4  {38.72f*cap_scale}
Cbank_ib3  ib       bank_ib3  {19.36f*cap_scale}
Cbank_ib2  ib       bank_ib2  {9.68f*cap_scale}
Cbank_ib1  ib       bank_ib1  {4.84f*cap_scale}
Cbank_ib0  ib       bank_ib0  {2.42f*cap_scale}
Nbsw_ib4   bank_ib4  band_n4  vss      vss  nmos_lvt  l=20n  nfin=32
Nbsw_ib3   bank_ib3  band_n3  vss      vss  nmos_lvt  l=20n  nfin=16
Nbsw_ib2   bank_ib2  band_n2  vss      vss  nmos_lvt  l=20n  nfin=8
Nbsw_ib1   bank_ib1  band_n1  vss      vss  nmos_lvt  l=20n  nfin=4
Nbsw_ib0   bank_ib0  band_n0  vss      vss  nmos_lvt  l=20n  nfin=2
Rbias_ib4  bank_ib4  band_d4  {14.2k*res_scale}
Rbias_ib3  bank_ib3  band_d3  {28.3k*res_scale}
Rbias_ib2  bank_ib2  band_d2  {56.6k*res_scale}
Rbias_ib1  bank_ib1  band_d1  {113k*res_scale}
Rbias_ib0  bank_ib0  band_d0  {226k*res_scale}

Cbank_q4   q        bank_q4   {38.72f*cap_scale}
Cbank_q3   q        bank_q3   {19.36f*cap_scale}
Cbank_q2   q        bank_q2   {9.68f*cap_scale}
Cbank_q1   q        bank_q1   {4.84f*cap_scale}
Cbank_q0   q        bank_q0   {2.42f*cap_scale}
Nbsw_q4    bank_q4   band_n4  vss      vss  nmos_lvt  l=20n  nfin=32
Nbsw_q3    bank_q3   band_n3  vss      vss  nmos_lvt  l=20n  nfin=16
Nbsw_q2    bank_q2   band_n2  vss      vss  nmos_lvt  l=20n  nfin=8
Nbsw_q1    bank_q1   band_n1  vss      vss  nmos_lvt  l=20n  nfin=4
Nbsw_q0    bank_q0   band_n0  vss      vss  nmos_lvt  l=20n  nfin=2
Rbias_q4   bank_q4   band_d4  {14.2k*res_scale}
Rbias_q3   bank_q3   band_d3  {28.3k*res_scale}
Rbias_q2   bank_q2   band_d2  {56.6k*res_scale}
Rbias_q1   bank_q1   band_d1  {113k*res_scale}
Rbias_q0   bank_q0   band_d0  {226k*res_scale}

Cbank_qb4  qb       bank_qb4  {38.72f*cap_scale}
Cbank_qb3  qb       bank_qb3  {19.36f*cap_scale}
Cbank_qb2  qb       bank_qb2  {9.68f*cap_scale}
Cbank_qb1  qb       bank_qb1  {4.84f*cap_scale}
Cbank_qb0  qb       bank_qb0  {2.42f*cap_scale}
Nbsw_qb4   bank_qb4  band_n4  vss      vss  nmos_lvt  l=20n  nfin=32
Nbsw_qb3   bank_qb3  band_n3  vss      vss  nmos_lvt  l=20n  nfin=16
Nbsw_qb2   bank_qb2  band_n2  vss      vss  nmos_lvt  l=20n  nfin=8
Nbsw_qb1   bank_qb1  band_n1  vss      vss  nmos_lvt  l=20n  nfin=4
Nbsw_qb0   bank_qb0  band_n0  vss      vss  nmos_lvt  l=20n  nfin=2
Rbias_qb4  bank_qb4  band_d4  {14.2k*res_scale}
Rbias_qb3  bank_qb3  band_d3  {28.3k*res_scale}
Rbias_qb2  bank_qb2  band_d2  {56.6k*res_scale}
Rbias_qb1  bank_qb1  band_d1  {113k*res_scale}
Rbias_qb0  bank_qb0  band_d0  {226k*res_scale}

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------

Cw_enb        enb        vss  {0.15f*wire_scale}
Cw_range_n2   range_n2   vss  {0.15f*wire_scale}
Cw_range_n1   range_n1   vss  {0.15f*wire_scale}
Cw_range_n0   range_n0   vss  {0.15f*wire_scale}
Cw_band_n4    band_n4    vss  {0.15f*wire_scale}
Cw_band_n3    band_n3    vss  {0.15f*wire_scale}
Cw_band_n2    band_n2    vss  {0.15f*wire_scale}
Cw_band_n1    band_n1    vss  {0.15f*wire_scale}
Cw_band_n0    band_n0    vss  {0.15f*wire_scale}
Cw_band_d4    band_d4    vss  {0.15f*wire_scale}
Cw_band_d3    band_d3    vss  {0.15f*wire_scale}
Cw_band_d2    band_d2    vss  {0.15f*wire_scale}
Cw_band_d1    band_d1    vss  {0.15f*wire_scale}
Cw_band_d0    band_d0    vss  {0.15f*wire_scale}
Cw_vc_p       vc_p       vss  {0.15f*wire_scale}
Cw_vc_s       vc_s       vss  {0.15f*wire_scale}
Cw_vc_sw      vc_sw      vss  {0.15f*wire_scale}
Cw_gate_on    gate_on    vss  {0.15f*wire_scale}
Cw_gate_r0    gate_r0    vss  {0.15f*wire_scale}
Cw_gate_r1    gate_r1    vss  {0.15f*wire_scale}
Cw_gate_r2    gate_r2    vss  {0.15f*wire_scale}
Cw_tail1      tail1      vss  {0.15f*wire_scale}
Cw_tail2      tail2      vss  {0.15f*wire_scale}
Cw_ltail1     ltail1     vss  {0.15f*wire_scale}
Cw_ltail2     ltail2     vss  {0.15f*wire_scale}
Cw_vbp        vbp        vss  {0.15f*wire_scale}
Cw_swing_x    swing_x    vss  {0.15f*wire_scale}
Cw_vref       vref       vss  {0.15f*wire_scale}
Cw_rep_t      rep_t      vss  {0.15f*wire_scale}
Cw_rep        rep        vss  {0.15f*wire_scale}
Cw_ota_t      ota_t      vss  {0.15f*wire_scale}
Cw_ota_m      ota_m      vss  {0.15f*wire_scale}
Cw_inj_b      inj_b      vss  {0.15f*wire_scale}
Cw_inj_s      inj_s      vss  {0.15f*wire_scale}
Cw_bank_i4    bank_i4    vss  {0.15f*wire_scale}
Cw_bank_i3    bank_i3    vss  {0.15f*wire_scale}
Cw_bank_i2    bank_i2    vss  {0.15f*wire_scale}
Cw_bank_i1    bank_i1    vss  {0.15f*wire_scale}
Cw_bank_i0    bank_i0    vss  {0.15f*wire_scale}
Cw_bank_ib4   bank_ib4   vss  {0.15f*wire_scale}
Cw_bank_ib3   bank_ib3   vss  {0.15f*wire_scale}
Cw_bank_ib2   bank_ib2   vss  {0.15f*wire_scale}
Cw_bank_ib1   bank_ib1   vss  {0.15f*wire_scale}
Cw_bank_ib0   bank_ib0   vss  {0.15f*wire_scale}
Cw_bank_q4    bank_q4    vss  {0.15f*wire_scale}
Cw_bank_q3    bank_q3    vss  {0.15f*wire_scale}
Cw_bank_q2    bank_q2    vss  {0.15f*wire_scale}
Cw_bank_q1    bank_q1    vss  {0.15f*wire_scale}
Cw_bank_q0    bank_q0    vss  {0.15f*wire_scale}
Cw_bank_qb4   bank_qb4   vss  {0.15f*wire_scale}
Cw_bank_qb3   bank_qb3   vss  {0.15f*wire_scale}
Cw_bank_qb2   bank_qb2   vss  {0.15f*wire_scale}
Cw_bank_qb1   bank_qb1   vss  {0.15f*wire_scale}
Cw_bank_qb0   bank_qb0   vss  {0.15f*wire_scale}

.ends ilfd
