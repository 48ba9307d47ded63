.subckt cmfb xp xn cmc vcm vbn p1 p1b p2 p2b rst vdd vss

* sense capacitors hold vcm - vbn, so cmc = vbn + (output CM - vcm) with no DC path
* 0.25 pF a side (one 12.86 um unit): with the sinks' gates the CM divider is about 0.5
xccp cmc xp cap_cmim w=12.86u l=12.86u
xccn cmc xn cap_cmim w=12.86u l=12.86u

* refresh capacitors
* 0.1 pF a side (8.11 um square): 0.29 of the sense error removed a cycle, refreshed on p2; the
* charge their cmc-side switches leave adds q / 0.1 pF to the output common mode, under 1 mV at
* 0.5 um
xcrp rtp rbp cap_cmim w=8.11u l=8.11u
xcrn rtn rbn cap_cmim w=8.11u l=8.11u

* refresh on p2
* mid-rail transmission gates n 2 um / p 4 um: at ss_cold both devices sit near threshold at
* 0.5-0.7 V, and n 1 / p 2 um left the plates tens of mV short of xp and vcm at the phase's end, a
* signal-dependent common-mode error; the cmc side at about 0.4 V needs the NMOS only
xs2pn rbp p2 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1
xs2pp rbp p2b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1
xs2nn rbn p2 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1
xs2np rbn p2b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1
xs2tp rtp p2 vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2tn rtn p2 vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* share on p1, while the output holds
xs1pn rbp p1 xp vss sg13_lv_nmos w=2u l=0.13u ng=1
xs1pp rbp p1b xp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xs1nn rbn p1 xn vss sg13_lv_nmos w=2u l=0.13u ng=1
xs1np rbn p1b xn vdd sg13_lv_pmos w=4u l=0.13u ng=1
xs1tp rtp p1 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1tn rtn p1 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* reset preset
xsr cmc rst vbn vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends cmfb
