knitpath comparator bench: decision time through the summer at 1 mV and 10 uV, sign, dout and DAC selects
.include cir/clkgen.spice
.include cir/summer.spice
.include cir/comparator.spice

vdd vdd 0 {vdd}
* vcm from 10 ohm with the top cell's 2 pF decoupling
vvcm vcms 0 0.60
rvcm vcms vcm 10
xdvcm vcm 0 cap_cmim w=36.5u l=36.5u
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
rclk clks clk 50
vrst rst 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xclk clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd 0 clkgen

* x1 sets each cycle's input, applied mid-phi2 before its decision; the comparator sees
* C1/(Cff + C1 + C2 + 20 fF) = 0.4495 of it and 0.0561 of u (measured: vc below). Signs alternate
* every cycle, so a decision that repeats the previous one is an error. The last six cycles put
* u at 0.236 V against a 1 or 2 mV input, with the sign opposite to it: the summer's bottom plates
* then sit far apart, where the StrongARM's turn-on kick once decided them wrongly.
.param g1=0.4495 gu=0.0561 ua=0.236
.param d1={1m/g1} d2={2m/g1} d10={10u/g1} d50={50m/g1} du={gu*ua/g1}
vx1p x1ps 0 pwl(
+ 0n {0.6-d50/2} 50n {0.6-d50/2} 50.1n {0.6+d1/2} 100n {0.6+d1/2} 100.1n {0.6-d1/2}
+ 150n {0.6-d1/2} 150.1n {0.6+d10/2} 200n {0.6+d10/2} 200.1n {0.6-d10/2} 250n {0.6-d10/2}
+ 250.1n {0.6+d50/2} 300n {0.6+d50/2} 300.1n {0.6-d1/2} 350n {0.6-d1/2} 350.1n {0.6+d1/2}
+ 400n {0.6+d1/2} 400.1n {0.6-d10/2} 450n {0.6-d10/2} 450.1n {0.6+d10/2} 500n {0.6+d10/2}
+ 500.1n {0.6-d50/2} 550n {0.6-d50/2} 550.1n {0.6+d1/2} 600n {0.6+d1/2} 600.1n {0.6-d10/2}
+ 650n {0.6-d10/2} 650.1n {0.6+d1/2+du/2} 700n {0.6+d1/2+du/2} 700.1n {0.6-d1/2-du/2}
+ 750n {0.6-d1/2-du/2} 750.1n {0.6+d1/2+du/2} 800n {0.6+d1/2+du/2} 800.1n {0.6-d1/2-du/2}
+ 850n {0.6-d1/2-du/2} 850.1n {0.6+d2/2+du/2} 900n {0.6+d2/2+du/2} 900.1n {0.6-d2/2-du/2}
+ 950n {0.6-d2/2-du/2}
+ )
vx1n x1ns 0 pwl(
+ 0n {0.6+d50/2} 50n {0.6+d50/2} 50.1n {0.6-d1/2} 100n {0.6-d1/2} 100.1n {0.6+d1/2}
+ 150n {0.6+d1/2} 150.1n {0.6-d10/2} 200n {0.6-d10/2} 200.1n {0.6+d10/2} 250n {0.6+d10/2}
+ 250.1n {0.6-d50/2} 300n {0.6-d50/2} 300.1n {0.6+d1/2} 350n {0.6+d1/2} 350.1n {0.6-d1/2}
+ 400n {0.6-d1/2} 400.1n {0.6+d10/2} 450n {0.6+d10/2} 450.1n {0.6-d10/2} 500n {0.6-d10/2}
+ 500.1n {0.6+d50/2} 550n {0.6+d50/2} 550.1n {0.6-d1/2} 600n {0.6-d1/2} 600.1n {0.6+d10/2}
+ 650n {0.6+d10/2} 650.1n {0.6-d1/2-du/2} 700n {0.6-d1/2-du/2} 700.1n {0.6+d1/2+du/2}
+ 750n {0.6+d1/2+du/2} 750.1n {0.6-d1/2-du/2} 800n {0.6-d1/2-du/2} 800.1n {0.6+d1/2+du/2}
+ 850n {0.6+d1/2+du/2} 850.1n {0.6-d2/2-du/2} 900n {0.6-d2/2-du/2} 900.1n {0.6+d2/2+du/2}
+ 950n {0.6+d2/2+du/2}
+ )
* input from 50 ohm per side, x2 held by its integrator
vup ups 0 pwl(
+ 0n 0.6 50n 0.6 50.1n 0.6 100n 0.6 100.1n 0.6 150n 0.6 150.1n 0.6 200n 0.6 200.1n 0.6 250n 0.6
+ 250.1n 0.6 300n 0.6 300.1n 0.6 350n 0.6 350.1n 0.6 400n 0.6 400.1n 0.6 450n 0.6 450.1n 0.6
+ 500n 0.6 500.1n 0.6 550n 0.6 550.1n 0.6 600n 0.6 600.1n 0.6 650n 0.6 650.1n {0.6-ua/2}
+ 700n {0.6-ua/2} 700.1n {0.6+ua/2} 750n {0.6+ua/2} 750.1n {0.6-ua/2} 800n {0.6-ua/2}
+ 800.1n {0.6+ua/2} 850n {0.6+ua/2} 850.1n {0.6-ua/2} 900n {0.6-ua/2} 900.1n {0.6+ua/2}
+ 950n {0.6+ua/2}
+ )
vun uns 0 pwl(
+ 0n 0.6 50n 0.6 50.1n 0.6 100n 0.6 100.1n 0.6 150n 0.6 150.1n 0.6 200n 0.6 200.1n 0.6 250n 0.6
+ 250.1n 0.6 300n 0.6 300.1n 0.6 350n 0.6 350.1n 0.6 400n 0.6 400.1n 0.6 450n 0.6 450.1n 0.6
+ 500n 0.6 500.1n 0.6 550n 0.6 550.1n 0.6 600n 0.6 600.1n 0.6 650n 0.6 650.1n {0.6+ua/2}
+ 700n {0.6+ua/2} 700.1n {0.6-ua/2} 750n {0.6-ua/2} 750.1n {0.6+ua/2} 800n {0.6+ua/2}
+ 800.1n {0.6-ua/2} 850n {0.6-ua/2} 850.1n {0.6+ua/2} 900n {0.6+ua/2} 900.1n {0.6-ua/2}
+ 950n {0.6-ua/2}
+ )
rup ups vinp 50
run uns vinn 50
vx2p x2ps 0 0.6
vx2n x2ns 0 0.6

