* ---------------------------------------------------------------------------
* mdac_caps: sampling and feedback capacitors of the flip-around MDAC
* ---------------------------------------------------------------------------
*
* Ports: vxp vxn bsp bsn bfp bfn
*   vxp/vxn: top plates (amplifier inputs); bsp/bsn: Cs bottom plates (input
*   in p1, reference in p2); bfp/bfn: Cf bottom plates (input in p1, output in
*   p2). cap_cmim's first terminal (PLUS, the top plate under TopMetal1) goes
*   to vx, so the bottom plate's parasitic to substrate sits on the driven
*   bottom-plate nets.
* Cs = Cf = 250 fF a side: kT/C of the differential sample is about 130 uV rms
* at 27 C (2 kT/(Cs+Cf) per side), a quarter of the 8-bit LSB's 0.9 mV rms
* quantisation noise.
*
* Unit: 6.40 um square, 1.5 fF/um2 * 40.96 um2 + 40 aF/um * 25.6 um = 62.46 fF
* (cap_cmim at cap_typ); four make each capacitor, 249.86 fF (-0.06 %). All
* 16 units are equal, so Cs/Cf does not depend on the plate's area and edge
* terms. layout/mdac_caps.tcl draws them on a 4 x 4 common-centroid grid,
* each row and column holding one unit of each capacitor, each capacitor
* with one corner, two edge and one inner unit:
*
*            col 0  col 1  col 2  col 3
*   row 0    Csp    Cfn    Csn    Cfp
*   row 1    Cfp    Csn    Cfn    Csp
*   row 2    Csn    Cfp    Csp    Cfn
*   row 3    Cfn    Csp    Cfp    Csn
*
* The ring of 20 dummy units around the grid has both plates on the
* substrate (drawn; LVS drops them as shorted devices), so it is not in this
* netlist: the edge units see the same plates as the inner ones, held at a
* quiet node that needs no port.
.subckt mdac_caps vxp vxn bsp bsn bfp bfn
* --- Cs, p side: rows 0..3 at columns 0, 3, 2, 1 ---------------------------
XCSP0 vxp bsp cap_cmim w=6.4u l=6.4u   $ corner unit
XCSP1 vxp bsp cap_cmim w=6.4u l=6.4u   $ edge unit
XCSP2 vxp bsp cap_cmim w=6.4u l=6.4u   $ inner unit
XCSP3 vxp bsp cap_cmim w=6.4u l=6.4u   $ edge unit
* --- Cf, p side: rows 0..3 at columns 3, 0, 1, 2 ---------------------------
XCFP0 vxp bfp cap_cmim w=6.4u l=6.4u   $ corner unit
XCFP1 vxp bfp cap_cmim w=6.4u l=6.4u   $ edge unit
XCFP2 vxp bfp cap_cmim w=6.4u l=6.4u   $ inner unit
XCFP3 vxp bfp cap_cmim w=6.4u l=6.4u   $ edge unit
* --- Cs, n side: rows 0..3 at columns 2, 1, 0, 3 ---------------------------
XCSN0 vxn bsn cap_cmim w=6.4u l=6.4u   $ edge unit
XCSN1 vxn bsn cap_cmim w=6.4u l=6.4u   $ inner unit
XCSN2 vxn bsn cap_cmim w=6.4u l=6.4u   $ edge unit
XCSN3 vxn bsn cap_cmim w=6.4u l=6.4u   $ corner unit
* --- Cf, n side: rows 0..3 at columns 1, 2, 3, 0 ---------------------------
XCFN0 vxn bfn cap_cmim w=6.4u l=6.4u   $ edge unit
XCFN1 vxn bfn cap_cmim w=6.4u l=6.4u   $ inner unit
XCFN2 vxn bfn cap_cmim w=6.4u l=6.4u   $ edge unit
XCFN3 vxn bfn cap_cmim w=6.4u l=6.4u   $ corner unit
.ends mdac_caps
