stab1: integ1 OTA loop gain by Tian's double injection at the opp/xp tie, static phi1 and phi2, DM and CM
.include cir/bias.spice
.include cir/integ1.spice
.include cir/integ2.spice

* supplies and references (bench)
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
* each copy has its own reference sources (10 ohm each): the two copies are separate experiments,
* and shared 10 ohm references coupled their operating points (with a cascode bias on a wrong net,
* ss -40 C, reltol 1e-5, the op failed with both copies on one vcm node and converged with either
* copy alone)
vcms1 vcm_s1 0 0.6
rcm1 vcm_s1 vcm1 10
vcmis1 vcmi_s1 0 0.25
rcmi1 vcmi_s1 vcmi1 10
vrps1 vrefp_s1 0 0.85
rrp1 vrefp_s1 vrefp1 10
vrns1 vrefn_s1 0 0.35
rrn1 vrefn_s1 vrefn1 10
vcms2 vcm_s2 0 0.6
rcm2 vcm_s2 vcm2 10
vcmis2 vcmi_s2 0 0.25
rcmi2 vcmi_s2 vcmi2 10
vrps2 vrefp_s2 0 0.85
rrp2 vrefp_s2 vrefp2 10
vrns2 vrefn_s2 0 0.35
rrn2 vrefn_s2 vrefn2 10

* copy ph1: integ1 in phi1 (hold)
ib1a vdd ibias1 10u
xb1 ibias1 ib11 ib21 vdd 0 bias
* inputs through the bootstrapped switch's main device, on: a static analysis can't clock the
* switch, so its gate is held at the boosted level, the input's dc level plus vdd
egsw1 gsw1 0 value={v(vcm1) + v(vdd)}
xsw1p csp1 gsw1 vcm1 0 sg13_lv_nmos w=7u l=0.13u ng=2
xsw1n csn1 gsw1 vcm1 0 sg13_lv_nmos w=7u l=0.13u ng=2
*        csp  csn  vrefp vrefn vcm vcmi opp  opn  xp  xn  p1 p1b p2 p2b dacp dacpb dacn dacnb rst ib
xi11 csp1 csn1 vrefp1 vrefn1 vcm1 vcmi1 opp1 opn1 xp1 xn1 hi 0 0 hi 0 hi 0 hi 0 ib11 vdd 0 integ1
vprbp1 xp1 opp1 dc 0 ac 0
vprbn1 xn1 opn1 dc 0 ac 0
vmip1 0 nip1 0
iinjp1 nip1 opp1 dc 0 ac 0
vmin1 0 nin1 0
iinjn1 nin1 opn1 dc 0 ac 0
* load: integ2 in phi1, sampling x1 (p1d on)
xi21 xp1 xn1 vcm1 vcmi1 x2p1 x2n1 x2p1 x2n1 hi 0 hi 0 0 hi 0 hi 0 ib21 vdd 0 integ2
* summer stand-in: in phi1 the summer (cir/summer.spice) loads each integrator output with its 200 fF
* C1/C2 in series with its floating top node (~0.23 pF more to the other inputs); an AC analysis
* gives that floating node no DC path, so the bench stands in 200 fF cap_cmim per side to vcm
* (11.49 um square), the heavier of the two loads
xsm1p xp1 vcm1 cap_cmim w=11.49u l=11.49u
xsm1n xn1 vcm1 cap_cmim w=11.49u l=11.49u
xsm2p x2p1 vcm1 cap_cmim w=11.49u l=11.49u
xsm2n x2n1 vcm1 cap_cmim w=11.49u l=11.49u

* copy ph2: integ1 in phi2 (integrate)
ib1b vdd ibias2 10u
xb2 ibias2 ib12 ib22 vdd 0 bias
* the bootstrapped switch's main device, off
xsw2p csp2 0 vcm2 0 sg13_lv_nmos w=7u l=0.13u ng=2
xsw2n csn2 0 vcm2 0 sg13_lv_nmos w=7u l=0.13u ng=2
xi12 csp2 csn2 vrefp2 vrefn2 vcm2 vcmi2 opp2 opn2 xp2 xn2 0 hi hi 0 hi 0 0 hi 0 ib12 vdd 0 integ1
vprbp2 xp2 opp2 dc 0 ac 0
vprbn2 xn2 opn2 dc 0 ac 0
vmip2 0 nip2 0
iinjp2 nip2 opp2 dc 0 ac 0
vmin2 0 nin2 0
iinjn2 nin2 opn2 dc 0 ac 0
* integ2 in phi2 (its x1 sampling switches off); the summer's x1 switches are open in phi2
xi22 xp2 xn2 vcm2 vcmi2 x2p2 x2n2 x2p2 x2n2 0 hi 0 hi hi 0 hi 0 0 ib22 vdd 0 integ2

