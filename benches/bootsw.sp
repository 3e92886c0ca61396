niala-mdac bootsw: on-resistance, terminal-pair stress, current, turn-off, hold, charge from a weak input
* ---------------------------------------------------------------------------
* bootsw: one bootstrapped switch on its sampling capacitor, a weak-input copy
* ---------------------------------------------------------------------------
* One bootsw driving its 250 fF cap_cmim sampling capacitor, its input
* through 25 ohm (the stage's input pin), clocked as by clkgen (50 MHz,
* sampling phase 9.3 ns high, clk and clkb complementary, 50 ps edges:
* clkgen inside the stage drives them, so no source impedance). in is the
* switch's own terminal, behind the 25 ohm. Time plan (on phase k runs from
* 10 + 20k ns to 19.3 + 20k ns):
*   0 to 50 ns     off, then two on phases at in = 0.6 V: cb reaches its
*                  steady state
*   k = 2..9       Ron staircase: in = 0.25 + 0.1(k-2) V (changed mid
*                  off-phase); in each on phase dv = v(out) - v(in) is read
*                  at +4.5 ns with no current and at +8.3 ns with 20 uA
*                  forced into out: Ron = (dv1 - dv0) / 20 uA
*   205 to 325 ns  full-swing sine, 0.6 +- 0.35 V at 25 MHz: every on phase
*                  holds an extreme; mean supply current over these 6 periods
*   339.3 to 350   hold: switch off, in moves +0.2 V and -0.2 V; out must
*                  hold
* Figures
*   t_off_ns       from clk's fall (50 %) until the main switch's vgs is below
*                  0.2 V, at the off edges of in = 0.25 V (59.3 ns) and
*                  in = 0.6 V (339.3 ns); the next phase (p2) may drive out
*                  0.25 ns (fast) to 0.6 ns (slow) after clk falls
*   vstress_max_v  every gate-source, gate-drain, drain-source and gate-bulk
*                  voltage of every device, from 10 ns to the end (staircase
*                  at 0.95 V, sine, hold)
*   q_in_fc        weak input (a second bootsw, xweak, on a supply of its
*                  own): in = a bias node as in the stage's top-plate reset,
*                  0.5 V through 5 kohm with 0.7 pF to vss, out = 0.5 pF, the
*                  same clock; the charge the ideal source behind the 5 kohm
*                  delivers per cycle over the last five (245 to 345 ns, mid
*                  off-phase to mid off-phase)
*   dv_in_mv       step of the weak node across the last turn-off (clk falls
*                  at 339.3 ns), its largest excursion within 1 ns (negative:
*                  charge drawn); the weak node recovers with 3.5 ns

* --- sources ---------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vclk  clk   0 pulse(0 {vdd} 10n 50p 50p 9.25n 20n)
Vclkb clkb  0 pulse({vdd} 0 10n 50p 50p 9.25n 20n)
* input: 0.6 V warm-up, staircase, sine, hold excursion
Vst   st    0 pwl(0 0.6 45n 0.6 46n 0.25 65n 0.25 66n 0.35 85n 0.35 86n 0.45
+ 105n 0.45 106n 0.55 125n 0.55 126n 0.65 145n 0.65 146n 0.75 165n 0.75 166n 0.85
+ 185n 0.85 186n 0.95 201n 0.95 203n 0.6 340.5n 0.6 343n 0.8 345.5n 0.4 348n 0.6)
Bin   in_s  0 v = v(st) + 0.35*sin(2*pi*25e6*(time-205n))*u(time-205n)*u(325n-time)
Rin   in_s  in 25                    $ input pin impedance
* Ron probe current: 20 uA into out from +5 to +8.5 ns of each staircase on phase
Iron  0     out pulse(0 20u 55n 0.2n 0.2n 3.3n 20n 8)

* --- DUT -------------------------------------------------------------------
Xdut  in    out clk clkb vdd 0 bootsw
Xcs   out   0   cap_cmim w=12.91u l=12.91u $ sampling capacitor: 250 fF

* --- DUT: weak-input copy on a bias node (0.5 V, 5 kohm, 0.7 pF) ----------
Vddw  vddw  0 {vdd}
Vbias vb    0 0.5
Rw    vb    inw 5k
Cw    inw   0   0.7p
Xweak inw   outw clk clkb vddw 0 bootsw
Cwo   outw  0   0.5p

