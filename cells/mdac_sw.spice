* mdac_sw: switches and reference multiplexer of the 1.5-bit flip-around MDAC
*
* Ports: vxp vxn bsp bsn bfp bfn voutp voutn vrefp vrefn vcm vbn
*        dh dhb dl dlb dhq dlq p1 p1b p1e p1eb p2 p2b vdd vss
*   dh/dhb, dl/dlb: the two comparators' output pairs (+0.1 V and -0.1 V).
*     Both rails of a pair are low while the comparator resets and exactly
*     one goes high on a decision, so a pair that differs is that
*     comparator's valid signal (review F7). The decode below uses only
*     products of rails, so nothing is selected before both comparators
*     have decided: a slow or metastable comparator leaves the Cs bottom
*     plates floating, never on last cycle's reference.
*   dhq/dlq: the decisions held in set-reset latches from each valid decision to the
*     next one (review case on the registered stage code): the stage code
*     outputs, stable across the falling edge of p2 where the logic registers
*     them, while the comparators themselves reset during p1.
*   p1/p1b: sampling phase; p1e/p1eb: early phase (top plates released
*     first); p2/p2b: amplification phase.
*
* In p1e the top plates vxp/vxn are reset to vbn (the amplifier's input
* bias), in p1 the amplifier outputs are shorted (zero differential residue
* before amplification); the bootstrapped switches (not here) track the input
* onto both bottom plates. In p2 the Cf bottom plates go to the outputs (the
* p-side Cf, on vxp, to voutp, the output that vxp drives) and the Cs bottom
* plates to the reference that D = dh + dl - 1 selects:
*   D = +1: bsp <- vrefp, bsn <- vrefn;  D = 0: both <- vcm;
*   D = -1: bsp <- vrefn, bsn <- vrefp;  vres = 2*vin - D*(vrefp - vrefn).
*
* The nets these switches pass lie anywhere in 0.25 to 1.05 V at every
* corner (vcm 0.45 to 0.75 V, references and outputs +-0.3 V about it).
.subckt mdac_sw vxp vxn bsp bsn bfp bfn voutp voutn vrefp vrefn vcm vbn
+ dh dhb dl dlb dhq dlq p1 p1b p1e p1eb p2 p2b vdd vss
* Switches on mid-rail nets are bootstrapped (bootsw): at slow_cold a
* transmission gate at 0.5 V has both devices near threshold (15 kohm for
* 4/8 um, this session's scratch sweep; docs/failures.md), so the top plates
* were not reset and the outputs not shorted within p1 (review F4).
* Top-plate reset to vbn in p1e: bootsw's input side on vbn. The charge a
* bootsw leaves on opening does not depend on vx (constant vgs): common mode.
XTRP vbn vxp p1e p1eb vdd vss bootsw
XTRN vbn vxn p1e p1eb vdd vss bootsw
* output short in p1: holds the open-loop amplifier at zero differential
* output even at over-cancelled trim codes (g_res down to -0.05 mS).
XTSH voutp voutn p1 p1b vdd vss bootsw
* the shorted outputs are the amplifier's own common mode (top plates at vbn):
* sampled onto vcm's hold capacitor (in the bias block) in every p1.
XTCM voutp vcm p1 p1b vdd vss bootsw
* Cf bottom plate to the output in p2 (inside the loop; about 100 ohm)
XTFP voutp bfp p2 p2b vdd vss bootsw
XTFN voutn bfn p2 p2b vdd vss bootsw
* reference multiplexer on the Cs bottom plates. vrefp and vrefn lie 0.2 V
* above and below vcm, where one device of a gate conducts well: 8/16 um
* transmission gates, under 1 kohm at every corner. D = 0 takes vcm,
* mid-rail: bootstrapped, clocked by the decoded select.
XRPP bsp selp selpb vrefp vdd vss mdac_tg wn=8u wp=16u
XRPN bsn selp selpb vrefn vdd vss mdac_tg wn=8u wp=16u
XRMP bsp selm selmb vrefn vdd vss mdac_tg wn=8u wp=16u
XRMN bsn selm selmb vrefp vdd vss mdac_tg wn=8u wp=16u
XR0P vcm bsp sel0 sel0b vdd vss bootsw
XR0N vcm bsn sel0 sel0b vdd vss bootsw
* decode (sg13g2 cells): sel = p2 AND (a product of decided rails)
*   selp = p2 & dh & dl;  selm = p2 & dhb & dlb;
*   sel0 = p2 & ((dhb & dl) | (dh & dlb))   (D = dh + dl - 1 = 0)
XDP selpb p2 dh dl vdd vss sg13g2_nand3_1
XDPI selp selpb vdd vss sg13g2_inv_2
XDM selmb p2 dhb dlb vdd vss sg13g2_nand3_1
XDMI selm selmb vdd vss sg13g2_inv_2
XDZ z0 dhb dl dh dlb vdd vss sg13g2_a22oi_1
XDZN sel0 z0 p2b vdd vss sg13g2_nor2_2
XDZI sel0b sel0 vdd vss sg13g2_inv_2
* held stage code: a NOR set-reset latch per comparator, set by its high
* rail and reset by its low rail, holds while the comparator resets (both
* rails low; both high never occurs), so no enable races the data.
XQH1 dhq dhb dhqb vdd vss sg13g2_nor2_1
XQH2 dhqb dh dhq vdd vss sg13g2_nor2_1
XQL1 dlq dlb dlqb vdd vss sg13g2_nor2_1
XQL2 dlqb dl dlq vdd vss sg13g2_nor2_1
.ends mdac_sw

* transmission gate: a and b joined while en is high (enb its complement)
.subckt mdac_tg a en enb b vdd vss wn=1u wp=2u
XN a en b vss sg13_lv_nmos w={wn} l=0.13u
XP a enb b vdd sg13_lv_pmos w={wp} l=0.13u
.ends mdac_tg