* dc servos through 1 gh (bench only)
* integ1 copies
egp11 sgp11 0 value={v(vcmi1) + 0.5*(v(xp1)-v(xn1))}
egn11 sgn11 0 value={v(vcmi1) - 0.5*(v(xp1)-v(xn1))}
ecm11 scm11 0 value={v(xi11.vbn) + 0.5*(v(xp1)+v(xn1)) - v(vcm1)}
lgp11 xi11.vgp sgp11 1G
lgn11 xi11.vgn sgn11 1G
lcm11 xi11.cmc scm11 1G
egp12 sgp12 0 value={v(vcmi2) + 0.5*(v(xp2)-v(xn2))}
egn12 sgn12 0 value={v(vcmi2) - 0.5*(v(xp2)-v(xn2))}
ecm12 scm12 0 value={v(xi12.vbn) + 0.5*(v(xp2)+v(xn2)) - v(vcm2)}
lgp12 xi12.vgp sgp12 1G
lgn12 xi12.vgn sgn12 1G
lcm12 xi12.cmc scm12 1G
* integ2 copies (loads)
egp21 sgp21 0 value={v(vcmi1) + 0.5*(v(x2p1)-v(x2n1))}
egn21 sgn21 0 value={v(vcmi1) - 0.5*(v(x2p1)-v(x2n1))}
ecm21 scm21 0 value={v(xi21.vbn) + 0.5*(v(x2p1)+v(x2n1)) - v(vcm1)}
lgp21 xi21.vgp sgp21 1G
lgn21 xi21.vgn sgn21 1G
lcm21 xi21.cmc scm21 1G
egp22 sgp22 0 value={v(vcmi2) + 0.5*(v(x2p2)-v(x2n2))}
egn22 sgn22 0 value={v(vcmi2) - 0.5*(v(x2p2)-v(x2n2))}
ecm22 scm22 0 value={v(xi22.vbn) + 0.5*(v(x2p2)+v(x2n2)) - v(vcm2)}
lgp22 xi22.vgp sgp22 1G
lgn22 xi22.vgn sgn22 1G
lcm22 xi22.cmc scm22 1G
* integ2's Cs2 bottom plates, shorted in phi2: their common mode holds x1's (vcm) from phi1
lbc22 xi22.bp vcm2 1G

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* A tighter reltol failed the op with an OTA railed by a planted fault; the extracted integ1 needs
* more than 100 iterations at ss_cold, where the op otherwise fell to a transient op.
option reltol=1e-4 itl1=500
op
echo "dc_xp1_v = $&v(xp1)"
echo "dc_xn1_v = $&v(xn1)"
echo "dc_vgp1_v = $&v(xi11.vgp)"
echo "dc_xp2_v = $&v(xp2)"
echo "dc_vgp2_v = $&v(xi12.vgp)"

* run 1: DM voltage injection (+1 on the p probe, -1 on the n probe)
alter @vprbp1[acmag] = 1
alter @vprbn1[acmag] = 1
alter @vprbn1[acphase] = 180
alter @vprbp2[acmag] = 1
alter @vprbn2[acmag] = 1
alter @vprbn2[acphase] = 180
ac dec 20 100 10G
let ph1_opp = v(opp1)
let ph1_opn = v(opn1)
let ph1_xp = v(xp1)
let ph1_xn = v(xn1)
let ph1_vgp = v(xi11.vgp)
let ph1_vgn = v(xi11.vgn)
let ph1_iprbp = i(vprbp1)
let ph1_iprbn = i(vprbn1)
let ph1_iinjp = i(vmip1)
let ph1_iinjn = i(vmin1)
let ph2_opp = v(opp2)
let ph2_opn = v(opn2)
let ph2_xp = v(xp2)
let ph2_xn = v(xn2)
let ph2_vgp = v(xi12.vgp)
let ph2_vgn = v(xi12.vgn)
let ph2_iprbp = i(vprbp2)
let ph2_iprbn = i(vprbn2)
let ph2_iinjp = i(vmip2)
let ph2_iinjn = i(vmin2)
wrdata stab_dm_v.txt ph1_opp ph1_opn ph1_xp ph1_xn ph1_vgp ph1_vgn ph1_iprbp ph1_iprbn ph1_iinjp ph1_iinjn ph2_opp ph2_opn ph2_xp ph2_xn ph2_vgp ph2_vgn ph2_iprbp ph2_iprbn ph2_iinjp ph2_iinjn

