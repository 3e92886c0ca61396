* ---------------------------------------------------------------------------
* bias: cascoded bias mirror of niala-mdac, fed from the 20 uA bench current
* ---------------------------------------------------------------------------
*
* Ports: ibias vbn vcn vcnc vcm vdd vss
*   ibias: 20 uA from the bench. It flows through XRS into the diode XMD,
*          so the pin sits 0.22 to 0.27 V above vbn (0.61 to 0.79 V): the
*          gate of the cascode XMMC, with no branch of its own.
*   vbn:   the diode's gate, taken from its drain through a 5 kohm rppd
*          that, with the 0.7 pF decoupling, filters the diode's noise; no DC
*          current flows in it, so vbn equals the diode voltage. The
*          amplifier input pair sits at vbn at the end of p1, so its current
*          is mirrored from XMD (ratio 20).
*   vcn:   gate of the amplifier's tap sinks XTA/XTB and tap sources
*          XUA/XUB: a long diode fed from the cascoded PMOS mirror, so the
*          sink current does not move with vdd. The sources are meant to
*          grow with vdd - vcn (they pull the output common mode down at
*          the 1.32 V corners) and stay plain.
*   vcnc:  gate of the tap sinks' cascodes XTAC/XTBC: Vgs(XMCC) + I*R(XRCC)
*          puts the sinks' drains at 0.24 V (slow_cold), 0.29 V (slow_hot)
*          and 0.30 V (fast_hot), in the middle of what the tap leaves.
*   vcm:   common mode of the stage. Its hold capacitor is here; mdac_sw
*          samples the amplifier's shorted outputs onto it in every p1, with
*          the top plates at vbn, so vcm is the amplifier's own output common
*          mode. The bench builds its inputs and references around it.
*          (A 1/20 half-circuit replica, tried first, missed the amplifier's
*          common mode by up to 134 mV at fast_cold: Design failures,
*          item 10.)
*
* The pair's diode is not cascoded and has no level shift: a cascoded diode
* holds its drain below its own gate, while the pair's drain (vcm) is 57 to
* 310 mV above vbn at every corner but slow_cold; a fixed shift would only
* move the mirror ratio, which is set at the amplifier's drain voltage
* (derivation and runs: Design failures, switches and common mode; bench
* bias_vdd).
*
* 14 to 21 uA from vdd over the corners, 34 to 41 uA with the bench
* current (budget 60 uA). No branch biases itself: every one starts from
* the bench current.
* junctions: kit finger geometry, 0.34 um end and 0.38 um shared diffusion
.subckt bias ibias vbn vcn vcnc vcm vdd vss
* --- pair diode ------------------------------------------------------------
XRS   ibias nr    vss     rppd         w=0.5u l=23u                                               $ 12.5 kohm at 20 uA: XMMC's gate
XRO   nr    nd    vss     rppd         w=1u   l=1.6u                                              $ 0.5 kohm: the reset level 10 mV up
XMD   nd    vbd   vss vss sg13_lv_nmos w=4u   l=0.4u      ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u  $ pair's L, 1/20 of its width
XRF   nd    vbd   vss     rppd         w=0.5u l=9.3u                                              $ 5 kohm gate filter, no DC current
XRFN  nr    vbn   vss     rppd         w=0.5u l=1.5u                                              $ 1 kohm: vbn recovers from each reset within p1
* --- NMOS mirror, cascoded -------------------------------------------------
XMM   nm    vbd   vss vss sg13_lv_nmos w=1u   l=0.4u      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  $ 1/4 of XMD: 3.4 to 4.9 uA over corners
XMMC  pg    ibias nm  vss sg13_lv_nmos w=2u   l=1u        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u  $ holds nm at 0.28 to 0.35 V at any vdd
* --- PMOS mirror, cascoded (gates pg, cascodes vpc) ------------------------
XMPD  pa    pg    vdd vdd sg13_lv_pmos w=8u   l=1u   ng=2 ad=1.52p  as=2.72p  pd=8.76u  ps=17.36u $ weak inversion: Vsg 0.38 to 0.51 V
XMPDC pg    vpc   pa  vdd sg13_lv_pmos w=8u   l=0.5u ng=2 ad=1.52p  as=2.72p  pd=8.76u  ps=17.36u $ diode side: gate of XMPD from its drain
XMPM  pb    pg    vdd vdd sg13_lv_pmos w=8u   l=1u   ng=2 ad=1.52p  as=2.72p  pd=8.76u  ps=17.36u $ 1:1, the vcn branch
XMPMC vcn   vpc   pb  vdd sg13_lv_pmos w=8u   l=0.5u ng=2 ad=1.52p  as=2.72p  pd=8.76u  ps=17.36u $ vcn branch within 0.6 % over vdd
* vpc = vdd - Vsg(XMPB): XMPD and XMPM at Vsd 0.13 to 0.21 V, 18 mV or more
* above saturation; the diode-side cascode 11 mV at fast_hot, where
* Vsg(XMPD) = 0.38 V leaves the diode's stack 50 mV in all
XMB   vpc   vbd   vss vss sg13_lv_nmos w=1u   l=0.4u      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  $ 3.6 to 5.8 uA; plain: vpc 0.43 V at 1.08 V
XMPB  vpc   vpc   vdd vdd sg13_lv_pmos w=1.4u l=1u        ad=0.476p as=0.476p pd=3.48u  ps=3.48u  $ strong inversion: Vsg 0.13 to 0.2 V above XMPD's
* --- vcn: tap sinks and sources --------------------------------------------
* plain diode: a cascode under its own gate leaves no room at fast_hot
* (Vgs 0.43 V against 0.27 + 0.19 V of saturation voltage); its drain is
* fixed, so the sink ratio (set by the sinks' 0.8/1 width) holds over vdd
XMCN  vcn   vcn   vss vss sg13_lv_nmos w=1u   l=2u        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  $ the sinks' L; XTA/XTB 0.8 times it
* --- vcnc: cascode gate of the tap sinks -----------------------------------
* The sink and its cascode share 0.46 V (slow_cold) to 0.49 V (slow_hot)
* under the tap at 1.08 V, 0.43 V of it saturation voltage at slow_hot: the
* sinks' drains go to the middle of that window, 26 mV or more from either
* edge. I*R (rppd, flat in temperature) holds them up at the cold corners,
* XMCC's Vgs (3.5 times XTAC's current per W/L) lifts them with the sinks'
* Vdsat at the hot ones.
XMPC  vcnc  pg    vdd vdd sg13_lv_pmos w=8u   l=1u   ng=2 ad=1.52p  as=2.72p  pd=8.76u  ps=17.36u $ plain: vcnc is 0.34 V from vdd at 1.08 V
XMCC  vcnc  vcnc  ncc vss sg13_lv_nmos w=0.5u l=0.8u      ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u  $ Vgs 0.55 V (slow_cold) to 0.45 V (fast_hot)
XRCC  ncc   vss   vss     rppd         w=0.5u l=90u                                               $ 47 kohm: I*R 0.18 to 0.21 V
* --- hold capacitors -------------------------------------------------------
* vcm feeds the D = 0 reference in p2 (net charge near zero: the sampled
* common mode equals vcm) and the bench; vbn's capacitor takes the top
* plates' reset charge. MOS capacitors, about 1.4 pF and 0.7 pF.
XCVCM vss   vcm   vss vss sg13_lv_nmos w=20u  l=10u  ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u $ about 1.4 pF: vcm's hold capacitor
XCVBN vss   vbn   vss vss sg13_lv_nmos w=10u  l=10u       ad=3.4p   as=3.4p   pd=20.68u ps=20.68u $ about 0.7 pF: takes the top plates' reset charge
XCVBD vss   vbd   vss vss sg13_lv_nmos w=5u   l=10u       ad=1.7p   as=1.7p   pd=10.68u ps=10.68u $ about 0.35 pF: with XRF, filters the mirrors' gate vbd
.ends bias
