knitpath dc bench: bitstream mean against a DC input
.include benches/modulator.inc
* gear and KLU at reltol 2e-3, chosen from 544-cycle runs at every corner, with the loop bench's
* abstol and vntol
.option method=gear reltol=2e-3 abstol=1e-9 vntol=1e-4 klu
.param dcin=0.5
* input from 50 ohm per side: dcin of full scale (0.5 V differential) around vcm
vinp vips 0 pwl(0 0 {tr} {0.60 + dcin*0.25})
rinp vips vinp 50
vinn vins 0 pwl(0 0 {tr} {0.60 - dcin*0.25})
rinn vins vinn 50
.save v(dout) v(vdd) v(rst) v(xdut.p1) v(xdut.p2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.control
* 544 cycles after the reset release at 600 ns
tran 5n 27.85u uic
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt dout p1 p2 rst vdd x1 x2
rusage tranpoints traniter trantime
.endc
.end
