* ==============================================================================
*  ilfd.sp - tracking injection-locked divide-by-2
* ==============================================================================

* Two cross-coupled negative-resistance cells in a ring with a twist, built
* from the ring's own inverters (slvt, 40 nm) and fed from the top by output
* arrays on the ring's own gate lines at 0.49 of its current. The cells run near
* the ring's current density, so their supply vtop settles where vring does and
* the frequency follows current over capacitance and swing as the ring's
* does (failure log 3.21). The fixed load is MOS gate capacitance in the
* ring's form with a small passive part, and the bank has the ring's ratio
* of bank to fixed load, so band steps move both alike.

.subckt ilfd inj_p inj_n pfix ptune band4 band3 band2 band1 band0 range2 range1 range0 en
+ i q ib qb vdd vss

* ------------------------------------------------------------------------------
*  Enable and band decode
* ------------------------------------------------------------------------------

Nenb_p    enb      en       vdd      vdd  pmos_lvt  l=20n  nfin=2
Nenb_n    enb      en       vss      vss  nmos_lvt  l=20n  nfin=2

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

* drain switch gates, low while en and the segment's range bit are high
Nswb_p    sw_b     en       vdd      vdd  pmos_lvt  l=20n  nfin=4
Nswb_n    sw_b     en       vss      vss  nmos_lvt  l=20n  nfin=4
Ns0_pa    sw_0     en       vdd      vdd  pmos_lvt  l=20n  nfin=2
Ns0_pb    sw_0     range0   vdd      vdd  pmos_lvt  l=20n  nfin=2
Ns0_na    sw_0     en       sw_0s    vss  nmos_lvt  l=20n  nfin=4
Ns0_nb    sw_0s    range0   vss      vss  nmos_lvt  l=20n  nfin=4
Ns1_pa    sw_1     en       vdd      vdd  pmos_lvt  l=20n  nfin=2
Ns1_pb    sw_1     range1   vdd      vdd  pmos_lvt  l=20n  nfin=2
Ns1_na    sw_1     en       sw_1s    vss  nmos_lvt  l=20n  nfin=4
Ns1_nb    sw_1s    range1   vss      vss  nmos_lvt  l=20n  nfin=4
Ns2_pa    sw_2     en       vdd      vdd  pmos_lvt  l=20n  nfin=2
Ns2_pb    sw_2     range2   vdd      vdd  pmos_lvt  l=20n  nfin=2
Ns2_na    sw_2     en       sw_2s    vss  nmos_lvt  l=20n  nfin=4
Ns2_nb    sw_2s    range2   vss      vss  nmos_lvt  l=20n  nfin=4

* ------------------------------------------------------------------------------
*  Output arrays on the ring's gate lines
* ------------------------------------------------------------------------------
* 7 + 2*range units of 49 fins on pfix and 12.25 on ptune, 0.49 of the
* ring's unit and its 4:1 split, so only the arrays themselves mismatch
* against the ring. The unit puts the free-running divider 2 to 8 % above
* half the ring over corners, both temperature ends, bands and window ends
* (failure log 3.33), clear of the -0.7 % that the upper lock margin needs.
* Drain switches at about twice the fins, as in the ring.
Nrf_b     drn_b    pfix     vdd      vdd  pmos_lvt  l=60n  nfin=357
Nrt_b     drn_b    ptune    vdd      vdd  pmos_lvt  l=60n  nfin=90
Nrf_0     drn_0    pfix     vdd      vdd  pmos_lvt  l=60n  nfin=102
Nrt_0     drn_0    ptune    vdd      vdd  pmos_lvt  l=60n  nfin=25
Nrf_1     drn_1    pfix     vdd      vdd  pmos_lvt  l=60n  nfin=204
Nrt_1     drn_1    ptune    vdd      vdd  pmos_lvt  l=60n  nfin=51
Nrf_2     drn_2    pfix     vdd      vdd  pmos_lvt  l=60n  nfin=408
Nrt_2     drn_2    ptune    vdd      vdd  pmos_lvt  l=60n  nfin=102

