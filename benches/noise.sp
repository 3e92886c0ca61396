niala-mdac noise: .noise estimate of the amplifier in the p2 network
* ---------------------------------------------------------------------------
* noise: .noise estimate of ppfamp at the middle code in its p2 network
* ---------------------------------------------------------------------------
* A .noise estimate, not a transient noise simulation: the amplifier
* (ppfamp at the middle code) with its bias, the capacitors in their p2
* connection (Cf from each top plate to the output it closes, Cs to an AC
* ground at vcm) and a 0.6 pF stand-in for the next stage's input on each
* output. The top plates have no DC path in p2; here each is held at vbn
* through a 1 MH inductor, open at every frequency that counts. The
* circuit is symmetric, so the differential output sits at zero. No source
* here stands for a pin of the stage (vcm is the bias block's node, the Cs
* drive the multiplexer's D = 0 path), so none carries a driver impedance.
*   vn_out_uv  rms differential output noise from 1 kHz to 10 GHz
*   vn_in_uv   the same referred to the stage input (divided by the gain 2)
* The sampled kT/C noise (2 kT/(Cs + Cf) a side, about 130 uV at 27 C,
* differential) is not in these figures.

* --- includes --------------------------------------------------------------
.include cells/mdac_stage.spice

* --- sources ---------------------------------------------------------------
Vdd   vdd   0 {vdd}
Ib    vdd   ibias 20u
Vcm   vcmi  0 0.6                    $ AC ground of the Cs bottom plates
Vt3   t3    0 {vdd}                  $ middle code 1000
Vsig  bsp   vcmi 0 ac 0.5            $ differential test drive of Cs
Vsign bsn   vcmi 0 ac -0.5

* --- DUT -------------------------------------------------------------------
XB    ibias vbn vcn vcnc vcmi vdd 0 bias
XA    vxp   vxn voutn voutp vcn vcnc 0 0 0 t3 vdd 0 ppfamp
Lxp   vxp   vbn 1Meg                 $ DC path of the top plates, open in band
Lxn   vxn   vbn 1Meg
XC    vxp   vxn bsp bsn voutp voutn mdac_caps
CLp   voutp 0   0.6p                 $ next stage's input
CLn   voutn 0   0.6p

* --- control ---------------------------------------------------------------
.control
op
noise v(voutp,voutn) vsig dec 20 1k 10G
setplot noise2
let vn_out_uv = onoise_total*1e6
echo "vn_out_uv = $&vn_out_uv"
let vn_in_uv = vn_out_uv/2
echo "vn_in_uv = $&vn_in_uv"
.endc
.end