* run 2: DM current injection (+1 A into opp, -1 A into opn)
alter @vprbp1[acmag] = 0
alter @vprbn1[acmag] = 0
alter @vprbp2[acmag] = 0
alter @vprbn2[acmag] = 0
alter @iinjp1[acmag] = 1
alter @iinjn1[acmag] = 1
alter @iinjn1[acphase] = 180
alter @iinjp2[acmag] = 1
alter @iinjn2[acmag] = 1
alter @iinjn2[acphase] = 180
ac dec 20 100 10G
let ph1_opp = v(opp1)
let ph1_opn = v(opn1)
let ph1_xp = v(xp1)
let ph1_xn = v(xn1)
let ph1_vgp = v(xi11.vgp)
let ph1_vgn = v(xi11.vgn)
let ph1_iprbp = i(vprbp1)
let ph1_iprbn = i(vprbn1)
let ph1_iinjp = i(vmip1)
let ph1_iinjn = i(vmin1)
let ph2_opp = v(opp2)
let ph2_opn = v(opn2)
let ph2_xp = v(xp2)
let ph2_xn = v(xn2)
let ph2_vgp = v(xi12.vgp)
let ph2_vgn = v(xi12.vgn)
let ph2_iprbp = i(vprbp2)
let ph2_iprbn = i(vprbn2)
let ph2_iinjp = i(vmip2)
let ph2_iinjn = i(vmin2)
wrdata stab_dm_i.txt ph1_opp ph1_opn ph1_xp ph1_xn ph1_vgp ph1_vgn ph1_iprbp ph1_iprbn ph1_iinjp ph1_iinjn ph2_opp ph2_opn ph2_xp ph2_xn ph2_vgp ph2_vgn ph2_iprbp ph2_iprbn ph2_iinjp ph2_iinjn

* run 3: CM voltage injection (+1 on both probes)
alter @iinjp1[acmag] = 0
alter @iinjn1[acmag] = 0
alter @iinjp2[acmag] = 0
alter @iinjn2[acmag] = 0
alter @vprbp1[acmag] = 1
alter @vprbn1[acmag] = 1
alter @vprbn1[acphase] = 0
alter @vprbp2[acmag] = 1
alter @vprbn2[acmag] = 1
alter @vprbn2[acphase] = 0
ac dec 20 100 10G
let ph1_opp = v(opp1)
let ph1_opn = v(opn1)
let ph1_xp = v(xp1)
let ph1_xn = v(xn1)
let ph1_vgp = v(xi11.vgp)
let ph1_vgn = v(xi11.vgn)
let ph1_iprbp = i(vprbp1)
let ph1_iprbn = i(vprbn1)
let ph1_iinjp = i(vmip1)
let ph1_iinjn = i(vmin1)
let ph2_opp = v(opp2)
let ph2_opn = v(opn2)
let ph2_xp = v(xp2)
let ph2_xn = v(xn2)
let ph2_vgp = v(xi12.vgp)
let ph2_vgn = v(xi12.vgn)
let ph2_iprbp = i(vprbp2)
let ph2_iprbn = i(vprbn2)
let ph2_iinjp = i(vmip2)
let ph2_iinjn = i(vmin2)
wrdata stab_cm_v.txt ph1_opp ph1_opn ph1_xp ph1_xn ph1_vgp ph1_vgn ph1_iprbp ph1_iprbn ph1_iinjp ph1_iinjn ph2_opp ph2_opn ph2_xp ph2_xn ph2_vgp ph2_vgn ph2_iprbp ph2_iprbn ph2_iinjp ph2_iinjn

* run 4: CM current injection (+1 A into both outputs)
alter @vprbp1[acmag] = 0
alter @vprbn1[acmag] = 0
alter @vprbp2[acmag] = 0
alter @vprbn2[acmag] = 0
alter @iinjp1[acmag] = 1
alter @iinjn1[acmag] = 1
alter @iinjn1[acphase] = 0
alter @iinjp2[acmag] = 1
alter @iinjn2[acmag] = 1
alter @iinjn2[acphase] = 0
ac dec 20 100 10G
let ph1_opp = v(opp1)
let ph1_opn = v(opn1)
let ph1_xp = v(xp1)
let ph1_xn = v(xn1)
let ph1_vgp = v(xi11.vgp)
let ph1_vgn = v(xi11.vgn)
let ph1_iprbp = i(vprbp1)
let ph1_iprbn = i(vprbn1)
let ph1_iinjp = i(vmip1)
let ph1_iinjn = i(vmin1)
let ph2_opp = v(opp2)
let ph2_opn = v(opn2)
let ph2_xp = v(xp2)
let ph2_xn = v(xn2)
let ph2_vgp = v(xi12.vgp)
let ph2_vgn = v(xi12.vgn)
let ph2_iprbp = i(vprbp2)
let ph2_iprbn = i(vprbn2)
let ph2_iinjp = i(vmip2)
let ph2_iinjn = i(vmin2)
wrdata stab_cm_i.txt ph1_opp ph1_opn ph1_xp ph1_xn ph1_vgp ph1_vgn ph1_iprbp ph1_iprbn ph1_iinjp ph1_iinjn ph2_opp ph2_opn ph2_xp ph2_xn ph2_vgp ph2_vgn ph2_iprbp ph2_iprbn ph2_iinjp ph2_iinjn
.endc
.end
