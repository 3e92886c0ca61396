* ---------------------------------------------------------------------------
* mdac_sw: switches and reference multiplexer of the 1.5-bit MDAC, niala-mdac
* ---------------------------------------------------------------------------
*
* Ports: vxp vxn bsp bsn bfp bfn voutp voutn vrefp vrefn vcm vbn
*        dh dhb dl dlb dhq dlq p1 p1b p1e p1eb p2 p2b vdd vss
*   vxp/vxn    top plates (amplifier inputs), reset to vbn in p1e
*   bsp/bsn    Cs bottom plates, to the reference D selects in p2
*   bfp/bfn    Cf bottom plates, to the outputs in p2 (bfp, on vxp, to
*              voutp, the output vxp drives)
*   voutp/voutn amplifier outputs, shorted in p1 and sampled onto vcm
*   vrefp/vrefn the stage's reference pins; vcm, vbn from the bias block
*   dh/dhb     rails of the +0.1 V comparator; dl/dlb of the -0.1 V one:
*              both low in reset, exactly one high once decided, so a pair
*              that differs is that comparator's valid signal (review F7)
*   dhq/dlq    the decisions held from one valid decision to the next: the
*              stage code, stable across p2's fall (review case 3)
*   p1/p1b, p1e/p1eb, p2/p2b  phases from clkgen
*
* D = dh + dl - 1 selects in p2:
*   D = +1: bsp <- vrefp, bsn <- vrefn;  D = 0: both <- vcm;
*   D = -1: bsp <- vrefn, bsn <- vrefp;  vres = 2*vin - D*(vrefp - vrefn).
* The decode takes only products of rails, so nothing is selected before
* both comparators have decided: a slow or metastable comparator leaves the
* Cs bottom plates floating, never on last cycle's reference. The nets
* switched lie in 0.25 to 1.05 V at every corner; those at mid-rail are
* bootstrapped (a 4/8 um transmission gate measured 15 kohm at 0.5 V,
* slow_cold: Design failures, item 9; review F4).
.subckt mdac_sw vxp vxn bsp bsn bfp bfn voutp voutn vrefp vrefn vcm vbn
+ dh dhb dl dlb dhq dlq p1 p1b p1e p1eb p2 p2b vdd vss
* --- top-plate reset in p1e ------------------------------------------------
XTRP vbn   vxp   p1e   p1eb  vdd vss bootsw               $ its opening charge does not depend on vx: common mode
XTRN vbn   vxn   p1e   p1eb  vdd vss bootsw               $ the same, n side
* --- output short and vcm sample in p1 -------------------------------------
XTSH voutp voutn p1    p1b   vdd vss bootsw               $ zero differential output at g_res down to -0.05 mS
XTCM voutp vcm   p1    p1b   vdd vss bootsw               $ the amplifier's own common mode onto vcm's hold capacitor
* --- Cf bottom plates to the outputs in p2 ---------------------------------
XTFP voutp bfp   p2    p2b   vdd vss bootsw               $ inside the loop: about 100 ohm
XTFN voutn bfn   p2    p2b   vdd vss bootsw               $ the same, n side
* --- reference multiplexer on the Cs bottom plates -------------------------
XRPP bsp   selp  selpb vrefp vdd vss mdac_tg wn=8u wp=16u $ D = +1; refs 0.2 V off vcm: under 1 kohm every corner
XRPN bsn   selp  selpb vrefn vdd vss mdac_tg wn=8u wp=16u $ D = +1
XRMP bsp   selm  selmb vrefn vdd vss mdac_tg wn=8u wp=16u $ D = -1
XRMN bsn   selm  selmb vrefp vdd vss mdac_tg wn=8u wp=16u $ D = -1
XR0P vcm   bsp   sel0  sel0b vdd vss bootsw               $ D = 0: vcm, mid-rail, bootstrapped
XR0N vcm   bsn   sel0  sel0b vdd vss bootsw               $ D = 0
* --- decode: sel = p2 and a product of decided rails -----------------------
XDP  nselp p2    dh    dl    vdd vss sg13g2_nand3_1       $ selp = p2 & dh & dl
XDPI selp  nselp vdd   vss   sg13g2_inv_4                 $ drives the NMOS gates, 16 um
XDPB selpb selp  vdd   vss   sg13g2_inv_4                 $ drives the PMOS gates, 32 um
XDM  nselm p2    dhb   dlb   vdd vss sg13g2_nand3_1       $ selm = p2 & dhb & dlb
XDMI selm  nselm vdd   vss   sg13g2_inv_4                 $ drives the NMOS gates, 16 um
XDMB selmb selm  vdd   vss   sg13g2_inv_4                 $ drives the PMOS gates, 32 um
XDZ  z0    dhb   dl    dh    dlb vdd vss sg13g2_a22oi_1   $ not((dhb & dl) | (dh & dlb)): D = 0
XDZN sel0  z0    p2b   vdd   vss sg13g2_nor2_2            $ sel0 = p2 & (D = 0)
XDZI sel0b sel0  vdd   vss   sg13g2_inv_2                 $ sel0b
* --- held stage code: a NOR set-reset latch per comparator -----------------
XQH1 dhq   dhb   dhqb  vdd   vss sg13g2_nor2_1            $ reset by the low rail
XQH2 dhqb  dh    dhq   vdd   vss sg13g2_nor2_1            $ set by the high rail; holds through reset
XQL1 dlq   dlb   dlqb  vdd   vss sg13g2_nor2_1            $ the same, -0.1 V comparator
XQL2 dlqb  dl    dlq   vdd   vss sg13g2_nor2_1            $ no enable races the data
.ends mdac_sw

* --- mdac_tg: transmission gate, a and b joined while en is high -----------
* Ports: a en enb b vdd vss (enb the complement of en); wn, wp the widths.
* junctions: kit finger geometry, 0.34 um end diffusion (one finger)
.subckt mdac_tg a en enb b vdd vss wn=1u wp=2u
XN a en  b vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)} $ conducts at vrefn (0.25 V at the lowest)
XP a enb b vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)} $ conducts at vrefp (0.95 V at the highest)
.ends mdac_tg
