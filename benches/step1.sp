step1: OTA1 large step: the worst DAC step, 0.9 V diff on Cs1, recovers and settles within phi2
.include cir/bias.spice
.include cir/clkgen.spice
.include cir/bootsw.spice
.include cir/integ1.spice
.include cir/integ2.spice
.include cir/summer.spice
.include cir/comparator.spice

* input and reference levels: u = -uin or +uin against v vref, a step of uin + vref
.param uin=0.4 vrp=0.85 vrn=0.35

* supply and references ramp from 0 over 20 ns
vdd vdd 0 pwl(0 0 20n {vdd})
vcms vcm_s 0 pwl(0 0 20n 0.6)
rcm vcm_s vcm 10
vcmis vcmi_s 0 pwl(0 0 20n 0.25)
rcmi vcmi_s vcmi 10
vrps vrefp_s 0 pwl(0 0 20n {vrp})
rrp vrefp_s vrefp 10
vrns vrefn_s 0 pwl(0 0 20n {vrn})
rrn vrefn_s vrefn 10
iba vdd ibias 10u
xb ibias ib1 ib2 vdd 0 bias

* reference decoupling, as in the top cell
xdvcm vcm 0 cap_cmim w=36.5u l=36.5u
xdvci vcmi 0 cap_cmim w=36.5u l=36.5u
xdvrp vrefp 0 cap_cmim w=36.5u l=36.5u
xdvrn vrefn 0 cap_cmim w=36.5u l=36.5u

* clock 20 MHz, 50 % duty, 100 ps edges, from 50 ohm: phi1 with clk high from k x 50 ns
vclk clks 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clks clk 50
* reset for cycles 0-2, released in phi2 of cycle 2 (DAC inactive)
vrst rst 0 pwl(0 {vdd} 137n {vdd} 137.1n 0)
xclk clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd 0 clkgen

* DAC: v = +1 in cycles 3 and 5 (selp), v = -1 in cycles 4 and 6 (seln); the selects change mid-phi1
* and pass p2d as the comparator's DAC gates do
vselp selp 0 pwl(0 0 162.5n 0 162.6n {vdd} 212.5n {vdd} 212.6n 0 262.5n 0 262.6n {vdd} 312.5n {vdd} 312.6n 0)
vseln seln 0 pwl(0 0 212.5n 0 212.6n {vdd} 262.5n {vdd} 262.6n 0 312.5n 0 312.6n {vdd} 362.5n {vdd} 362.6n 0)
xgp p2d selp dacpb vdd 0 cmp_nand2 wn=1.5u wp=1.5u
xip dacpb dacp vdd 0 cmp_inv wn=1u wp=2u
xgn p2d seln dacnb vdd 0 cmp_nand2 wn=1.5u wp=1.5u
xin dacnb dacn vdd 0 cmp_inv wn=1u wp=2u

* input from 50 ohm: u = -uin sampled in cycles 3 and 5, +uin in cycles 4 and 6 (changes mid-phi2)
vinp inps 0 pwl(0 0.6 137.5n 0.6 138.5n {0.6-uin/2} 187.5n {0.6-uin/2} 188.5n {0.6+uin/2} 237.5n {0.6+uin/2} 238.5n {0.6-uin/2} 287.5n {0.6-uin/2} 288.5n {0.6+uin/2})
vinn inns 0 pwl(0 0.6 137.5n 0.6 138.5n {0.6+uin/2} 187.5n {0.6+uin/2} 188.5n {0.6-uin/2} 237.5n {0.6-uin/2} 238.5n {0.6+uin/2} 287.5n {0.6+uin/2} 288.5n {0.6-uin/2})
rinp inps inp 50
rinn inns inn 50

xbsp inp csp p1d p1db vdd 0 bootsw
xbsn inn csn p1d p1db vdd 0 bootsw
xi1 csp csn vrefp vrefn vcm vcmi xp xn xp xn p1 p1b p2 p2b dacp dacpb dacn dacnb rst ib1 vdd 0 integ1
xi2 xp xn vcm vcmi x2p x2n x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db rst ib2 vdd 0 integ2
xsum inp inn xp xn x2p x2n cmp cmn vcm p1 p1b p1d p1db p2 p2b vdd 0 summer
* the comparator decides on the summer as in the loop; integ1's DAC takes the bench's selects, so
* the comparator's are left open
xcmp cmp cmn clkc p2d cdp cdpb cdn cdnb dout vdd 0 comparator

* wire loads between blocks, as in the top cell
cw1 p1 0 20f
cw2 p1b 0 20f
cw3 p1d 0 20f
cw4 p1db 0 20f
cw5 p2 0 20f
cw6 p2b 0 20f
cw7 p2d 0 20f
cw8 p2db 0 20f
cw9 clkc 0 10f
cw10 xp 0 10f
cw11 xn 0 10f
cw12 x2p 0 10f
cw13 x2n 0 10f
cw14 csp 0 10f
cw15 csn 0 10f
cw16 dacp 0 10f
cw17 dacpb 0 10f
cw18 dacn 0 10f
cw19 dacnb 0 10f
cw20 cmp 0 4f
cw21 cmn 0 4f

.control
save xp xn vdd clk p2 dacp dacn inps inns vrefp_s vrefn_s
* from empty capacitors, so that no transient fallback settles the operating point
tran 0.1n 360n uic
meas tran vsup find v(vdd) at=100n
let h = vsup/2
let x1 = v(xp) - v(xn)
let u = v(inps) - v(inns)
let vr = v(vrefp_s) - v(vrefn_s)

