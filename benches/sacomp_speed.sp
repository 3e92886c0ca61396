niala-mdac sacomp_speed: decision time at 1 mV and 0.4 V overdrive, mean supply current at 50 MHz
* ---------------------------------------------------------------------------
* sacomp_speed: decision time and supply current of sacomp, three common modes
* ---------------------------------------------------------------------------
* Three +0.1 V comparators, each fed by its own refladder (Vref = 0.4 V)
* around vcm = 0.45, 0.60 and 0.75 V: the window's ends and middle. Each
* ladder also feeds a -0.1 V comparator (thresholds swapped, same inputs), as
* in the stage, so the taps see both kicks. The ladder hangs on the stage's
* reference pins (10 ohm a side, 20 pF to ground at each pin), both
* comparators on its input pins (25 ohm a side).
* The strobe rises at 5 ns + k*20 ns and stays high 10 ns; 10 fF on each
* output. Overdrive is counted from each comparator's own trip point, found
* first with two slow ramps (strobes every 20 ns, as in the offset bench):
* coarse, 1 mV a strobe over -10..+10 mV around thp - thn, then fine, 0.1 mV
* a strobe over 2 mV around the coarse flip. Then five strobes at trip +
* (+1 mV, +1 mV, -1 mV, +0.4 V, -0.4 V): the first warms up, the next four
* are measured (clk at vdd/2 to the winner at vdd/2).
*   t_dec_ns      slowest 1 mV decision of the three
*   t_dec_big_ns  slowest 0.4 V decision
*   i_ua          largest mean vdd current over the four measured strobes
* Each measured strobe must find both outputs low at the end of the reset
* before it, and give the right winner within 9.9 ns with the loser below
* vdd/2 throughout, else no figure is printed.

* --- options ---------------------------------------------------------------
* reltol 1e-4: with the pins' source resistances 1e-3 stopped offset at
* fast_cold (timestep too small at rp) and turned sacomp_speed's 0.1 mV
* decisions back and forth at fast_hot (Design failures, item 29)
.option reltol=1e-4

* --- parameters ------------------------------------------------------------
.param vref=0.4 tper=20n t0=5n
.csparam vddc={vdd}
.csparam tper={tper}
.csparam t0={t0}

* --- sources ---------------------------------------------------------------
Vclk  clk   0 pulse(0 {vdd} {t0} 50p 50p 9.95n {tper})
* measured pattern (zero during the ramps), switched mid-reset
Vpat  pat   0 pwl(0 1m 38n 1m 39n -1m 58n -1m 59n 0.4 78n 0.4 79n -0.4)
Ven   en    0 0
* ramp start: held at st_k during the warm-up strobes
Vtw   tw    0 0

* --- DUT: comparator cell --------------------------------------------------
* comparator k: threshold th_k (from the operating point), ramp st_k +
* sl_k*max(time - tw, 0), plus the pattern when en = 1
.subckt cmpcell clk th st sl tw en pat outp outn thp thn vddk vcm=0.6
Vrp   rp_s  0 {vcm+0.2}
Vrn   rn_s  0 {vcm-0.2}
Rrp   rp_s  rp  10                   $ reference pin impedance
Rrn   rn_s  rn  10
Crp   rp    0   20p                  $ reference decoupling at the pin
Crn   rn    0   20p
Bip   inp_s 0 v = {vcm} + (v(th) + v(st) + v(sl)*max(time - v(tw), 0) + v(en)*v(pat))/2
Bin   inn_s 0 v = {vcm} - (v(th) + v(st) + v(sl)*max(time - v(tw), 0) + v(en)*v(pat))/2
Rinp  inp_s inp 25                   $ input pin impedance
Rinn  inn_s inn 25
Xl    rp    rn    thp  thn 0 refladder
Xc    inp   inn   thp  thn clk outp  outn  vddk 0 sacomp
Cp    outp  0     10f                $ decode load
Cn    outn  0     10f
* the stage's -0.1 V comparator on the same taps (thresholds swapped), on
* its own supply: it kicks the taps as in the stage
Vddm  vddm  0 {vdd}
Xm    inp   inn   thn  thp clk outpm outnm vddm 0 sacomp
Cpm   outpm 0     10f
Cnm   outnm 0     10f
.ends cmpcell

* --- DUT: three common modes -----------------------------------------------
Vth1  th1   0 0.1
Vst1  st1   0 0
Vsl1  sl1   0 0
Vdd1  vdd1  0 {vdd}
X1    clk   th1 st1 sl1 tw en pat outp1 outn1 thp1 thn1 vdd1 cmpcell vcm=0.45
Vth2  th2   0 0.1
Vst2  st2   0 0
Vsl2  sl2   0 0
Vdd2  vdd2  0 {vdd}
X2    clk   th2 st2 sl2 tw en pat outp2 outn2 thp2 thn2 vdd2 cmpcell vcm=0.60
Vth3  th3   0 0.1
Vst3  st3   0 0
Vsl3  sl3   0 0
Vdd3  vdd3  0 {vdd}
X3    clk   th3 st3 sl3 tw en pat outp3 outn3 thp3 thn3 vdd3 cmpcell vcm=0.75

