knitpath swing bench: held and continuous x1 swing and the loop check, -2 dBFS sine at fs/256
.include benches/modulator.inc
* keep reltol at 1e-4. At 5e-4 to 2e-3 the ff_cold run stops on a clock edge, and at 3e-4 the held
* peaks fall outside the landed runs' spread. Without the abstol and vntol of the other long
* benches the ff_cold run stopped on a clock edge at 8.85 us, and a numerical change as small as
* 5 ps of input phase can move such a stop onto this run.
.option method=gear reltol=1e-4 abstol=1e-9 vntol=1e-4 klu

* 0.397 V peak differential from 50 ohm per side, zero phase at the reset release (600 ns)
.param apk=0.397
vinp vips 0 sin(0.60 {apk/2} 78.125k 600n 0 0)
rinp vips vinp 50
vinn vins 0 sin(0.60 {-apk/2} 78.125k 600n 0 0)
rinn vins vinn 50

.save v(dout) v(vdd) v(rst) v(xdut.p1) v(xdut.p2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vinp) v(vinn)
.control
* 288 cycles after the reset release (600 ns): 14.4 us, plus 50 ns
tran 5n 15.05u uic
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let u = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt dout p1 p2 rst vdd x1 x2 u
rusage tranpoints traniter trantime
.endc
.end