* --- probes: yardstick for the logic glitches ------------------------------
* two kit inverters in a chain on the same clock, lightly loaded, on a
* supply of their own; their worst terminal pair is vstress_inv_v
Vddr  vddr  0 {vdd}
Xr1   r1    clk vddr 0 sg13g2_inv_1
Xr2   r2    r1  vddr 0 sg13g2_inv_1
Cr2   r2    0   2f

* --- control ---------------------------------------------------------------
.control
set noaskquit
save v(out) v(xdut.g) v(in) v(xdut.b) v(xdut.bi) v(xdut.sn) v(xdut.isn) v(clk) v(xdut.sp) v(xdut.isp) v(vdd) v(clkb) v(xdut.nb) v(xdut.snm) v(xdut.spm) v(xdut.nbb) v(xdut.n1d) v(xdut.nbm) v(xdut.n1x) v(xdut.n1) v(xdut.n1y) v(xdut.n1z) v(xdut.t) v(xdut.xg) v(xdut.na) v(xdut.nam) v(r1) v(r2) i(vdd) v(inw) v(outw) i(vbias)
tran 10p 351n 0 10p
* uniform 10 ps grid: sample k is at k*10 ps (figures are read by index, no .meas)
linearize
let npts = length(time)
if npts lt 35101
  echo "error: transient stopped early"
  quit 1
end

* Ron staircase: dv = v(out) - v(in) at +4.5 ns (no current) and +8.3 ns
* (20 uA)
let dv = v(out) - v(in)
let vgs = v(xdut.g) - v(in)
let ron = vector(8)
let vgson = vector(8)
let k = 0
while k lt 8
  let ia = 5000 + 2000*k + 450
  let ib = 5000 + 2000*k + 830
  let ron[k] = (dv[ib] - dv[ia])/20u
  let vgson[k] = vgs[ia]
  let k = k + 1
end
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let ron_flat = 100*(ron_max - ron_min)/ron_min
echo "Ron per level 0.25..0.95 V (ohm):" $&ron
echo "main switch vgs per level (V):" $&vgson

* mean supply current over the sine, 205 to 325 ns (6 periods)
let ivdd = i(vdd)
let i_ua = -1e6*mean(ivdd[20500,32500])

* turn-off time: points with vgs above 0.2 V after the off edge, 10 ps each
let voff = v(xdut.g) - v(in)
let toff1 = 0.01*201*mean(voff[5930,6130] gt 0.2) - 0.025
let toff2 = 0.01*201*mean(voff[33930,34130] gt 0.2) - 0.025
let t_off = 0.5*(toff1 + toff2 + abs(toff1 - toff2))
echo "turn-off at in = 0.25 V and 0.6 V (ns):" $&toff1 $&toff2

