clkgen block bench: non-overlap, delayed-phase delay, comparator clock and edges
.include cir/clkgen.spice
* bench clock: 0..vdd, 50 % duty, 100 ps edges, from 50 ohm
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
rclk clks clk 50
vrst rst 0 0
xdut clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd 0 clkgen
* estimated switch-gate loads: 150 fF on each phase and complement, 20 fF on clkc
.param cph=150f
c1 p1 0 {cph}
c2 p1b 0 {cph}
c3 p1d 0 {cph}
c4 p1db 0 {cph}
c5 p2 0 {cph}
c6 p2b 0 {cph}
c7 p2d 0 {cph}
c8 p2db 0 {cph}
c9 clkc 0 20f
.control
tran 5p 160n
let vdd_v = v(vdd)[0]
let h = vdd_v/2
* second cycle: clk rises at 110 ns
meas tran tp1f when v(p1)=h fall=2
meas tran tp1df when v(p1d)=h fall=2
meas tran tp2r when v(p2)=h rise=2
meas tran tp2f when v(p2)=h fall=3
meas tran tp2df when v(p2d)=h fall=3
meas tran tp1r when v(p1)=h rise=3
meas tran tclkcr when v(clkc)=h rise=1 from=80n
meas tran tp2dr when v(p2d)=h rise=2
meas tran tp1f_20 when v(p1)='0.8*{vdd}' fall=2
meas tran tp1f_80 when v(p1)='0.2*{vdd}' fall=2
meas tran tp1df_20 when v(p1d)='0.8*{vdd}' fall=2
meas tran tp1df_80 when v(p1d)='0.2*{vdd}' fall=2
meas tran tclkcf when v(clkc)=h fall=1 from=80n
meas tran tclkc20 when v(clkc)='0.2*{vdd}' rise=1 from=80n
meas tran tclkc80 when v(clkc)='0.8*{vdd}' rise=1 from=80n
* clkc must stay low through phi1 (cycle 3: clk high from 110 to 135 ns, less 0.5 ns at each end)
meas tran clkc_max_in_phi1 max v(clkc) from=110.5n to=134.5n
meas tran ivdd avg i(vdd) from=60n to=160n
let nonov12_ns = (tp2r - tp1df)*1e9
let nonov21_ns = (tp1r - tp2df)*1e9
let d1_ns = (tp1df - tp1f)*1e9
let d2_ns = (tp2df - tp2f)*1e9
let clkc_after_p1d_ns = (tclkcr - tp1df)*1e9
let gap_p1f_p2dr_ns = (tp2dr - tp1f)*1e9
let clkc_width_ns = (tclkcf - tclkcr)*1e9
let clkc_fall_after_p2d_ns = (tclkcf - tp2dr)*1e9
let fall_p1_ps = (tp1f_80 - tp1f_20)*1e12
let fall_p1d_ps = (tp1df_80 - tp1df_20)*1e12
let rise_clkc_ps = (tclkc80 - tclkc20)*1e12
let p_uw = -ivdd*1e6*vdd_v
echo "nonov12_ns = $&nonov12_ns"
echo "nonov21_ns = $&nonov21_ns"
echo "d1_ns = $&d1_ns"
echo "d2_ns = $&d2_ns"
echo "clkc_after_p1d_ns = $&clkc_after_p1d_ns"
echo "gap_p1f_p2dr_ns = $&gap_p1f_p2dr_ns"
echo "clkc_width_ns = $&clkc_width_ns"
echo "clkc_fall_after_p2d_ns = $&clkc_fall_after_p2d_ns"
echo "fall_p1_ps = $&fall_p1_ps"
echo "fall_p1d_ps = $&fall_p1d_ps"
echo "rise_clkc_ps = $&rise_clkc_ps"
echo "p_uw = $&p_uw"
let clkc_phi1_v = clkc_max_in_phi1
echo "clkc_phi1_max_v = $&clkc_phi1_v"
.endc
.end
