noise1: integ1 thermal noise per sample: phi1 sampling network, phi2 integrating network, OTA1 1/f in band
.include cir/bias.spice
.include cir/integ1.spice
.include cir/integ2.spice

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vcms vcm_s 0 dc 0.6 ac 1
rcm vcm_s vcm 10
vcmis vcmi_s 0 0.25
rcmi vcmi_s vcmi 10
vrps vrefp_s 0 0.85
rrp vrefp_s vrefp 10
vrns vrefn_s 0 0.35
rrn vrefn_s vrefn 10

* ph1: sampling network
ib1a vdd ibias1 10u
xb1 ibias1 ib11 ib21 vdd 0 bias
* the bootstrapped switch's main device, on: a static analysis can't clock the switch, so its gate
* is held at the boosted level, the input's dc level plus vdd
egsw1 gsw1 0 value={v(vcm) + v(vdd)}
xsw1p csp1 gsw1 vcm 0 sg13_lv_nmos w=7u l=0.13u ng=2
xsw1n csn1 gsw1 vcm 0 sg13_lv_nmos w=7u l=0.13u ng=2
xi11 csp1 csn1 vrefp vrefn vcm vcmi xp1 xn1 xp1 xn1 hi 0 0 hi 0 hi 0 hi 0 ib11 vdd 0 integ1
xi21 xp1 xn1 vcm vcmi x2p1 x2n1 x2p1 x2n1 hi 0 hi 0 0 hi 0 hi 0 ib21 vdd 0 integ2
* summer stand-in: in phi1 the summer loads each integrator output with its 200 fF C1/C2 in series
* with its floating top node, which an AC analysis gives no DC path; 200 fF per side to vcm
xsm1p xp1 vcm cap_cmim w=11.49u l=11.49u
xsm1n xn1 vcm cap_cmim w=11.49u l=11.49u
xsm2p x2p1 vcm cap_cmim w=11.49u l=11.49u
xsm2n x2n1 vcm cap_cmim w=11.49u l=11.49u
enz1 nz1 0 value={v(csp1) - v(xi11.tp) - v(csn1) + v(xi11.tn)}

* ph2: integrating network
ib1b vdd ibias2 10u
xb2 ibias2 ib12 ib22 vdd 0 bias
* the bootstrapped switch's main device, off
xsw2p csp2 0 vcm 0 sg13_lv_nmos w=7u l=0.13u ng=2
xsw2n csn2 0 vcm 0 sg13_lv_nmos w=7u l=0.13u ng=2
xi12 csp2 csn2 vrefp vrefn vcm vcmi xp2 xn2 xp2 xn2 0 hi hi 0 hi 0 0 hi 0 ib12 vdd 0 integ1
xi22 xp2 xn2 vcm vcmi x2p2 x2n2 x2p2 x2n2 0 hi 0 hi hi 0 hi 0 0 ib22 vdd 0 integ2
enz2 nz2 0 value={v(xi12.tp) - v(csp2) - v(xi12.tn) + v(csn2)}

* DC servos through 1 GH (bench only, noiseless)
egp11 sgp11 0 value={v(vcmi) + 0.5*(v(xp1)-v(xn1))}
egn11 sgn11 0 value={v(vcmi) - 0.5*(v(xp1)-v(xn1))}
ecm11 scm11 0 value={v(xi11.vbn) + 0.5*(v(xp1)+v(xn1)) - v(vcm)}
lgp11 xi11.vgp sgp11 1G
lgn11 xi11.vgn sgn11 1G
lcm11 xi11.cmc scm11 1G
egp12 sgp12 0 value={v(vcmi) + 0.5*(v(xp2)-v(xn2))}
egn12 sgn12 0 value={v(vcmi) - 0.5*(v(xp2)-v(xn2))}
ecm12 scm12 0 value={v(xi12.vbn) + 0.5*(v(xp2)+v(xn2)) - v(vcm)}
lgp12 xi12.vgp sgp12 1G
lgn12 xi12.vgn sgn12 1G
lcm12 xi12.cmc scm12 1G
egp21 sgp21 0 value={v(vcmi) + 0.5*(v(x2p1)-v(x2n1))}
egn21 sgn21 0 value={v(vcmi) - 0.5*(v(x2p1)-v(x2n1))}
ecm21 scm21 0 value={v(xi21.vbn) + 0.5*(v(x2p1)+v(x2n1)) - v(vcm)}
lgp21 xi21.vgp sgp21 1G
lgn21 xi21.vgn sgn21 1G
lcm21 xi21.cmc scm21 1G
egp22 sgp22 0 value={v(vcmi) + 0.5*(v(x2p2)-v(x2n2))}
egn22 sgn22 0 value={v(vcmi) - 0.5*(v(x2p2)-v(x2n2))}
ecm22 scm22 0 value={v(xi22.vbn) + 0.5*(v(x2p2)+v(x2n2)) - v(vcm)}
lgp22 xi22.vgp sgp22 1G
lgn22 xi22.vgn sgn22 1G
lcm22 xi22.cmc scm22 1G
* integ2's Cs2 bottom plates, shorted in phi2: their common mode holds x1's (vcm) from phi1
lbc22 xi22.bp vcm 1G

