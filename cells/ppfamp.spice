* ---------------------------------------------------------------------------
* ppfamp: trimmed partial positive feedback residue amplifier of niala-mdac
* ---------------------------------------------------------------------------
*
* Ports: inp inn outp outn vcn vcnc t0 t1 t2 t3 vdd vss
*   inp, inn     gates of the pseudo-differential NMOS pair; inp drives outn
*                (a0 = -v(outn)/v(inp) per half)
*   outp, outn   outputs; the PMOS loads take their gates from an rsil
*                divider across them ("Design of a low power pipeline ADC
*                with a partial positive feedback amplifier", chapter 5)
*   vcn, vcnc    tap sink gate and its cascode's gate, from the bias block
*   t3..t0       trim code, binary, t0 the LSB, vdd = 1; code 0 the least
*                positive feedback, each code up one step of k
*
* Per half g_res = gdsn + gdsp + g_div - gmp*k, A0 = gmn/g_res, with
* g_div = 2/RT and k the taps' share of the output swing. Sizes, divider,
* trim step and compensation: Design review table, cell notes (ppfamp).
* Junctions: kit finger geometry, 0.34 um end and 0.38 um shared diffusion.
.subckt ppfamp inp inn outp outn vcn vcnc t0 t1 t2 t3 vdd vss
.param LRA=679u LR2=138.7u LRT=49.8u
* --- input pair and neutralisation -----------------------------------------
XM1  outn inp  vss  vss sg13_lv_nmos w=80u   l=0.4u  ng=20 ad=15.2p  as=16.4p  pd=87.6u  ps=96.2u  $ W/L 200: Vdsat 0.17 V slow_hot
XM2  outp inn  vss  vss sg13_lv_nmos w=80u   l=0.4u  ng=20 ad=15.2p  as=16.4p  pd=87.6u  ps=96.2u  $ 1.1 x 16 x the bias diode
XMN1 outp inp  outp vss sg13_lv_nmos w=40.4u l=0.4u  ng=8  ad=7.676p as=9.191p pd=43.44u ps=54.14u $ off replica: two overlaps = Cgd (F1)
XMN2 outn inn  outn vss sg13_lv_nmos w=40.4u l=0.4u  ng=8  ad=7.676p as=9.191p pd=43.44u ps=54.14u $ 0.505 of the pair: Cgd - Cn 0 drawn
* --- PMOS loads, gates on the far taps -------------------------------------
XMP1 outp tb   vdd  vdd sg13_lv_pmos w=160u  l=0.4u  ng=32 ad=30.4p  as=31.9p  pd=172.2u ps=182.8u $ W/L 400: Vdsat 0.20 V slow_hot
XMP2 outn ta   vdd  vdd sg13_lv_pmos w=160u  l=0.4u  ng=32 ad=30.4p  as=31.9p  pd=172.2u ps=182.8u $ L 0.4: less gds curvature
* --- divider: outp - RA - ta - Rmid - tb - RA - outn -----------------------
XRAP  outp ta vss rsil  w=0.5u l={LRA}                                                             $ 9.5 kohm typ
XRAN  outn tb vss rsil  w=0.5u l={LRA}                                                             $ the same, n side
XR2   ta   tb vss rsil  w=0.5u l={LR2}                                                             $ 1.93 kohm typ: k = 0.092 at code 15
* --- trim: binary branches of equal rhigh units across R2 ------------------
* closed while the bit is 0: code 0 the smallest Rmid; unit 135 kohm typ
XRT0  ta   s0 vss rhigh w=0.5u l={LRT}                                                             $ bit 0: one unit
XRT1a ta   s1 vss rhigh w=0.5u l={LRT}                                                             $ bit 1: two units
XRT1b ta   s1 vss rhigh w=0.5u l={LRT}
XRT2a ta   s2 vss rhigh w=0.5u l={LRT}                                                             $ bit 2: four units
XRT2b ta   s2 vss rhigh w=0.5u l={LRT}
XRT2c ta   s2 vss rhigh w=0.5u l={LRT}
XRT2d ta   s2 vss rhigh w=0.5u l={LRT}
XRT3a ta   s3 vss rhigh w=0.5u l={LRT}                                                             $ bit 3: eight units
XRT3b ta   s3 vss rhigh w=0.5u l={LRT}
XRT3c ta   s3 vss rhigh w=0.5u l={LRT}
XRT3d ta   s3 vss rhigh w=0.5u l={LRT}
XRT3e ta   s3 vss rhigh w=0.5u l={LRT}
XRT3f ta   s3 vss rhigh w=0.5u l={LRT}
XRT3g ta   s3 vss rhigh w=0.5u l={LRT}
XRT3h ta   s3 vss rhigh w=0.5u l={LRT}
XST0 s0 t0b t0 tb vdd vss ppfamp_tg w=1u                                                           $ widths with the branch: equal Ron share
XST1 s1 t1b t1 tb vdd vss ppfamp_tg w=2u
XST2 s2 t2b t2 tb vdd vss ppfamp_tg w=4u
XST3 s3 t3b t3 tb vdd vss ppfamp_tg w=8u
* --- divider compensation --------------------------------------------------
XCAP ta outp cap_cmim w=8.6u l=8.6u                                                                $ k flat within 2 % to 2.5 GHz, slow_hot
XCAN tb outn cap_cmim w=8.6u l=8.6u                                                                $ the same, tb
* --- tap currents: output common mode --------------------------------------
XTA  nta  vcn  vss  vss sg13_lv_nmos w=0.8u  l=2u          ad=0.272p as=0.272p pd=2.28u  ps=2.28u  $ sink: lifts the common mode by I*RA
XTB  ntb  vcn  vss  vss sg13_lv_nmos w=0.8u  l=2u          ad=0.272p as=0.272p pd=2.28u  ps=2.28u  $ the same, tb
XTAC ta   vcnc nta  vss sg13_lv_nmos w=1.4u  l=0.5u        ad=0.476p as=0.476p pd=3.48u  ps=3.48u  $ cascode: sink current flat in vdd
XTBC tb   vcnc ntb  vss sg13_lv_nmos w=1.4u  l=0.5u        ad=0.476p as=0.476p pd=3.48u  ps=3.48u  $ the same, tb
XUA  ta   vcn  vdd  vdd sg13_lv_pmos w=2.6u  l=2u          ad=0.884p as=0.884p pd=5.88u  ps=5.88u  $ source growing with vdd: lowers it at 1.32 V
XUB  tb   vcn  vdd  vdd sg13_lv_pmos w=2.6u  l=2u          ad=0.884p as=0.884p pd=5.88u  ps=5.88u  $ the same, tb
* --- trim bit complements --------------------------------------------------
XI0P t0b  t0   vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u       ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u  $ static inputs: minimum size
XI0N t0b  t0   vss  vss sg13_lv_nmos w=0.3u  l=0.13u       ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XI1P t1b  t1   vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u       ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XI1N t1b  t1   vss  vss sg13_lv_nmos w=0.3u  l=0.13u       ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XI2P t2b  t2   vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u       ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XI2N t2b  t2   vss  vss sg13_lv_nmos w=0.3u  l=0.13u       ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XI3P t3b  t3   vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u       ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XI3N t3b  t3   vss  vss sg13_lv_nmos w=0.3u  l=0.13u       ad=0.102p as=0.102p pd=1.28u  ps=1.28u
.ends ppfamp

* --- ppfamp_tg: trim switch, a and b joined while en is high ---------------
.subckt ppfamp_tg a en enb b vdd vss w=1u
XN a en  b vss sg13_lv_nmos w={w} l=0.13u ad={w*0.34e-6} as={w*0.34e-6} pd={2*(w+0.34e-6)} ps={2*(w+0.34e-6)} $ n half of the gate
XP a enb b vdd sg13_lv_pmos w={w} l=0.13u ad={w*0.34e-6} as={w*0.34e-6} pd={2*(w+0.34e-6)} ps={2*(w+0.34e-6)} $ p half, the same width
.ends ppfamp_tg
