ngspice-written record for the post tests: clock phases, reset, a bit pattern, two sines
vdd vdd 0 pwl(0 0 100n 1.2)
* p1: high 0.5..24.5 ns of each 50 ns cycle; p2: 25.5..49.5 ns (1 ns non-overlap)
vp1 p1 0 pulse(0 1.2 0.5n 0.1n 0.1n 23.9n 50n)
vp2 p2 0 pulse(0 1.2 25.5n 0.1n 0.1n 23.9n 50n)
vrst rst 0 pwl(0 0 100n 1.2 290n 1.2 290.1n 0)
* dout: a 1 every third cycle (decided after p1 falls)
vd dout 0 pulse(0 1.2 25n 0.1n 0.1n 49.8n 150n)
vx1 xp 0 sin(0.6 0.08 78.125k)
vx1n xn 0 dc 0.6
vx2 x2p 0 sin(0 0.12 78.125k 0 0 90)
vu u 0 sin(0 0.3 78.125k 0 0 45)
.control
set wr_singlescale
set wr_vecnames
tran 1n 27.6u 0 1n
let x1 = v(xp) - v(xn)
let x2 = v(x2p)
wrdata wave.txt p1 p2 rst vdd dout x1 x2 u
.endc
.end
