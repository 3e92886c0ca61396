niala-mdac bias_vdd: output currents of the bias block against vdd, plain diode beside it
* ---------------------------------------------------------------------------
* bias_vdd: output currents of the cascoded bias block against vdd
* ---------------------------------------------------------------------------
* Output currents at vdd = 1.08, 1.2 and 1.32 V (stepped with alter at the
* run's process and temperature), beside the plain-diode block it replaces
* (bias_plain, below).
* Each block has its own supply and its own 20 uA bench current. Output
* currents, each read from a device at the amplifier's own bias:
*   i_pair   replica of the input pair (80/0.4 um, 20 fingers), gate on vbn,
*            drain at 0.6 V (the amplifier's drain level)
*   i_tap    replica of a tap sink and its cascode (XTA 0.8/2, XTAC
*            1.4/0.5 um; gates on vcn, vcnc), drain at the tap level
*   i_nmir   the NMOS mirror from vbn (XMM)
*   i_vcn    the branch into vcn's diode (XMPM)
*   i_vcnc   the branch into vcnc's generator (XMPC)
*   idd      all current from the block's supply, the bench current included
* The tap level is vdd - Vsg of a PMOS diode at the amplifier load's current
* density (one 5 um finger of the 160/0.4 um, 32-finger load at 12.5 uA,
* 1/32 of 0.4 mA), copied to each sink replica by a unity-gain source; m_sink
* and m_casc are the sink's and its cascode's Vds - Vdsat there.
* A figure ending _1v08, _1v2, _1v32 is at that vdd; _spread_pct is
* 100*(max - min)/(value at 1.2 V) over the three. plain_ marks the plain
* block.
* Cascoded pair diode (the analysis: Design failures, switches and common
* mode):
*   cdiode_vx_v       drain of a copy of XMD under a cascode of its own
*                     size whose gate is at vdd, the highest gate there is,
*                     diode-connected through the cascode: it can only sit
*                     below the diode's own gate (vbn_v)
*   cdiode_vg_need_v  the gate a cascode of 4 times XMD's width (20 uA)
*                     needs to hold XMD's drain at 0.5 V, the amplifier's
*                     lowest drain level (slow_cold); cdiode_room_mv is
*                     vdd minus that gate at 1.08 V
* An operating point that leaves vbn below 0.1 V stops the run with an error.

* --- parameters ------------------------------------------------------------
.param vdrain=0.6 itap=12.5u

* --- DUT: plain-diode block, bench-local copy of the replaced one ----------
.subckt bias_plain ibias vbn vcn vcnc vcm vdd vss
XMD   ibias vbn   vss vss sg13_lv_nmos w=4u   l=0.4u
XRF   ibias vbn   vss rppd             w=0.5u l=9.3u
XMM   pd    vbn   vss vss sg13_lv_nmos w=1u   l=0.4u
XMPD  pd    pd    vdd vdd sg13_lv_pmos w=1u   l=1u
XMPM  vcn   pd    vdd vdd sg13_lv_pmos w=1u   l=1u
XMCN  vcn   vcn   vss vss sg13_lv_nmos w=1u   l=2u
XMPC  vcnc  pd    vdd vdd sg13_lv_pmos w=1u   l=1u
XMCC  vcnc  vcnc  vss vss sg13_lv_nmos w=0.5u l=4u
XCVCM vss   vcm   vss vss sg13_lv_nmos w=20u  l=10u  ng=2
XCVBN vss   vbn   vss vss sg13_lv_nmos w=10u  l=10u
.ends bias_plain

* --- sources ---------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vddp  vddp  0 {vdd}
Vddr  vddr  0 {vdd}
Ib    vdd   ibias  20u
Ibp   vddp  ibiasp 20u
Vdr   dr    0 {vdrain}

* --- DUT: the cascoded block and the plain one -----------------------------
XB    ibias  vbn  vcn  vcnc  vcm  vdd  0 bias
XP    ibiasp vbnp vcnp vcncp vcmp vddp 0 bias_plain

* --- probes: pair replicas -------------------------------------------------
Vap   dr    dpr   0
XPR   dpr   vbn   0   0   sg13_lv_nmos w=80u  l=0.4u ng=20
Vapp  dr    dprp  0
XPRP  dprp  vbnp  0   0   sg13_lv_nmos w=80u  l=0.4u ng=20

* --- probes: tap level and tap sink replicas -------------------------------
XTL   tl    tl    vddr vddr sg13_lv_pmos w=5u l=0.4u
Itl   tl    0     {itap}
Et    tx    0     tl  0   1
Vat   tx    ts    0
XSC   ts    vcnc  nsa  0  sg13_lv_nmos w=1.4u l=0.5u
XSA   nsa   vcn   0    0  sg13_lv_nmos w=0.8u l=2u
Etp   txp   0     tl  0   1
Vatp  txp   tsp   0
XSCP  tsp   vcncp nsap 0  sg13_lv_nmos w=1.4u l=0.5u
XSAP  nsap  vcnp  0    0  sg13_lv_nmos w=0.8u l=2u

* --- probes: cascoded pair diode -------------------------------------------
Vddc  vddc  0 {vdd}
Icd   vddc  cdt   20u
XCDC  cdt   vddc  cdx 0   sg13_lv_nmos w=4u   l=0.4u
XCDD  cdx   cdt   0   0   sg13_lv_nmos w=4u   l=0.4u
Vcs   cds   0     0.5
Icn   vddc  cdg   20u
XCDN  cdg   cdg   cds 0   sg13_lv_nmos w=16u  l=0.4u ng=4

* --- control ---------------------------------------------------------------
.control
set noaskquit
save all @n.xb.xmm.nsg13_lv_nmos[ids] @n.xb.xmpm.nsg13_lv_pmos[ids]
+ @n.xb.xmpc.nsg13_lv_pmos[ids] @n.xp.xmm.nsg13_lv_nmos[ids]
+ @n.xp.xmpm.nsg13_lv_pmos[ids] @n.xp.xmpc.nsg13_lv_pmos[ids]
+ @n.xsa.nsg13_lv_nmos[vds] @n.xsa.nsg13_lv_nmos[vdss]
+ @n.xsc.nsg13_lv_nmos[vds] @n.xsc.nsg13_lv_nmos[vdss]
+ @n.xsap.nsg13_lv_nmos[vds] @n.xsap.nsg13_lv_nmos[vdss]
+ @n.xscp.nsg13_lv_nmos[vds] @n.xscp.nsg13_lv_nmos[vdss]
let k = 0
let nbad = 0
compose sup values 1.08 1.2 1.32
let vbn = -1
let r_pair = vector(3)
let r_tap = vector(3)
let r_nmir = vector(3)
let r_vcn = vector(3)
let r_vcnc = vector(3)
let p_pair = vector(3)
let p_tap = vector(3)
let p_nmir = vector(3)
let p_vcn = vector(3)
let p_vcnc = vector(3)
foreach tag 1v08 1v2 1v32
  let vs = sup[k]
  alter vdd dc = $&vs
  alter vddp dc = $&vs
  alter vddr dc = $&vs
  alter vddc dc = $&vs
  op
  if v(vbn) lt 0.1
    let nbad = nbad + 1
    break
  end
  let a_pair = 1e6*i(vap)
  let a_tap = 1e6*i(vat)
  let a_nmir = 1e6*abs(@n.xb.xmm.nsg13_lv_nmos[ids])
  let a_vcn = 1e6*abs(@n.xb.xmpm.nsg13_lv_pmos[ids])
  let a_vcnc = 1e6*abs(@n.xb.xmpc.nsg13_lv_pmos[ids])
  let a_idd = -1e6*i(vdd)
  let b_pair = 1e6*i(vapp)
  let b_tap = 1e6*i(vatp)
  let b_nmir = 1e6*abs(@n.xp.xmm.nsg13_lv_nmos[ids])
  let b_vcn = 1e6*abs(@n.xp.xmpm.nsg13_lv_pmos[ids])
  let b_vcnc = 1e6*abs(@n.xp.xmpc.nsg13_lv_pmos[ids])
  let b_idd = -1e6*i(vddp)
  let a_msink = 1e3*(@n.xsa.nsg13_lv_nmos[vds] - @n.xsa.nsg13_lv_nmos[vdss])
  let a_mcasc = 1e3*(@n.xsc.nsg13_lv_nmos[vds] - @n.xsc.nsg13_lv_nmos[vdss])
  let b_msink = 1e3*(@n.xsap.nsg13_lv_nmos[vds] - @n.xsap.nsg13_lv_nmos[vdss])
  let b_mcasc = 1e3*(@n.xscp.nsg13_lv_nmos[vds] - @n.xscp.nsg13_lv_nmos[vdss])
  let a_tl = v(tl)
  let a_cdx = v(cdx)
  let a_room = 1e3*(vs - v(cdg))
  echo "i_pair_{$tag}_ua = $&a_pair"
  echo "i_tap_{$tag}_ua = $&a_tap"
  echo "i_nmir_{$tag}_ua = $&a_nmir"
  echo "i_vcn_{$tag}_ua = $&a_vcn"
  echo "i_vcnc_{$tag}_ua = $&a_vcnc"
  echo "idd_{$tag}_ua = $&a_idd"
  echo "m_sink_{$tag}_mv = $&a_msink"
  echo "m_casc_{$tag}_mv = $&a_mcasc"
  echo "plain_i_pair_{$tag}_ua = $&b_pair"
  echo "plain_i_tap_{$tag}_ua = $&b_tap"
  echo "plain_i_nmir_{$tag}_ua = $&b_nmir"
  echo "plain_i_vcn_{$tag}_ua = $&b_vcn"
  echo "plain_i_vcnc_{$tag}_ua = $&b_vcnc"
  echo "plain_idd_{$tag}_ua = $&b_idd"
  echo "plain_m_sink_{$tag}_mv = $&b_msink"
  echo "plain_m_casc_{$tag}_mv = $&b_mcasc"
  echo "tap_{$tag}_v = $&a_tl"
  echo "cdiode_vx_{$tag}_v = $&a_cdx"
  if k eq 0
    let a_vbn = v(vbn)
    let a_vg = v(cdg)
    echo "vbn_v = $&a_vbn"
    echo "cdiode_vg_need_v = $&a_vg"
    echo "cdiode_room_mv = $&a_room"
  end
  let r_pair[k] = a_pair
  let r_tap[k] = a_tap
  let r_nmir[k] = a_nmir
  let r_vcn[k] = a_vcn
  let r_vcnc[k] = a_vcnc
  let p_pair[k] = b_pair
  let p_tap[k] = b_tap
  let p_nmir[k] = b_nmir
  let p_vcn[k] = b_vcn
  let p_vcnc[k] = b_vcnc
  destroy $curplot
  let k = k + 1
end
if nbad gt 0
  echo "error: an operating point did not converge"
  quit 1
end
let s = 100*(vecmax(r_pair) - vecmin(r_pair))/r_pair[1]
echo "i_pair_spread_pct = $&s"
let s = 100*(vecmax(r_tap) - vecmin(r_tap))/r_tap[1]
echo "i_tap_spread_pct = $&s"
let s = 100*(vecmax(r_nmir) - vecmin(r_nmir))/r_nmir[1]
echo "i_nmir_spread_pct = $&s"
let s = 100*(vecmax(r_vcn) - vecmin(r_vcn))/r_vcn[1]
echo "i_vcn_spread_pct = $&s"
let s = 100*(vecmax(r_vcnc) - vecmin(r_vcnc))/r_vcnc[1]
echo "i_vcnc_spread_pct = $&s"
let s = 100*(vecmax(p_pair) - vecmin(p_pair))/p_pair[1]
echo "plain_i_pair_spread_pct = $&s"
let s = 100*(vecmax(p_tap) - vecmin(p_tap))/p_tap[1]
echo "plain_i_tap_spread_pct = $&s"
let s = 100*(vecmax(p_nmir) - vecmin(p_nmir))/p_nmir[1]
echo "plain_i_nmir_spread_pct = $&s"
let s = 100*(vecmax(p_vcn) - vecmin(p_vcn))/p_vcn[1]
echo "plain_i_vcn_spread_pct = $&s"
let s = 100*(vecmax(p_vcnc) - vecmin(p_vcnc))/p_vcnc[1]
echo "plain_i_vcnc_spread_pct = $&s"
.endc
.end
