* knitpath: second-order, 1-bit, feed-forward switched-capacitor delta-sigma modulator (top level).
*   x1[n+1] = x1[n] + a1*(u[n] - v[n])   integ1, a1 = Cs1/Ci1 = 0.25
*   x2[n+1] = x2[n] + a2*x1[n]           integ2, a2 = Cs2/Ci2 = 0.5
*   w[n]    = u[n] + 8*x1[n] + 8*x2[n]    summer (feed-forward of u: STF = 1, NTF = (1 - z^-1)^2)
*   v[n]    = sign(w[n])                  comparator; dout = 1 for v = +1
* The OTA outputs opp/opn are joined to the integrator output nets xp/xn here (a stability bench
* joins them through 0 V probe sources instead).
.subckt knitpath vinp vinn vrefp vrefn vcm vcmi ibias clk rst dout vdd vss
xclk clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd vss clkgen
xbias ibias ib1 ib2 vdd vss bias
* bottom-plate input switches (bootstrapped), one per side, drive Cs1's bottom plates on p1d
xbsp vinp csp p1d p1db vdd vss bootsw
xbsn vinn csn p1d p1db vdd vss bootsw
xi1 csp csn vrefp vrefn vcm vcmi x1p x1n x1p x1n p1 p1b p2 p2b dacp dacpb dacn dacnb rst ib1 vdd vss integ1
xi2 x1p x1n vcm vcmi x2p x2n x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db rst ib2 vdd vss integ2
xsum vinp vinn x1p x1n x2p x2n cmp cmn vcm p1 p1b p1d p1db p2 p2b vdd vss summer
xcmp cmp cmn clkc p2d dacp dacpb dacn dacnb dout vdd vss comparator
* on-chip decoupling of the four reference pins, 2 pF each (cap_cmim 36.5 x 36.5 um): the
* transmission gates of the summer, integ2, the CMFB and the DAC switch charge onto these nets at
* every phase edge; the charge then comes from the local capacitor (4x the largest switched
* capacitor, Cs1) and the bench reference behind its bond wire and 10 ohm supplies only the average.
xdvcm vcm vss cap_cmim w=36.5u l=36.5u
xdvci vcmi vss cap_cmim w=36.5u l=36.5u
xdvrp vrefp vss cap_cmim w=36.5u l=36.5u
xdvrn vrefn vss cap_cmim w=36.5u l=36.5u
* estimated wire loads (plain capacitors; they leave a block's nets when it is drawn):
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
