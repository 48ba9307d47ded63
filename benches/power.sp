knitpath power bench: supply power with the modulator running
.include benches/modulator.inc
* the dc bench's options: the power of reltol 1e-4 within 0.1 % at tt (design notes)
.option method=gear reltol=2e-3 abstol=1e-9 vntol=1e-4 klu
vinp vips 0 pwl(0 0 {tr} 0.6125)
rinp vips vinp 50
vinn vins 0 pwl(0 0 {tr} 0.5875)
rinn vins vinn 50
.save i(vdd) i(vvcm) i(vvrp) i(vvrn) i(vvci) v(vdd)
.control
* start-up plus 96 cycles: the window is 2.2 us .. 5.4 us
tran 5n 5.45u uic
meas tran ivdd avg i(vdd) from=2.2u to=5.4u
meas tran ivcm avg i(vvcm) from=2.2u to=5.4u
meas tran ivrp avg i(vvrp) from=2.2u to=5.4u
meas tran ivrn avg i(vvrn) from=2.2u to=5.4u
meas tran ivci avg i(vvci) from=2.2u to=5.4u
meas tran vddv avg v(vdd) from=2.2u to=5.4u
let p_mw = -ivdd*vddv*1e3
let iref_vrefp_ua = -ivrp*1e6
let iref_vrefn_ua = -ivrn*1e6
let iref_vcm_ua = -ivcm*1e6
let iref_vcmi_ua = -ivci*1e6
echo "p_mw = $&p_mw"
echo "iref_vrefp_ua = $&iref_vrefp_ua"
echo "iref_vrefn_ua = $&iref_vrefn_ua"
echo "iref_vcm_ua = $&iref_vcm_ua"
echo "iref_vcmi_ua = $&iref_vcmi_ua"
rusage tranpoints traniter trantime
.endc
.end