* x1 and x2 through the integrators' output impedance in phi1, so that the StrongARM's kickback moves
* them. The cells can't hold the bench's levels to 10 uV, so each side is a resistor in parallel with
* a capacitor, fitted to the differential output impedance of stab1's and stab2's phi1 copies at tt
* less their 200 fF summer stand-in: 1.1 kohm up to 10 MHz and 0.94 pF above 1 GHz for integ1,
* 1.7 kohm and 0.80 pF for integ2.
rx1p x1ps x1p 1.1k
cx1p x1ps x1p 0.94p
rx1n x1ns x1n 1.1k
cx1n x1ns x1n 0.94p
rx2p x2ps x2p 1.7k
cx2p x2ps x2p 0.80p
rx2n x2ns x2n 1.7k
cx2n x2ns x2n 0.80p
xsum vinp vinn x1p x1n x2p x2n cmp cmn vcm p1 p1b p1d p1db p2 p2b vdd 0 summer
xdut cmp cmn clkc p2d dacp dacpb dacn dacnb dout vdd 0 comparator

* loads: integ1's DAC transmission-gate gates, dout's flip-flop and wire, comparator wires
cl1 dacp 0 30f
cl2 dacpb 0 30f
cl3 dacn 0 30f
cl4 dacnb 0 30f
cl5 dout 0 10f
cw1 cmp 0 4f
cw2 cmn 0 4f
cw3 clkc 0 10f

.option method=gear reltol=1e-4
.save v(vdd) v(cmp) v(cmn) v(clkc) v(p1d) v(p2d) v(dacp) v(dacpb) v(dacn) v(dacnb) v(dout)
.save v(xdut.fp) v(xdut.fm) v(xdut.hi) v(xdut.lo)
.control
tran 20p 1000n
let vsup = v(vdd)[0]
let h = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup
let lo10 = 0.1*vsup
compose vd values (-0.05) 0.001 (-0.001) 1e-05 (-1e-05) 0.05 (-0.001) 0.001 (-1e-05) 1e-05 (-0.05) 0.001 (-1e-05) 0.001 (-0.001) 0.001 (-0.001) 0.002 (-0.002)
let ncyc = 19
let ufirst = 13
let vc = v(cmp) - v(cmn)

* whichever way it decides: the output that falls, the decided signal, the select that rises
let first = (v(xdut.fp) + v(xdut.fm))/2 - abs(v(xdut.fp) - v(xdut.fm))/2
let dec = (v(xdut.hi) + v(xdut.lo))/2 + abs(v(xdut.hi) - v(xdut.lo))/2
let selmax = (v(dacp) + v(dacn))/2 + abs(v(dacp) - v(dacn))/2

