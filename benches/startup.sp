knitpath startup bench: cycles from the supply at 90 % until the modulator is settled
.include benches/modulator.inc
* the dc bench's options: no stop at the four corners, and the start-up figures of reltol 1e-4
* (design notes)
.option method=gear reltol=2e-3 abstol=1e-9 vntol=1e-4 klu
* a mid-range DC input, 0.1 FS, from 50 ohm per side, ramping with the supply
vinp vips 0 pwl(0 0 {tr} 0.6125)
rinp vips vinp 50
vinn vins 0 pwl(0 0 {tr} 0.5875)
rinn vins vinn 50
.save v(vdd) v(rst) v(xdut.p1) v(xdut.p2) v(vcm) v(vcmi)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.xi1.vgp) v(xdut.xi1.vgn)
+ v(xdut.x2p) v(xdut.x2n) v(xdut.xi2.vgp) v(xdut.xi2.vgn)
.control
* 60 cycles after the supply ramp
tran 5n 3.15u uic
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let cm1o = (v(xdut.x1p) + v(xdut.x1n))/2
let cm1i = (v(xdut.xi1.vgp) + v(xdut.xi1.vgn))/2
let cm2o = (v(xdut.x2p) + v(xdut.x2n))/2
let cm2i = (v(xdut.xi2.vgp) + v(xdut.xi2.vgn))/2
set wr_singlescale
set wr_vecnames
wrdata wave.txt p1 p2 rst vdd vcm vcmi cm1o cm1i cm2o cm2i
rusage tranpoints traniter trantime
.endc
.end