* stress from 10 ns on: per device, max |vgs|, |vgd|, |vds|, |vgb|
let n_out = v(out)
let n_g = v(xdut.g)
let n_in = v(in)
let n_b = v(xdut.b)
let n_bi = v(xdut.bi)
let n_sn = v(xdut.sn)
let n_isn = v(xdut.isn)
let n_clk = v(clk)
let n_sp = v(xdut.sp)
let n_isp = v(xdut.isp)
let n_vdd = v(vdd)
let n_clkb = v(clkb)
let n_nb = v(xdut.nb)
let n_snm = v(xdut.snm)
let n_spm = v(xdut.spm)
let n_nbb = v(xdut.nbb)
let n_n1d = v(xdut.n1d)
let n_nbm = v(xdut.nbm)
let n_n1x = v(xdut.n1x)
let n_n1 = v(xdut.n1)
let n_n1y = v(xdut.n1y)
let n_n1z = v(xdut.n1z)
let n_t = v(xdut.t)
let n_xg = v(xdut.xg)
let n_na = v(xdut.na)
let n_nam = v(xdut.nam)
let z = 0*n_vdd
let smax = 0
* device    d       g       s       b
*  msw      out     g       in      vss      boosted gate: gate-bulk reported apart
*  min      b       g       bi      vss      boosted gate: gate-bulk reported apart
*  misn1    in      sn      isn     vss
*  misn2    isn     clk     bi      vss
*  misp1    in      sp      isp     vdd
*  misp2    isp     clkb    bi      vdd
*  mbi      bi      nb      vss     vss
*  msnp1    sn      clk     vdd     vdd
*  msnp2    sn      nb      vdd     vdd
*  msnn1    sn      clk     snm     vss
*  msnn2    snm     nb      vss     vss
*  mspp1    spm     nbb     vdd     vdd
*  mspp2    sp      clkb    spm     vdd
*  mspn1    sp      clkb    vss     vss
*  mspn2    sp      nbb     vss     vss
*  csn      vss     sn      vss     vss
*  csp      vss     sp      vss     vss
*  mbbn     nbb     nb      vss     vss
*  mbbp     nbb     nb      vdd     vdd
*  mbot     b       nb      vss     vss
*  mnbp1    nb      clk     vdd     vdd
*  mnbp2    nb      n1d     vdd     vdd
*  mnbn1    nb      n1d     nbm     vss
*  mnbn2    nbm     clk     vss     vss
*  md1n     n1x     n1      vss     vss
*  md1p     n1x     n1      vdd     vdd
*  md3n     n1y     n1x     vss     vss
*  md3p     n1y     n1x     vdd     vdd
*  md4n     n1z     n1y     vss     vss
*  md4p     n1z     n1y     vdd     vdd
*  md2n     n1d     n1z     vss     vss
*  md2p     n1d     n1z     vdd     vdd
*  mchg     t       g       vdd     t
*  mtop     g       xg      t       t
*  mx       xg      n1      vdd     vdd
*  mkick    xg      n1      b       vss
*  mkick2   xg      g       b       vss      boosted gate: gate-bulk reported apart
*  cx       vss     xg      vss     vss
*  mdis     g       vdd     n1      vss
*  mdan     na      clk     vss     vss
*  mdap     na      clk     nam     vdd
*  mdap2    nam     vss     vdd     vdd
*  mn1n     n1      na      vss     vss
*  mn1p     n1      na      vdd     vdd
*  mhelp    out     clkb    in      vdd
let k = 0
while k lt 45
  if k = 0
    set dname = msw
    let nd = n_out
    let ng = n_g
    let ns = n_in
    let nb = n_g
  end
  if k = 1
    set dname = min
    let nd = n_b
    let ng = n_g
    let ns = n_bi
    let nb = n_g
  end
  if k = 2
    set dname = misn1
    let nd = n_in
    let ng = n_sn
    let ns = n_isn
    let nb = z
  end
  if k = 3
    set dname = misn2
    let nd = n_isn
    let ng = n_clk
    let ns = n_bi
    let nb = z
  end
  if k = 4
    set dname = misp1
    let nd = n_in
    let ng = n_sp
    let ns = n_isp
    let nb = n_vdd
  end
  if k = 5
    set dname = misp2
    let nd = n_isp
    let ng = n_clkb
    let ns = n_bi
    let nb = n_vdd
  end
  if k = 6
    set dname = mbi
    let nd = n_bi
    let ng = n_nb
    let ns = z
    let nb = z
  end
  if k = 7
    set dname = msnp1
    let nd = n_sn
    let ng = n_clk
    let ns = n_vdd
    let nb = n_vdd
  end
  if k = 8
    set dname = msnp2
    let nd = n_sn
    let ng = n_nb
    let ns = n_vdd
    let nb = n_vdd
  end
  if k = 9
    set dname = msnn1
    let nd = n_sn
    let ng = n_clk
    let ns = n_snm
    let nb = z
  end
  if k = 10
    set dname = msnn2
    let nd = n_snm
    let ng = n_nb
    let ns = z
    let nb = z
  end
  if k = 11
    set dname = mspp1
    let nd = n_spm
    let ng = n_nbb
    let ns = n_vdd
    let nb = n_vdd
  end
  if k = 12
    set dname = mspp2
    let nd = n_sp
    let ng = n_clkb
    let ns = n_spm
    let nb = n_vdd
  end
  if k = 13
    set dname = mspn1
    let nd = n_sp
    let ng = n_clkb
    let ns = z
    let nb = z
  end
  if k = 14
    set dname = mspn2
    let nd = n_sp
    let ng = n_nbb
    let ns = z
    let nb = z
  end
  if k = 15
    set dname = csn
    let nd = z
    let ng = n_sn
    let ns = z
    let nb = z
  end
  if k = 16
    set dname = csp
    let nd = z
    let ng = n_sp
    let ns = z
    let nb = z
  end
  if k = 17
    set dname = mbbn
    let nd = n_nbb
    let ng = n_nb
    let ns = z
    let nb = z
  end
  if k = 18
    set dname = mbbp
    let nd = n_nbb
    let ng = n_nb
    let ns = n_vdd
    let nb = n_vdd
  end
  if k = 19
    set dname = mbot
    let nd = n_b
    let ng = n_nb
    let ns = z
    let nb = z
  end
  if k = 20
    set dname = mnbp1
    let nd = n_nb
    let ng = n_clk
    let ns = n_vdd
    let nb = n_vdd
  end
  if k = 21
    set dname = mnbp2
    let nd = n_nb
    let ng = n_n1d
    let ns = n_vdd
    let nb = n_vdd
  end
  if k = 22
    set dname = mnbn1
    let nd = n_nb
    let ng = n_n1d
    let ns = n_nbm
    let nb = z
  end
  if k = 23
    set dname = mnbn2
    let nd = n_nbm
    let ng = n_clk
    let ns = z
    let nb = z
  end
  if k = 24
    set dname = md1n
    let nd = n_n1x
    let ng = n_n1
    let ns = z
    let nb = z
  end
  if k = 25
    set dname = md1p
    let nd = n_n1x
    let ng = n_n1
    let ns = n_vdd
    let nb = n_vdd
  end
  if k = 26
    set dname = md3n
    let nd = n_n1y
    let ng = n_n1x
    let ns = z
    let nb = z
  end
  if k = 27
    set dname = md3p
    let nd = n_n1y
    let ng = n_n1x
    let ns = n_vdd
    let nb = n_vdd
  end
  if k = 28
    set dname = md4n
    let nd = n_n1z
    let ng = n_n1y
    let ns = z
    let nb = z
  end
  if k = 29
    set dname = md4p
    let nd = n_n1z
    let ng = n_n1y
    let ns = n_vdd
    let nb = n_vdd
  end
  if k = 30
    set dname = md2n
    let nd = n_n1d
    let ng = n_n1z
    let ns = z
    let nb = z
  end
  if k = 31
    set dname = md2p
    let nd = n_n1d
    let ng = n_n1z
    let ns = n_vdd
    let nb = n_vdd
  end
  if k = 32
    set dname = mchg
    let nd = n_t
    let ng = n_g
    let ns = n_vdd
    let nb = n_t
  end
  if k = 33
    set dname = mtop
    let nd = n_g
    let ng = n_xg
    let ns = n_t
    let nb = n_t
  end
  if k = 34
    set dname = mx
    let nd = n_xg
    let ng = n_n1
    let ns = n_vdd
    let nb = n_vdd
  end
  if k = 35
    set dname = mkick
    let nd = n_xg
    let ng = n_n1
    let ns = n_b
    let nb = z
  end
  if k = 36
    set dname = mkick2
    let nd = n_xg
    let ng = n_g
    let ns = n_b
    let nb = n_g
  end
  if k = 37
    set dname = cx
    let nd = z
    let ng = n_xg
    let ns = z
    let nb = z
  end
  if k = 38
    set dname = mdis
    let nd = n_g
    let ng = n_vdd
    let ns = n_n1
    let nb = z
  end
  if k = 39
    set dname = mdan
    let nd = n_na
    let ng = n_clk
    let ns = z
    let nb = z
  end
  if k = 40
    set dname = mdap
    let nd = n_na
    let ng = n_clk
    let ns = n_nam
    let nb = n_vdd
  end
  if k = 41
    set dname = mdap2
    let nd = n_nam
    let ng = z
    let ns = n_vdd
    let nb = n_vdd
  end
  if k = 42
    set dname = mn1n
    let nd = n_n1
    let ng = n_na
    let ns = z
    let nb = z
  end
  if k = 43
    set dname = mn1p
    let nd = n_n1
    let ng = n_na
    let ns = n_vdd
    let nb = n_vdd
  end
  if k = 44
    set dname = mhelp
    let nd = n_out
    let ng = n_clkb
    let ns = n_in
    let nb = n_vdd
  end
  let sgs = vecmax(abs(ng[1000,35100] - ns[1000,35100]))
  let sgd = vecmax(abs(ng[1000,35100] - nd[1000,35100]))
  let sds = vecmax(abs(nd[1000,35100] - ns[1000,35100]))
  let sgb = vecmax(abs(ng[1000,35100] - nb[1000,35100]))
  echo "stress $dname: gs $&sgs gd $&sgd ds $&sds gb $&sgb"
  let smax = 0.5*(smax + sgs + abs(smax - sgs))
  let smax = 0.5*(smax + sgd + abs(smax - sgd))
  let smax = 0.5*(smax + sds + abs(smax - sds))
  let smax = 0.5*(smax + sgb + abs(smax - sgb))
  let k = k + 1
