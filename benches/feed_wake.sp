ring feed wake from standby with the bias on (from the repository root: make bench-feed_wake)
* ==============================================================================
*  feed_wake.sp - ring feed current at release from standby
* ==============================================================================

* Corner. For ss use 0.665, 1.2, 125 and 7nm_SS.pm, for ff 0.735, 0.8, -40
* and 7nm_FF.pm.
.param vdd=0.7 wire_scale=1 res_scale=1 cap_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include analog/bias.sp
.include analog/vco.sp
.include analog/ilfd.sp

* Gear, because nothing here oscillates and trap rang from step to step on
* the held ring's current after the edge (feed failure log 2).
.options method=gear rshunt=1e9

* range 7, band 15, mid-window
.param r2=1 r1=1 r0=1 fraction=0.5
.csparam vsup={vdd}

* ------------------------------------------------------------------------------
*  Supply, codes and enable
* ------------------------------------------------------------------------------

vsupply   vdd      0        {vdd}
vbias_en  en_bias  0        {vdd}
vctl      vctrl    0        {fraction*vdd}
vbyp      byp      0        0
vb4       band4    0        0
vb3       band3    0        {vdd}
vb2       band2    0        {vdd}
vb1       band1    0        {vdd}
vb0       band0    0        {vdd}
vr2       range2   0        {r2*vdd}
vr1       range1   0        {r1*vdd}
vr0       range0   0        {r0*vdd}

* The transient starts from standby, and en rises at 20 ns through two kit
* inverters from a 20 ps source edge. ven_op lifts the source for the first
* operating point only, which gives the settled value with the ring enabled.
* The source drives the first gates directly, because a 1 kohm source
* resistor stopped the run at the edge (feed failure log 3).
ven       en_pwl   0        pwl(0 0 20n 0 20.02n {vdd})
ven_op    en_in    en_pwl   {vdd}
Nen1_p    en_mid   en_in    vdd   vdd  pmos_lvt  l=20n  nfin=4
Nen1_n    en_mid   en_in    0     0    nmos_lvt  l=20n  nfin=4
Nen2_p    en       en_mid   vdd   vdd  pmos_lvt  l=20n  nfin=8
Nen2_n    en       en_mid   0     0    nmos_lvt  l=20n  nfin=8