* --- control ---------------------------------------------------------------
.control
* meas results go to vectors only (> /dev/null): no line of the form
* "name = number" is printed but the figures
op
foreach k 1 2 3
  let tt = v(thp$k) - v(thn$k)
  alter vth$k dc = tt
  alter vst$k dc = -0.010
end
set failed = 0
* device parameters are read as @vst1[dc]; the bracket comes from a variable
* so that it is not taken as an index of $k
set dc = "[dc]"
save clk outp1 outn1 outp2 outn2 outp3 outn3 i(vdd1) i(vdd2) i(vdd3)
* pass 1: coarse ramp from -10 to +10 mV (1 mV a strobe after 2 warm-up
* strobes); pass 2: fine ramp over 2 mV from 1 mV below pass 1's flip
* (0.1 mV a strobe after 2 warm-up strobes). Each pass leaves its result
* in vst_k.
foreach pass 1 2
  if $pass = 1
    set nwv = 2
    set nv = 23
    set stpv = 0.001
  else
    set nwv = 2
    set nv = 23
    set stpv = 0.0001
  end
  let tw = $&t0 + $nwv*$&tper + 25p
  alter vtw dc = tw
  let slope = $stpv/$&tper
  foreach k 1 2 3
    alter vsl$k dc = slope
  end
  let tend = $&t0 + $nv*$&tper
  set tendv = $&tend
  * at most 50 ps a step: gear integration with longer steps damps the
  * latch's regeneration (tau ~0.1 ns) and can hold it metastable
  tran 20p $tendv 0 50p
  let half = $&vddc/2
  let n = $nv
  let nw = $nwv
  let stp = $stpv
  foreach k 1 2 3
    let kf = -1
    let j = 0
    * warm-up strobes (j < nw) bring the taps to their clocked state and
    * are only checked for a valid decision
    while j < n
      let tj = t0 + j*tper + 9n
      let vp = -1
      let vn = -1
      meas tran vp find v(outp$k) at=$&tj > /dev/null
      meas tran vn find v(outn$k) at=$&tj > /dev/null
      if vp < -0.5 or vn < -0.5
        echo "ERROR: comparator $k pass $pass strobe $&j: decision not read"
        set failed = 1
      end
      if (vp > half) = (vn > half)
        echo "ERROR: comparator $k pass $pass strobe $&j: outputs do not differ"
        set failed = 1
      end
      if j >= nw
        if kf < 0
          if vp > half
            let kf = j
          end
        else
          if vn > half
            echo "ERROR: comparator $k pass $pass strobe $&j: outn wins again after the flip"
            set failed = 1
          end
        end
      end
      let j = j + 1
    end
    if kf < nw + 1
      echo "ERROR: comparator $k pass $pass: flip outside the ramp (first outp strobe $&kf)"
      set failed = 1
    else
      let st = @vst$k$dc
      let mid = st + (kf - nw - 0.5)*stp
      if $pass = 1
        alter vst$k dc = mid - 0.001
      else
        alter vst$k dc = mid
        let trip = (mid + @vth$k$dc)*1000
        echo "comparator $k: trip point $&trip mV"
      end
    end
  end
end
* pass 3: the pattern around each trip point
foreach k 1 2 3
  alter vsl$k dc = 0
end
alter ven dc = 1
tran 2p 105n
let half = $&vddc/2
let tsmall = 0
let tbig = 0
let imax = 0
foreach k 1 2 3
  foreach c 1 2 3 4
    let tc = t0 + 25p + $c*tper
    if $c = 1 or $c = 3
      set wn = outp$k
      set ln = outn$k
    else
      set wn = outn$k
      set ln = outp$k
    end
    * both outputs low at the end of the reset before the strobe
    let trst = tc - 0.2n
    let rp = 2
    let rn = 2
    meas tran rp find v(outp$k) at=$&trst > /dev/null
    meas tran rn find v(outn$k) at=$&trst > /dev/null
    if rp > 0.1*half or rn > 0.1*half
      echo "ERROR: comparator $k strobe $c: outputs not both low in reset"
      set failed = 1
    end
    let twin = -1
    let tstart = tc - 1n
    let tstop = tc + 9.9n
    meas tran twin when v($wn)=$&half rise=1 from=$&tstart to=$&tstop > /dev/null
    let lmax = 2
    meas tran lmax max v($ln) from=$&tc to=$&tstop > /dev/null
    if twin < 0 or lmax > half
      echo "ERROR: comparator $k strobe $c: no valid decision"
      set failed = 1
    else
      let td = (twin - tc)*1e9
      echo "comparator $k strobe $c: decision $&td ns"
      if $c < 3
        if td > tsmall
          let tsmall = td
        end
      else
        if td > tbig
          let tbig = td
        end
      end
    end
  end
  let ia = 1
  meas tran ia avg i(vdd$k) from=25n to=105n > /dev/null
  if ia > 0.5
    echo "ERROR: comparator $k: mean current not measured"
    set failed = 1
  end
  let iua = -ia*1e6
  echo "comparator $k: mean current $&iua uA"
  if iua > imax
    let imax = iua
  end
end
if $failed = 0
  echo "t_dec_ns = $&tsmall"
  echo "t_dec_big_ns = $&tbig"
  echo "i_ua = $&imax"
end
.endc
.end
