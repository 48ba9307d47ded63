range1: OTA1 gain at 1 kHz against differential output, integ1 in phi2 with its load, output held by DC servos
.include cir/bias.spice
.include cir/integ1.spice
.include cir/integ2.spice

* output common-mode target; integ1's vcm pin stays at 0.6 V, which only its capacitors see here
.param vcmo=0.6
* differential servo gain and its limit: the output misses its target by the OTA's input over 1000
* (under 15 uV), and an output that can't reach it leaves the input at 0.3 V, not tens of volts
.param kservo=1000 vgdmax=0.3

* supplies and references
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vcms vcm_s 0 0.6
rcm vcm_s vcm 10
vcmis vcmi_s 0 0.25
rcmi vcmi_s vcmi 10
vrps vrefp_s 0 0.85
rrp vrefp_s vrefp 10
vrns vrefn_s 0 0.35
rrn vrefn_s vrefn 10
ib vdd ibias 10u
xb ibias ib1 ib2 vdd 0 bias

* integ1 in phi2 (integrate), as stab1's second copy
* the bootstrapped switch's main device, off in phi2
xswp csp 0 vcm 0 sg13_lv_nmos w=7u l=0.13u ng=2
xswn csn 0 vcm 0 sg13_lv_nmos w=7u l=0.13u ng=2
xi1 csp csn vrefp vrefn vcm vcmi opp opn xp xn 0 hi hi 0 hi 0 0 hi 0 ib1 vdd 0 integ1
* dm voltage injection at the opp/xp tie (ac only)
vprbp xp opp dc 0 ac 1
vprbn xn opn dc 0 ac 1 180
* integ2 in phi2; the summer's x1 switches are open in phi2, so no summer stand-in here
xi2 xp xn vcm vcmi x2p x2n x2p x2n 0 hi 0 hi hi 0 hi 0 0 ib2 vdd 0 integ2

* output target
vxd xdt 0 0

* dc servos through 1 gh (bench only)
egd sgd 0 value={vgdmax*tanh(kservo*(v(xp)-v(xn)-v(xdt))/vgdmax)}
egp sgp 0 value={v(vcmi) + 0.5*v(sgd)}
egn sgn 0 value={v(vcmi) - 0.5*v(sgd)}
ecm scm 0 value={v(xi1.vbn) + 0.5*(v(xp)+v(xn)) - vcmo}
lgp xi1.vgp sgp 1G
lgn xi1.vgn sgn 1G
lcm xi1.cmc scm 1G
egp2 sgp2 0 value={v(vcmi) + 0.5*(v(x2p)-v(x2n))}
egn2 sgn2 0 value={v(vcmi) - 0.5*(v(x2p)-v(x2n))}
ecm2 scm2 0 value={v(xi2.vbn) + 0.5*(v(x2p)+v(x2n)) - v(vcm)}
lgp2 xi2.vgp sgp2 1G
lgn2 xi2.vgn sgn2 1G
lcm2 xi2.cmc scm2 1G
* integ2's Cs2 bottom plates, shorted in phi2
lbc2 xi2.bp vcm 1G

* KLU found the operating point singular (at integ2's reset gate), so the default solver
.option method=gear reltol=1e-4 itl1=500

.control
* from 0 upwards, one side: the OTA is symmetric and runs no mismatch here (the negative side matched
* the positive within 0.01 dB at tt, ss_cold and ff_cold, but its op did not converge at ss_hot).
* Beyond 0.5 V the op failed at ff_cold.
compose targets values 0 0.1 0.2 0.3 0.4 0.5
let npts = length(targets)
let xd = vector(npts)
let gdb = vector(npts)
let n = 0
* each analysis opens a plot of its own: the loop's vectors stay in const, and results cross as
* shell variables
foreach tag 000 p010 p020 p030 p040 p050
  setplot const
  let tv = targets[n]
  set target = "$&tv"
  set slot = "$&n"
  alter vxd dc = $target
  op
  let n = n + 1
  let xdk = v(xp) - v(xn)
  let cmk = 0.5*(v(xp) + v(xn))
  set xdv = "$&xdk"
  set cmv = "$&cmk"
  ac lin 1 1k 1k
  let gk = db(abs((v(opp) - v(opn))/(v(xi1.vgp) - v(xi1.vgn))))
  set gv = "$&gk"
  setplot const
  let xd[$slot] = $xdv
  let gdb[$slot] = $gv
  echo "gain_db_$tag = $gv"
  echo "xd_{$tag}_v = $xdv"
  echo "cm_{$tag}_v = $cmv"
end
setplot const
let i0 = 0
let g0 = gdb[i0]
echo "gain_db_at0 = $&g0"

* 6 dB range, interpolated in dB against the measured output; an output that stays within 6 dB to
* the last point reports that point
let lim = g0 - 6
let range_v = xd[npts - 1]
let found = 0
let k = 1
while k < npts
  if found = 0
    if gdb[k] < lim
      let range_v = xd[k-1] + (xd[k] - xd[k-1])*(gdb[k-1] - lim)/(gdb[k-1] - gdb[k])
      let found = 1
    end
  end
  let k = k + 1
end
echo "range_v = $&range_v"
.endc
.end