* ota: OTA1 alone, input-referred low-frequency noise
ib1c vdd ibias3 10u
xb3 ibias3 ib13 ib23 vdd 0 bias
vid vid 0 dc 0 ac 1
einp oinp 0 value={v(vcmi) + 0.5*v(vid) + 0.5*v(osv)}
einn oinn 0 value={v(vcmi) - 0.5*v(vid) - 0.5*v(osv)}
xota oinp oinn ooutp ooutn ocmc ovbn ib13 vdd 0 ota
* CM: the SC CMFB's steady state, ideal; DM: a DC servo with a 1e9 s time constant (noiseless R)
eocm ocmc 0 value={v(ovbn) + 0.5*(v(ooutp)+v(ooutn)) - v(vcm)}
eosv osx 0 value={-(v(ooutp) - v(ooutn))}
rosv osx osv 1G noisy=0
cosv osv 0 1
* its phi2 load: ~1 pF per side
xolp ooutp vcm cap_cmim w=25.76u l=25.76u
xoln ooutn vcm cap_cmim w=25.76u l=25.76u

.control
option sparse
option reltol=1e-5 vntol=1e-9
* the extracted integ1 needs more than 100 iterations to its operating point at ss_cold; at 100 it
* fell to a transient op and a wrong state
option itl1=500
* ph1: across Cs1, 1 kHz .. 100 GHz
noise v(nz1) vcms dec 20 1k 100G
setplot noise2
let sig_ph1_uv = onoise_total*1e6
let tk = @rcm[temp] + 273.15
let sig_ph1_ktc_uv = sqrt(2*1.380649e-23*tk/0.5e-12)*1e6

* ph2: across Cs1 in phi2, 156.25 kHz .. 10 GHz, with the spectrum's -3 dB bandwidth
noise v(nz2) vcms dec 40 156.25k 10G
setplot noise3
let s = onoise_spectrum
let f = frequency
let n = length(s)
* reference density: the plateau above the low-frequency noise, at 1 MHz
let kref = 0
while f[kref] < 1e6
  let kref = kref + 1
end
let sref = s[kref]
let k = kref
let kbw = -1
while k < n
  if s[k] < sref/sqrt(2)
    if kbw < 0
      let kbw = k
    end
  end
  let k = k + 1
end
let bw_ph2_mhz = f[kbw]/1e6
let int_over_bw = 10e9/f[kbw]
setplot noise4
let sig_ph2_uv = onoise_total*1e6

* ota: input-referred over the test record's band, bins 2 to 1024
noise v(ooutp, ooutn) vid dec 20 305.18 156.25k
setplot noise6
let flicker_inband_uv = inoise_total*1e6

let inband_ph1_uv = noise2.sig_ph1_uv/8
let inband_ph2_uv = noise4.sig_ph2_uv/8
let inband_total_uv = sqrt(inband_ph1_uv^2 + inband_ph2_uv^2 + flicker_inband_uv^2)
let sig_ph1_x1_uv = 0.25*noise2.sig_ph1_uv
let sig_ph2_x1_uv = 0.25*noise4.sig_ph2_uv
echo "sig_ph1_uv = $&noise2.sig_ph1_uv"
echo "sig_ph1_ktc_uv = $&noise2.sig_ph1_ktc_uv"
echo "sig_ph2_uv = $&noise4.sig_ph2_uv"
echo "bw_ph2_mhz = $&noise3.bw_ph2_mhz"
echo "int_over_bw = $&noise3.int_over_bw"
echo "inband_ph1_uv = $&inband_ph1_uv"
echo "inband_ph2_uv = $&inband_ph2_uv"
echo "flicker_inband_uv = $&flicker_inband_uv"
echo "inband_total_uv = $&inband_total_uv"
echo "sig_ph1_x1_uv = $&sig_ph1_x1_uv"
echo "sig_ph2_x1_uv = $&sig_ph2_x1_uv"
.endc
.end
