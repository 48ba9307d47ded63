knitpath loop bench: every decision and x2 step against the held states, -2 dBFS sine at fs/64
.include benches/modulator.inc
* the dc bench's options: no stop at the four corners, and the loop check's errors stay in their
* bands (design notes)
.option method=gear reltol=2e-3 abstol=1e-9 vntol=1e-4 klu

* one period of the sine in the 64 checked cycles, so both signs and both peaks are decided
.param apk=0.397
vinp vips 0 sin(0.60 {apk/2} 312.5k 600n 0 0)
rinp vips vinp 50
vinn vins 0 sin(0.60 {-apk/2} 312.5k 600n 0 0)
rinn vins vinn 50

.save v(dout) v(vdd) v(rst) v(xdut.p1) v(xdut.p2) v(xdut.clkc) v(xdut.cmp) v(xdut.cmn)
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vinp) v(vinn)
.control
tran 5n 3.85u uic
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let clkc = v(xdut.clkc)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let u = v(vinp) - v(vinn)
let vc = v(xdut.cmp) - v(xdut.cmn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt dout p1 p2 rst vdd x1 x2 u vc clkc
rusage tranpoints traniter trantime
.endc
.end
