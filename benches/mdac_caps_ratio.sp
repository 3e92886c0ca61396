niala-mdac mdac_caps_ratio: Cs/Cf of each side of the capacitor pair
* ---------------------------------------------------------------------------
* mdac_caps_ratio: Cs/Cf of each side from the extracted capacitor pair
* ---------------------------------------------------------------------------
* The gain of the flip-around MDAC is set by the charge each bottom plate
* moves onto its top plate, so Cs and Cf here are the top plate's
* capacitance to each bottom plate: one bottom plate driven with 1 V AC, the
* other five ports held at AC ground, the top plate's current read at
* 1 MHz (the 55 mohm plate resistance of cap_cmim is 10^-7 of 1/(wC) there).
* Couplings between bottom plates, and from either plate to the substrate,
* carry no charge onto the top plate and are left out, as in the MDAC.
* One copy of the cell a driven port, so no run mixes two drives.
*   cs_p_ff, cf_p_ff, cs_n_ff, cf_n_ff: Cs and Cf of each side (fF)
*   ratio_err_p_pct, ratio_err_n_pct:   |Cs/Cf - 1| of each side (%)

* --- DUT -------------------------------------------------------------------
XSP  vxp1 vxn1 bs1 0   0   0   mdac_caps     $ drives Cs, p side
XFP  vxp2 vxn2 0   0   bf2 0   mdac_caps     $ drives Cf, p side
XSN  vxp3 vxn3 0   bs3 0   0   mdac_caps     $ drives Cs, n side
XFN  vxp4 vxn4 0   0   0   bf4 mdac_caps     $ drives Cf, n side

* --- sources: the driven bottom plates -------------------------------------
Vbs1 bs1  0 0 ac 1
Vbf2 bf2  0 0 ac 1
Vbs3 bs3  0 0 ac 1
Vbf4 bf4  0 0 ac 1

* --- probes: the top plates held at 0 V ------------------------------------
Vxp1 vxp1 0 0                                 $ Cs, p side: read
Vxn1 vxn1 0 0
Vxp2 vxp2 0 0                                 $ Cf, p side: read
Vxn2 vxn2 0 0
Vxp3 vxp3 0 0
Vxn3 vxn3 0 0                                 $ Cs, n side: read
Vxp4 vxp4 0 0
Vxn4 vxn4 0 0                                 $ Cf, n side: read

* --- control ---------------------------------------------------------------
.control
ac lin 1 1Meg 1Meg
let w = 2*pi*1e6
let cs_p_ff = abs(imag(i(vxp1)))/w*1e15
let cf_p_ff = abs(imag(i(vxp2)))/w*1e15
let cs_n_ff = abs(imag(i(vxn3)))/w*1e15
let cf_n_ff = abs(imag(i(vxn4)))/w*1e15
let ratio_err_p_pct = abs(cs_p_ff/cf_p_ff - 1)*100
let ratio_err_n_pct = abs(cs_n_ff/cf_n_ff - 1)*100
echo "cs_p_ff = $&cs_p_ff"
echo "cf_p_ff = $&cf_p_ff"
echo "cs_n_ff = $&cs_n_ff"
echo "cf_n_ff = $&cf_n_ff"
echo "ratio_err_p_pct = $&ratio_err_p_pct"
echo "ratio_err_n_pct = $&ratio_err_n_pct"
.endc
.end