* A corner every 2 ps from 20 ps before the source edge to 620 ps after it,
* then every 10 ps to 3 ns after it, holds the step small while the driver,
* the drain switches and the drains move. With only the step limit the run
* stopped on the driver's nodes (feed failure log 3).
Vgrid     grid     0        pwl(
+ 19.98n 0 19.982n 0 19.984n 0 19.986n 0 19.988n 0 19.99n 0 19.992n 0 19.994n 0
+ 19.996n 0 19.998n 0 20n 0 20.002n 0 20.004n 0 20.006n 0 20.008n 0 20.01n 0 20.012n 0
+ 20.014n 0 20.016n 0 20.018n 0 20.02n 0 20.022n 0 20.024n 0 20.026n 0 20.028n 0
+ 20.03n 0 20.032n 0 20.034n 0 20.036n 0 20.038n 0 20.04n 0 20.042n 0 20.044n 0
+ 20.046n 0 20.048n 0 20.05n 0 20.052n 0 20.054n 0 20.056n 0 20.058n 0 20.06n 0
+ 20.062n 0 20.064n 0 20.066n 0 20.068n 0 20.07n 0 20.072n 0 20.074n 0 20.076n 0
+ 20.078n 0 20.08n 0 20.082n 0 20.084n 0 20.086n 0 20.088n 0 20.09n 0 20.092n 0
+ 20.094n 0 20.096n 0 20.098n 0 20.1n 0 20.102n 0 20.104n 0 20.106n 0 20.108n 0 20.11n 0
+ 20.112n 0 20.114n 0 20.116n 0 20.118n 0 20.12n 0 20.122n 0 20.124n 0 20.126n 0
+ 20.128n 0 20.13n 0 20.132n 0 20.134n 0 20.136n 0 20.138n 0 20.14n 0 20.142n 0
+ 20.144n 0 20.146n 0 20.148n 0 20.15n 0 20.152n 0 20.154n 0 20.156n 0 20.158n 0
+ 20.16n 0 20.162n 0 20.164n 0 20.166n 0 20.168n 0 20.17n 0 20.172n 0 20.174n 0
+ 20.176n 0 20.178n 0 20.18n 0 20.182n 0 20.184n 0 20.186n 0 20.188n 0 20.19n 0
+ 20.192n 0 20.194n 0 20.196n 0 20.198n 0 20.2n 0 20.202n 0 20.204n 0 20.206n 0
+ 20.208n 0 20.21n 0 20.212n 0 20.214n 0 20.216n 0 20.218n 0 20.22n 0 20.222n 0
+ 20.224n 0 20.226n 0 20.228n 0 20.23n 0 20.232n 0 20.234n 0 20.236n 0 20.238n 0
+ 20.24n 0 20.242n 0 20.244n 0 20.246n 0 20.248n 0 20.25n 0 20.252n 0 20.254n 0
+ 20.256n 0 20.258n 0 20.26n 0 20.262n 0 20.264n 0 20.266n 0 20.268n 0 20.27n 0
+ 20.272n 0 20.274n 0 20.276n 0 20.278n 0 20.28n 0 20.282n 0 20.284n 0 20.286n 0
+ 20.288n 0 20.29n 0 20.292n 0 20.294n 0 20.296n 0 20.298n 0 20.3n 0 20.302n 0 20.304n 0
+ 20.306n 0 20.308n 0 20.31n 0 20.312n 0 20.314n 0 20.316n 0 20.318n 0 20.32n 0
+ 20.322n 0 20.324n 0 20.326n 0 20.328n 0 20.33n 0 20.332n 0 20.334n 0 20.336n 0
+ 20.338n 0 20.34n 0 20.342n 0 20.344n 0 20.346n 0 20.348n 0 20.35n 0 20.352n 0
+ 20.354n 0 20.356n 0 20.358n 0 20.36n 0 20.362n 0 20.364n 0 20.366n 0 20.368n 0
+ 20.37n 0 20.372n 0 20.374n 0 20.376n 0 20.378n 0 20.38n 0 20.382n 0 20.384n 0
+ 20.386n 0 20.388n 0 20.39n 0 20.392n 0 20.394n 0 20.396n 0 20.398n 0 20.4n 0 20.402n 0
+ 20.404n 0 20.406n 0 20.408n 0 20.41n 0 20.412n 0 20.414n 0 20.416n 0 20.418n 0
+ 20.42n 0 20.422n 0 20.424n 0 20.426n 0 20.428n 0 20.43n 0 20.432n 0 20.434n 0
+ 20.436n 0 20.438n 0 20.44n 0 20.442n 0 20.444n 0 20.446n 0 20.448n 0 20.45n 0
+ 20.452n 0 20.454n 0 20.456n 0 20.458n 0 20.46n 0 20.462n 0 20.464n 0 20.466n 0
+ 20.468n 0 20.47n 0 20.472n 0 20.474n 0 20.476n 0 20.478n 0 20.48n 0 20.482n 0
+ 20.484n 0 20.486n 0 20.488n 0 20.49n 0 20.492n 0 20.494n 0 20.496n 0 20.498n 0 20.5n 0
+ 20.502n 0 20.504n 0 20.506n 0 20.508n 0 20.51n 0 20.512n 0 20.514n 0 20.516n 0
+ 20.518n 0 20.52n 0 20.522n 0 20.524n 0 20.526n 0 20.528n 0 20.53n 0 20.532n 0
+ 20.534n 0 20.536n 0 20.538n 0 20.54n 0 20.542n 0 20.544n 0 20.546n 0 20.548n 0
+ 20.55n 0 20.552n 0 20.554n 0 20.556n 0 20.558n 0 20.56n 0 20.562n 0 20.564n 0
+ 20.566n 0 20.568n 0 20.57n 0 20.572n 0 20.574n 0 20.576n 0 20.578n 0 20.58n 0
+ 20.582n 0 20.584n 0 20.586n 0 20.588n 0 20.59n 0 20.592n 0 20.594n 0 20.596n 0
+ 20.598n 0 20.6n 0 20.62n 0 20.63n 0 20.64n 0 20.65n 0 20.66n 0 20.67n 0 20.68n 0
+ 20.69n 0 20.7n 0 20.71n 0 20.72n 0 20.73n 0 20.74n 0 20.75n 0 20.76n 0 20.77n 0
+ 20.78n 0 20.79n 0 20.8n 0 20.81n 0 20.82n 0 20.83n 0 20.84n 0 20.85n 0 20.86n 0
+ 20.87n 0 20.88n 0 20.89n 0 20.9n 0 20.91n 0 20.92n 0 20.93n 0 20.94n 0 20.95n 0
+ 20.96n 0 20.97n 0 20.98n 0 20.99n 0 21n 0 21.01n 0 21.02n 0 21.03n 0 21.04n 0 21.05n 0
+ 21.06n 0 21.07n 0 21.08n 0 21.09n 0 21.1n 0 21.11n 0 21.12n 0 21.13n 0 21.14n 0
+ 21.15n 0 21.16n 0 21.17n 0 21.18n 0 21.19n 0 21.2n 0 21.21n 0 21.22n 0 21.23n 0
+ 21.24n 0 21.25n 0 21.26n 0 21.27n 0 21.28n 0 21.29n 0 21.3n 0 21.31n 0 21.32n 0
+ 21.33n 0 21.34n 0 21.35n 0 21.36n 0 21.37n 0 21.38n 0 21.39n 0 21.4n 0 21.41n 0
+ 21.42n 0 21.43n 0 21.44n 0 21.45n 0 21.46n 0 21.47n 0 21.48n 0 21.49n 0 21.5n 0
+ 21.51n 0 21.52n 0 21.53n 0 21.54n 0 21.55n 0 21.56n 0 21.57n 0 21.58n 0 21.59n 0
+ 21.6n 0 21.61n 0 21.62n 0 21.63n 0 21.64n 0 21.65n 0 21.66n 0 21.67n 0 21.68n 0
+ 21.69n 0 21.7n 0 21.71n 0 21.72n 0 21.73n 0 21.74n 0 21.75n 0 21.76n 0 21.77n 0
+ 21.78n 0 21.79n 0 21.8n 0 21.81n 0 21.82n 0 21.83n 0 21.84n 0 21.85n 0 21.86n 0
+ 21.87n 0 21.88n 0 21.89n 0 21.9n 0 21.91n 0 21.92n 0 21.93n 0 21.94n 0 21.95n 0
+ 21.96n 0 21.97n 0 21.98n 0 21.99n 0 22n 0 22.01n 0 22.02n 0 22.03n 0 22.04n 0 22.05n 0
+ 22.06n 0 22.07n 0 22.08n 0 22.09n 0 22.1n 0 22.11n 0 22.12n 0 22.13n 0 22.14n 0
+ 22.15n 0 22.16n 0 22.17n 0 22.18n 0 22.19n 0 22.2n 0 22.21n 0 22.22n 0 22.23n 0
+ 22.24n 0 22.25n 0 22.26n 0 22.27n 0 22.28n 0 22.29n 0 22.3n 0 22.31n 0 22.32n 0
+ 22.33n 0 22.34n 0 22.35n 0 22.36n 0 22.37n 0 22.38n 0 22.39n 0 22.4n 0 22.41n 0
+ 22.42n 0 22.43n 0 22.44n 0 22.45n 0 22.46n 0 22.47n 0 22.48n 0 22.49n 0 22.5n 0
+ 22.51n 0 22.52n 0 22.53n 0 22.54n 0 22.55n 0 22.56n 0 22.57n 0 22.58n 0 22.59n 0
+ 22.6n 0 22.61n 0 22.62n 0 22.63n 0 22.64n 0 22.65n 0 22.66n 0 22.67n 0 22.68n 0
+ 22.69n 0 22.7n 0 22.71n 0 22.72n 0 22.73n 0 22.74n 0 22.75n 0 22.76n 0 22.77n 0
+ 22.78n 0 22.79n 0 22.8n 0 22.81n 0 22.82n 0 22.83n 0 22.84n 0 22.85n 0 22.86n 0
+ 22.87n 0 22.88n 0 22.89n 0 22.9n 0 22.91n 0 22.92n 0 22.93n 0 22.94n 0 22.95n 0
+ 22.96n 0 22.97n 0 22.98n 0 22.99n 0 23n 0
+ )
Rgrid     grid     0        1k