* cycle 5: u = -uin, v = +1 (x1 steps down by a1 step_v). The step runs from dacp rising to p2
* falling; x1 is read at the clock's edges, before the phase drivers' first edges reach it.
meas tran tckf_dn when v(clk)=$&h fall=1 from=260n to=290n
meas tran tckr_dn when v(clk)=$&h rise=1 from=290n to=310n
meas tran tdac_dn when v(dacp)=$&h rise=1 from=260n to=300n
meas tran tp2f_dn when v(p2)=$&h fall=1 from=290n to=310n
let ts_dn = tckf_dn
let te_dn = tckr_dn
meas tran x1s_dn find x1 at=$&ts_dn
meas tran x1e_dn find x1 at=$&te_dn
meas tran xpe_dn find v(xp) at=$&te_dn
let e = abs(x1 - x1e_dn)
let es = abs(v(xp) - xpe_dn)
meas tran u_dn find u at=$&ts_dn
meas tran vr_dn find vr at=$&ts_dn
meas tran m_kick_dn_v max e from=$&tdac_dn to=$&te_dn
meas tran m_kick_side_dn_v max es from=$&tdac_dn to=$&te_dn
meas tran t80_dn when e='0.8*m_kick_dn_v' cross=last from=$&tdac_dn to=$&te_dn
meas tran t20_dn when e='0.2*m_kick_dn_v' cross=last from=$&tdac_dn to=$&te_dn
meas tran ts1_dn when e=1m cross=last from=$&tdac_dn to=$&te_dn
meas tran ts2_dn when e=0.225m cross=last from=$&tdac_dn to=$&te_dn
let rec_rate_dn_vus = 0.5*0.6*m_kick_dn_v/(t20_dn - t80_dn)/1e6
let settle1m_dn_ns = (ts1_dn - tdac_dn)*1e9
let settle01_dn_ns = (ts2_dn - tdac_dn)*1e9
let step_dn_v = abs(u_dn - vr_dn)
let step_err_dn_mv = ((x1e_dn - x1s_dn) + 0.25*step_dn_v)*1e3
let t_phase_dn_ns = (tp2f_dn - tdac_dn)*1e9

* cycle 6: u = +uin, v = -1 (x1 steps up)
meas tran tckf_up when v(clk)=$&h fall=1 from=310n to=340n
meas tran tckr_up when v(clk)=$&h rise=1 from=340n to=360n
meas tran tdac_up when v(dacn)=$&h rise=1 from=310n to=350n
meas tran tp2f_up when v(p2)=$&h fall=1 from=340n to=360n
let ts_up = tckf_up
let te_up = tckr_up
meas tran x1s_up find x1 at=$&ts_up
meas tran x1e_up find x1 at=$&te_up
meas tran xpe_up find v(xp) at=$&te_up
let e = abs(x1 - x1e_up)
let es = abs(v(xp) - xpe_up)
meas tran u_up find u at=$&ts_up
meas tran vr_up find vr at=$&ts_up
meas tran m_kick_up_v max e from=$&tdac_up to=$&te_up
meas tran m_kick_side_up_v max es from=$&tdac_up to=$&te_up
meas tran t80_up when e='0.8*m_kick_up_v' cross=last from=$&tdac_up to=$&te_up
meas tran t20_up when e='0.2*m_kick_up_v' cross=last from=$&tdac_up to=$&te_up
meas tran ts1_up when e=1m cross=last from=$&tdac_up to=$&te_up
meas tran ts2_up when e=0.225m cross=last from=$&tdac_up to=$&te_up
let rec_rate_up_vus = 0.5*0.6*m_kick_up_v/(t20_up - t80_up)/1e6
let settle1m_up_ns = (ts1_up - tdac_up)*1e9
let settle01_up_ns = (ts2_up - tdac_up)*1e9
let step_up_v = abs(u_up + vr_up)
let step_err_up_mv = ((x1e_up - x1s_up) - 0.25*step_up_v)*1e3
let t_phase_up_ns = (tp2f_up - tdac_up)*1e9

meas tran m_xp_max max v(xp) from=150n to=360n
meas tran m_xp_min min v(xp) from=150n to=360n
echo "kick_dn_v = $&m_kick_dn_v"
echo "kick_up_v = $&m_kick_up_v"
echo "kick_side_dn_v = $&m_kick_side_dn_v"
echo "kick_side_up_v = $&m_kick_side_up_v"
echo "rec_rate_dn_vus = $&rec_rate_dn_vus"
echo "rec_rate_up_vus = $&rec_rate_up_vus"
echo "settle1m_dn_ns = $&settle1m_dn_ns"
echo "settle1m_up_ns = $&settle1m_up_ns"
echo "settle01_dn_ns = $&settle01_dn_ns"
echo "settle01_up_ns = $&settle01_up_ns"
echo "step_err_dn_mv = $&step_err_dn_mv"
echo "step_err_up_mv = $&step_err_up_mv"
let settle01_ns = 0.5*(settle01_dn_ns + settle01_up_ns + abs(settle01_dn_ns - settle01_up_ns))
echo "settle01_ns = $&settle01_ns"
* the shorter of the two phases
let t_phase_ns = 0.5*(t_phase_dn_ns + t_phase_up_ns - abs(t_phase_dn_ns - t_phase_up_ns))
echo "t_phase_dn_ns = $&t_phase_dn_ns"
echo "t_phase_up_ns = $&t_phase_up_ns"
echo "t_phase_ns = $&t_phase_ns"
* the larger of the two steps, from the bench's input and reference sources
let step_v = 0.5*(step_dn_v + step_up_v + abs(step_dn_v - step_up_v))
echo "step_v = $&step_v"
echo "xp_range_max_v = $&m_xp_max"
echo "xp_range_min_v = $&m_xp_min"
.endc
.end
