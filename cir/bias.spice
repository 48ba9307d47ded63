.subckt bias ibias ib1 ib2 vdd vss
* 2 um / 2 um fingers at 5 uA each: Vov about 0.15 V, so the pins need only about 0.2 V of
* compliance; L = 2 um keeps the ratio within 1 % over the 0.5-0.8 V the OTA diodes put on the pins

* diode, 10 uA
xmd ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=2

* ib1, 20 uA for OTA1
xma ib1 ibias vss vss sg13_lv_nmos w=8u l=2u ng=4

* ib2, 10 uA for OTA2
xmb ib2 ibias vss vss sg13_lv_nmos w=4u l=2u ng=2
.ends bias
