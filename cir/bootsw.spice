.subckt bootsw vin vout p1d p1db vdd vss

* main switch
* 7 um in 2 fingers: Ron 260 ohm at ss_cold and vin = 0.85 V with the body effect (6 um gave 301)
xms vout g vin vss sg13_lv_nmos w=7u l=0.13u ng=2

* boost capacitor
* 0.2 pF (11.5 um square), about 10x the gate node's own capacitance: ~0.9 vdd of boost
xcb cbp cbn cap_cmim w=11.5u l=11.5u

* recharge on phi2
* 1 um recharges 0.2 pF well inside phi2; xm2's n-well on cbp, the highest node
xm1 cbn p1db vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm2 cbp g vdd cbp sg13_lv_pmos w=1u l=0.13u ng=1

* boost on p1d
* 2 um: the gate node rises in about 0.2 ns
xm3 g gx cbp cbp sg13_lv_pmos w=2u l=0.13u ng=1
xm4 cbn g vin vss sg13_lv_nmos w=2u l=0.13u ng=1
* xm9 joins the bottom plate to vin as p1d rises, before the gate is boosted: a floating bottom
* plate is pulled 0.2 V below vss as the gate charges from cb, and gx with it
* 1 um: wider lowers the boost, because cb loses charge through xm2 until the gate rises
xm9 cbn p1d vin vss sg13_lv_nmos w=1u l=0.13u ng=1

* gate of xm3
* On p1d gx is pulled to the bottom plate, not to vss: it follows vin, so xm3 sees about vdd
* across its oxide instead of vin + vdd. The bottom plate sits at vss when p1d rises, which
* starts the boost.
xm5 gx p1d cbn vss sg13_lv_nmos w=1u l=0.13u ng=1
xm6 gx p1d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* turn-off
* xmt, gate at vdd, takes the drop from the boosted gate; 2 um for a fast sampling edge
xmt g vdd gt vss sg13_lv_nmos w=2u l=0.13u ng=1
xm7 gt p1db vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends bootsw
