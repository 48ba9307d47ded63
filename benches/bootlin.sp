bootlin: bootstrapped input switches' sampled transfer onto Cs1, 9 DC levels over -3 dBFS, both DAC polarities
.include cir/bootsw.spice
.include cir/clkgen.spice

* supply and references
vdd vdd 0 {vdd}
vcmis vcmi_s 0 0.25
rcmi vcmi_s vcmi 10
vrps vrefp_s 0 0.85
rrp vrefp_s vrefp 10
vrns vrefn_s 0 0.35
rrn vrefn_s vrefn 10

* clock
vclk clks 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclk clks clk 50
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xclk clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd 0 clkgen
* other switches on the phases, as the bootsw bench
cl1 p1d 0 130f
cl2 p1db 0 130f

* input: u from -0.354 to +0.354 V in 9 equal steps about 0.6 V, from 50 ohm a side
* level 0 in cycles 0 to 4 (0 a warm-up) and level k in cycles 4k+1 to 4k+4, stepping mid-phi2
vinps vinp_s 0 pwl(0n 0.42300 245n 0.42300 246n 0.46725 445n 0.46725 446n 0.51150 645n 0.51150
+ 646n 0.55575 845n 0.55575 846n 0.60000 1045n 0.60000 1046n 0.64425 1245n 0.64425 1246n 0.68850
+ 1445n 0.68850 1446n 0.73275 1645n 0.73275 1646n 0.77700)
vinns vinn_s 0 pwl(0n 0.77700 245n 0.77700 246n 0.73275 445n 0.73275 446n 0.68850 645n 0.68850
+ 646n 0.64425 845n 0.64425 846n 0.60000 1045n 0.60000 1046n 0.55575 1245n 0.55575 1246n 0.51150
+ 1445n 0.51150 1446n 0.46725 1645n 0.46725 1646n 0.42300)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* switches and cs1, as integ1
xbsp vinp bpp p1d p1db vdd 0 bootsw
xbsn vinn bpn p1d p1db vdd 0 bootsw
* 0.5 pF a side (18.2 um square), top plate first
xcsp tpp bpp cap_cmim w=18.2u l=18.2u
xcsn tpn bpn cap_cmim w=18.2u l=18.2u
* top plates to vcmi on p1, integ1's 2 um
xs1p tpp p1 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1
xs1n tpn p1 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1
* top plates on p2 to a virtual-ground stand-in at vcmi, integ1's 4 um: without it the floating
* top plate follows the DAC step below vss
xs2p tpp p2 vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1
xs2n tpn p2 vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1

* dac with integ1's gates (NMOS 2 um, PMOS 4 um), dacp putting bpp on vrefp and bpn on vrefn
* ideal selects, p2d and a polarity that alternates every cycle (it changes mid-phi1)
vpol pol 0 pulse(0 {vdd} 10n 100p 100p 49.9n 100n)
bdacp dacp 0 v = v(p2d)*u(v(pol) - 0.5*v(vdd))
bdacn dacn 0 v = v(p2d)*u(0.5*v(vdd) - v(pol))
bdacpb dacpb 0 v = v(vdd) - v(dacp)
bdacnb dacnb 0 v = v(vdd) - v(dacn)
xdpan bpp dacp vrefp 0 sg13_lv_nmos w=2u l=0.13u ng=1
xdpap bpp dacpb vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdpbn bpp dacn vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xdpbp bpp dacnb vrefn vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdnan bpn dacp vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xdnap bpn dacpb vrefn vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdnbn bpn dacn vrefp 0 sg13_lv_nmos w=2u l=0.13u ng=1
xdnbp bpn dacnb vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=1

.option method=gear reltol=1e-4

.control
save v(vdd) v(p1) v(p1d) v(vinp) v(vinn) v(bpp) v(tpp) v(bpn) v(tpn)
tran 0.1n 1835n
let vh = 0.5*v(vdd)[0]
let q = (v(bpp) - v(tpp)) - (v(bpn) - v(tpn))
let ud = v(vinp) - v(vinn)
let held = vector(9)
let level = vector(9)
let dacmem = 0
let early = 0
let misses = 0
let k = 0
while k < 9
  * the last two cycles of level k: 4k+3 and 4k+4, one after each DAC polarity
  let qs = vector(2)
  let us = vector(2)
  let j = 0
  while j < 2
    let tfrom = 50n*(4*k + 3 + j) + 20n
    meas tran tfall when v(p1)=$&vh fall=1 from=$&tfrom
    meas tran tfalld when v(p1d)=$&vh fall=1 from=$&tfall
    * halfway between the top plate opening and the bottom plate opening
    let tread = 0.5*(tfall + tfalld)
    let gap = tfalld - tfall
    if gap < 50p
      let early = early + 1
    end
    * a failed meas keeps its old value: a crossing outside this cycle's phi1 end counts as a miss
    let late = tfall - tfrom
    if late < 0
      let misses = misses + 1
    end
    if late > 20n
      let misses = misses + 1
    end
    meas tran qk find q at=$&tread
    meas tran uk find ud at=$&tread
    let qs[j] = qk
    let us[j] = uk
    let j = j + 1
  end
  let held[k] = mean(qs)
  let level[k] = mean(us)
  let dacmem = max(dacmem, abs(qs[1] - qs[0]))
  let hk = held[k]
  let lk = level[k]
  let dk = hk - lk
  echo "held_$&k = $&hk"
  echo "level_$&k = $&lk"
  * the difference keeps the digits that echo drops from held
  echo "diff_$&k = $&dk"
  let k = k + 1
end
echo "dac_memory_v = $&dacmem"
* reads where p1d fell within 50 ps of p1 (none expected)
echo "early_reads = $&early"
echo "edge_misses = $&misses"
.endc
.end