Nds_b     vtop     sw_b     drn_b    vdd  pmos_slvt l=20n  nfin=850
Nds_0     vtop     sw_0     drn_0    vdd  pmos_slvt l=20n  nfin=242
Nds_1     vtop     sw_1     drn_1    vdd  pmos_slvt l=20n  nfin=484
Nds_2     vtop     sw_2     drn_2    vdd  pmos_slvt l=20n  nfin=970

* supply decoupling, half the ring's for half the current
Cdec      vtop     vss      {1p*cap_scale}
Nvt_off   vtop     enb      vss      vss  nmos_lvt  l=20n  nfin=4

* ------------------------------------------------------------------------------
*  Cells
* ------------------------------------------------------------------------------

* Forward inverters of 240 fins and latch inverters of 144 give each node
* 384 fins of each type, about half the ring's 800 for half its current.
* The latch's contention slows the cells more at 125 C than at -40 C. A
* latch of 0.6 times the forward inverter, against 0.7 before, cuts the
* divider's loss against the ring from -40 to 125 C from about 3.8 to 2.7 %
* at tt. At 0.55 the cells held their common-mode state under injection at
* ss, 125 C, and 0.4 to 0.5 did so before (failure log 3.21, 3.33).
Nf1a_p    i        q        vtop     vdd  pmos_slvt l=40n  nfin=240
Nf1a_n    i        q        tail1    vss  nmos_slvt l=40n  nfin=240
Nf1b_p    ib       qb       vtop     vdd  pmos_slvt l=40n  nfin=240
Nf1b_n    ib       qb       tail1    vss  nmos_slvt l=40n  nfin=240
Nl1a_p    i        ib       vtop     vdd  pmos_slvt l=40n  nfin=168
Nl1a_n    i        ib       tail1    vss  nmos_slvt l=40n  nfin=168
Nl1b_p    ib       i        vtop     vdd  pmos_slvt l=40n  nfin=168
Nl1b_n    ib       i        tail1    vss  nmos_slvt l=40n  nfin=168

* stage 2 takes stage 1 with the twist
Nf2a_p    q        ib       vtop     vdd  pmos_slvt l=40n  nfin=240
Nf2a_n    q        ib       tail2    vss  nmos_slvt l=40n  nfin=240
Nf2b_p    qb       i        vtop     vdd  pmos_slvt l=40n  nfin=240
Nf2b_n    qb       i        tail2    vss  nmos_slvt l=40n  nfin=240
Nl2a_p    q        qb       vtop     vdd  pmos_slvt l=40n  nfin=168
Nl2a_n    q        qb       tail2    vss  nmos_slvt l=40n  nfin=168
Nl2b_p    qb       q        vtop     vdd  pmos_slvt l=40n  nfin=168
Nl2b_n    qb       q        tail2    vss  nmos_slvt l=40n  nfin=168

* ------------------------------------------------------------------------------
*  Tails and injection
* ------------------------------------------------------------------------------

* Each tail reaches ground through a weak 40-fin path of its own and, while
* its injection switch is on, through the shared 480-fin sink. The ring's
* antiphase outputs give the sink to one cell at a time, at twice the output
* frequency, so each cell pulls down hard only in its half of the injection
* cycle (A CMOS Frequency Synthesizer with an Injection-Locked Frequency
* Divider for a 5 GHz Wireless LAN Receiver, Tracking ILFD). The weak path
* keeps a cell from floating high while its switch is off. With the weaker
* latch, 20 and 30 fins let the cells sit in their common-mode state under
* injection at ss, 125 C, range 6, band 31; 40 fins keep them swinging
* (failure log 3.33).
*
* The ring's NMOS sit on ground, while the cells see the switch and the sink
* in series. Their resistance rises with temperature, which lifted the tails
* by about 20 mV from -40 to 125 C and slowed the divider against the ring by
* about 5 % over that span. Switches of 120 fins into a sink of 480 give a
* switched path as strong as 240 into 160 did, so the injection keeps its
* depth, while with both switches on the tail resistance falls by a quarter
* and the drift with it. Stronger switched paths and a larger sink cut the
* drift further, but the cells then sat in their common-mode state for up
* to 2 ns after release at ss, 125 C, in the fastest bands, and pulled in
* too late for the lock runs (failure log 3.27 to 3.30).
Ntd1      tail1    en       vss      vss  nmos_lvt  l=20n  nfin=20
Ntd2      tail2    en       vss      vss  nmos_lvt  l=20n  nfin=20
Ntj1      tail1    ig_p     inj_s    vss  nmos_lvt  l=20n  nfin=120
Ntj2      tail2    ig_n     inj_s    vss  nmos_lvt  l=20n  nfin=120
Nis       inj_s    en       vss      vss  nmos_lvt  l=20n  nfin=480

