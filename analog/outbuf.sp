* ==============================================================================
*  outbuf.sp - AC-coupled self-biased clock buffer, 20 fF drive
* ==============================================================================

.subckt outbuf in out en vdd vss

* ------------------------------------------------------------------------------
*  Input coupling and self-bias
* ------------------------------------------------------------------------------
* The feedback resistor sits behind a transmission gate so that en low opens
* the loop. Node a is then pulled to vdd, which puts every stage at a rail.

Cc       in       a        {6f*cap_scale}
Rf       b        fb       {200k*res_scale}

* gate switch, minimum size to keep node a light
Nfb_n    fb       en       a        vss   nmos_lvt  l=20n  nfin=1
Nfb_p    fb       en_b     a        vdd   pmos_lvt  l=20n  nfin=1

* standby pull-up, minimum size
Nsb_p    a        en       vdd      vdd   pmos_lvt  l=20n  nfin=1

Nen_p    en_b     en       vdd      vdd   pmos_lvt  l=20n  nfin=1
Nen_n    en_b     en       vss      vss   nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Amplifier and drivers
* ------------------------------------------------------------------------------

* biased at its trip point; nfin=2 sets gain against input load
N1_p     b        a        vdd      vdd   pmos_lvt  l=20n  nfin=2
N1_n     b        a        vss      vss   nmos_lvt  l=20n  nfin=2

* fanout of about 3 towards the output stage
N2_p     c        b        vdd      vdd   pmos_lvt  l=20n  nfin=6
N2_n     c        b        vss      vss   nmos_lvt  l=20n  nfin=7

* 20 fF load at about 15 ps edges
N3_p     out      c        vdd      vdd   pmos_lvt  l=20n  nfin=22
N3_n     out      c        vss      vss   nmos_lvt  l=20n  nfin=18

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------

Cw_a     a        vss  {0.15f*wire_scale}
Cw_b     b        vss  {0.15f*wire_scale}
Cw_c     c        vss  {0.15f*wire_scale}
Cw_fb    fb       vss  {0.15f*wire_scale}
Cw_en_b  en_b     vss  {0.15f*wire_scale}

.ends outbuf
