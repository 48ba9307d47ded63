comparator block bench: decision time at 1 mV and 10 uV, sign, dout and DAC selects (DR7)
.include cir/comparator.spice
* Seventeen 50 ns cycles. Cycle k: clkc rises at k*50n + 1n (decide) with ss_cold's 230 ps edge
* (20-80 %), p2d rises 2.7 ns after it and stays high 22 ns, clkc falls 0.35 ns after p2d rises
* (the StrongARM resets early in phi2, as the clock generator makes it; 3.05 ns of decision time,
* ss_cold's); the DAC latch holds the decision until p2d falls. Cycle 0 is a warm-up (sets dout = 0)
* and is not measured. Each cycle's input is applied at k*50n - 15n, in the previous reset.
* Inputs (differential vd, common mode vdd + cm) per cycle 0..16:
*   vd: -0.1 +1m -1m +10u -10u +0.35 -0.35 +1m -1m +1m -1m +10u -10u +10u -10u -0.35 +0.1
*   cm:  0    0   0   0    0    0     0   -.15 -.15 +.15 +.15 -.15 -.15 +.15 +.15  0   -.15
* Signs alternate from cycle to cycle (except 14 -> 15), so dout must toggle on each decision.
* Figures (times from clkc rising 50 %, slower polarity; "_cm" = worst over cm -0.15 / 0 / +0.15):
*   t_dec_*_ns  the falling StrongARM output (fp or fm) at vdd/2. At small inputs the losing output
*               dips to ~vdd/2 as well, so this is mostly the common-mode fall, not the decision;
*   t_hi_*_ns   the decided signal (hi or lo, which gates the DAC select) at vdd/2: the decision
*               as the DAC sees it;
*   t_dout_1mv_ns, t_sel_after_p2d_ns (p2d 50 % to the chosen select 50 %);
*   sign_errors (all amplitudes), sign_errors_large (|vd| >= 0.1 V; the only ones a mismatch sample
*   must keep at 0, since offset exceeds 1 mV), dout_errors and sel_errors (dout and the selects
*   against the StrongARM's own decision: rails, hold through reset, both selects low in reset, the
*   chosen one rising after the decision and after p2d, the other never above 0.1 vdd);
*   wrong_sel_max_v, loser_dec_max_v (largest glitch on the unchosen select / decided signal),
*   loser_dip_min_v, kick_1mv_mv (largest input-difference disturbance in the decision window),
*   p_uw (vdd x mean supply current over cycles 1-16, with the 4 x 30 fF + 20 fF loads).
vdd vdd 0 {vdd}
* clkc from the clock generator: full swing, 380 ps ramps (230 ps from 20 to 80 %), through 50 ohm.
* The edges sit off the 20 ps step grid: a breakpoint on it left ngspice a step below the time's
* rounding and stopped the run.
vclk clks 0 pulse(0 {vdd} 1.013n 380p 380p 2.67n 50n)
rclk clks clkc 50
* p2d: rises 2.7 ns after clkc, high about 22 ns; 100 ps edges, 50 ohm
vp2d p2ds 0 pulse(0 {vdd} 3.863n 100p 100p 21.9n 50n)
rp2d p2ds p2d 50
* inputs: the summer's floating top nodes (~0.45 pF per side) reset near vdd. Modelled as ideal
* sources through 2 kohm onto 0.45 pF: tau = 0.9 ns, so the node floats during the ~0.1-0.3 ns in
* which the StrongARM integrates (kickback is seen) but settles within the 24 ns reset.
vip cmps 0 pwl(
+ 0n {vdd-0.05} 35n {vdd-0.05} 35.1n {vdd+0.0005} 85n {vdd+0.0005}
+ 85.1n {vdd-0.0005} 135n {vdd-0.0005} 135.1n {vdd+5e-06} 185n {vdd+5e-06}
+ 185.1n {vdd-5e-06} 235n {vdd-5e-06} 235.1n {vdd+0.175} 285n {vdd+0.175}
+ 285.1n {vdd-0.175} 335n {vdd-0.175} 335.1n {vdd-0.1495} 385n {vdd-0.1495}
+ 385.1n {vdd-0.1505} 435n {vdd-0.1505} 435.1n {vdd+0.1505} 485n {vdd+0.1505}
+ 485.1n {vdd+0.1495} 535n {vdd+0.1495} 535.1n {vdd-0.149995} 585n {vdd-0.149995}
+ 585.1n {vdd-0.150005} 635n {vdd-0.150005} 635.1n {vdd+0.150005} 685n {vdd+0.150005}
+ 685.1n {vdd+0.149995} 735n {vdd+0.149995} 735.1n {vdd-0.175} 785n {vdd-0.175}
+ 785.1n {vdd-0.1}
+ )
vin cmns 0 pwl(
+ 0n {vdd+0.05} 35n {vdd+0.05} 35.1n {vdd-0.0005} 85n {vdd-0.0005}
+ 85.1n {vdd+0.0005} 135n {vdd+0.0005} 135.1n {vdd-5e-06} 185n {vdd-5e-06}
+ 185.1n {vdd+5e-06} 235n {vdd+5e-06} 235.1n {vdd-0.175} 285n {vdd-0.175}
+ 285.1n {vdd+0.175} 335n {vdd+0.175} 335.1n {vdd-0.1505} 385n {vdd-0.1505}
+ 385.1n {vdd-0.1495} 435n {vdd-0.1495} 435.1n {vdd+0.1495} 485n {vdd+0.1495}
+ 485.1n {vdd+0.1505} 535n {vdd+0.1505} 535.1n {vdd-0.150005} 585n {vdd-0.150005}
+ 585.1n {vdd-0.149995} 635n {vdd-0.149995} 635.1n {vdd+0.149995} 685n {vdd+0.149995}
+ 685.1n {vdd+0.150005} 735n {vdd+0.150005} 735.1n {vdd+0.175} 785n {vdd+0.175}
+ 785.1n {vdd-0.2}
+ )
rsp cmps cmp 2k
rsn cmns cmn 2k
ccp cmp 0 0.45p
ccn cmn 0 0.45p
xdut cmp cmn clkc p2d dacp dacpb dacn dacnb dout vdd 0 comparator
* loads: 30 fF of integ1 transmission-gate gates on each DAC select and complement (estimate),
* 20 fF on dout
cl1 dacp 0 30f
cl2 dacpb 0 30f
cl3 dacn 0 30f
cl4 dacnb 0 30f
cl5 dout 0 20f
.save v(vdd) v(cmp) v(cmn) v(clkc) v(p2d) v(dacp) v(dacpb) v(dacn) v(dacnb) v(dout)
.save v(xdut.fp) v(xdut.fm) v(xdut.hi) v(xdut.lo) i(vdd)
.control
tran 20p 850n
* the supply as the deck sets it (the deck parameter is not visible in .control)
let vsup = v(vdd)[0]
let h = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup
* negative entries in parentheses: compose reads '0.001 -0.001' as one expression (= 0)
compose vd values (-0.1) 0.001 (-0.001) 1e-05 (-1e-05) 0.35 (-0.35) 0.001 (-0.001) 0.001 (-0.001) 1e-05 (-1e-05) 1e-05 (-1e-05) (-0.35) 0.1
compose cm values 0 0 0 0 0 0 0 (-0.15) (-0.15) 0.15 0.15 (-0.15) (-0.15) 0.15 0.15 0 (-0.15)
let ncyc = 17
let dvin = v(cmp) - v(cmn)
* Every measure below finds its event whichever way the StrongARM decides (a wrong decision, e.g.
* from offset in a mismatch sample, is counted in sign_errors and never stops the bench):
*   first  = min(fp, fm): the output that falls;   dec = max(hi, lo): the decided signal;
*   selmax = max(dacp, dacn): the select that rises.
let first = (v(xdut.fp) + v(xdut.fm))/2 - abs(v(xdut.fp) - v(xdut.fm))/2
let dec = (v(xdut.hi) + v(xdut.lo))/2 + abs(v(xdut.hi) - v(xdut.lo))/2
let selmax = (v(dacp) + v(dacn))/2 + abs(v(dacp) - v(dacn))/2
* worst figures; -1 marks "never measured" (a failed meas keeps the value set before it)
let t1 = -1
let t1cm = -1
let t10 = -1
let t10cm = -1
let t350 = -1
let th1 = -1
let th10 = -1
let tdo = -1
let tsel = -1
let sign_errors = 0
let sign_errors_large = 0
let dout_errors = 0
let sel_errors = 0
let wrong_max = 0
let ldec_max = 0
let ldip = vsup
let kick = 0
* decided sign of the warm-up cycle (cmn above cmp)
let prevpos = 0
let k = 1
while k lt ncyc
  let ts = k*50e-9 + 1e-9
  let ta = ts - 0.5e-9
  let tb = ts + 22e-9
  let tmid = ts + 20e-9
  let tdec = ts + 2.9e-9
  let tr0 = ts + 26.5e-9
  let tr1 = ts + 48.5e-9
  let vdk = vd[k]
  let cmk = cm[k]
  let tck = -1
  let tp2 = -1
  let tdn = -1
  let thi = -1
  let tsr = -1
  let tdr = -1
  let fpe = -1
  let fme = -1
  let fpmin = -1
  let fmmin = -1
  let him = 2*vsup
  let lom = 2*vsup
  let pmax = 2*vsup
  let nmax = 2*vsup
  let rsa = 2*vsup
  let rsb = 2*vsup
  let spa = -1
  let spb = -1
  let sna = -1
  let snb = -1
  let dmid = -1
  let dhold = -1
  let kmax = 0
  let kmin = 0
  meas tran tck when v(clkc)=$&h rise=1 from=$&ta to=$&tb
  meas tran tp2 when v(p2d)=$&h rise=1 from=$&ta to=$&tb
  meas tran tdn when first=$&h fall=1 from=$&ta to=$&tb
  meas tran thi when dec=$&h rise=1 from=$&ta to=$&tb
  meas tran tsr when selmax=$&h rise=1 from=$&ta to=$&tb
  meas tran fpe find v(xdut.fp) at=$&tdec
  meas tran fme find v(xdut.fm) at=$&tdec
  meas tran fpmin min v(xdut.fp) from=$&ta to=$&tb
  meas tran fmmin min v(xdut.fm) from=$&ta to=$&tb
  meas tran him max v(xdut.hi) from=$&ta to=$&tr1
  meas tran lom max v(xdut.lo) from=$&ta to=$&tr1
  meas tran pmax max v(dacp) from=$&ta to=$&tr1
  meas tran nmax max v(dacn) from=$&ta to=$&tr1
  meas tran spa find v(dacp) at=$&tmid
  meas tran spb find v(dacpb) at=$&tmid
  meas tran sna find v(dacn) at=$&tmid
  meas tran snb find v(dacnb) at=$&tmid
  meas tran rsa max v(dacp) from=$&tr0 to=$&tr1
  meas tran rsb max v(dacn) from=$&tr0 to=$&tr1
  meas tran dmid find v(dout) at=$&tmid
  meas tran dhold find v(dout) at=$&tr1
  meas tran kmax max dvin from=$&ta to=$&tb
  meas tran kmin min dvin from=$&ta to=$&tb
  * the decision: fp ended low (cmp won) or fm ended low (cmn won)
  let pos = fpe lt fme
  if pos ne prevpos
    if pos
      meas tran tdr when v(dout)=$&h rise=1 from=$&ta to=$&tb
    else
      meas tran tdr when v(dout)=$&h fall=1 from=$&ta to=$&tb
    end
  else
    let tdr = tck
  end
  let prevpos = pos
  * winner / loser figures of this decision
  let lend = pos*fme + (1 - pos)*fpe
  let wend = pos*fpe + (1 - pos)*fme
  let lmin = pos*fmmin + (1 - pos)*fpmin
  let ldm = pos*lom + (1 - pos)*him
  let wr = pos*nmax + (1 - pos)*pmax
  let sa = pos*spa + (1 - pos)*sna
  let sab = pos*spb + (1 - pos)*snb
  let sb = pos*sna + (1 - pos)*spa
  let sbb = pos*snb + (1 - pos)*spb
  let kk = kmax - vdk
  if vdk - kmin gt kk
    let kk = vdk - kmin
  end
  let td = (tdn - tck)*1e9
  let tdh = (thi - tck)*1e9
  let tdd = (tdr - tck)*1e9
  let tps = (tsr - tp2)*1e9
  * a clean decision: one output fell (timed), the other is back at the rail mid-phase;
  * a right one: its sign is the input's
  let bad = (tck lt 0) | (tdn lt 0) | (thi lt 0) | (lend lt vhi) | (wend gt vlo) | (pos ne (vdk gt 0))
  let sign_errors = sign_errors + bad
  if abs(vdk) gt 0.05
    let sign_errors_large = sign_errors_large + bad
  end
  * dout follows the decision: on its rail mid-phase and still at the end of the next reset;
  * it toggled (timed) when the decision changed
  let dexp = pos*vsup
  let dbad = (abs(dmid - dexp) gt vlo) | (abs(dhold - dexp) gt vlo) | (tdr lt 0)
  let dout_errors = dout_errors + dbad
  * selects follow the decision: the chosen one high and its complement low mid-phase, the other
  * low (complement high) all cycle long, both low through the reset, the chosen one rising
  * after the decision and after p2d
  let sbad = (sa lt vhi) | (sab gt vlo) | (sb gt vlo) | (sbb lt vhi) | (wr gt vlo)
  let sbad = sbad | (rsa gt vlo) | (rsb gt vlo) | (tsr lt 0) | (tsr lt tdn) | (tsr lt tp2)
  let sel_errors = sel_errors + sbad
  if wr gt wrong_max
    let wrong_max = wr
  end
  if ldm gt ldec_max
    let ldec_max = ldm
  end
  if lmin lt ldip
    let ldip = lmin
  end
  echo "cycle $&k vd $&vdk cm $&cmk : t_dec_ns $&td t_hi_ns $&tdh t_dout_ns $&tdd t_sel_after_p2d_ns $&tps loser_min_v $&lmin sign_bad $&bad dout_bad $&dbad sel_bad $&sbad"
  let amp = abs(vdk)
  if (amp gt 0.0009) & (amp lt 0.0011)
    if td gt t1cm
      let t1cm = td
    end
    if cmk eq 0
      if td gt t1
        let t1 = td
      end
      if tdh gt th1
        let th1 = tdh
      end
      if tdd gt tdo
        let tdo = tdd
      end
      if tps gt tsel
        let tsel = tps
      end
      if kk gt kick
        let kick = kk
      end
    end
  end
  if amp lt 0.00002
    if td gt t10cm
      let t10cm = td
    end
    if cmk eq 0
      if td gt t10
        let t10 = td
      end
      if tdh gt th10
        let th10 = tdh
      end
    end
  end
  if amp gt 0.3
    if td gt t350
      let t350 = td
    end
  end
  let k = k + 1
end
meas tran ivdd avg i(vdd) from=50e-9 to=850e-9
let p_uw = -ivdd*vsup*1e6
let kick_mv = kick*1e3
* t_dec: clkc rising 50 % to the falling StrongARM output at vdd/2, the slower polarity (cm = 0)
* t_hi: clkc rising 50 % to the decided signal (hi/lo, which gates the DAC) at vdd/2
echo "t_dec_1mv_ns = $&t1"
echo "t_dec_1mv_cm_ns = $&t1cm"
echo "t_dec_10uv_ns = $&t10"
echo "t_dec_10uv_cm_ns = $&t10cm"
echo "t_dec_350mv_ns = $&t350"
echo "t_hi_1mv_ns = $&th1"
echo "t_hi_10uv_ns = $&th10"
echo "t_dout_1mv_ns = $&tdo"
echo "t_sel_after_p2d_ns = $&tsel"
echo "sign_errors = $&sign_errors"
echo "sign_errors_large = $&sign_errors_large"
echo "dout_errors = $&dout_errors"
echo "sel_errors = $&sel_errors"
echo "wrong_sel_max_v = $&wrong_max"
echo "loser_dec_max_v = $&ldec_max"
echo "loser_dip_min_v = $&ldip"
echo "kick_1mv_mv = $&kick_mv"
echo "p_uw = $&p_uw"
.endc
.end