* ------------------------------------------------------------------------------
*  Bias, ring and divide-by-2
* ------------------------------------------------------------------------------

Xbias     en_bias iring itail iunit vlo vhi
+         tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+         vdd 0  bias
Nld_tail  itail    itail    0     0    nmos_lvt  l=60n  nfin=4
Nld_unit  iunit    iunit    0     0    nmos_lvt  l=60n  nfin=2

Xvco      vctrl band4 band3 band2 band1 band0 range2 range1 range0 iring en byp inj_p inj_n pfix ptune vdd 0 vco

* The divide-by-2 wakes on the same enable, so its drain switches kick pfix
* too. Its outputs carry buffer-sized loads.
Xilfd     inj_p inj_n pfix ptune band4 band3 band2 band1 band0 range2 range1 range0 en
+         ilfd_i ilfd_q ilfd_ib ilfd_qb vdd 0 ilfd
Cl_i      ilfd_i   0        2f
Cl_q      ilfd_q   0        2f
Cl_ib     ilfd_ib  0        2f
Cl_qb     ilfd_qb  0        2f

* Both oscillators are held so that a microsecond costs few points. ring1
* and the divide-by-2's i sit at ground, and every array current of the ring
* flows from vring through stage 1 into vhold.
vhold     xvco.ring1  0     0
vhold_d   ilfd_i_h    0     0
Rhold_d   ilfd_i      ilfd_i_h  1

