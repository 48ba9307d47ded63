* fixture of the modulator decks
.include cir/knitpath.spice
.include cir/bias.spice
.include cir/clkgen.spice
.include cir/bootsw.spice
.include cir/integ1.spice
.include cir/integ2.spice
.include cir/summer.spice
.include cir/comparator.spice
* the references ramp with the supply over 100 ns, so that no junction is forward-biased while
* the supply is low.
.param tr=100n
vdd vdd 0 pwl(0 0 {tr} {vdd})
* bench references from 10 ohm
vvcm vcms 0 pwl(0 0 {tr} 0.60)
rvcm vcms vcm 10
vvrp vrps 0 pwl(0 0 {tr} 0.85)
rvrp vrps vrefp 10
vvrn vrns 0 pwl(0 0 {tr} 0.35)
rvrn vrns vrefn 10
vvci vcis 0 pwl(0 0 {tr} 0.25)
rvci vcis vcmi 10
* 10 uA bias current sourced from the supply into the pin (so that the supply's power counts it)
ibias vdd ibias 10u
* 20 MHz clock, first rising edge at 150 ns
vclk clks 0 pulse(0 {vdd} 150n 100p 100p 24.9n 50n)
rclk clks clk 50
* reset is released mid-phi2 of the 9th clock (587.5 ns), and cycle 0 of the measurements begins
* at the next phi1 (600 ns).
vrst rsts 0 pwl(0 0 {tr} {vdd} 587.5n {vdd} 587.6n 0)
rrst rsts rst 50
xdut vinp vinn vrefp vrefn vcm vcmi ibias clk rst dout vdd 0 knitpath
* dout drives the decimator's input flip-flop and its wire: 10 fF
cdout dout 0 10f
