niala-mdac offset: sacomp input at which the decision flips, minus the ladder's threshold
* ---------------------------------------------------------------------------
* offset: untrimmed offset of one sacomp fed by one refladder
* ---------------------------------------------------------------------------
* Reference 0.4 V about vcm = 0.6 V, each pin through 10 ohm with 20 pF to
* ground (the stage's reference pins, as the two-stage bench drives them);
* inputs through 25 ohm a side (the stage's input pins); strobe at 50 MHz
* (rises at 5 ns + k*20 ns, high 10 ns).
* The threshold thp - thn is read from the ladder at the operating point of
* this run (this sample's own resistors). The differential input is that
* threshold plus a slow ramp, sampled by each strobe:
*   pass 1 (coarse)  -64 mV to +56 mV over 16 strobes (8 mV a strobe), the
*                    first a warm-up
*   pass 2 (fine)    from 12 mV below the coarse midpoint to 4.5 mV above it
*                    over 34 strobes (0.5 mV a strobe), the first three
*                    warm-up strobes that bring the taps to their steady
*                    clocked state before the flip
* The flip lies between the last strobe won by outn and the first won by
* outp; vos_mv is the ramp value midway between them. Every strobe must give
* exactly one output high (outputs differ), else the run fails and prints no
* figure.

* --- options ---------------------------------------------------------------
* reltol 1e-4: with the pins' source resistances 1e-3 stopped offset at
* fast_cold (timestep too small at rp) and turned sacomp_speed's 0.1 mV
* decisions back and forth at fast_hot (Design failures, item 29)
.option reltol=1e-4

* --- parameters ------------------------------------------------------------
.param vref=0.4 vcm=0.6 tper=20n t0=5n
.csparam vddc={vdd}
.csparam tper={tper}
.csparam t0={t0}

* --- sources ---------------------------------------------------------------
Vdda  vdda  0 {vdd}
Vclk  clk   0 pulse(0 {vdd} {t0} 50p 50p 9.95n {tper})
Vrp   rp_s  0 {vcm+vref/2}
Vrn   rn_s  0 {vcm-vref/2}
Rrp   rp_s  rp  10                   $ reference pin impedance
Rrn   rn_s  rn  10
Crp   rp    0   20p                  $ reference decoupling at the pin
Crn   rn    0   20p
* threshold (set from the operating point) and ramp start/slope (per pass);
* ramp value at time t: st + sl*t (volts, sl in V/s)
Vth   th    0 0.1
Vst   st    0 0
Vsl   sl    0 0
Bip   inp_s 0 v = {vcm} + (v(th) + v(st) + v(sl)*time)/2
Bin   inn_s 0 v = {vcm} - (v(th) + v(st) + v(sl)*time)/2
Rinp  inp_s inp 25                   $ input pin impedance
Rinn  inn_s inn 25

* --- DUT -------------------------------------------------------------------
Xl    rp    rn    thp  thn 0 refladder
Xc    inp   inn   thp  thn clk outp outn vdda 0 sacomp
Cp    outp  0     10f                $ decode load
Cn    outn  0     10f

* --- control ---------------------------------------------------------------
.control
* meas results go to vectors only (> /dev/null): no line of the form
* "name = number" is printed but the figures
op
let thr = v(thp) - v(thn)
alter vth dc = thr
set thrv = $&thr
setplot const
let ok = 1
let half = vddc/2
save outp outn
let p1st = -0.064
let p1step = 0.008
let n1 = 16
let n2 = 34
let p2step = 0.0005
foreach pass 1 2
  setplot const
  if $pass = 1
    let st = p1st
    let stp = p1step
    let n = n1
    let nw = 1
  else
    let st = vflip1 - 0.012
    let stp = p2step
    let n = n2
    let nw = 3
  end
  * the ramp moves stp each period; strobe k (k = 0..n-1) samples st + k*stp
  let slope = stp/tper
  let st0 = st - slope*(t0 + 25p)
  alter vst dc = st0
  alter vsl dc = slope
  let tend = t0 + n*tper
  set tendv = $&tend
  set nv = $&n
  * at most 50 ps a step: gear integration with longer steps damps the
  * latch's regeneration (tau ~0.1 ns) and can hold it metastable
  tran 20p $tendv 0 50p
  * decision of each strobe, read 9 ns after it; the first nw strobes of a
  * pass are warm-up (the tap capacitors reach their clocked state) and are
  * only checked for a valid decision
  let kf = -1
  let k = 0
  while k < n
    let tk = t0 + k*tper + 9n
    let vp = -1
    let vn = -1
    meas tran vp find v(outp) at=$&tk > /dev/null
    meas tran vn find v(outn) at=$&tk > /dev/null
    if vp < -0.5 or vn < -0.5
      echo "ERROR: pass $pass strobe $&k: decision not read"
      let ok = 0
    end
    if (vp > half) = (vn > half)
      echo "ERROR: pass $pass strobe $&k: outputs do not differ (outp $&vp V, outn $&vn V)"
      let ok = 0
    end
    if k >= nw
      if kf < 0
        if vp > half
          let kf = k
        end
      else
        if vn > half
          echo "ERROR: pass $pass strobe $&k: outn wins again after the flip"
          let ok = 0
        end
      end
    end
    let k = k + 1
  end
  set kfv = $&kf
  set okv = $&ok
  set stv = $&st
  set stpv = $&stp
  set nwv = $&nw
  setplot const
  let kf = $kfv
  let ok = $okv
  if kf < $nwv + 1
    echo "ERROR: pass $pass: flip outside the ramp (first outp strobe $&kf)"
    let ok = 0
    let vflip1 = 0
  else
    let vflip1 = $stv + (kf - 0.5)*$stpv
  end
end
if ok = 1
  let vos = vflip1*1000
  echo "threshold thp - thn: $thrv V"
  echo "vos_mv = $&vos"
end
.endc
.end
