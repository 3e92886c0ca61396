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
*        step of k. The trim selects the divider tap that drives each PMOS
*        gate through a binary switch tree, so the switches carry no DC
*        current and their on-resistance does not enter the step.
*
* Divider (one string, symmetric):
*   outp -RA- ta=a15 -r- a14 ... a1 -r- a0 -RC- b0 -r- b1 ... b14 -r- b15=tb -RA- outn
*   The n-side load (drain outn) takes a<code>, the p-side load (drain outp)
*   takes b<code>. k(code) = 1 - 2*(RA + (15-code)*r)/RT.
*   Sizes at 7 ohm/sq (rsil typ): RA = 13.6 kohm, r = 25.5 ohm (one step of k
*   is 2r/RT = 0.0017), RC = 2.0 kohm, RT = 30 kohm.
*   RT = 30 kohm sets g_div = 67 uS = gmn/65: rsil's tempco (+3100 ppm/K) and
*   its corners move g_div against gmp (low R where gmp is high: fast, cold),
*   so the cancellation point k* = (gdsn + gdsp + g_div)/gmp stays within
*   0.077 to 0.085 over the five corners (scratch sweep of this session,
*   recorded in docs/review.md, F2), about 4 steps; the 16 codes span 0.066
*   to 0.092.
*
* Device sizes (typ, 0.40 mA a side):
.subckt ppfamp inp inn outp outn vcn t0 t1 t2 t3 vdd vss
.param LRA=970u LR2=195u LRT=305u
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
* the taps. The trim shunts R2 with four binary branches of rppd (unit
* 98 kohm, copies in parallel), each closed by a transmission gate while its
* trim bit is 0: code 0 closes all four (R2 || 12.3 kohm..., least positive
* feedback), code 15 opens all. The branches are 98 to 12 kohm, so a gate's
* on-resistance (0.5 to 5 kohm) is a small, equal share of each branch
* (gate widths scale with the branch conductance) and the steps stay binary.
* rppd keeps the branches short (rsil would need 14000 squares for 98 kohm).
XRAP outp ta vss rsil w=0.5u l={LRA}
XRAN outn tb vss rsil w=0.5u l={LRA}
XR2 ta tb vss rsil w=0.5u l={LR2}
XRT0 ta s0 vss rppd w=0.5u l={LRT} m=1
XRT1 ta s1 vss rppd w=0.5u l={LRT} m=2
XRT2 ta s2 vss rppd w=0.5u l={LRT} m=4
XRT3 ta s3 vss rppd w=0.5u l={LRT} m=8
XST0 s0 t0b t0 tb vdd vss ppfamp_tg w=1u
XST1 s1 t1b t1 tb vdd vss ppfamp_tg w=2u
XST2 s2 t2b t2 tb vdd vss ppfamp_tg w=4u
XST3 s3 t3b t3 tb vdd vss ppfamp_tg w=8u
* compensation (review F3): CA across each RA and CC across the middle keep
* the tap's share of the swing flat in frequency; the PMOS gate capacitance
* (about 120 fF) at the taps is part of the lower arm: 2*CC + Cg = 2*CA*RA/Rmid.
XCAP ta outp cap_cmim w=6.6u l=6.6u
XCAN tb outn cap_cmim w=6.6u l=6.6u
* tap currents (review F4): XTA/XTB sink a fixed current (vcn mirror) that
* lifts the output common mode by I*RA; XUA/XUB source a current that grows
* with vdd - vcn (long PMOS, gate on the ground-referred vcn), so at the fast,
* 1.32 V corners the net tap current reverses and lowers the common mode.
* The two keep the output common mode inside 0.45 to 0.75 V.
XTA ta vcn vss vss sg13_lv_nmos w=1.4u l=2u
XTB tb vcn vss vss sg13_lv_nmos w=1.4u l=2u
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