end
* kit inverter yardstick: output to either rail, and input to output
let r1 = v(r1)
let r2 = v(r2)
let sr = vecmax(abs(r1[1000,35100] - n_vdd[1000,35100]))
let sr = 0.5*(sr + vecmax(abs(r1[1000,35100])) + abs(sr - vecmax(abs(r1[1000,35100]))))
let sr = 0.5*(sr + vecmax(abs(r2[1000,35100] - n_vdd[1000,35100])) + abs(sr - vecmax(abs(r2[1000,35100] - n_vdd[1000,35100]))))
let sr = 0.5*(sr + vecmax(abs(r2[1000,35100])) + abs(sr - vecmax(abs(r2[1000,35100]))))
let sr = 0.5*(sr + vecmax(abs(r2[1000,35100] - r1[1000,35100])) + abs(sr - vecmax(abs(r2[1000,35100] - r1[1000,35100]))))
let sr = 0.5*(sr + vecmax(abs(r1[1000,35100] - n_clk[1000,35100])) + abs(sr - vecmax(abs(r1[1000,35100] - n_clk[1000,35100]))))

* gate-bulk of the boosted NMOS (bulk vss): gate-to-channel is their vgs and vgd above
let gbboost = vecmax(abs(n_g[1000,35100]))

* hold: out from 1 ns after the off edge (its charge injection is over)
* to just before the next on edge, while in moves +0.2 V and -0.2 V
let hseg = n_out[34030,34990]
let hup = vecmax(hseg) - n_out[34030]
let hdn = n_out[34030] - vecmin(hseg)
let hold_mv = 1000*0.5*(hup + hdn + abs(hup - hdn))

