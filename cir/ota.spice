.subckt ota inp inn outp outn cmc vbn ib vdd vss

* pmos bias
* diode of two 10 um / 1 um units: the bias cell sinks ib (20 uA for integ1, 10 uA for integ2) from
* it, and every pmos source below is a whole number of the same unit, 10 uA at ib = 20 uA
xmpd ib ib vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* sink bias: a replica of one half of the core at a sixth of its current
* one top-source unit under a cascode at the top cascodes' density, so it runs at their Vsd
xmrt rt ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmrc vbn vbpc rt vdd sg13_lv_pmos w=6.5u l=0.5u ng=1
* one tail unit into an input finger split in halves on the two inputs: their sum is blind to the
* differential input, so the tail unit sits at the tail's own Vsd; they share the pair's well,
* whose voltage rl copies
xmrl rl ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmrip rf inp rl tail sg13_lv_pmos w=5u l=0.5u ng=1
xmrin rf inn rl tail sg13_lv_pmos w=5u l=0.5u ng=1
* one sink finger takes both, its drain held at the folded nodes' voltage by a cascode regulated as
* in the core, so at cmc = vbn the sinks carry exactly the top sources plus the input devices
xmrs rf vbn vss vss sg13_lv_nmos w=8u l=2u ng=1
xmrk vbn grc rf vss sg13_lv_nmos w=8u l=0.8u ng=1
* boost replica: one boost finger at half the boost current, the boosts' density and Vgs
xmra grc rf vss vss sg13_lv_nmos w=10u l=0.5u ng=1
xmrb grc ib vdd vdd sg13_lv_pmos w=5u l=1u ng=1

* pmos cascode bias
* wide swing: about 10 uA from a sink finger 2.5 times as long pulls a diode at the pmos cascodes'
* density through a triode device on the same gate, whose Vsd (0.25 V tt, 0.22 V ss_cold) is the
* top sources' Vsd
xmnb3 vbpc vbn vss vss sg13_lv_nmos w=8u l=5u ng=1
xmpcd vbpc vbpc pbpc vdd sg13_lv_pmos w=6.5u l=0.5u ng=1
xmpct pbpc vbpc vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1

* tail
* 12 units, 120 uA
xmt tail ib vdd vdd sg13_lv_pmos w=120u l=1u ng=12

* input pair
* 60 uA each, moderate inversion (gm/Id about 14); 30 um2 of gate for 1/f noise; bulk on the tail
* in its own n-well, so that body effect does not take the tail's headroom at ss_cold
* 10 um fingers, the widest the kit's model covers; wider pmos fingers simulate far too weak
xm1 fn inp tail tail sg13_lv_pmos w=60u l=0.5u ng=6
xm2 fp inn tail tail sg13_lv_pmos w=60u l=0.5u ng=6

* sinks
* 120 uA a side, three 8 um fingers on vbn and three on cmc: half on the cmfb keeps the cm loop's
* crossover below the dm loop's; separate instances for mismatch
* every sink-side ratio uses this finger: the nmos current per um grows with finger width
xmsfn fn vbn vss vss sg13_lv_nmos w=24u l=2u ng=3
xmscn fn cmc vss vss sg13_lv_nmos w=24u l=2u ng=3
xmsfp fp vbn vss vss sg13_lv_nmos w=24u l=2u ng=3
xmscp fp cmc vss vss sg13_lv_nmos w=24u l=2u ng=3

* nmos cascodes, regulated
* the kit's nmos gives gm/gds of only 25-30, so a plain cascode leaves about 50 dB; each gate is
* driven by a one-device boost amplifier, which also sets the folded node at its own Vgs
* cascode 60 uA, gm/Id about 15
xmcn outn gcn fn vss sg13_lv_nmos w=24u l=0.8u ng=3
xmcp outp gcp fp vss sg13_lv_nmos w=24u l=0.8u ng=3
* boost 10 uA in weak inversion: its local loop crosses near 300 MHz, above the main 120 MHz
xman gcn fn vss vss sg13_lv_nmos w=20u l=0.5u ng=2
xmap gcp fp vss vss sg13_lv_nmos w=20u l=0.5u ng=2
xmaln gcn ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmalp gcp ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1

* pmos top sources and cascodes
* 6 units, 60 uA
xmtn tn ib vdd vdd sg13_lv_pmos w=60u l=1u ng=6
xmtp tp ib vdd vdd sg13_lv_pmos w=60u l=1u ng=6
* 60 uA at Vsd about 0.2 V
xmpcn outn vbpc tn vdd sg13_lv_pmos w=39u l=0.5u ng=4
xmpcp outp vbpc tp vdd sg13_lv_pmos w=39u l=0.5u ng=4
.ends ota
