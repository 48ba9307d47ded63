step1: OTA1 large step: the worst DAC step, 0.9 V diff on Cs1, recovers and settles within phi2
.include cir/bias.spice
.include cir/integ1.spice
.include cir/integ2.spice

* supply and references ramp from 0 over 20 ns
vdd vdd 0 pwl(0 0 20n {vdd})
vcms vcm_s 0 pwl(0 0 20n 0.6)
rcm vcm_s vcm 10
vcmis vcmi_s 0 pwl(0 0 20n 0.25)
rcmi vcmi_s vcmi 10
vrps vrefp_s 0 pwl(0 0 20n 0.85)
rrp vrefp_s vrefp 10
vrns vrefn_s 0 pwl(0 0 20n 0.35)
rrn vrefn_s vrefn 10
iba vdd ibias 10u
xb ibias ib1 ib2 vdd 0 bias

vp1 p1 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 23.4n 50n)
vp1b p1b 0 pulse({vdd} 0 0.5n 0.1n 0.1n 23.4n 50n)
vp1d p1d 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 23.8n 50n)
vp1db p1db 0 pulse({vdd} 0 0.5n 0.1n 0.1n 23.8n 50n)
vp2 p2 0 pulse(0 {vdd} 25.5n 0.1n 0.1n 23.4n 50n)
vp2b p2b 0 pulse({vdd} 0 25.5n 0.1n 0.1n 23.4n 50n)
vp2d p2d 0 pulse(0 {vdd} 25.5n 0.1n 0.1n 23.8n 50n)
vp2db p2db 0 pulse({vdd} 0 25.5n 0.1n 0.1n 23.8n 50n)
* reset for cycles 0-2, released in phi2 of cycle 2 (DAC inactive)
vrst rst 0 pwl(0 {vdd} 137n {vdd} 137.1n 0)
* DAC: v = +1 in cycles 3 and 5 (dacp), v = -1 in cycles 4 and 6 (dacn); 26.0 ns .. 49.4 ns
vdacp dacp 0 pwl(0 0 176n 0 176.1n {vdd} 199.4n {vdd} 199.5n 0 276n 0 276.1n {vdd} 299.4n {vdd} 299.5n 0)
vdacn dacn 0 pwl(0 0 226n 0 226.1n {vdd} 249.4n {vdd} 249.5n 0 326n 0 326.1n {vdd} 349.4n {vdd} 349.5n 0)
edacpb dacpb 0 value={vdd - v(dacp)}
edacnb dacnb 0 value={vdd - v(dacn)}
* input: u = -0.4 V sampled in cycles 3 and 5, +0.4 V in cycles 4 and 6 (changes mid-phi2)
vinp inp 0 pwl(0 0.6 137.5n 0.6 138.5n 0.4 187.5n 0.4 188.5n 0.8 237.5n 0.8 238.5n 0.4 287.5n 0.4 288.5n 0.8)
vinn inn 0 pwl(0 0.6 137.5n 0.6 138.5n 0.8 187.5n 0.8 188.5n 0.4 237.5n 0.4 238.5n 0.8 287.5n 0.8 288.5n 0.4)
* bootstrapped input switch stand-in: 300 ohm on p1d (its Ron budget)
.model swm sw vt={vdd/2} vh=0.01 ron=300 roff=1e12
s1 inp csp p1d 0 swm
s2 inn csn p1d 0 swm

xi1 csp csn vrefp vrefn vcm vcmi xp xn xp xn p1 p1b p2 p2b dacp dacpb dacn dacnb rst ib1 vdd 0 integ1
xi2 xp xn vcm vcmi x2p x2n x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db rst ib2 vdd 0 integ2
* summer placeholder (cir/summer.spice not yet written): 200 fF cap_cmim per side on x1 and x2
xs1 xp vcm cap_cmim w=11.49u l=11.49u
xs2 xn vcm cap_cmim w=11.49u l=11.49u
xs3 x2p vcm cap_cmim w=11.49u l=11.49u
xs4 x2n vcm cap_cmim w=11.49u l=11.49u

.control
save xp xn
* from empty capacitors, so that no transient fallback settles the operating point
tran 0.1n 350n uic
let x1 = v(xp) - v(xn)
* cycle 5: u = -0.4, v = +1 (x1 steps down by 0.225 V); DAC at 276.0 ns, p2 ends 299.0 ns
meas tran x1s_dn find x1 at=273.9n
meas tran x1e_dn find x1 at=298.9n
meas tran xpe_dn find v(xp) at=298.9n
let e = abs(x1 - x1e_dn)
let es = abs(v(xp) - xpe_dn)
meas tran m_kick_dn_v max e from=276n to=298.9n
meas tran m_kick_side_dn_v max es from=276n to=298.9n
meas tran t80_dn when e='0.8*m_kick_dn_v' cross=last from=276n to=298.9n
meas tran t20_dn when e='0.2*m_kick_dn_v' cross=last from=276n to=298.9n
meas tran ts1_dn when e=1m cross=last from=276n to=298.9n
meas tran ts2_dn when e=0.225m cross=last from=276n to=298.9n
let rec_rate_dn_vus = 0.5*0.6*m_kick_dn_v/(t20_dn - t80_dn)/1e6
let settle1m_dn_ns = (ts1_dn - 276n)*1e9
let settle01_dn_ns = (ts2_dn - 276n)*1e9
let step_err_dn_mv = ((x1e_dn - x1s_dn) - 0.25*(-0.4 - 0.5))*1e3
* cycle 6: u = +0.4, v = -1 (x1 steps up by 0.225 V); DAC at 326.0 ns, p2 ends 349.0 ns
meas tran x1s_up find x1 at=323.9n
meas tran x1e_up find x1 at=348.9n
meas tran xpe_up find v(xp) at=348.9n
let e = abs(x1 - x1e_up)
let es = abs(v(xp) - xpe_up)
meas tran m_kick_up_v max e from=326n to=348.9n
meas tran m_kick_side_up_v max es from=326n to=348.9n
meas tran t80_up when e='0.8*m_kick_up_v' cross=last from=326n to=348.9n
meas tran t20_up when e='0.2*m_kick_up_v' cross=last from=326n to=348.9n
meas tran ts1_up when e=1m cross=last from=326n to=348.9n
meas tran ts2_up when e=0.225m cross=last from=326n to=348.9n
let rec_rate_up_vus = 0.5*0.6*m_kick_up_v/(t20_up - t80_up)/1e6
let settle1m_up_ns = (ts1_up - 326n)*1e9
let settle01_up_ns = (ts2_up - 326n)*1e9
let step_err_up_mv = ((x1e_up - x1s_up) - 0.25*(0.4 + 0.5))*1e3
meas tran m_xp_max max v(xp) from=150n to=350n
meas tran m_xp_min min v(xp) from=150n to=350n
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
echo "xp_range_max_v = $&m_xp_max"
echo "xp_range_min_v = $&m_xp_min"
.endc
.end
