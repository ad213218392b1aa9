* ==============================================================================
*  settle_core.sp - fitted ring, divide-by-2 and divider
* ==============================================================================

* ------------------------------------------------------------------------------
*  Edge model of the settling run
* ------------------------------------------------------------------------------
* The deck that includes this file defines gieclk_osc_fit from the ring bench
* at its corner, on model/osc_edge.va. Its edge is shaped like the reference
* source's, and it leaves through inverters of the reference driver's size,
* so the detector sees equal edges and equal source impedances on both
* inputs.

.subckt gieclk_model_divider vctrl p2 p1 p0 fdiv vdd vss
Nosc    vctrl m2 m1 m0 fdiv_ideal fout  gieclk_osc_fit
xword   p2 p1 p0 fdiv_ideal m2 m1 m0 fdiv vdd vss  gieclk_model_retime first=4 second=8
.ends gieclk_model_divider

* ------------------------------------------------------------------------------
*  Sine stand-in of the model step run
* ------------------------------------------------------------------------------
* The deck that includes this file defines gieclk_osc_sine_fit from the ring
* bench at its corner, on model/osc.va. The model step run keeps the phasor
* oscillator with its sine edge and the small inverter pair. With the edge
* model above its step response read 21 % off the transistors' at ss
* against 9 % with this one (failure log 1.33).

.subckt gieclk_model_divider_sine vctrl p2 p1 p0 fdiv vdd vss
Nosc    vctrl m2 m1 m0 fdiv_ideal fout  gieclk_osc_sine_fit
xword   p2 p1 p0 fdiv_ideal m2 m1 m0 fdiv vdd vss  gieclk_model_retime first=2 second=4
.ends gieclk_model_divider_sine

* ------------------------------------------------------------------------------
*  Modulus latency and retiming output stage
* ------------------------------------------------------------------------------
* The transistor divider takes a new word one divider cycle after the MASH
* sets it, so the word is held in a register clocked by the model's own edge
* at mid-swing. The modulus then switches about 3 ps after the edge, well
* under 1 ps of phase. Two kit inverters stand in for the flop's output
* stage, so the detector sees a real edge and a real source impedance.

.subckt gieclk_model_retime p2 p1 p0 edge m2 m1 m0 fdiv vdd vss first=4 second=8
.model gieclk_word_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model gieclk_word_reg d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
.model gieclk_word_out dac_bridge out_low=0 out_high={vdd} t_rise=1p t_fall=1p
aword_in  [p2 p1 p0 edge] [d_w2 d_w1 d_w0 d_edge] gieclk_word_in
areg2     d_w2 d_edge NULL NULL d_m2 NULL gieclk_word_reg
areg1     d_w1 d_edge NULL NULL d_m1 NULL gieclk_word_reg
areg0     d_w0 d_edge NULL NULL d_m0 NULL gieclk_word_reg
aword_out [d_m2 d_m1 d_m0] [m2 m1 m0] gieclk_word_out

Np1     fdiv_mid edge     vdd vdd  pmos_lvt l=20n nfin={first}
Nn1     fdiv_mid edge     vss vss  nmos_lvt l=20n nfin={first}
Np2     fdiv     fdiv_mid vdd vdd  pmos_lvt l=20n nfin={second}
Nn2     fdiv     fdiv_mid vss vss  nmos_lvt l=20n nfin={second}

Cw_fdiv_mid fdiv_mid vss {0.15f*wire_scale}
Cw_m2       m2       vss {0.15f*wire_scale}
Cw_m1       m1       vss {0.15f*wire_scale}
Cw_m0       m0       vss {0.15f*wire_scale}
.ends gieclk_model_retime
