* bias: NMOS mirror, tap-current bias and common-mode replica of niala-mdac
*
* Ports: ibias vbn vcn vcm vdd vss
*   ibias: 20 uA from the bench, sunk by the diode XMD.
*   vbn:   the diode's gate, taken from its drain (ibias) through a 5 kohm rppd
*          that, with the 0.7 pF decoupling, filters the diode's noise; no DC
*          current flows in it, so vbn equals the diode voltage. The
*          amplifier input pair sits at vbn at the end of p1, so its current is
*          mirrored from XMD (ratio 16, 0.40 mA a side at typ).
*   vcn:   diode voltage for the small tap currents of the amplifier (5 uA
*          into a 1/2 um device; the amplifier's 2/2 um sinks carry 10 uA).
*   vcm:   common mode of the stage. Its hold capacitor is here; mdac_sw
*          samples the amplifier's shorted outputs onto it in every p1, with
*          the top plates at vbn, so vcm is the amplifier's own output common
*          mode. The bench builds its inputs and references around it.
*          (A 1/20 half-circuit replica, tried first, missed the amplifier's
*          common mode by up to 134 mV at fast_cold: its tap currents are the
*          small difference of two narrow devices, and its 272 kohm arm could
*          not be rsil. docs/failures.md keeps the note.)
*
* The architecture asked for a cascoded mirror. At 1.08 V a cascode on the
* diode cannot hold its drain near the amplifier's drain (about 0.6 V) with
* the cascode's gate below vdd, so the mirror is a plain diode and the ratio
* (16 for 32/2 um) is set at the amplifier's drain voltage: the mirror's
* current error over the corners shows in the power and trim benches, and
* the trim absorbs the gain it moves. docs/failures.md keeps the note.
.subckt bias ibias vbn vcn vcm vdd vss
* diode of the amplifier's input pair: same L (0.4 um), 1/16 of its width
XMD ibias vbn vss vss sg13_lv_nmos w=2u l=0.4u
XRF ibias vbn vss rppd w=0.5u l=9.3u
* vcn: 5 uA (a quarter of ibias) through a PMOS mirror into a long NMOS diode
XMM pd vbn vss vss sg13_lv_nmos w=0.5u l=0.4u
XMPD pd pd vdd vdd sg13_lv_pmos w=1u l=1u
XMPM vcn pd vdd vdd sg13_lv_pmos w=1u l=1u
XMCN vcn vcn vss vss sg13_lv_nmos w=1u l=2u
* vcm hold capacitor: vcm feeds the D = 0 reference in p2 (net charge near
* zero: the sampled common mode equals vcm) and the bench; vbn's capacitor
* takes the top plates' reset charge. MOS capacitors, about 1.4 pF and
* 0.7 pF in inversion.
XCVCM vss vcm vss vss sg13_lv_nmos w=20u l=10u ng=2
XCVBN vss vbn vss vss sg13_lv_nmos w=10u l=10u
.ends bias
