.subckt summer vinp vinn x1p x1n x2p x2n cmp cmn vcm p1 p1b p1d p1db p2 p2b vdd vss
* Cff : C1 : C2 = 1 : 8 : 8; the 0.43 pF on each top node keeps the comparator's kickback small
* and loads each integrator with 0.25 pF, its hold capacitor below included. Cff is 4.03 um, not 4.1: the kit's perimeter term
* (0.04 fF/um) adds 0.65 fF to it and 1.8 fF to C1, and 4.1 um gave the u path 3 % too much weight.
xcffp cmp bffp cap_cmim w=4.03u l=4.03u
xcffn cmn bffn cap_cmim w=4.03u l=4.03u
xc1p cmp b1p cap_cmim w=11.5u l=11.5u
xc1n cmn b1n cap_cmim w=11.5u l=11.5u
xc2p cmp b2p cap_cmim w=11.5u l=11.5u
xc2n cmn b2n cap_cmim w=11.5u l=11.5u

* bottom plates to u, x1, x2 through phi1 and the decision
xsffp vinp bffp p1d p1db vdd vss sum_tg
xsffn vinn bffn p1d p1db vdd vss sum_tg
xs1p x1p b1p p1d p1db vdd vss sum_tg
xs1n x1n b1n p1d p1db vdd vss sum_tg
xs2p x2p b2p p1d p1db vdd vss sum_tg
xs2n x2n b2n p1d p1db vdd vss sum_tg

* bottom plates to vcm in phi2
xrffp vcm bffp p2 p2b vdd vss sum_tg
xrffn vcm bffn p2 p2b vdd vss sum_tg
xr1p vcm b1p p2 p2b vdd vss sum_tg
xr1n vcm b1n p2 p2b vdd vss sum_tg
xr2p vcm b2p p2 p2b vdd vss sum_tg
xr2n vcm b2n p2 p2b vdd vss sum_tg

* 50 fF from each x1 and x2 bottom plate to vss: the StrongARM's turn-on pulls both top nodes
* down by about 80 mV in 0.3 ns, and bare bottom plates followed it by 60-80 mV and recovered
* through their switches at rates that depend on the signal, a differential kick of up to 7 mV at
* ss_cold that decided 2 mV inputs wrongly when u was large. The capacitors hold the plates.
xhb1p b1p vss cap_cmim w=5.7u l=5.7u
xhb1n b1n vss cap_cmim w=5.7u l=5.7u
xhb2p b2p vss cap_cmim w=5.7u l=5.7u
xhb2n b2n vss cap_cmim w=5.7u l=5.7u

* top nodes to vdd in phi2, so the comparator's NMOS pair has its gate drive at every corner;
* 1 um / 0.13 um: about 1.5 kohm at 1.08 V, 0.7 ns with 0.45 pF
xmtp cmp p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmtn cmn p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends summer

.subckt sum_tg a b en enb vdd vss
* At ss_cold (1.08 V, -40 C) both devices sit near threshold at mid-rail, the NMOS with its body
* effect: 0.5 um / 1 um left a 54 mV step on 0.2 pF 22 mV short after the 24 ns of phi1; 2 um / 8 um
* leave about 0.5 mV. The PMOS, the stronger one there, takes the width.
xmn a en b vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp a enb b vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends sum_tg