Cw_en_mid en_mid   0        {0.15f*wire_scale}
Cw_en     en       0        {0.15f*wire_scale}
Cw_iring  iring    0        {0.15f*wire_scale}
Cw_itail  itail    0        {0.15f*wire_scale}
Cw_iunit  iunit    0        {0.15f*wire_scale}
Cw_pfix   pfix     0        {0.15f*wire_scale}
Cw_ptune  ptune    0        {0.15f*wire_scale}
Cw_inj_p  inj_p    0        {0.15f*wire_scale}
Cw_inj_n  inj_n    0        {0.15f*wire_scale}

* ------------------------------------------------------------------------------
*  Wake and checks
* ------------------------------------------------------------------------------

* Release is read 10 ns after the source edge, once the drains have settled,
* and the window runs 1 us from the edge. The feed must stay within 0.2 % of
* its settled value over the window. A missed figure or a run that stopped
* early exits with code 1.

.control
op
let i_settled = abs(i(vhold))
let pfix_settled = v(pfix)
set i_settled = "$&i_settled"
set pfix_settled = "$&pfix_settled"
alter ven_op dc = 0
tran 10p 1.03u 0 1n
let i_feed = abs(i(vhold))
let dev_pct = 100*(i_feed/$i_settled - 1)
let at_release = -1
let at_100n = -1
let at_1u = -1
let worst_low = -1
let worst_high = -1
let pfix_step_mv = -1
meas tran at_release find dev_pct at=30n
meas tran at_100n find dev_pct at=120n
meas tran at_1u find dev_pct at=1.02u
meas tran worst_low min dev_pct from=30n to=1.02u
meas tran worst_high max dev_pct from=30n to=1.02u
meas tran pfix_release find v(pfix) at=30n
let pfix_step_mv = 1e3*(pfix_release - $pfix_settled)
let i_settled_ma = 1e3*$i_settled
echo "feed_settled_ma $&i_settled_ma"
echo "feed_release_pct $&at_release"
echo "feed_100ns_pct $&at_100n"
echo "feed_1us_pct $&at_1u"
echo "feed_window_min_pct $&worst_low"
echo "feed_window_max_pct $&worst_high"
echo "pfix_step_mv $&pfix_step_mv"
let bad = 0
if time[length(time)-1] lt 1.0299u
  let bad = 1
end
if abs(worst_low) gt 0.2
  let bad = 1
end
if abs(worst_high) gt 0.2
  let bad = 1
end
if worst_low lt -99
  let bad = 1
end
if bad gt 0
  echo "FAIL: ring feed not within 0.2 % of its settled value over the wake"
  quit 1
end
echo "feed_wake: within 0.2 %"
quit 0
.endc

.end
