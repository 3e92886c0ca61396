* sacomp: sub-ADC comparator of the niala-mdac first stage.
* StrongARM latch with four inputs: an input pair (inp, inn) and an equal
* threshold pair (thp, thn) share one tail; side a carries inp and thn,
* side b inn and thp, so the decision flips at (inp - inn) = (thp - thn).
*   clk low  (reset):  tail off, oa/ob precharged to vdd, outp = outn = 0.
*   clk high (decide): the side with more current pulls its latch node
*   down first; outp goes high when (inp - inn) > (thp - thn), else outn.
* Input type: at ss, 1.08 V, -40 C an NMOS (L = 0.5 um) carries 3.9 uA/um
* at Vgs = 0.45 V and 58 uA/um at 0.75 V; a PMOS input at vcm = 0.75 V
* (Vsg = 0.33 V) carries 2 nA/um. Only NMOS covers the whole 0.45..0.75 V
* common-mode window at every corner.
* Kickback: the reset switches sit on oa/ob only, so the input drains xa/xb
* rest at vdd - Vt (charged through m3) and swing less than from vdd. The
* strobe still pulls charge from the threshold gates (channel forming as
* the tail falls); the refladder's 1 pF tap capacitors take it, holding the
* trip point within a few mV of thp - thn. The variant of "Design of a low
* power pipeline ADC with a partial positive feedback amplifier" (chapter 5,
* sub-ADC comparator), with the input drains cut off while clk is low,
* stalls at 1.08 V (see the design failures) and is not used.
* Matched devices are separate instances (no m): each draws its own
* mismatch. Clock load about 14 fF; about 4 uA from vdd at 50 MHz.
.subckt sacomp inp inn thp thn clk outp outn vdd vss
* tail switch: 8 um in 4 fingers pulls the tail (floating up to about
* vcm - Vt in reset) below 30 mV within 0.1 ns of the strobe, so the
* weak-inversion inputs keep their full Vgs at vcm = 0.45 V
xmt  tail clk vss  vss sg13_lv_nmos w=8u l=0.13u ng=4
* input and threshold pairs: L = 0.5 um has the lowest NMOS threshold
* (reverse short-channel effect: 3.9 uA/um at 0.45 V, slow_cold, against
* 0.16 uA/um at 0.13 um); W*L = 2 um2 gives sigma(Vt) = 2.8 mV a device,
* about 8 mV for the two pairs: 3 sigma 27 mV against the 40 mV budget
xm1a xa inp  tail vss sg13_lv_nmos w=4u l=0.5u ng=2
xm1b xa thn  tail vss sg13_lv_nmos w=4u l=0.5u ng=2
xm2a xb inn  tail vss sg13_lv_nmos w=4u l=0.5u ng=2
xm2b xb thp  tail vss sg13_lv_nmos w=4u l=0.5u ng=2
* latch NMOS: L = 0.3 um for a low threshold (latch tau 86 ps at
* slow_cold against 200 ps at 0.13 um); 1 um keeps oa/ob light
xm3a oa ob   xa   vss sg13_lv_nmos w=1u l=0.3u ng=1
xm3b ob oa   xb   vss sg13_lv_nmos w=1u l=0.3u ng=1
* latch PMOS: minimum length, 1 um: lifts the losing node back to vdd
xm4a oa ob   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm4b ob oa   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
* reset: 0.5 um brings oa/ob back to 90% of vdd within 1 ns at
* slow_cold, well inside the 10 ns reset
xr1a oa clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr1b ob clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* output inverters: low while oa/ob are precharged; 0.5/1 um drive the
* 10 fF load (50 ps at fast_cold, 125 ps at slow_cold where the winning
* node falls slowly) and add only ~2 fF to each latch node
xipn outp oa vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xipp outp oa vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn outn ob vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp outn ob vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends sacomp
