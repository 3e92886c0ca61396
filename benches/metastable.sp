niala-mdac metastable: reference multiplexer with a comparator left undecided through p2
* ---------------------------------------------------------------------------
* metastable: the decode of mdac_sw with a comparator undecided (review F7)
* ---------------------------------------------------------------------------
* The decode selects nothing while a comparator is undecided, and follows a
* late decision only when it comes.
* mdac_sw with mdac_caps and the four bootstrapped sampling switches of the
* stage, driven by bench sources. Clock phases at 50 MHz with clkgen's
* slow-corner timing at every corner: p1e falls 10.0 ns into the cycle, p1
* 0.5 ns later, p2 rises 0.6 ns after p1 and falls at 20.1 ns, p1 and p1e
* rise 0.6 ns after that (50 ps edges; the vcm sample switch is off before
* p2 even at slow_cold). The comparators' rails (dh/dhb: +0.1 V
* comparator, dl/dlb: -0.1 V) as the strobe gives them: both low in reset,
* one rising 0.5 ns after p1e falls, both back low 0.1 ns after p1e rises.
* The amplifier outputs are held at vcm (0.6 V) through 100 ohm each;
* vrefp/vrefn 0.8/0.4 V through 10 ohm with 20 pF to ground at each pin
* (the stage's reference pins), vbn 0.45 V; the input is +0.15 V
* differential through 25 ohm a side (the stage's input pins; D = +1 where
* decided).
* Cycles k = 0..5, cycle k from 20k ns, its p2 from 20k + 11.1 ns:
*   0, 1  warm-up, both decided, D = +1
*   a (2) both decided, D = +1: selp, the reference switches to vrefp/vrefn
*   b (3) +0.1 V comparator undecided (dh = dhb = 0 through p2), dl = 1
*   c (4) both undecided
*   d (5) dl = 1 decided; the +0.1 V comparator decides late, dhb rising at
*         20k + 15.5 ns (the middle of p2): D = 0, sel0 must rise then
* Figures, over each p2 (11.1 to 20.05 ns into its cycle):
*   X_selp_max_v, X_selm_max_v, X_sel0_max_v  largest select line (mdac_sw's
*         inner nets xsw.selp, xsw.selm, xsw.sel0)
*   X_selpb_min_v, X_selmb_min_v, X_sel0b_min_v  lowest complement
*   X_q_refp_fc, X_q_refn_fc, X_q_vcm_fc  charge delivered by the vrefp,
*         vrefn and vcm sources (in p2 only the reference switches reach
*         them; vrefp and vrefn behind their 10 ohm and 20 pF),
*         X_i_ref_max_ua the largest of their currents
*   X_dbsp_mv, X_dbsn_mv  change of each Cs bottom plate from 13.0 ns (the
*         Cf switch settled) to the end of p2: a floating plate holds
*   a_sel_delay_ns  from p2 to selp in the decided cycle (both at vdd/2)
*   d_sel0_early_max_v  sel0's largest level in cycle d before the rail's
*         rise; d_sel_delay_ns from dhb to sel0 (both at vdd/2);
*         d_selp_max_v, d_selm_max_v the lines that must stay low
* The transient starts from rest (uic) with the supply ramped; it is put on
* a 10 ps grid. A crossing that is not strictly inside its window stops the
* bench with an error (no figure is read from a failed measurement).

* --- parameters ------------------------------------------------------------
.param vcmv=0.6 vrp=0.8 vrn=0.4 vbnv=0.45 vind=0.15

* --- sources ---------------------------------------------------------------
Vdd   vdd   0 PWL(0 0 2n {vdd})
Vp1   p1    0 PULSE(0 {vdd} 0.7n 50p 50p 9.75n 20n)
Vp1b  p1b   0 PULSE({vdd} 0 0.7n 50p 50p 9.75n 20n)
Vp1e  p1e   0 PULSE(0 {vdd} 0.7n 50p 50p 9.25n 20n)
Vp1eb p1eb  0 PULSE({vdd} 0 0.7n 50p 50p 9.25n 20n)
Vp2   p2    0 PULSE(0 {vdd} 11.1n 50p 50p 8.95n 20n)
Vp2b  p2b   0 PULSE({vdd} 0 11.1n 50p 50p 8.95n 20n)
* comparator rails: decided in cycles 0 to 2 (dh, dl), undecided dh in 3
* and 4, undecided dl in 4, late dhb in 5
Vdh   dh    0 PWL(0 0 10.5n 0 10.55n {vdd} 20.8n {vdd} 20.85n 0
+ 30.5n 0 30.55n {vdd} 40.8n {vdd} 40.85n 0 50.5n 0 50.55n {vdd} 60.8n {vdd} 60.85n 0)
Vdhb  dhb   0 PWL(0 0 115.5n 0 115.55n {vdd} 120.8n {vdd} 120.85n 0)
Vdl   dl    0 PWL(0 0 10.5n 0 10.55n {vdd} 20.8n {vdd} 20.85n 0
+ 30.5n 0 30.55n {vdd} 40.8n {vdd} 40.85n 0 50.5n 0 50.55n {vdd} 60.8n {vdd} 60.85n 0
+ 70.5n 0 70.55n {vdd} 80.8n {vdd} 80.85n 0 110.5n 0 110.55n {vdd} 120.8n {vdd} 120.85n 0)
Vdlb  dlb   0 0
Vcm   vcm   0 {vcmv}
Vrp   vrefp_s 0 {vrp}
Vrn   vrefn_s 0 {vrn}
Rrp   vrefp_s vrefp 10               $ reference pin impedance
Rrn   vrefn_s vrefn 10
Crp   vrefp 0 20p                    $ reference decoupling at the pin
Crn   vrefn 0 20p
Vbn   vbn   0 {vbnv}
Vinp  vinp_s 0 {vcmv + vind/2}
Vinn  vinn_s 0 {vcmv - vind/2}
Rinp  vinp_s vinp 25                 $ input pin impedance
Rinn  vinn_s vinn 25
Vout  vo    0 {vcmv}
Rop   vo    voutp 100
Ron   vo    voutn 100

* --- DUT -------------------------------------------------------------------
XBSP  vinp  bsp p1 p1b vdd 0 bootsw
XBFP  vinp  bfp p1 p1b vdd 0 bootsw
XBSN  vinn  bsn p1 p1b vdd 0 bootsw
XBFN  vinn  bfn p1 p1b vdd 0 bootsw
XCAP  vxp   vxn bsp bsn bfp bfn mdac_caps
XSW   vxp   vxn bsp bsn bfp bfn voutp voutn vrefp vrefn vcm vbn
+     dh dhb dl dlb dhq dlq p1 p1b p1e p1eb p2 p2b vdd 0 mdac_sw

* --- control ---------------------------------------------------------------
.control
set noaskquit
save v(xsw.selp) v(xsw.selm) v(xsw.sel0) v(xsw.selpb) v(xsw.selmb) v(xsw.sel0b)
+ i(vrp) i(vrn) i(vcm) v(bsp) v(bsn) v(dhb) v(p2) v(vdd)
tran 10p 121n 0 10p uic
linearize
if length(time) lt 12101
  echo "error: transient stopped early"
  quit 1
end
let vd = v(vdd)[12000]
let dt = 1e-11
let nbad = 0
* p2 windows (indices of the 10 ps grid): a 51.1-60.05, b 71.1-80.05,
* c 91.1-100.05, d 111.1-120.05 ns
let w0 = vector(4)
let w1 = vector(4)
let w0[0] = 5110
let w1[0] = 6005
let w0[1] = 7110
let w1[1] = 8005
let w0[2] = 9110
let w1[2] = 10005
let w0[3] = 11110
let w1[3] = 12005
let k = 0
foreach cy a b c d
  let i0 = w0[k]
  let i1 = w1[k]
  let s1 = vecmax(v(xsw.selp)[i0,i1])
  let s2 = vecmax(v(xsw.selm)[i0,i1])
  let s3 = vecmax(v(xsw.sel0)[i0,i1])
  let s4 = vecmin(v(xsw.selpb)[i0,i1])
  let s5 = vecmin(v(xsw.selmb)[i0,i1])
  let s6 = vecmin(v(xsw.sel0b)[i0,i1])
  let q1 = -1e15*dt*(i1 - i0 + 1)*mean(i(vrp)[i0,i1])
  let q2 = -1e15*dt*(i1 - i0 + 1)*mean(i(vrn)[i0,i1])
  let q3 = -1e15*dt*(i1 - i0 + 1)*mean(i(vcm)[i0,i1])
  let im = vector(3)
  let im[0] = vecmax(abs(i(vrp)[i0,i1]))
  let im[1] = vecmax(abs(i(vrn)[i0,i1]))
  let im[2] = vecmax(abs(i(vcm)[i0,i1]))
  let imx = 1e6*vecmax(im)
  let j0 = i0 + 190
  let db1 = 1e3*(v(bsp)[i1] - v(bsp)[j0])
  let db2 = 1e3*(v(bsn)[i1] - v(bsn)[j0])
  echo "{$cy}_selp_max_v = $&s1"
  echo "{$cy}_selm_max_v = $&s2"
  echo "{$cy}_sel0_max_v = $&s3"
  echo "{$cy}_selpb_min_v = $&s4"
  echo "{$cy}_selmb_min_v = $&s5"
  echo "{$cy}_sel0b_min_v = $&s6"
  echo "{$cy}_q_refp_fc = $&q1"
  echo "{$cy}_q_refn_fc = $&q2"
  echo "{$cy}_q_vcm_fc = $&q3"
  echo "{$cy}_i_ref_max_ua = $&imx"
  echo "{$cy}_dbsp_mv = $&db1"
  echo "{$cy}_dbsn_mv = $&db2"
  let k = k + 1
end
* cycle a: p2 and selp crossings at vdd/2 between 50.9 and 60.05 ns
let n_p = 916*mean(v(p2)[5090,6005] gt 0.5*vd)
let n_a = 916*mean(v(xsw.selp)[5090,6005] gt 0.5*vd)
if n_p lt 1
  let nbad = nbad + 1
end
if n_p gt 914
  let nbad = nbad + 1
end
if n_a lt 1
  let nbad = nbad + 1
end
if n_a gt 914
  let nbad = nbad + 1
end
* cycle d: rail and sel0 crossings at vdd/2 between 111.1 and 120.05 ns
let e_max = vecmax(v(xsw.sel0)[11110,11550])
let n_r = 896*mean(v(dhb)[11110,12005] gt 0.5*vd)
let n_s = 896*mean(v(xsw.sel0)[11110,12005] gt 0.5*vd)
if n_r lt 1
  let nbad = nbad + 1
end
if n_r gt 894
  let nbad = nbad + 1
end
if n_s lt 1
  let nbad = nbad + 1
end
if n_s gt 894
  let nbad = nbad + 1
end
if nbad gt 0
  echo "error: $&nbad crossings fell outside their windows"
  quit 1
end
let dla = 0.01*(n_p - n_a)
let dly = 0.01*(n_r - n_s)
echo "a_sel_delay_ns = $&dla"
echo "d_sel0_early_max_v = $&e_max"
echo "d_sel_delay_ns = $&dly"
.endc
.end
