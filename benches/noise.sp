niala-mdac noise: .noise estimate of the amplifier in the p2 network
* A .noise estimate, not a transient noise simulation: the amplifier
* (ppfamp at the middle code) with its bias, the capacitors in their p2
* connection (Cf from each top plate to the output it closes, Cs to an AC
* ground at vcm) and a 0.6 pF stand-in for the next stage's input on each
* output. The top plates have no DC path in p2; here each is held at vbn
* through a 1 MH inductor, open at every frequency that counts. The
* circuit is symmetric, so the differential output sits at zero.
* vn_out_uv: rms differential output noise from 1 kHz to 10 GHz;
* vn_in_uv: the same referred to the stage input (divided by the gain 2).
* The sampled kT/C noise (2 kT/(Cs + Cf) a side, about 130 uV at 27 C,
* differential) is not in these figures.
.include cells/mdac_stage.spice
Vdd vdd 0 {vdd}
Ib vdd ibias 20u
XB ibias vbn vcn vcmi vdd 0 bias
Vcm vcmi 0 0.6
XA vxp vxn voutn voutp vcn 0 0 0 t3 vdd 0 ppfamp
Vt3 t3 0 {vdd}
Lxp vxp vbn 1Meg
Lxn vxn vbn 1Meg
XC vxp vxn bsp bsn voutp voutn mdac_caps
Vsig bsp vcmi 0 ac 0.5
Vsign bsn vcmi 0 ac -0.5
CLp voutp 0 0.6p
CLn voutn 0 0.6p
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
