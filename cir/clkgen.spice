.subckt ck_inv a y vdd vss wn=0.5u wp=1u l=0.13u
* wp = 2 wn balances rise and fall at L = 0.13 um
xmn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
.ends ck_inv

.subckt ck_nor2 a b y vdd vss wn=0.5u wp=2u
* series PMOS at 4 wn keeps the rising edge close to the falling one
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmpb y b m vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ck_nor2

.subckt ck_nand2 a b y vdd vss
* series NMOS at 1 um, twice the inverter's
xmna y a m vss sg13_lv_nmos w=1u l=0.13u ng=1
xmnb m b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends ck_nand2

.subckt ck_dly a y vdd vss
* two long-channel inverters, 8 fF each (cap_cmim 2.3 x 2.3 um): about 0.3 ns at tt that tracks
* process like the logic; 12 fF stretched the non-overlap past 2 ns at ss_hot
xi1 a m vdd vss ck_inv wn=0.3u wp=0.6u l=0.5u
xc1 m vss cap_cmim w=2.3u l=2.3u
xi2 m y vdd vss ck_inv wn=0.3u wp=0.6u l=0.5u
xc2 y vss cap_cmim w=2.3u l=2.3u
.ends ck_dly

.subckt ck_drv a y yb vdd vss
* yb = not a, then y = a; both drive about 150 fF of switch gates, y (whose fall ends a phase)
* the harder: 5 um / 10 um keeps its falling edge under 200 ps at ss_hot
xi1 a yb vdd vss ck_inv wn=2u wp=4u
xi2 yb y vdd vss ck_inv wn=5u wp=10u
.ends ck_drv

.subckt ck_drvd a y yb vdd vss
* delayed-phase driver from an active-low input: y first (the sampling edge), yb one stage later
xi1 a y vdd vss ck_inv wn=5u wp=10u
xi2 y yb vdd vss ck_inv wn=2u wp=4u
.ends ck_drvd

.subckt clkgen clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd vss
* input buffer
xib1 clk ckb vdd vss ck_inv wn=1u wp=2u
xib2 ckb ck vdd vss ck_inv wn=1u wp=2u

* phases: each may rise only once the other's delayed phase has fallen, plus one delay cell
xn1 ckb f2 a1 vdd vss ck_nor2
xn2 ck f1 a2 vdd vss ck_nor2
xd1 a1 p1 p1b vdd vss ck_drv
xd2 a2 p2 p2b vdd vss ck_drv
xfb1 p1d f1 vdd vss ck_dly
xfb2 p2d f2 vdd vss ck_dly

* delayed phases rise with their phase and fall one delay cell after it. Only the falling edge
* needs the delay (bottom-plate sampling); a rising edge of its own would add a switching event
* to every half cycle of the long simulations.
xdl1 a1 a1d vdd vss ck_dly
xdl2 a2 a2d vdd vss ck_dly
* 1 um / 4 um: the NOR drives the 5 um / 10 um driver stage directly
xo1 a1 a1d e1 vdd vss ck_nor2 wn=1u wp=4u
xo2 a2 a2d e2 vdd vss ck_nor2 wn=1u wp=4u
xdd1 e1 p1d p1db vdd vss ck_drvd
xdd2 e2 p2d p2db vdd vss ck_drvd

* comparator clock: rises with the clock's falling edge, one stage before p1 falls, so the
* comparator decides while the summer's bottom plates are still driven (they open with p1d);
* falls three stages after p2d rises, while the summer's top nodes are held at vdd and the
* comparator's DAC latch holds the decision. Held low through phi1 and while rst is high.
xnb p2d rst n2c vdd vss ck_nor2
xnd ckb n2c cc0 vdd vss ck_nand2
* 0.3 um / 0.6 um on about 20 fF: the clkc edge that this gives
xc2 cc0 clkc vdd vss ck_inv wn=0.3u wp=0.6u

* estimated wiring, block not drawn: ~20 um of Metal1/2 a node
cwckb ckb vss 2f
cwck ck vss 2f
cwa1 a1 vss 2f
cwa2 a2 vss 2f
cwf1 f1 vss 2f
cwf2 f2 vss 2f
cwa1d a1d vss 2f
cwa2d a2d vss 2f
cwe1 e1 vss 2f
cwe2 e2 vss 2f
cwn2c n2c vss 2f
cwcc0 cc0 vss 2f
.ends clkgen
