* mdac_caps: sampling and feedback capacitors of the flip-around MDAC
* Ports: vxp vxn bsp bsn bfp bfn
*   vxp/vxn: top plates (amplifier inputs); bsp/bsn: Cs bottom plates (input
*   in p1, reference in p2); bfp/bfn: Cf bottom plates (input in p1, output in
*   p2). cap_cmim's first terminal (PLUS, Metal3 top plate) goes to vx, so the
*   bottom plate's parasitic to substrate sits on the driven bottom-plate nets.
* Cs = Cf = 250 fF a side: kT/C of the differential sample is about 130 uV rms
* at 27 C (2 kT/(Cs+Cf) per side), a quarter of the 8-bit LSB's 0.9 mV rms
* quantisation noise. Each capacitor is 12.86 um square: 1.5 fF/um2 * 165.4 um2
* + 40 aF/um * 51.4 um = 250 fF. Equal squares keep Cs/Cf independent of the
* plate's area and edge terms; the common-centroid drawing comes with the
* layout.
.subckt mdac_caps vxp vxn bsp bsn bfp bfn
XCSP vxp bsp cap_cmim w=12.86u l=12.86u
XCFP vxp bfp cap_cmim w=12.86u l=12.86u
XCSN vxn bsn cap_cmim w=12.86u l=12.86u
XCFN vxn bfn cap_cmim w=12.86u l=12.86u
.ends mdac_caps
