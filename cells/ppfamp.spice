* ppfamp: trimmed partial positive feedback (PPF) residue amplifier of niala-mdac
*
* Pseudo-differential NMOS pair, PMOS loads whose gates take a tap of an rsil
* divider across the outputs ("Design of a low power pipeline ADC with a
* partial positive feedback amplifier", chapter 5, partial positive feedback
* amplifier, equations 5.2 to 5.8). Per half the output sees
*   g_res = gdsn + gdsp + g_div - gmp*k,   A0 = gmn/g_res,
* with g_div = 2/RT (RT the whole divider) and k the tap's share of the
* differential output swing, taken with the opposite sign (positive feedback).
*
* Ports: inp inn outp outn vcn t0 t1 t2 t3 vdd vss
*   inp drives outn (a0 = -v(outn)/v(inp) per half).
*   vcn: NMOS bias from the bias block (diode of the mirror); it sets the small
*        DC currents at the divider taps that place the output common mode
*        (review F4). The amplifier has no cascode: at 1.08 V and +-0.3 V a
*        side a cascoded NMOS stack leaves no drain-source margin, so review
*        F1 is met by neutralisation (devices XMN1, XMN2).
*   t3..t0: trim code, binary, t0 the LSB, logic levels (vdd = 1). Code 0 is
*        the least positive feedback (lowest gain); each code up adds one
*        step of k.
*
* Divider (one string, symmetric, rsil at w = 0.5 um):
*   outp -RA- ta -Rmid- tb -RA- outn, RA = 13.6 kohm typ, R2 = 2.7 kohm typ
*   The n-side load (drain outn) takes ta, the p-side load (drain outp) tb,
*   so k = Rmid/(2*RA + Rmid), taken with the opposite sign.
*   Rmid = R2 in parallel with the trim branches that are closed; a branch
*   is closed while its bit is 0, so code 0 (all closed) has the smallest
*   Rmid and k, code 15 (all open) Rmid = R2. Each code up opens one unit
*   of branch conductance: one step of k, larger at the high codes, where
*   Rmid is larger (step of g_res per corner: bench gres).
*   RT = 2*RA + R2 (30 kohm) sets g_div = 67 uS = gmn/65: rsil's tempco
*   (+3100 ppm/K) and its corners move g_div against gmp (low R where gmp is
*   high: fast, cold), so the cancellation point k* = (gdsn + gdsp +
*   g_div)/gmp stays inside the span over the five corners (review F2,
*   bench gres).
*
* Device sizes (typ, 0.40 mA a side):
.subckt ppfamp inp inn outp outn vcn vcnc t0 t1 t2 t3 vdd vss
.param LRA=970u LR2=195u LRT=52u
* input pair: gmn about 4 mS typ, 3.3 mS slow_hot at 0.4 mA; L = 0.4 um for
* gm/gds about 25 with Cgg about 75 fF (feedback factor about 0.4).
XM1 outn inp vss vss sg13_lv_nmos w=32u l=0.4u ng=8
XM2 outp inn vss vss sg13_lv_nmos w=32u l=0.4u ng=8
* neutralisation (review F1): off-state replicas, gate on one input, drain and
* source both on the opposite output. Half the width with drain and source
* tied gives two overlap capacitances, equal to the pair's gate-drain
* capacitance in saturation, so the gate charge of each input does not
* depend on the differential output.
XMN1 outp inp outp vss sg13_lv_nmos w=15.4u l=0.4u ng=4
XMN2 outn inn outn vss sg13_lv_nmos w=15.4u l=0.4u ng=4
* PMOS loads: W/L = 80/0.3 keeps Vsg near 0.6 V at 0.4 mA (headroom for the
* output at slow_cold) with gm/gds about 40; gmp about 4 mS.
XMP1 outp tb vdd vdd sg13_lv_pmos w=80u l=0.3u ng=16
XMP2 outn ta vdd vdd sg13_lv_pmos w=80u l=0.3u ng=16
* divider, rsil (7 ohm/sq typ): RA from each output to its tap, R2 between
* the taps. The trim shunts R2 with four binary branches of rhigh (unit
* 168 kohm typ, 52 um at 1360 ohm/sq; m copies in parallel), each closed by
* a transmission gate while its trim bit is 0. A gate's on-resistance (0.5 to
* 5 kohm, widths scaled with the branch conductance) is a small, equal share
* of each branch, so the steps stay binary. rhigh, not rppd: an open branch
* is an RC stub on ta (the resistor model's capacitance sits at its far end,
* behind its resistance), and with rppd the stubs slowed the residue's last
* millivolt; rppd needs 5.2 times the length and area for the same
* resistance (the settling runs are in docs/failures.md, item 8b).
XRAP outp ta vss rsil w=0.5u l={LRA}
XRAN outn tb vss rsil w=0.5u l={LRA}
XR2 ta tb vss rsil w=0.5u l={LR2}
XRT0  ta s0 vss rhigh w=0.5u l={LRT}
XRT1a ta s1 vss rhigh w=0.5u l={LRT}
XRT1b ta s1 vss rhigh w=0.5u l={LRT}
XRT2a ta s2 vss rhigh w=0.5u l={LRT}
XRT2b ta s2 vss rhigh w=0.5u l={LRT}
XRT2c ta s2 vss rhigh w=0.5u l={LRT}
XRT2d ta s2 vss rhigh w=0.5u l={LRT}
XRT3a ta s3 vss rhigh w=0.5u l={LRT}
XRT3b ta s3 vss rhigh w=0.5u l={LRT}
XRT3c ta s3 vss rhigh w=0.5u l={LRT}
XRT3d ta s3 vss rhigh w=0.5u l={LRT}
XRT3e ta s3 vss rhigh w=0.5u l={LRT}
XRT3f ta s3 vss rhigh w=0.5u l={LRT}
XRT3g ta s3 vss rhigh w=0.5u l={LRT}
XRT3h ta s3 vss rhigh w=0.5u l={LRT}
XST0 s0 t0b t0 tb vdd vss ppfamp_tg w=1u
XST1 s1 t1b t1 tb vdd vss ppfamp_tg w=2u
XST2 s2 t2b t2 tb vdd vss ppfamp_tg w=4u
XST3 s3 t3b t3 tb vdd vss ppfamp_tg w=8u
* compensation (review F3): CA across each RA keeps the tap's share of the
* swing flat in frequency against the PMOS gate and rsil's own capacitance at
* the taps (the lower arm); none across the middle, whose resistance the
* trim changes.
XCAP ta outp cap_cmim w=6.6u l=6.6u
XCAN tb outn cap_cmim w=6.6u l=6.6u
* tap currents (review F4): XTA/XTB sink a fixed current (vcn mirror) that
* lifts the output common mode by I*RA; XUA/XUB source a current that grows
* with vdd - vcn (long PMOS, gate on the ground-referred vcn), so at the fast,
* 1.32 V corners the net tap current reverses and lowers the common mode.
* The two keep the output common mode inside 0.45 to 0.75 V.
XTA  nta vcn  vss vss sg13_lv_nmos w=1.4u l=2u
XTB  ntb vcn  vss vss sg13_lv_nmos w=1.4u l=2u
XTAC ta  vcnc nta vss sg13_lv_nmos w=1.4u l=0.5u
XTBC tb  vcnc ntb vss sg13_lv_nmos w=1.4u l=0.5u
XUA ta vcn vdd vdd sg13_lv_pmos w=2.6u l=2u
XUB tb vcn vdd vdd sg13_lv_pmos w=2.6u l=2u
* trim bit complements (static inputs): minimum inverters
XI0P t0b t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XI0N t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI1P t1b t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XI1N t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI2P t2b t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XI2N t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI3P t3b t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XI3N t3b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends ppfamp

* trim switch: transmission gate, a and b joined while en is high
.subckt ppfamp_tg a en enb b vdd vss w=1u
XN a en b vss sg13_lv_nmos w={w} l=0.13u
XP a enb b vdd sg13_lv_pmos w={w} l=0.13u
.ends ppfamp_tg