* One inversion from the ring's drivers to the 120-fin switch gates. The
* inverters keep their 16 fins, so the switch gates see the edges they saw
* at 240 fins or faster. Inputs held low close both switches, the divider's
* rest state.
Nj1p_p    ig_p     inj_p    vdd      vdd  pmos_lvt  l=20n  nfin=16
Nj1p_n    ig_p     inj_p    vss      vss  nmos_lvt  l=20n  nfin=16
Nj1n_p    ig_n     inj_n    vdd      vdd  pmos_lvt  l=20n  nfin=16
Nj1n_n    ig_n     inj_n    vss      vss  nmos_lvt  l=20n  nfin=16

* ------------------------------------------------------------------------------
*  Hold state
* ------------------------------------------------------------------------------

* With en low vtop is clamped and i held low, so the divider restarts from
* the same edge.
Nhold_i   i        enb      vss      vss  nmos_lvt  l=20n  nfin=4

* ------------------------------------------------------------------------------
*  Fixed load and band bank
* ------------------------------------------------------------------------------

* Inverted MOS capacitors to vdd in the ring's form, so the load follows the
* ring's over corners. The lock range lies mostly below the free-running
* frequency (3.21), so the divider is set to run a few percent above half
* the ring. 26 fins of each were traded for 6 fF of passive capacitance,
* which follows cap_scale like the ring's larger bank. A trade of 25 fF
* moved the divider about +3.3 % at ff and -3.7 % at ss against the ring
* and left tt in place. With 10 fF the divider ran about 1 % slower
* against the ring at ss than at ff, and 6 fF brings them together
* (failure log 3.33, 3.37).
Ncap_i    i        vdd      i        vss  nmos_slvt l=100n nfin=784
Ncap_ib   ib       vdd      ib       vss  nmos_slvt l=100n nfin=784
Ncap_q    q        vdd      q        vss  nmos_slvt l=100n nfin=784
Ncap_qb   qb       vdd      qb       vss  nmos_slvt l=100n nfin=784
Cfix_i    i        vss      {6f*cap_scale}
Cfix_ib   ib       vss      {6f*cap_scale}
Cfix_q    q        vss      {6f*cap_scale}
Cfix_qb   qb       vss      {6f*cap_scale}

* Binary bank of 7.31 fF units on each node, sized so that band 0 to band 31
* spans the same frequency ratio as the ring's bank (1.93 at tt, range 3),
* with the ring's switch fins and plate resistance per femtofarad. An open
* switch leaves its plate on band_d = vdd through R, which keeps the plate
* above ground so the switch stays off.
Cbank_i4   i        bank_i4    {116.96f*cap_scale}
Cbank_i3   i        bank_i3    {58.48f*cap_scale}
Cbank_i2   i        bank_i2    {29.24f*cap_scale}
Cbank_i1   i        bank_i1    {14.62f*cap_scale}
Cbank_i0   i        bank_i0    {7.31f*cap_scale}
Nbsw_i4   bank_i4    band_n4  vss  vss  nmos_lvt  l=20n  nfin=259
Nbsw_i3   bank_i3    band_n3  vss  vss  nmos_lvt  l=20n  nfin=130
Nbsw_i2   bank_i2    band_n2  vss  vss  nmos_lvt  l=20n  nfin=65
Nbsw_i1   bank_i1    band_n1  vss  vss  nmos_lvt  l=20n  nfin=32
Nbsw_i0   bank_i0    band_n0  vss  vss  nmos_lvt  l=20n  nfin=16
Rbias_i4  bank_i4    band_d4  {2.56k*res_scale}
Rbias_i3  bank_i3    band_d3  {5.12k*res_scale}
Rbias_i2  bank_i2    band_d2  {10.2k*res_scale}
Rbias_i1  bank_i1    band_d1  {20.5k*res_scale}
Rbias_i0  bank_i0    band_d0  {41k*res_scale}

