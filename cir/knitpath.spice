.subckt knitpath vinp vinn vrefp vrefn vcm vcmi ibias clk rst dout vdd vss

* clocks and bias
xclk clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd vss clkgen
xbias ibias ib1 ib2 vdd vss bias

* input switches
xbsp vinp csp p1d p1db vdd vss bootsw
xbsn vinn csn p1d p1db vdd vss bootsw

* loop, opp and opn joined to xp and xn
xi1 csp csn vrefp vrefn vcm vcmi x1p x1n x1p x1n p1 p1b p2 p2b dacp dacpb dacn dacnb rst ib1 vdd vss integ1
xi2 x1p x1n vcm vcmi x2p x2n x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db rst ib2 vdd vss integ2
xsum vinp vinn x1p x1n x2p x2n cmp cmn vcm p1 p1b p1d p1db p2 p2b vdd vss summer
xcmp cmp cmn clkc p2d dacp dacpb dacn dacnb dout vdd vss comparator

* reference decoupling
* 2 pF each (36.5 um square), 4x Cs1: the switches' charge at each phase edge comes from here, and
* the bench reference behind its bond wire supplies only the average
xdvcm vcm vss cap_cmim w=36.5u l=36.5u
xdvci vcmi vss cap_cmim w=36.5u l=36.5u
xdvrp vrefp vss cap_cmim w=36.5u l=36.5u
xdvrn vrefn vss cap_cmim w=36.5u l=36.5u

* estimated wire loads between blocks
* clock lines run to every block (~150 um of Metal2 at ~0.12 fF/um): 20 fF each
cw1 p1 vss 20f
cw2 p1b vss 20f
cw3 p1d vss 20f
cw4 p1db vss 20f
cw5 p2 vss 20f
cw6 p2b vss 20f
cw7 p2d vss 20f
cw8 p2db vss 20f
cw9 clkc vss 10f
* signal lines between blocks (~80 um): 10 fF each
cw10 x1p vss 10f
cw11 x1n vss 10f
cw12 x2p vss 10f
cw13 x2n vss 10f
cw14 csp vss 10f
cw15 csn vss 10f
cw16 dacp vss 10f
cw17 dacpb vss 10f
cw18 dacn vss 10f
cw19 dacnb vss 10f
* comparator inputs: short (~30 um), 4 fF each
cw20 cmp vss 4f
cw21 cmn vss 4f
.ends knitpath