* worst figures; -1 is never measured (a failed meas keeps its old value)
let t1 = -1
let t10 = -1
let th1 = -1
let th10 = -1
let t50 = -1
let tdo = -1
let vc1 = 1e3
let vc10 = 0
let kick = 0
let sign_errors = 0
let sign_errors_u = 0
let dout_errors = 0
let sel_errors = 0
let clkc_p1d = 1e3
let prevpos = 0
let k = 1
while k lt ncyc
  let ta = k*50e-9 + 20e-9
  let tb = k*50e-9 + 45e-9
  let tr0 = k*50e-9 + 63e-9
  let tr1 = k*50e-9 + 84e-9
  let tmid = k*50e-9 + 48e-9
  let vdk = vd[k]
  let tck = -1
  let tc0 = -1
  let tpf = -1
  let tdn = -1
  let thi = -1
  let tsr = -1
  let tdr = -1
  let vpre = 0
  let fpe = -1
  let fme = -1
  let wr = 2*vsup
  let rsa = 2*vsup
  let rsb = 2*vsup
  let spa = -1
  let sna = -1
  let dmid = -1
  let dhold = -1
  let vcd = 0
  meas tran tck when v(clkc)=$&h rise=1 from=$&ta to=$&tb
  meas tran tc0 when v(clkc)=$&lo10 rise=1 from=$&ta to=$&tb
  meas tran tpf when v(p1d)=$&h fall=1 from=$&ta to=$&tb
  meas tran vpre find vc at=$&tc0
  meas tran tdn when first=$&h fall=1 from=$&ta to=$&tb
  meas tran thi when dec=$&h rise=1 from=$&ta to=$&tb
  meas tran tsr when selmax=$&h rise=1 from=$&ta to=$&tr1
  let tend = thi + 0.5e-9
  meas tran fpe find v(xdut.fp) at=$&tend
  meas tran fme find v(xdut.fm) at=$&tend
  meas tran vcd find vc at=$&thi
  meas tran spa find v(dacp) at=$&tmid
  meas tran sna find v(dacn) at=$&tmid
  meas tran rsa max v(dacp) from=$&tr0 to=$&tr1
  meas tran rsb max v(dacn) from=$&tr0 to=$&tr1
  meas tran dmid find v(dout) at=$&tmid
  meas tran dhold find v(dout) at=$&tr1
  let pos = fpe lt fme
  if pos ne prevpos
    if pos
      meas tran tdr when v(dout)=$&h rise=1 from=$&ta to=$&tb
    else
      meas tran tdr when v(dout)=$&h fall=1 from=$&ta to=$&tb
    end
  else
    let tdr = -1
  end
  let prevpos = pos

  * a clean decision with the input's sign; dout and the chosen select follow it, the other
  * select stays low, both are low after phi2
  let bad = (tck lt 0) | (tdn lt 0) | (thi lt 0) | (pos ne (vdk gt 0))
  let sign_errors = sign_errors + bad
  if k ge ufirst
    let sign_errors_u = sign_errors_u + bad
  end
  let dexp = pos*vsup
  let dbad = (abs(dmid - dexp) gt vlo) | (abs(dhold - dexp) gt vlo) | (tdr lt 0)
  let dout_errors = dout_errors + dbad
  let sa = pos*spa + (1 - pos)*sna
  let sb = pos*sna + (1 - pos)*spa
  let sbad = (sa lt vhi) | (sb gt vlo) | (rsa gt vlo) | (rsb gt vlo) | (tsr lt thi)
  let sel_errors = sel_errors + sbad

  let td = (tdn - tck)*1e9
  let tdh = (thi - tck)*1e9
  let tdd = (tdr - tck)*1e9
  let gap = (tpf - tck)*1e9
  let kk = abs(vcd - vpre)*1e3
  if gap lt clkc_p1d
    let clkc_p1d = gap
  end
  if kk gt kick
    let kick = kk
  end
  let amp = abs(vdk)
  let avc = abs(vpre)*1e3
  echo "cycle $&k vd $&vdk vc_mv $&vpre : t_dec_ns $&td t_hi_ns $&tdh t_dout_ns $&tdd clkc_to_p1d_ns $&gap sign_bad $&bad dout_bad $&dbad sel_bad $&sbad"
  if (amp gt 0.0009) & (amp lt 0.0011) & (k lt ufirst)
    if td gt t1
      let t1 = td
    end
    if tdh gt th1
      let th1 = tdh
    end
    if tdd gt tdo
      let tdo = tdd
    end
    if avc lt vc1
      let vc1 = avc
    end
  end
  if amp lt 0.00002
    if td gt t10
      let t10 = td
    end
    if tdh gt th10
      let th10 = tdh
    end
    if avc gt vc10
      let vc10 = avc
    end
  end
  if amp gt 0.04
    if td gt t50
      let t50 = td
    end
  end
  let k = k + 1
end
let vc10 = vc10*1e3
* t_dec: clkc at vdd/2 to the falling StrongARM output at vdd/2, the slower polarity
* t_hi: clkc at vdd/2 to the decided signal (which gates the DAC) at vdd/2
* vc: the comparator input difference as clkc passes 10 % of vdd, smallest at 1 mV, largest at 10 uV
* kick: the largest change of vc from there to the decided signal
echo "t_dec_1mv_ns = $&t1"
echo "t_dec_10uv_ns = $&t10"
echo "t_dec_50mv_ns = $&t50"
echo "t_hi_1mv_ns = $&th1"
echo "t_hi_10uv_ns = $&th10"
echo "t_dout_1mv_ns = $&tdo"
echo "vc_1mv_min_mv = $&vc1"
echo "vc_10uv_max_uv = $&vc10"
echo "kick_mv = $&kick"
echo "clkc_to_p1d_min_ns = $&clkc_p1d"
echo "sign_errors = $&sign_errors"
echo "sign_errors_u = $&sign_errors_u"
echo "dout_errors = $&dout_errors"
echo "sel_errors = $&sel_errors"
.endc
.end