Cbank_ib4   ib       bank_ib4    {116.96f*cap_scale}
Cbank_ib3   ib       bank_ib3    {58.48f*cap_scale}
Cbank_ib2   ib       bank_ib2    {29.24f*cap_scale}
Cbank_ib1   ib       bank_ib1    {14.62f*cap_scale}
Cbank_ib0   ib       bank_ib0    {7.31f*cap_scale}
Nbsw_ib4   bank_ib4    band_n4  vss  vss  nmos_lvt  l=20n  nfin=259
Nbsw_ib3   bank_ib3    band_n3  vss  vss  nmos_lvt  l=20n  nfin=130
Nbsw_ib2   bank_ib2    band_n2  vss  vss  nmos_lvt  l=20n  nfin=65
Nbsw_ib1   bank_ib1    band_n1  vss  vss  nmos_lvt  l=20n  nfin=32
Nbsw_ib0   bank_ib0    band_n0  vss  vss  nmos_lvt  l=20n  nfin=16
Rbias_ib4  bank_ib4    band_d4  {2.56k*res_scale}
Rbias_ib3  bank_ib3    band_d3  {5.12k*res_scale}
Rbias_ib2  bank_ib2    band_d2  {10.2k*res_scale}
Rbias_ib1  bank_ib1    band_d1  {20.5k*res_scale}
Rbias_ib0  bank_ib0    band_d0  {41k*res_scale}

Cbank_q4   q        bank_q4    {116.96f*cap_scale}
Cbank_q3   q        bank_q3    {58.48f*cap_scale}
Cbank_q2   q        bank_q2    {29.24f*cap_scale}
Cbank_q1   q        bank_q1    {14.62f*cap_scale}
Cbank_q0   q        bank_q0    {7.31f*cap_scale}
Nbsw_q4   bank_q4    band_n4  vss  vss  nmos_lvt  l=20n  nfin=259
Nbsw_q3   bank_q3    band_n3  vss  vss  nmos_lvt  l=20n  nfin=130
Nbsw_q2   bank_q2    band_n2  vss  vss  nmos_lvt  l=20n  nfin=65
Nbsw_q1   bank_q1    band_n1  vss  vss  nmos_lvt  l=20n  nfin=32
Nbsw_q0   bank_q0    band_n0  vss  vss  nmos_lvt  l=20n  nfin=16
Rbias_q4  bank_q4    band_d4  {2.56k*res_scale}
Rbias_q3  bank_q3    band_d3  {5.12k*res_scale}
Rbias_q2  bank_q2    band_d2  {10.2k*res_scale}
Rbias_q1  bank_q1    band_d1  {20.5k*res_scale}
Rbias_q0  bank_q0    band_d0  {41k*res_scale}

Cbank_qb4   qb       bank_qb4    {116.96f*cap_scale}
Cbank_qb3   qb       bank_qb3    {58.48f*cap_scale}
Cbank_qb2   qb       bank_qb2    {29.24f*cap_scale}
Cbank_qb1   qb       bank_qb1    {14.62f*cap_scale}
Cbank_qb0   qb       bank_qb0    {7.31f*cap_scale}
Nbsw_qb4   bank_qb4    band_n4  vss  vss  nmos_lvt  l=20n  nfin=259
Nbsw_qb3   bank_qb3    band_n3  vss  vss  nmos_lvt  l=20n  nfin=130
Nbsw_qb2   bank_qb2    band_n2  vss  vss  nmos_lvt  l=20n  nfin=65
Nbsw_qb1   bank_qb1    band_n1  vss  vss  nmos_lvt  l=20n  nfin=32
Nbsw_qb0   bank_qb0    band_n0  vss  vss  nmos_lvt  l=20n  nfin=16
Rbias_qb4  bank_qb4    band_d4  {2.56k*res_scale}
Rbias_qb3  bank_qb3    band_d3  {5.12k*res_scale}
Rbias_qb2  bank_qb2    band_d2  {10.2k*res_scale}
Rbias_qb1  bank_qb1    band_d1  {20.5k*res_scale}
Rbias_qb0  bank_qb0    band_d0  {41k*res_scale}

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------

