.subckt cmfb xp xn cmc vcm vbn p1 p1b p2 p2b rst vdd vss

* sense capacitors hold vcm - vbn, so cmc = vbn + (output CM - vcm) with no DC path
* 0.25 pF a side (one 12.86 um unit): with the sinks' gates the CM divider is about 0.5
xccp cmc xp cap_cmim w=12.86u l=12.86u
xccn cmc xn cap_cmim w=12.86u l=12.86u

* refresh capacitors
* 0.1 pF a side (8.11 um square): 0.29 of the sense error removed a cycle, refreshed on p2
xcrp rtp rbp cap_cmim w=8.11u l=8.11u
xcrn rtn rbn cap_cmim w=8.11u l=8.11u

* refresh on p2
* mid-rail transmission gates n 1 um / p 2 um: about 35 kohm at ss_cold, 3.5 ns on 0.1 pF; the
* cmc side at about 0.4 V needs the NMOS only; small devices keep the injected charge near 1 fF
xs2pn rbp p2 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
xs2pp rbp p2b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs2nn rbn p2 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
xs2np rbn p2b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs2tp rtp p2 vbn vss sg13_lv_nmos w=1u l=0.13u ng=1
xs2tn rtn p2 vbn vss sg13_lv_nmos w=1u l=0.13u ng=1

* share on p1, while the output holds
xs1pn rbp p1 xp vss sg13_lv_nmos w=1u l=0.13u ng=1
xs1pp rbp p1b xp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs1nn rbn p1 xn vss sg13_lv_nmos w=1u l=0.13u ng=1
xs1np rbn p1b xn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs1tp rtp p1 cmc vss sg13_lv_nmos w=1u l=0.13u ng=1
xs1tn rtn p1 cmc vss sg13_lv_nmos w=1u l=0.13u ng=1

* reset preset
xsr cmc rst vbn vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends cmfb