* weak input: charge per cycle from the 0.5 V source, steps of inw
* (vbias's current flows from its + node through it: charge delivered = -i)
let ib = -i(vbias)
let q_in = 1e15*20n*mean(ib[24500,34500])
let vinw = v(inw)
let voutw = v(outw)
let sgo = vinw[33930,34030] - vinw[33925]
let dlo = vecmin(sgo)
let dhi = vecmax(sgo)
let dv_in = 1000*((abs(dlo) gt dhi)*dlo + (abs(dlo) le dhi)*dhi)
let sgn = vinw[33000,33100] - vinw[32995]
let dlo = vecmin(sgn)
let dhi = vecmax(sgn)
let dv_on = 1000*((abs(dlo) gt dhi)*dlo + (abs(dlo) le dhi)*dhi)
let dv_out = 1000*(voutw[34030] - voutw[33925])
let dc_in = 1000*(mean(vinw[24500,34500]) - 0.5)
echo "weak node: step at the last turn-on (mV):" $&dv_on
echo "weak node: out step across the last turn-off, +1 ns (mV):" $&dv_out
echo "weak node: mean shift from 0.5 V over the last five cycles (mV):" $&dc_in

echo "ron_max_ohm = $&ron_max"
echo "ron_flat_pct = $&ron_flat"
echo "vstress_max_v = $&smax"
echo "vgb_boost_v = $&gbboost"
echo "vstress_inv_v = $&sr"
echo "i_ua = $&i_ua"
echo "hold_err_mv = $&hold_mv"
echo "t_off_ns = $&t_off"
echo "q_in_fc = $&q_in"
echo "dv_in_mv = $&dv_in"
.endc
.end