Cw_enb          enb       vss  {0.15f*wire_scale}
Cw_band_n4      band_n4   vss  {0.15f*wire_scale}
Cw_band_n3      band_n3   vss  {0.15f*wire_scale}
Cw_band_n2      band_n2   vss  {0.15f*wire_scale}
Cw_band_n1      band_n1   vss  {0.15f*wire_scale}
Cw_band_n0      band_n0   vss  {0.15f*wire_scale}
Cw_band_d4      band_d4   vss  {0.15f*wire_scale}
Cw_band_d3      band_d3   vss  {0.15f*wire_scale}
Cw_band_d2      band_d2   vss  {0.15f*wire_scale}
Cw_band_d1      band_d1   vss  {0.15f*wire_scale}
Cw_band_d0      band_d0   vss  {0.15f*wire_scale}
Cw_sw_b         sw_b      vss  {0.15f*wire_scale}
Cw_sw_0         sw_0      vss  {0.15f*wire_scale}
Cw_sw_1         sw_1      vss  {0.15f*wire_scale}
Cw_sw_2         sw_2      vss  {0.15f*wire_scale}
Cw_sw_0s        sw_0s     vss  {0.15f*wire_scale}
Cw_sw_1s        sw_1s     vss  {0.15f*wire_scale}
Cw_sw_2s        sw_2s     vss  {0.15f*wire_scale}
Cw_drn_b        drn_b     vss  {0.15f*wire_scale}
Cw_drn_0        drn_0     vss  {0.15f*wire_scale}
Cw_drn_1        drn_1     vss  {0.15f*wire_scale}
Cw_drn_2        drn_2     vss  {0.15f*wire_scale}
Cw_vtop         vtop      vss  {0.15f*wire_scale}
Cw_tail1        tail1     vss  {0.15f*wire_scale}
Cw_tail2        tail2     vss  {0.15f*wire_scale}
Cw_inj_s        inj_s     vss  {0.15f*wire_scale}
Cw_ig_p         ig_p      vss  {0.15f*wire_scale}
Cw_ig_n         ig_n      vss  {0.15f*wire_scale}
Cw_bank_i4      bank_i4   vss  {0.15f*wire_scale}
Cw_bank_i3      bank_i3   vss  {0.15f*wire_scale}
Cw_bank_i2      bank_i2   vss  {0.15f*wire_scale}
Cw_bank_i1      bank_i1   vss  {0.15f*wire_scale}
Cw_bank_i0      bank_i0   vss  {0.15f*wire_scale}
Cw_bank_ib4     bank_ib4  vss  {0.15f*wire_scale}
Cw_bank_ib3     bank_ib3  vss  {0.15f*wire_scale}
Cw_bank_ib2     bank_ib2  vss  {0.15f*wire_scale}
Cw_bank_ib1     bank_ib1  vss  {0.15f*wire_scale}
Cw_bank_ib0     bank_ib0  vss  {0.15f*wire_scale}
Cw_bank_q4      bank_q4   vss  {0.15f*wire_scale}
Cw_bank_q3      bank_q3   vss  {0.15f*wire_scale}
Cw_bank_q2      bank_q2   vss  {0.15f*wire_scale}
Cw_bank_q1      bank_q1   vss  {0.15f*wire_scale}
Cw_bank_q0      bank_q0   vss  {0.15f*wire_scale}
Cw_bank_qb4     bank_qb4  vss  {0.15f*wire_scale}
Cw_bank_qb3     bank_qb3  vss  {0.15f*wire_scale}
Cw_bank_qb2     bank_qb2  vss  {0.15f*wire_scale}
Cw_bank_qb1     bank_qb1  vss  {0.15f*wire_scale}
Cw_bank_qb0     bank_qb0  vss  {0.15f*wire_scale}

.ends ilfd
