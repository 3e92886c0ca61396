niala-mdac cgd: feedback capacitance left at the amplifier's inputs (review F1)
* ---------------------------------------------------------------------------
* cgd: Cgd - Cn at ppfamp's inputs, what the neutralising replicas leave
* ---------------------------------------------------------------------------
* The part of the input pair's gate-drain capacitance that the neutralising
* replicas leave (review F1).
* Each input's gate-drain capacitance to the output it drives acts as
* feedback capacitance in parallel with Cf; the neutralising replicas put an
* equal capacitance to the opposite output. With the inputs held at vbn and
* the outputs driven differentially at 1 MHz about their own common mode,
* the input's capacitive current gives what is left:
*   C = (Cgd - Cn) per side = 2*Im(i)/(2*pi*f) for a 1 V differential drive.
*   cfb_ff   Cgd - Cn in fF (positive lowers the interstage gain)
*   cfb_pct  the same as a share of Cf = 250 fF (budget 0.1 %)
* Middle trim code (the trim does not touch these devices). No source here
* stands for a pin of the stage (the inputs are held at the bias block's
* vbn, the drive is on the amplifier's outputs), so none carries a driver
* impedance.

* --- includes --------------------------------------------------------------
.include cells/mdac_stage.spice

* --- sources ---------------------------------------------------------------
Vdd   vdd   0 {vdd}
Ib    vdd   ibias 20u
Vt3   t3    0 {vdd}                  $ middle code 1000
* the outputs are driven +-0.5 V ac about a floating node, so their common
* mode stays where the amplifier puts it
Vop   voutp ocm 0 ac 0.5
Von   voutn ocm 0 ac -0.5

* --- DUT -------------------------------------------------------------------
XB    ibias vbn vcn vcnc vcm vdd 0 bias
Vxp   vxp   vbn 0                    $ inputs held at vbn; their current is read
Vxn   vxn   vbn 0
XA    vxp   vxn voutn voutp vcn vcnc 0 0 0 t3 vdd 0 ppfamp

* --- control ---------------------------------------------------------------
.control
op
ac lin 1 1Meg 1Meg
let cfb = 2*imag(i(vxp))/(2*pi*1e6)
let cfb_ff = real(cfb)*1e15
let cfb_pct = cfb_ff/250*100
echo "cfb_ff = $&cfb_ff"
echo "cfb_pct = $&cfb_pct"
.endc
.end
