niala-mdac clkgen: non-overlap, early-phase lead, strobe skew, complement skew, edges, current
* ---------------------------------------------------------------------------
* clkgen: the phase generator on its stage loads, clock through 50 ohm
* ---------------------------------------------------------------------------
* The bench clock (50 MHz, 50 % duty, 50 ps edges) through 50 ohm (the
* stage's clock pin); each output with its load in the stage: p1, p1b
* 150 fF; p2, p2b 100 fF; p1e, p1eb, pcmp 30 fF. Five periods; the fourth is
* measured: window A is 71.0 to 74.0 ns, after the clock's fall at 71.0 ns
* (p1e, p1 fall, p2 rises, pcmp rises); window B is 81.0 to 84.0 ns, after
* its rise at 81.0 ns (p2 falls, p1 and p1e rise). The transient starts from
* zero (uic: the cross-coupled core's operating point does not always
* converge) and settles within the first period. It is put on a 1 ps grid;
* a crossing time is the window's start plus 1 ps for each point still on
* the far side of the level. A crossing that is not strictly inside its
* window stops the bench with an error (no figure is read from a failed
* measurement).
*   t_nov12_ns      p1 below 10 % of vdd to p2 above 10 %
*   t_nov21_ns      p2 below 10 % to p1 above 10 %
*   t_p1e_lead_ns   p1e fall to p1 fall (50 %)
*   t_pcmp_skew_ns  pcmp rise minus p1e fall (50 %)
*   t_p1e_rise_ns   p1e rise minus p1 rise (50 %)
*   t_cskew_ns      worst |edge of p1b, p1eb, p2b, pcmp minus the edge of its
*                   true phase| (50 %)
*   t_edge_ns       slowest 10-90 % edge of any output
*   idd_ua          mean current from vdd over two periods (36 to 76 ns)

* --- sources ---------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vclk  clk_s 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
Rclk  clk_s clk 50                   $ clock pin impedance

* --- DUT -------------------------------------------------------------------
Xdut  clk   p1 p1b p1e p1eb p2 p2b pcmp vdd 0 clkgen
Cp1   p1    0 150f                   $ sampling switches and their wiring
Cp1b  p1b   0 150f
Cp2   p2    0 100f                   $ Cf switches, decode
Cp2b  p2b   0 100f
Cp1e  p1e   0 30f                    $ top-plate reset
Cp1eb p1eb  0 30f
Cpcmp pcmp  0 30f                    $ two comparators' strobe

* --- control ---------------------------------------------------------------
.control
set noaskquit
save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(pcmp) v(vdd) i(vdd)
tran 1p 101n 0 5p uic
linearize
if length(time) lt 101001
  echo "error: transient stopped early"
  quit 1
end
let vd = vecmax(v(vdd))
let nbad = 0
let c_a_p1_10 = 3001*mean(v(p1)[71000,74000] gt 0.1*vd)
if c_a_p1_10 lt 1
  let nbad = nbad + 1
end
if c_a_p1_10 gt 2999
  let nbad = nbad + 1
end
let a_p1_10 = 71 + 0.001*c_a_p1_10
let c_a_p1_50 = 3001*mean(v(p1)[71000,74000] gt 0.5*vd)
if c_a_p1_50 lt 1
  let nbad = nbad + 1
end
if c_a_p1_50 gt 2999
  let nbad = nbad + 1
end
let a_p1_50 = 71 + 0.001*c_a_p1_50
let c_a_p1_90 = 3001*mean(v(p1)[71000,74000] gt 0.9*vd)
if c_a_p1_90 lt 1
  let nbad = nbad + 1
end
if c_a_p1_90 gt 2999
  let nbad = nbad + 1
end
let a_p1_90 = 71 + 0.001*c_a_p1_90
let c_a_p1b_10 = 3001*mean(v(p1b)[71000,74000] lt 0.1*vd)
if c_a_p1b_10 lt 1
  let nbad = nbad + 1
end
if c_a_p1b_10 gt 2999
  let nbad = nbad + 1
end
let a_p1b_10 = 71 + 0.001*c_a_p1b_10
let c_a_p1b_50 = 3001*mean(v(p1b)[71000,74000] lt 0.5*vd)
if c_a_p1b_50 lt 1
  let nbad = nbad + 1
end
if c_a_p1b_50 gt 2999
  let nbad = nbad + 1
end
let a_p1b_50 = 71 + 0.001*c_a_p1b_50
let c_a_p1b_90 = 3001*mean(v(p1b)[71000,74000] lt 0.9*vd)
if c_a_p1b_90 lt 1
  let nbad = nbad + 1
end
if c_a_p1b_90 gt 2999
  let nbad = nbad + 1
end
let a_p1b_90 = 71 + 0.001*c_a_p1b_90
let c_a_p1e_10 = 3001*mean(v(p1e)[71000,74000] gt 0.1*vd)
if c_a_p1e_10 lt 1
  let nbad = nbad + 1
end
if c_a_p1e_10 gt 2999
  let nbad = nbad + 1
end
let a_p1e_10 = 71 + 0.001*c_a_p1e_10
let c_a_p1e_50 = 3001*mean(v(p1e)[71000,74000] gt 0.5*vd)
if c_a_p1e_50 lt 1
  let nbad = nbad + 1
end
if c_a_p1e_50 gt 2999
  let nbad = nbad + 1
end
let a_p1e_50 = 71 + 0.001*c_a_p1e_50
let c_a_p1e_90 = 3001*mean(v(p1e)[71000,74000] gt 0.9*vd)
if c_a_p1e_90 lt 1
  let nbad = nbad + 1
end
if c_a_p1e_90 gt 2999
  let nbad = nbad + 1
end
let a_p1e_90 = 71 + 0.001*c_a_p1e_90
let c_a_p1eb_10 = 3001*mean(v(p1eb)[71000,74000] lt 0.1*vd)
if c_a_p1eb_10 lt 1
  let nbad = nbad + 1
end
if c_a_p1eb_10 gt 2999
  let nbad = nbad + 1
end
let a_p1eb_10 = 71 + 0.001*c_a_p1eb_10
let c_a_p1eb_50 = 3001*mean(v(p1eb)[71000,74000] lt 0.5*vd)
if c_a_p1eb_50 lt 1
  let nbad = nbad + 1
end
if c_a_p1eb_50 gt 2999
  let nbad = nbad + 1
end
let a_p1eb_50 = 71 + 0.001*c_a_p1eb_50
let c_a_p1eb_90 = 3001*mean(v(p1eb)[71000,74000] lt 0.9*vd)
if c_a_p1eb_90 lt 1
  let nbad = nbad + 1
end
if c_a_p1eb_90 gt 2999
  let nbad = nbad + 1
end
let a_p1eb_90 = 71 + 0.001*c_a_p1eb_90
let c_a_pcmp_10 = 3001*mean(v(pcmp)[71000,74000] lt 0.1*vd)
if c_a_pcmp_10 lt 1
  let nbad = nbad + 1
end
if c_a_pcmp_10 gt 2999
  let nbad = nbad + 1
end
let a_pcmp_10 = 71 + 0.001*c_a_pcmp_10
let c_a_pcmp_50 = 3001*mean(v(pcmp)[71000,74000] lt 0.5*vd)
if c_a_pcmp_50 lt 1
  let nbad = nbad + 1
end
if c_a_pcmp_50 gt 2999
  let nbad = nbad + 1
end
let a_pcmp_50 = 71 + 0.001*c_a_pcmp_50
let c_a_pcmp_90 = 3001*mean(v(pcmp)[71000,74000] lt 0.9*vd)
if c_a_pcmp_90 lt 1
  let nbad = nbad + 1
end
if c_a_pcmp_90 gt 2999
  let nbad = nbad + 1
end
let a_pcmp_90 = 71 + 0.001*c_a_pcmp_90
let c_a_p2_10 = 3001*mean(v(p2)[71000,74000] lt 0.1*vd)
if c_a_p2_10 lt 1
  let nbad = nbad + 1
end
if c_a_p2_10 gt 2999
  let nbad = nbad + 1
end
let a_p2_10 = 71 + 0.001*c_a_p2_10
let c_a_p2_50 = 3001*mean(v(p2)[71000,74000] lt 0.5*vd)
if c_a_p2_50 lt 1
  let nbad = nbad + 1
end
if c_a_p2_50 gt 2999
  let nbad = nbad + 1
end
let a_p2_50 = 71 + 0.001*c_a_p2_50
let c_a_p2_90 = 3001*mean(v(p2)[71000,74000] lt 0.9*vd)
if c_a_p2_90 lt 1
  let nbad = nbad + 1
end
if c_a_p2_90 gt 2999
  let nbad = nbad + 1
end
let a_p2_90 = 71 + 0.001*c_a_p2_90
let c_a_p2b_10 = 3001*mean(v(p2b)[71000,74000] gt 0.1*vd)
if c_a_p2b_10 lt 1
  let nbad = nbad + 1
end
if c_a_p2b_10 gt 2999
  let nbad = nbad + 1
end
let a_p2b_10 = 71 + 0.001*c_a_p2b_10
let c_a_p2b_50 = 3001*mean(v(p2b)[71000,74000] gt 0.5*vd)
if c_a_p2b_50 lt 1
  let nbad = nbad + 1
end
if c_a_p2b_50 gt 2999
  let nbad = nbad + 1
end
let a_p2b_50 = 71 + 0.001*c_a_p2b_50
let c_a_p2b_90 = 3001*mean(v(p2b)[71000,74000] gt 0.9*vd)
if c_a_p2b_90 lt 1
  let nbad = nbad + 1
end
if c_a_p2b_90 gt 2999
  let nbad = nbad + 1
end
let a_p2b_90 = 71 + 0.001*c_a_p2b_90
let c_b_p1_10 = 3001*mean(v(p1)[81000,84000] lt 0.1*vd)
if c_b_p1_10 lt 1
  let nbad = nbad + 1
end
if c_b_p1_10 gt 2999
  let nbad = nbad + 1
end
let b_p1_10 = 81 + 0.001*c_b_p1_10
let c_b_p1_50 = 3001*mean(v(p1)[81000,84000] lt 0.5*vd)
if c_b_p1_50 lt 1
  let nbad = nbad + 1
end
if c_b_p1_50 gt 2999
  let nbad = nbad + 1
end
let b_p1_50 = 81 + 0.001*c_b_p1_50
let c_b_p1_90 = 3001*mean(v(p1)[81000,84000] lt 0.9*vd)
if c_b_p1_90 lt 1
  let nbad = nbad + 1
end
if c_b_p1_90 gt 2999
  let nbad = nbad + 1
end
let b_p1_90 = 81 + 0.001*c_b_p1_90
let c_b_p1b_10 = 3001*mean(v(p1b)[81000,84000] gt 0.1*vd)
if c_b_p1b_10 lt 1
  let nbad = nbad + 1
end
if c_b_p1b_10 gt 2999
  let nbad = nbad + 1
end
let b_p1b_10 = 81 + 0.001*c_b_p1b_10
let c_b_p1b_50 = 3001*mean(v(p1b)[81000,84000] gt 0.5*vd)
if c_b_p1b_50 lt 1
  let nbad = nbad + 1
end
if c_b_p1b_50 gt 2999
  let nbad = nbad + 1
end
let b_p1b_50 = 81 + 0.001*c_b_p1b_50
let c_b_p1b_90 = 3001*mean(v(p1b)[81000,84000] gt 0.9*vd)
if c_b_p1b_90 lt 1
  let nbad = nbad + 1
end
if c_b_p1b_90 gt 2999
  let nbad = nbad + 1
end
let b_p1b_90 = 81 + 0.001*c_b_p1b_90
let c_b_p1e_10 = 3001*mean(v(p1e)[81000,84000] lt 0.1*vd)
if c_b_p1e_10 lt 1
  let nbad = nbad + 1
end
if c_b_p1e_10 gt 2999
  let nbad = nbad + 1
end
let b_p1e_10 = 81 + 0.001*c_b_p1e_10
let c_b_p1e_50 = 3001*mean(v(p1e)[81000,84000] lt 0.5*vd)
if c_b_p1e_50 lt 1
  let nbad = nbad + 1
end
if c_b_p1e_50 gt 2999
  let nbad = nbad + 1
end
let b_p1e_50 = 81 + 0.001*c_b_p1e_50
let c_b_p1e_90 = 3001*mean(v(p1e)[81000,84000] lt 0.9*vd)
if c_b_p1e_90 lt 1
  let nbad = nbad + 1
end
if c_b_p1e_90 gt 2999
  let nbad = nbad + 1
end
let b_p1e_90 = 81 + 0.001*c_b_p1e_90
let c_b_p1eb_10 = 3001*mean(v(p1eb)[81000,84000] gt 0.1*vd)
if c_b_p1eb_10 lt 1
  let nbad = nbad + 1
end
if c_b_p1eb_10 gt 2999
  let nbad = nbad + 1
end
let b_p1eb_10 = 81 + 0.001*c_b_p1eb_10
let c_b_p1eb_50 = 3001*mean(v(p1eb)[81000,84000] gt 0.5*vd)
if c_b_p1eb_50 lt 1
  let nbad = nbad + 1
end
if c_b_p1eb_50 gt 2999
  let nbad = nbad + 1
end
let b_p1eb_50 = 81 + 0.001*c_b_p1eb_50
let c_b_p1eb_90 = 3001*mean(v(p1eb)[81000,84000] gt 0.9*vd)
if c_b_p1eb_90 lt 1
  let nbad = nbad + 1
end
if c_b_p1eb_90 gt 2999
  let nbad = nbad + 1
end
let b_p1eb_90 = 81 + 0.001*c_b_p1eb_90
let c_b_pcmp_10 = 3001*mean(v(pcmp)[81000,84000] gt 0.1*vd)
if c_b_pcmp_10 lt 1
  let nbad = nbad + 1
end
if c_b_pcmp_10 gt 2999
  let nbad = nbad + 1
end
let b_pcmp_10 = 81 + 0.001*c_b_pcmp_10
let c_b_pcmp_50 = 3001*mean(v(pcmp)[81000,84000] gt 0.5*vd)
if c_b_pcmp_50 lt 1
  let nbad = nbad + 1
end
if c_b_pcmp_50 gt 2999
  let nbad = nbad + 1
end
let b_pcmp_50 = 81 + 0.001*c_b_pcmp_50
let c_b_pcmp_90 = 3001*mean(v(pcmp)[81000,84000] gt 0.9*vd)
if c_b_pcmp_90 lt 1
  let nbad = nbad + 1
end
if c_b_pcmp_90 gt 2999
  let nbad = nbad + 1
end
let b_pcmp_90 = 81 + 0.001*c_b_pcmp_90
let c_b_p2_10 = 3001*mean(v(p2)[81000,84000] gt 0.1*vd)
if c_b_p2_10 lt 1
  let nbad = nbad + 1
end
if c_b_p2_10 gt 2999
  let nbad = nbad + 1
end
let b_p2_10 = 81 + 0.001*c_b_p2_10
let c_b_p2_50 = 3001*mean(v(p2)[81000,84000] gt 0.5*vd)
if c_b_p2_50 lt 1
  let nbad = nbad + 1
end
if c_b_p2_50 gt 2999
  let nbad = nbad + 1
end
let b_p2_50 = 81 + 0.001*c_b_p2_50
let c_b_p2_90 = 3001*mean(v(p2)[81000,84000] gt 0.9*vd)
if c_b_p2_90 lt 1
  let nbad = nbad + 1
end
if c_b_p2_90 gt 2999
  let nbad = nbad + 1
end
let b_p2_90 = 81 + 0.001*c_b_p2_90
let c_b_p2b_10 = 3001*mean(v(p2b)[81000,84000] lt 0.1*vd)
if c_b_p2b_10 lt 1
  let nbad = nbad + 1
end
if c_b_p2b_10 gt 2999
  let nbad = nbad + 1
end
let b_p2b_10 = 81 + 0.001*c_b_p2b_10
let c_b_p2b_50 = 3001*mean(v(p2b)[81000,84000] lt 0.5*vd)
if c_b_p2b_50 lt 1
  let nbad = nbad + 1
end
if c_b_p2b_50 gt 2999
  let nbad = nbad + 1
end
let b_p2b_50 = 81 + 0.001*c_b_p2b_50
let c_b_p2b_90 = 3001*mean(v(p2b)[81000,84000] lt 0.9*vd)
if c_b_p2b_90 lt 1
  let nbad = nbad + 1
end
if c_b_p2b_90 gt 2999
  let nbad = nbad + 1
end
let b_p2b_90 = 81 + 0.001*c_b_p2b_90

if nbad gt 0
  echo "error: $&nbad crossings fell outside their windows"
  quit 1
end
let nov12 = a_p2_10 - a_p1_10
let nov21 = b_p1_10 - b_p2_10
let lead = a_p1_50 - a_p1e_50
let skp = a_pcmp_50 - a_p1e_50
let p1erise = b_p1e_50 - b_p1_50
* complement skews (absolute), both edges
let sk = vector(8)
let sk[0] = abs(a_p1b_50 - a_p1_50)
let sk[1] = abs(b_p1b_50 - b_p1_50)
let sk[2] = abs(a_p1eb_50 - a_p1e_50)
let sk[3] = abs(b_p1eb_50 - b_p1e_50)
let sk[4] = abs(a_p2b_50 - a_p2_50)
let sk[5] = abs(b_p2b_50 - b_p2_50)
let sk[6] = abs(a_pcmp_50 - a_p1e_50)
let sk[7] = abs(b_pcmp_50 - b_p1e_50)
let cskew = vecmax(sk)
* 10-90 % edges
let ed = vector(14)
let ed[0] = abs(a_p1_90 - a_p1_10)
let ed[1] = abs(a_p1b_90 - a_p1b_10)
let ed[2] = abs(a_p1e_90 - a_p1e_10)
let ed[3] = abs(a_p1eb_90 - a_p1eb_10)
let ed[4] = abs(a_pcmp_90 - a_pcmp_10)
let ed[5] = abs(a_p2_90 - a_p2_10)
let ed[6] = abs(a_p2b_90 - a_p2b_10)
let ed[7] = abs(b_p1_90 - b_p1_10)
let ed[8] = abs(b_p1b_90 - b_p1b_10)
let ed[9] = abs(b_p1e_90 - b_p1e_10)
let ed[10] = abs(b_p1eb_90 - b_p1eb_10)
let ed[11] = abs(b_pcmp_90 - b_pcmp_10)
let ed[12] = abs(b_p2_90 - b_p2_10)
let ed[13] = abs(b_p2b_90 - b_p2b_10)
let edge = vecmax(ed)
let idd = -1e6*mean(i(vdd)[36000,76000])
echo "complement skews p1b f/r, p1eb f/r, p2b f/r, pcmp f/r (ns):" $&sk
echo "10-90 edges A then B, p1 p1b p1e p1eb pcmp p2 p2b (ns):" $&ed
echo "t_nov12_ns = $&nov12"
echo "t_nov21_ns = $&nov21"
echo "t_p1e_lead_ns = $&lead"
echo "t_pcmp_skew_ns = $&skp"
echo "t_p1e_rise_ns = $&p1erise"
echo "t_cskew_ns = $&cskew"
echo "t_edge_ns = $&edge"
echo "idd_ua = $&idd"
.endc
.end
