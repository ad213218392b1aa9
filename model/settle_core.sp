* ==============================================================================
*  settle_core.sp - fitted ring, divide-by-2 and divider
* ==============================================================================

.subckt gieclk_model_divider vctrl p2 p1 p0 fdiv vdd vss

* ------------------------------------------------------------------------------
*  Fitted oscillator
* ------------------------------------------------------------------------------
* The deck that includes this file defines gieclk_osc_fit from the ring bench
* at its corner, on model/osc_edge.va.
Nosc    vctrl m2 m1 m0 fdiv_ideal fout  gieclk_osc_fit

* ------------------------------------------------------------------------------
*  Modulus latency
* ------------------------------------------------------------------------------
* The transistor divider takes a new word one divider cycle after the MASH
* sets it, so the word is held in a register clocked by the model's own edge.
* The register is clocked at the middle of the model's edge, so the modulus
* switches about 3 ps after it.
.model gieclk_word_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model gieclk_word_reg d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
.model gieclk_word_out dac_bridge out_low=0 out_high={vdd} t_rise=1p t_fall=1p
aword_in  [p2 p1 p0 fdiv_ideal] [d_w2 d_w1 d_w0 d_edge] gieclk_word_in
areg2     d_w2 d_edge NULL NULL d_m2 NULL gieclk_word_reg
areg1     d_w1 d_edge NULL NULL d_m1 NULL gieclk_word_reg
areg0     d_w0 d_edge NULL NULL d_m0 NULL gieclk_word_reg
aword_out [d_m2 d_m1 d_m0] [m2 m1 m0] gieclk_word_out

* ------------------------------------------------------------------------------
*  Retiming flop output stage
* ------------------------------------------------------------------------------
* The model's edge is shaped like the reference source's, and it leaves
* through inverters of the reference driver's size, so the detector sees
* equal edges and equal source impedances on both inputs.
Np1     fdiv_mid fdiv_ideal vdd vdd  pmos_lvt l=20n nfin=4
Nn1     fdiv_mid fdiv_ideal vss vss  nmos_lvt l=20n nfin=4
Np2     fdiv     fdiv_mid   vdd vdd  pmos_lvt l=20n nfin=8
Nn2     fdiv     fdiv_mid   vss vss  nmos_lvt l=20n nfin=8

Cw_fdiv_mid fdiv_mid vss {0.15f*wire_scale}
Cw_m2       m2       vss {0.15f*wire_scale}
Cw_m1       m1       vss {0.15f*wire_scale}
Cw_m0       m0       vss {0.15f*wire_scale}

.ends gieclk_model_divider

* ------------------------------------------------------------------------------
*  Sine stand-in of the model step run
* ------------------------------------------------------------------------------
* The model step run keeps the phasor oscillator with its sine edge and the
* small inverter pair. With the edge model above its step response read
* 21 % off the transistors' at ss against 9 % with this one (failure log
* 1.33).

.subckt gieclk_model_divider_sine vctrl p2 p1 p0 fdiv vdd vss

* ------------------------------------------------------------------------------
*  Fitted oscillator
* ------------------------------------------------------------------------------
* The deck that includes this file defines gieclk_osc_sine_fit from the ring
* bench at its corner, on model/osc.va.
Nosc    vctrl m2 m1 m0 fdiv_ideal fout  gieclk_osc_sine_fit

* ------------------------------------------------------------------------------
*  Modulus latency
* ------------------------------------------------------------------------------
* The transistor divider takes a new word one divider cycle after the MASH
* sets it, so the word is held in a register clocked by the model's own edge.
* The clock is taken from the sine before the inverters, which leaves about
* 3 ps at the edge on the old modulus, well under 1 ps of phase.
.model gieclk_word_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model gieclk_word_reg d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
.model gieclk_word_out dac_bridge out_low=0 out_high={vdd} t_rise=1p t_fall=1p
aword_in  [p2 p1 p0 fdiv_ideal] [d_w2 d_w1 d_w0 d_edge] gieclk_word_in
areg2     d_w2 d_edge NULL NULL d_m2 NULL gieclk_word_reg
areg1     d_w1 d_edge NULL NULL d_m1 NULL gieclk_word_reg
areg0     d_w0 d_edge NULL NULL d_m0 NULL gieclk_word_reg
aword_out [d_m2 d_m1 d_m0] [m2 m1 m0] gieclk_word_out

* ------------------------------------------------------------------------------
*  Retiming flop output stage
* ------------------------------------------------------------------------------
* Two kit inverters stand in for the flop's output stage, so the detector
* sees a real edge and a real source impedance.
Np1     fdiv_mid fdiv_ideal vdd vdd  pmos_lvt l=20n nfin=2
Nn1     fdiv_mid fdiv_ideal vss vss  nmos_lvt l=20n nfin=2
Np2     fdiv     fdiv_mid   vdd vdd  pmos_lvt l=20n nfin=4
Nn2     fdiv     fdiv_mid   vss vss  nmos_lvt l=20n nfin=4

Cw_fdiv_mid fdiv_mid vss {0.15f*wire_scale}
Cw_m2       m2       vss {0.15f*wire_scale}
Cw_m1       m1       vss {0.15f*wire_scale}
Cw_m0       m0       vss {0.15f*wire_scale}

.ends gieclk_model_divider_sine
