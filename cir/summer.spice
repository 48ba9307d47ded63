* summer: passive switched-capacitor summer at the comparator input, w = u + c1*x1 + c2*x2 with
* Cff : C1 : C2 = 1 : 8 : 8 (c1 = c2 = 8, see the architecture's loop equations).
* phi2 (reset): top nodes cmp/cmn to vdd, bottom plates to vcm.
* phi1: bottom plates to u, x1, x2 (switches on p1d); the top nodes float since their phi2 reset, so
*       each moves by sum(Ck*(vk - vcm))/Ctot, and the comparator decides after p1d falls.
* The top nodes reset to vdd (not to vcm) so that the NMOS-input StrongARM decides with its inputs
* near vdd at every corner, including vdd = 1.08 V at -40 C.
.subckt summer vinp vinn x1p x1n x2p x2n cmp cmn vcm p1 p1b p1d p1db p2 p2b vdd vss
* capacitors: Cff = 25 fF (4.1 x 4.1 um), C1 = C2 = 200 fF (11.5 x 11.5 um); the sum ~0.43 pF per
* side keeps the comparator kickback small and the load on each integrator at 0.2 pF
xcffp cmp bffp cap_cmim w=4.1u l=4.1u
xcffn cmn bffn cap_cmim w=4.1u l=4.1u
xc1p cmp b1p cap_cmim w=11.5u l=11.5u
xc1n cmn b1n cap_cmim w=11.5u l=11.5u
xc2p cmp b2p cap_cmim w=11.5u l=11.5u
xc2n cmn b2n cap_cmim w=11.5u l=11.5u
* bottom-plate switches: transmission gates (signals 0.35-0.85 V, vcm 0.6 V: an NMOS alone has too
* little overdrive at vdd = 1.08 V); 0.5/1 um at L = 0.13 um give ~3 kohm, tau = 0.6 ns with 0.2 pF
xsffp vinp bffp p1d p1db vdd vss sum_tg
xsffn vinn bffn p1d p1db vdd vss sum_tg
xs1p x1p b1p p1d p1db vdd vss sum_tg
xs1n x1n b1n p1d p1db vdd vss sum_tg
xs2p x2p b2p p1d p1db vdd vss sum_tg
xs2n x2n b2n p1d p1db vdd vss sum_tg
xrffp vcm bffp p2 p2b vdd vss sum_tg
xrffn vcm bffn p2 p2b vdd vss sum_tg
xr1p vcm b1p p2 p2b vdd vss sum_tg
xr1n vcm b1n p2 p2b vdd vss sum_tg
xr2p vcm b2p p2 p2b vdd vss sum_tg
xr2n vcm b2n p2 p2b vdd vss sum_tg
* top-node reset to vdd: PMOS, 1 um / 0.13 um (~1.5 kohm at 1.08 V, tau = 0.7 ns with 0.45 pF)
xmtp cmp p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmtn cmn p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends summer

.subckt sum_tg a b en enb vdd vss
* transmission gate: NMOS 0.5 um and PMOS 1 um at L = 0.13 um
xmn a en b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp a enb b vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends sum_tg
