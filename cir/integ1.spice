.subckt integ1 csp csn vrefp vrefn vcm vcmi opp opn xp xn p1 p1b p2 p2b dacp dacpb dacn dacnb rst ib vdd vss
* ota and cmfb
* inputs crossed (inp = vgn): opp falls when vgp rises, so Ci1 from xp back to vgp is negative feedback
xota vgn vgp opp opn cmc vbn ib vdd vss ota
xcmfb xp xn cmc vcm vbn p1 p1b p2 p2b rst vdd vss cmfb

* cs1, 2 units per side (0.25 pF cap_cmim units, 12.86 um square, one instance each so that the
* common-centroid array maps 1:1)
xcs1p0 tp csp cap_cmim w=12.86u l=12.86u
xcs1p1 tp csp cap_cmim w=12.86u l=12.86u
xcs1n0 tn csn cap_cmim w=12.86u l=12.86u
xcs1n1 tn csn cap_cmim w=12.86u l=12.86u

* ci1, 8 units per side: a1 = 0.25
xci1p0 xp vgp cap_cmim w=12.86u l=12.86u
xci1p1 xp vgp cap_cmim w=12.86u l=12.86u
xci1p2 xp vgp cap_cmim w=12.86u l=12.86u
xci1p3 xp vgp cap_cmim w=12.86u l=12.86u
xci1p4 xp vgp cap_cmim w=12.86u l=12.86u
xci1p5 xp vgp cap_cmim w=12.86u l=12.86u
xci1p6 xp vgp cap_cmim w=12.86u l=12.86u
xci1p7 xp vgp cap_cmim w=12.86u l=12.86u
xci1n0 xn vgn cap_cmim w=12.86u l=12.86u
xci1n1 xn vgn cap_cmim w=12.86u l=12.86u
xci1n2 xn vgn cap_cmim w=12.86u l=12.86u
xci1n3 xn vgn cap_cmim w=12.86u l=12.86u
xci1n4 xn vgn cap_cmim w=12.86u l=12.86u
xci1n5 xn vgn cap_cmim w=12.86u l=12.86u
xci1n6 xn vgn cap_cmim w=12.86u l=12.86u
xci1n7 xn vgn cap_cmim w=12.86u l=12.86u

* top-plate switches, NMOS at vcmi
* p1 to vcmi 2 um: 0.55 kohm tt, 1 kohm ss_cold; with the bootstrapped switch tau is about
* 0.65 ns on 0.5 pF. It opens before p1d, so its charge is signal independent.
xs1p tp p1 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1
xs1n tn p1 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1
* p2 to the virtual ground 4 um (0.3 kohm): inside the phi2 loop, Ron x Cs1 keeps its pole near
* 1 GHz, far above the 100 MHz crossover
xs2p tp p2 vgp vss sg13_lv_nmos w=4u l=0.13u ng=1
xs2n tn p2 vgn vss sg13_lv_nmos w=4u l=0.13u ng=1

* dac switches: dacp puts csp on vrefp and csn on vrefn, dacn the swap
* transmission gates n 2 um / p 4 um (vrefp needs the PMOS, vrefn the NMOS): 0.6-1 kohm over
* corners, tau 0.5-0.8 ns after a step of up to 0.9 V differential
xdpan csp dacp vrefp vss sg13_lv_nmos w=2u l=0.13u ng=1
xdpap csp dacpb vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdpbn csp dacn vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1
xdpbp csp dacnb vrefn vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdnan csn dacp vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1
xdnap csn dacpb vrefn vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdnbn csn dacn vrefp vss sg13_lv_nmos w=2u l=0.13u ng=1
xdnbp csn dacnb vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=1

* reset
* The reset is differential and never shorts Ci1: both outputs go to vcm and both virtual grounds
* to vcmi, and the CMFB is preset, so Ci1 holds Ci1 (vcm - vcmi) and the PMOS inputs sit at vcmi
* at release. Shorting Ci1 instead would put the inputs at vcm, where the input pair is cut off
* at 1.08 V.
* rstb for the gates' complements, minimum size for about 10 fF
xrin rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrip rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* outputs to vcm n 8 um / p 16 um (4 kohm at ss_cold, mid-rail): they hold the outputs against the
* OTA's common-mode current while the cmfb is preset; n 1 um / p 2 um left the reset output 80 mV
* low at ss_cold
xrpn xp rst vcm vss sg13_lv_nmos w=8u l=0.13u ng=1
xrpp xp rstb vcm vdd sg13_lv_pmos w=16u l=0.13u ng=2
xrnn xn rst vcm vss sg13_lv_nmos w=8u l=0.13u ng=1
xrnp xn rstb vcm vdd sg13_lv_pmos w=16u l=0.13u ng=2
* virtual grounds to vcmi, NMOS 1 um at 0.25 V
xrgp vgp rst vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1
xrgq vgn rst vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends integ1
