.subckt cmp_inv a y vdd vss wn=0.5u wp=1u
* wp = 2 wn balances rise and fall at L = 0.13 um
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends cmp_inv

.subckt cmp_nand2 a b y vdd vss wn=1u wp=1u
xmna y a m vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmnb m b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends cmp_nand2

.subckt cmp_nor2 a b y vdd vss
* minimum size: these gates only hold state
xmna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpa m a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpb y b m vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends cmp_nor2

.subckt comparator cmp cmn clkc p2d dacp dacpb dacn dacnb dout vdd vss
* strongarm latch
* tail 2 um discharges xp/xm in about 0.1 ns at ss_cold; 1 um decided slower (1.04 against
* 0.99 ns at 1 mV), a larger one only adds clkc load and kickback
xm0  tl clkc vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* input pair 4 um / 0.2 um: with its inputs near vdd the pair runs at a large overdrive, so 8 um
* decided no faster; L above minimum for matching (the offset is shaped by the loop)
xm1  xp cmp tl vss sg13_lv_nmos w=4u l=0.2u ng=2
xm2  xm cmn tl vss sg13_lv_nmos w=4u l=0.2u ng=2
* cross pairs 1.5 um: at ss_cold both outputs stall near vdd/2, where regeneration is self-loaded,
* so 3 um pairs gained only 6 % for twice the clkc-side load
xm3  fp fm xp vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm4  fm fp xm vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm5  fp fm vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm6  fm fp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
* precharge 0.6 um restores the few-fF nodes to vdd well inside the reset
xm7  fp clkc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm8  fm clkc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm9  xp clkc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm10 xm clkc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* decided high and low
* The losing output dips to about vdd/2 at small inputs before regeneration splits the pair, so
* these inverters are skewed (NMOS 1 um against PMOS 0.3 um) to switch well below vdd/2: only the
* output that falls to the rail sets its side. They also isolate fp and fm from the state-dependent
* load of the latches below, which biased the decision towards the previous bit when a latch gate
* sat on fp and fm directly.
xdh fp hi vdd vss cmp_inv wn=1u wp=0.3u
xdl fm lo vdd vss cmp_inv wn=1u wp=0.3u

* output latch: set by hi (dout = 1), reset by lo, holds while both are low
xsr1 lo qb q vdd vss cmp_nor2
xsr2 hi q qb vdd vss cmp_nor2
* 1 um / 2 um drives dout's 10 fF and wire
xob qb dout vdd vss cmp_inv wn=1u wp=2u

* dac latch: holds the decision for the DAC after the StrongARM resets in mid-phi2; cleared by
* clr = nor(clkc, p2d) from the end of phi2 to the next decision, so both selects stay inactive
* until this cycle's decision and never carry the previous bit
xclr clkc p2d clr vdd vss cmp_nor2
xlh1 clr qhb qh vdd vss cmp_nor2
xlh2 hi qh qhb vdd vss cmp_nor2
xll1 clr qlb ql vdd vss cmp_nor2
xll2 lo ql qlb vdd vss cmp_nor2

* dac selects: p2d and the latched decision; each of the four drives about 30 fF of integ1's
* transmission-gate gates (nand 1.5 um, inverter 1 um / 2 um)
xgp p2d qh dacpb vdd vss cmp_nand2 wn=1.5u wp=1.5u
xip dacpb dacp vdd vss cmp_inv wn=1u wp=2u
xgn p2d ql dacnb vdd vss cmp_nand2 wn=1.5u wp=1.5u
xin dacnb dacn vdd vss cmp_inv wn=1u wp=2u

* estimated wiring, block not drawn
* latch nodes, 10 to 20 um of Metal1/2 at ~0.1 fF/um (fp and fm also reach the output inverters)
cwxp xp vss 1f
cwxm xm vss 1f
cwfp fp vss 2f
cwfm fm vss 2f
* decided signals run to three gates each
cwhi hi vss 2f
cwlo lo vss 2f
* latch and select nodes, ~10 um each
cwq q vss 1f
cwqb qb vss 1f
cwqh qh vss 1f
cwqhb qhb vss 1f
cwql ql vss 1f
cwqlb qlb vss 1f
cwclr clr vss 1f
cwdpb dacpb vss 1f
cwdnb dacnb vss 1f
.ends comparator
