.subckt integ2 xip xin vcm vcmi opp opn xp xn p1 p1b p1d p1db p2 p2b p2d p2db rst ib vdd vss
* ota and cmfb, as in integ1; the bias pin carries half integ1's current
xota vgn vgp opp opn cmc vbn ib vdd vss ota
xcmfb xp xn cmc vcm vbn p1 p1b p2 p2b rst vdd vss cmfb

* cs2 one unit and ci2 two units per side (0.25 pF cap_cmim units): a2 = 0.5
xcs2p tp bp cap_cmim w=12.86u l=12.86u
xcs2n tn bn cap_cmim w=12.86u l=12.86u
xci2p0 xp vgp cap_cmim w=12.86u l=12.86u
xci2p1 xp vgp cap_cmim w=12.86u l=12.86u
xci2n0 xn vgn cap_cmim w=12.86u l=12.86u
xci2n1 xn vgn cap_cmim w=12.86u l=12.86u

* bottom plates: x1 on p1d, shorted to each other on p2d
* the short moves only the differential charge, so x1's common mode never reaches the virtual
* grounds
* transmission gates n 8 um / p 16 um: x1 sits mid-rail, where n 2 / p 4 um has 17 kohm at ss_cold;
* this size has 4 kohm there (1 kohm tt), tau about 1 ns on 0.25 pF, and adds 25 fF to integ1's
* outputs
xsipn bp p1d xip vss sg13_lv_nmos w=8u l=0.13u ng=2
xsipp bp p1db xip vdd sg13_lv_pmos w=16u l=0.13u ng=2
xsinn bn p1d xin vss sg13_lv_nmos w=8u l=0.13u ng=2
xsinp bn p1db xin vdd sg13_lv_pmos w=16u l=0.13u ng=2
xsbn bp p2d bn vss sg13_lv_nmos w=8u l=0.13u ng=2
xsbp bp p2db bn vdd sg13_lv_pmos w=16u l=0.13u ng=2

* bottom-plate anchors, one 0.25 pF unit a side
* with the plates' common mode floating in phi2, the switches' charge reaches the virtual grounds
* against only the plates' parasitics, about 20 fF; 0.25 pF holds the input common mode within a
* few mV, costs x1 0.25 pF more load in phi1 and carries no differential charge
xcbp bp vss cap_cmim w=12.86u l=12.86u
xcbn bn vss cap_cmim w=12.86u l=12.86u

* top-plate switches, NMOS at vcmi
* p1 to vcmi 1 um: 1-2 kohm, tau under 0.5 ns on 0.25 pF
xs1p tp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1
xs1n tn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1
* p2 to the virtual ground 2 um: 0.6 kohm x 0.25 pF, a pole near 1 GHz in the phi2 loop
xs2p tp p2 vgp vss sg13_lv_nmos w=2u l=0.13u ng=1
xs2n tn p2 vgn vss sg13_lv_nmos w=2u l=0.13u ng=1

* reset, differential as in integ1
xrin rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrip rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* outputs to vcm n 8 um / p 16 um against the OTA's common-mode current imbalance
xrpn xp rst vcm vss sg13_lv_nmos w=8u l=0.13u ng=2
xrpp xp rstb vcm vdd sg13_lv_pmos w=16u l=0.13u ng=2
xrnn xn rst vcm vss sg13_lv_nmos w=8u l=0.13u ng=2
xrnp xn rstb vcm vdd sg13_lv_pmos w=16u l=0.13u ng=2
xrgp vgp rst vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1
xrgq vgn rst vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1

* estimated wire loads, until the block is drawn
* outputs to Ci2, the CMFB and the summer (200 um)
cwxp xp vss 20f
cwxn xn vss 20f
* virtual grounds (80 um)
cwgp vgp vss 8f
cwgn vgn vss 8f
* cs2 bottom plates from integ1's outputs (150 um)
cwbp bp vss 15f
cwbn bn vss 15f
.ends integ2
