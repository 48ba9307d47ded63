# knitpath: design notes

Each design failure met while building the circuit: symptom, cause, fix, and the run that showed it.
Runs are `signoff sim CONFIG BENCH --corner C` from the project root unless stated. Figures are from
the schematic unless a note says extracted; the sections without a date are from 2026-12-20.

## Comparator

**SR latch biased the decision towards the previous bit.**
Symptom: +1 mV, -1 mV and +-10 uV all decided the same way (fm fell, dout stuck at 0).
Cause: the NAND SR latch was driven straight from the StrongARM outputs fp/fm; the NAND whose output
would switch loads its input differently, so fp and fm saw unequal loads that depended on the latch
state: a hysteresis above 1 mV.
Fix: the latch is driven from hi/lo through one inverter each, so fp/fm see only the two identical
skewed inverters.
Run: benches/comp.sp at tt (the block bench's sign checks), during the comparator's first cut.

**The losing StrongARM output dips to vdd/2 at small inputs.**
Symptom (risk found in the bench): at 10 uV the losing output falls to about vdd/2 before the
winner regenerates (0.53 V at ss_cold), so a "decided" gate at vdd/2 would glitch both DAC selects.
Fix: the decided signals hi/lo come from skewed inverters (NMOS 1 um, PMOS 0.3 um) that switch well
below vdd/2; the losing side's glitch (`loser_dec_max_v`) is at most 45 mV at every corner.
Run: benches/comp.sp at tt, ss_cold, ss_hot, ff_cold.

## Integrators (OTA, CMFB)

**How the OTA is sized** (cir/ota.spice; currents at ib = 20 uA, integ2 runs at half).
The OTA is a fully differential PMOS-input folded cascode with regulated NMOS cascodes and its own
bias, all from the ib pin. Polarity: inp rising lifts outp; cmc rising makes the sinks pull harder
and lowers the output common mode. Currents: tail 120 uA (60 uA an input device), sinks 120 uA a
side, cascode branches 60 uA a side, boost amplifiers 2 x 10 uA, bias diode 20 uA, PMOS cascode
bias 10 uA, sink-bias replica 25 uA: 315 uA, 0.38 mW at 1.2 V (0.19 mW at ib = 10 uA). Slew per
side is about 60 uA / CL. Units: PMOS mirrors are whole numbers of a 10 um / 1 um finger
(10 uA); NMOS sinks are whole numbers of an 8 um / 2 um finger (20 uA), and the sink replica uses
the same finger, because the kit's NMOS current per um grows with finger width (an 8 um finger
carries 1.17 times the current per um of a 4 um one at the same bias, tt). L = 1 to 2 um on every
current source for output resistance and ratios that move little with Vds.
Headroom at 1.08 V, ss, -40 C: the input common mode vcmi = 0.25 V plus the pair's 0.57 V of
|Vgs| puts the tail node at about 0.82 V and leaves 0.26 V for the tail, so the pair's bulk sits on
the tail in its own n-well (body effect would add about 70 mV of |Vth|). The folded nodes sit at
the boost devices' Vgs (0.23 V tt, 0.33 V ss_cold), the PMOS sources and cascodes take about
0.2 V each, so the output is linear from about 0.35 V to vdd - 0.4 V (gain at +-0.22 V
differential on the first cut: 67 dB tt, 62 dB ss_cold, 50 dB ss_hot, where the PMOS side
compresses).

**A plain folded cascode gave too little DC gain.**
Symptom: gm_in x Rout of the first OTA cut was 49-50 dB at tt (budget >= 58 dB typical, locked
limit 50 dB at every corner).
Cause: the kit's sg13_lv NMOS gives gm/gds of only ~25-30 at any L (gds/Id ~ 0.4-0.6 /V at
Vds = 0.3 V), so the NMOS cascode side limits the output resistance.
Fix: regulated (gain-boosted) NMOS cascodes, each driven by a one-transistor boost amplifier; A0 is
now 60-71 dB over the corners (benches/stab1.sp).
Run: hand-run operating-point decks of the OTA at tt during the first cut.

**Output common mode 40 mV low.**
Symptom: with an ideal CMFB the output CM sat at 0.56 V instead of vcm = 0.60 V.
Cause: the sink mirror ratio was off by 17 %: a single 2 um finger in the diode against 6 um
fingers in the sinks (narrow-width effect).
Fix: the same 4 um finger in the diode and in every sink; the CM is now within 7 mV.
Run: operating-point deck of the OTA at all four corners.

**Reset output common mode 80 mV low at ss_cold.**
Symptom: during reset the output CM read 0.52 V in benches/step1.sp at ss_cold, and the input CM
then drifted to 0.28 V.
Cause: weak mid-rail reset transmission gates (n 1 um / p 2 um, ~35 kohm) lost against the OTA's
common-mode current imbalance.
Fix: n 8 um / p 16 um reset gates; the reset CM is now within 5 mV.
Run: benches/step1.sp at ss_cold.

**The stability bench's operating point stopped 3 mV off symmetry, then failed under bias slips.**
Symptom: first, in benches/stab2.sp at ss_cold the output DM was 3 mV in a symmetric circuit; the
bench was given reltol 1e-5 and vntol 1e-9. Later, with a cascode-bias slip planted in a copy, the
stab1 operating point failed ("Transient op failed, timestep too small") at ss_cold and ff_cold.
Cause: reltol 1e-5 / vntol 1e-9 with an OTA railed by the slip, and the two phase copies of the
bench sharing one set of 10 ohm references. With the copies on their own references the clean
operating point is symmetric to ~1e-11 V at reltol 1e-4 as well as at 1e-5.
Fix: each phase copy has its own reference sources, and the benches set reltol 1e-4 themselves.
Runs: stand-alone operating-point decks at ss_cold, then stab1/stab2 at all four corners, clean
and with the slips listed in the fault note below.

**The planted cascode-bias fault: the OTA shrugs off most slips.**
Symptom: tying the PMOS cascode gates to `ib` or `vbn`, or the NMOS cascode-bias sink's gate to
`ib`, left stab1 gain_db at 49.5-72 dB, above the 50 dB row at most corners; tying the NMOS cascode
gates to a fixed bias killed the OTA (no number).
Cause: the regulated NMOS cascodes keep the output resistance high whatever the PMOS side does at
some corners.
Fix (of the fault, not the design): the planted slip puts the gate of the PMOS cascode-bias
replica's triode device (`xmpct`) on `ib`, the gate net of every other PMOS source in the cell;
gain_db then reads 47.9 / 44.9 / 47.9 / 49.5 dB (tt / ss_hot / ss_cold / ff_cold).
Runs: stab1 at all four corners on copies of the project with each slip applied.

**The step bench read its result during a switching transient.**
Symptom: benches/step1.sp showed a 0.84 mV step error.
Cause: x1 was read at 325.4 ns, inside the transient from the p1/p1d switches opening (CMFB
refresh capacitor and integ2's sampling switches, ~2.5 mV differential at x1 = -0.225 V, recovered
before the next phi2).
Fix: the held state is read before p1 falls; the step error is now 0.08-0.09 mV.
Run: benches/step1.sp at tt.

## Bootstrapped switch

**On-resistance close to its budget at ss_cold.**
Symptom: with a 5 um main switch, benches/bootsw.sp gave Ron = 279 ohm at vin = 0.85 V at ss_cold
(budget 300 ohm).
Cause: the body effect at the top of the input range and the low supply.
Fix: 6 um; Ron is now at most 229 ohm at ss_cold.
Run: `signoff sim runs/lead/dev.toml bootsw --corner ss_cold` (bench now in signoff/knitpath.toml).

## Clock generator

**Non-overlap above 2 ns and a slow sampling edge at ss_hot.**
Symptom: after the drivers were cut to two stages, benches/clk.sp gave a non-overlap of 2.09 ns and
a p1d falling edge of 204 ps at ss_hot (budgets 0.5-2 ns and <= 200 ps).
Cause: the delay cells' 12 fF loads, sized at tt and ss_cold, stretch most at ss, 85 C; the final
driver's 4 um NMOS was just short for ~150 fF at 1.08 V, 85 C.
Fix: 8 fF delay-cell loads and a 5 um / 10 um final driver: non-overlap 0.69 ns (ff_cold) to
1.78 ns (ss_hot), p1d delay >= 0.50 ns, falling edges <= 182 ps.
Run: `signoff sim signoff/knitpath.toml clk --corner tt,ss_cold,ff_cold,ss_hot` (one at a time).

## Simulation cost of the long transients (DR8)

**The first 544-cycle dc run would have taken over an hour.**
Symptom: 62 cycles of the dc deck took 527 s at tt (43922 time points, 160744 Newton iterations)
with gear and reltol 1e-4, so a 544-cycle run would take ~80 min, and the 26 dc runs of the locked
rows could not fit in CI's 120 minutes.
Cause: 283 MOS at ~10 us per PSP device evaluation (an inverter-chain deck measured the same
~11 us per device and iteration, with KLU or without), ~700 time points a cycle, most of them in the
4 ns after each clock edge; the deck's tran step of 0.2 ns also capped the step.
Fix, first: reltol 2e-3 with gear and KLU, no forced step (10047 points, 48120 iterations for the
same 62 cycles), the clock drivers cut to two stages and the bias mirror to one device a branch
(283 -> 262 MOS). Later reverted to reltol 1e-4 (next note): the 544-cycle dc runs then take ~1 h
each, and the dc bench left CI (signoff/pending, DR8). Tried and rejected: the trapezoidal rule (half the points, but "timestep too
small" at node vcm in three of four long runs at tt); trtol 20 and 40 (the DAC's charge transfer
went wrong: x1 stuck between steps). Each integrator step at reltol 2e-3 matches 0.25 (u - v)
within 0.1 mV.
Runs: `runs/lead` scratch decks of the dc bench cut to 3.1 us and 11 us at tt, 2026-12-20.

**Newton failed at the reference pin vcm in the long transients.**
Symptom: "timestep too small ... trouble with node vcm" in all four swing runs, in startup at
ss_cold, in power at ff_cold and in three of eight dc runs of a CI rehearsal, each at one instant
that repeats exactly when the same deck is rerun, but moves with any change to the circuit or the
options (swing at ss_hot: 1.15454 us).
Cause: numerical, with reltol 2e-3: Newton does not converge at any step at that instant; the node
named is the reference pin where many transmission gates switch at once.
Tried: rshunt = 1e12 ohm, 2 pF of decoupling on vcm, the default solver instead of KLU: each let
one failing deck pass its instant, but other runs then failed elsewhere. Fixed by reltol 1e-4 with
gear, the kit's own advice (known traps): the three failing decks (dc tt, swing ss_hot, startup
ss_cold) pass. Cost: ~2.3x the iterations of reltol 2e-3 (~2300 a cycle at tt).
Run: the failing run decks of `signoff sim` rerun by hand in runs/lead with each change, 2026-12-20.
The decoupling capacitors stay in the top cell as a design choice (reference charge supplied
locally), not as the fix. The clkc pulse found later (below) made the StrongARM evaluate two equal
inputs once a cycle, a metastable event and a likely trigger of these failures; reltol 2e-3 has not
been tried again since that fix.

## Comparator in the loop

**The comparator repeated its previous decision for inputs up to ~28 mV.**
Symptom: in the modulator at tt (dcin = 0.5, 62 cycles), dout disagreed with the sign of
w = u + 8 x1 + 8 x2 (from the held x1, x2) in 14-17 % of the cycles; each miss repeated the previous
bit, with the comparator input at -28 mV, -15 mV, +12 mV, ... 8 ns before the decision. In a
mismatch sample at tt the loop then left its normal range (x2 up to 1.03 V differential) and
Newton later failed at vcm.
Cause: the StrongARM reset at the start of phi1, when the summer's top nodes float. Its reset moves
the internal nodes of the side that fell from 0 to vdd and leaves the other side's still; the
difference kicks the two floating inputs unequally, by an amount that depends on the previous
decision, and the charge stays there through phi1. The block bench had not seen it: it drives the
inputs through 2 kohm, so the kick decayed.
Fix: the comparator clock now falls one delay cell after p2d rises (clkgen: clkc = NOR(p1d, p2d
delayed, rst)), so the StrongARM resets in the middle of phi2 while the summer still holds its top
nodes at vdd; a DAC latch in the comparator (NOR set-clear latches, set by the decided signals,
cleared by NOR(clkc, p2d) after every phi2) holds the decision for the DAC until p2d falls. The
DAC selects are still inactive until this cycle's decision and never carry the previous bit (DR7).
clkc is high 1.73 ns (ff_cold) to 4.38 ns (ss_hot), against a 10 uV decision of 1.43 ns at ss_cold.
Runs: a probe deck of the dc bench saving cmp, cmn and clkc (runs/lead, tt, 2026-12-20);
`signoff sim signoff/knitpath.toml comp --corner tt,ss_cold` and `clk` at the four corners after
the fix.

**The comparator still decided with ~19 mV of hysteresis inside the loop: a clkc pulse in phi1.**
Symptom: after the mid-phi2 reset and the DAC latch, at tt (dcin = 0.5, 119 cycles) dout still
disagreed with the sign of w in 9 % of the cycles, 8 of 9 times repeating the previous bit; a fit
of the decisions gave a hysteresis of 0.35 in w (~19 mV at the comparator input). A dump of every
node at one of the "timestep too small" failures (power deck, tt) showed clkc high and both
StrongARM drains falling at the start of phi1.
Cause: clkc = NOR(p1d, p2d delayed, rst) is high in the gap at the start of phi1 where the delayed
p2d has fallen and p1d has not yet risen (~1 ns): the StrongARM evaluated its just-reset, equal
inputs (a metastable decision, which also left an unequal kick on the floating summer) once a
cycle. The summer's top nodes reset to within 0.02 mV of each other every phi2, and 8 ns before
the real decision their difference matched u + 8 x1 + 8 x2 within 0.5 mV, which had pointed away
from the summer.
Fix: clkc = NOR(p1d, ck) AND NOR(p2d delayed, rst), with ck the buffered clock, high through phi1;
the clock bench now checks that clkc stays below 1.4 mV through phi1 at every corner. After it
(same deck, tt, reltol 1e-4) the decisions fit sign(w + 0.25) exactly: no hysteresis; a comparator
offset of ~14 mV remains, which the loop shapes like quantization error (bit mean 0.509 over 106
cycles for 0.5).
Runs: probe deck runs/lead/dcqp.sp at tt before and after; `signoff sim signoff/knitpath.toml clk`
at the four corners; 2026-12-20.

## The decision and the cost of the long runs (second cut, 2026-12-21)

Runs below are scratch decks of the dc bench (`runs/lead`, not committed), each a copy of the deck
that `signoff sim signoff/knitpath.toml dc` writes, at the corner named; "N-cycle runs" count the
cycles after the reset release. All figures are from the schematic.

**The comparator decided on floating summer nodes.**
Symptom: at tt (dcin 0.5, 40 cycles, reltol 1e-4), 9 of 40 decisions disagreed with
sign(u + 8 x1 + 8 x2) from the held states, each at |w| between 0.238 and 0.249 V: the decisions
fitted sign(w + u), so the feed-forward gain was about doubled. This is the "14 mV offset" of the
note above.
Cause: clkc rose only after p1d had fallen, so the summer's bottom plates floated through the
decision. The StrongARM's gate charge pulled both inputs down by about 0.4 V, and the
voltage-dependent parasitics of the floating bottom plates turned that common-mode kick into a
differential shift proportional to u.
Fix: clkc now rises with the clock's falling edge, one gate before p1 falls and 0.6 ns (ff_cold)
to 1.5 ns (ss_hot) before p1d falls, so the bottom plates are driven during the decision.
Run: the same 40 cycles at tt, reltol 1e-4 and 1e-3: no disagreement.
Still open: the kick moves the driven bottom plates by up to 0.17 V, because their 3 kohm
transmission gates can't hold them through a kick of about 0.1 ns. In the 544-cycle runs at the
four corners (reltol 2e-3) up to 10 of 544 decisions disagree with sign(w), by up to 0.19 V in w
(11 mV at the comparator, ss_cold). The dc errors are 0 there; the loop check that bounds this
comes with the next issue.

**Long runs stop with "timestep too small": Newton diverges at the comparator and the DAC selects.**
Symptom: after the clock change, 7 of 8 544-cycle dc runs (four corners, both inputs, gear, reltol
2e-3) stopped with "Timestep too small ... trouble with node vcm", five at the decision (25.2 to
25.5 ns after the clock's rising edge) and two as p2d falls.
Cause: the node in the message is only the first free node of the matrix: with the modulator
instanced first in the deck, the same stops name xdut.xclk.ckb, xdut.cmp or xdut.xcmp.tl. Traces of
every PSP evaluation at three stops (the kit's psp103.va compiled with openvaf and a $strobe of
each instance's biases, in a scratch folder; such a build reproduces its own stops exactly) show
the same thing each time. At the decision, the first Newton iterations of a 76 to 95 ps step put
3.7 to 5.5 V across the StrongARM's cross-coupled devices; as p2d falls, the second iteration of a
160 ps step put 7.5 kV on the DAC-select inverter's nodes. The iterates then grow to 1e14 V and NaN
within 10 to 60 iterations. ngspice starts each shorter retry from the last iterate, and the PSP
devices (compiled Verilog-A, with no voltage limiting and no state-based prediction) evaluate it
as NaN again, so the step shrinks to 6e-21 s. A regenerating latch, or a chain of high-gain gates
switching within one step, given a step many times its own time constant, is what starts it. itl4
can't bound it: ngspice raises any transient iteration limit under 100 to 100.
Fix, partial: the clkc driver is a minimum inverter (0.3 um / 0.6 um), so clkc rises in 100 ps
(ff_cold) to 240 ps (ss_hot) from 20 to 80 % instead of a few tens of ps, the StrongARM's tail
turns on gradually, and the step control follows the start of regeneration. The decided signal
(t_hi, comparator bench at ss_cold timing and edge) comes 0.43 / 0.57 ns after clkc at 1 mV /
10 uV at tt, 1.06 / 1.54 ns at ss_cold, 0.73 / 1.01 ns at ss_hot, inside clkc's 1.4 to 3.5 ns.
Runs: 200-cycle runs at the four corners and both inputs, reltol 2e-3: 4 of 8 stopped before the
change, none after; 2 fF of estimated wiring on each comparator node instead: 1 of 8. 544-cycle
runs without mismatch at the four corners and both inputs: none of 8 stopped, dc error 0 in all.
But `signoff sim signoff/knitpath.toml dc` (2026-12-21, 26 runs, reltol 2e-3): both tt runs
without mismatch finished (err 0), and 9 of the 24 mismatch runs stopped, 7 at the decision, one
as p2d falls and one at the clock edge. Why mismatch makes the stops about ten times as frequent
is not known.
Tried and not kept, on copies of the mismatch runs that had stopped (the trials were ended by hand
once they had stopped): chgtol 3e-15 (860 iterations a cycle) and 1e-15 (1050), which tighten the
step control on the comparator's small charges, still stopped, at 5.3 us in one of eight runs and
in two of 12 runs; reltol 1e-3 (910) stopped in two of 12 runs, both at ss_cold decisions. A 10 fF capacitor across the StrongARM's outputs: no decision at 10 uV within clkc at
ss_cold. A transmission-gate DAC latch, so that nothing switches as p2d falls: its node, still
holding the last decision, kicked the decided signals at each clkc rise and gave the comparator
bench sign errors at 10 uV (tt, ff_cold). A global step limit of 200 ps or 100 ps: 56 % and 115 %
more iterations. Also the default solver, gmin 1e-10, vntol 1e-4, pivrel 1e-2, rshunt 1e9 (three
stops in eight 200-cycle runs) and no reference decoupling.
Also seen: halting the dc run every 68 cycles to report progress (stop, delete, resume in the
deck's control section) left 5 of 6 tt runs stopped, against none without it, so make sim reports
elapsed time instead.
Still open: the stops in the mismatch runs keep the dc_mean_mismatch row unmeasured in CI
(signoff/pending). The modulator benches without mismatch (swing, power, startup) stay at reltol
1e-4, under which no run of the modulator has stopped.

**The mismatch stops again, on the CI run of 2026-12-21.**
Symptom: the CI run of 2026-12-21 (clean clone, 26 dc runs) stopped in the same nine mismatch runs
as the signoff sim of the same circuit: they are deterministic. Seven stop 25.3 to 26.4 ns into a
cycle (the decision), two at the clock's rising edge, one of them exactly on its breakpoint. The
stopped runs show about 10 Newton iterations a time point against 4.6 to 5.2 for the finished ones,
but the excess is the collapse itself: a copy of the ff_cold, dcin -0.25, sample 2 run took 4.3
iterations a time point up to 1.2 us and 18,000 iterations in the last 75 ns before it stopped at
1.275 us. There, every node is still inside the rails at the last accepted point; the step had
grown to 48 ps after the clock-edge breakpoint as clkc rose and the StrongARM began to regenerate.
Tried, on copies of the nine stopped runs with the same seeds (scratch, `runs/lead`):
`cshunt=1e-16` (0.1 fF from every node to ground) let the 1.275 us copy pass, but three of the nine
runs stopped elsewhere within their first 8 us (at the clock edge and at decisions); the
trapezoidal rule instead of gear (28 % fewer iterations over the first 1.2 us) also stopped three
of the nine within their first 7 us. Both were ended there. Neither changes the stop rate, which
stays at about one stop in 1,000 to 1,500 mismatch cycles.
The last CI run of 2026-12-21, after the summer's and the bootstrapped switch's changes, stopped
10 of the 24 mismatch runs (2 at tt, 2 at ss_hot, 4 at ss_cold, 2 at ff_cold, the two at ff_cold
exactly on a clock-edge breakpoint); the nominal tt runs finished.
Still open: the row dc_mean_mismatch stays in signoff/pending. The events are the comparator's
regeneration and its latches switching at the clock edge; the next attempt is at the circuit, not
the options.

**The third attempt at the stops: estimated wiring in the comparator and the clock generator.**
Symptom: the stops above, 10 of 24 mismatch runs in the last CI run.
Cause, as far as it is known: the step is chosen by the truncation error of the charges, and a
StrongARM node of a few fF carries less charge than chgtol, so the step is set elsewhere and can
be 50 to 95 ps when regeneration starts (its time constant is about 10 to 30 ps). The first Newton
iterations of such a step overshoot, PSP has no voltage limiting, the iterates reach NaN, and
ngspice retries the shorter step from that iterate (ngspice's transient loop keeps the last
iterate as the start of a retry). The schematic of the comparator and the clock generator had no
wiring capacitance at all: every internal node carried only its devices' own.
Fix: estimated wiring in both blocks, which are not drawn: 1 fF on the StrongARM's xp and xm,
2 fF on fp and fm and on the decided signals hi and lo (each runs to three gates), 1 fF on every
latch, clear and select node of the comparator, 2 fF on every internal node of the clock
generator. The decision slows a little: at ss_cold the decided signal comes 1.13 / 1.76 ns after
clkc at 1 mV / 10 uV (was 1.06 / 1.58 ns), with no sign, dout or select error; the clkc-to-p1d
gap there is 1.22 ns, so a 1 mV decision still ends while the summer's bottom plates are driven.
The non-overlap at ss_hot is 1.94 ns, inside 0.5 to 2 ns.
Run: `signoff sim signoff/knitpath.toml dc` on a branch with the change (schematic, all 26 runs,
2026-12-21, 58 min wall with part of the machine shared): 5 of the 24 mismatch runs stopped
(0 at tt, 1 at ss_hot, 2 at ss_cold, 2 at ff_cold), all at a decision, 25.5 to 25.9 ns into the
cycle; the 19 that finished gave an error of 0 (16) or 0.0039 FS (3); both nominal tt runs gave 0.
Kept: the loads are what the drawn blocks will have, and the stops halved. Still open: this is
the third recorded attempt (the clock and logic changes of the second cut, the options of the
note above, the wiring), and the row dc_mean_mismatch stays in signoff/pending with these
figures. What would end the stops is a step no longer than the regeneration's time constant
while the comparator decides, which the truncation error does not give at these charges and a
global step limit gives only at twice the cost (200 ps and 100 ps limits above: 56 and 115 % more
iterations, and still too long a step).

**The cost of a long run.**
Symptom: 1080 Newton iterations a cycle at reltol 1e-3 (tt, the difference between a 1.1 us and a
2.1 us run, so the 20 running cycles between them) with 292 MOS, so the 26 dc runs would not fit
CI's budget.
Cause: 93 % of the time is PSP evaluation, a cost per device and iteration whether the device
switches or not, and the time points gather at about nine switching events a cycle. With an ideal
clock in place of clkgen (a scratch experiment only) the analog part alone still took 880
iterations a cycle, so the logic's devices, not its iterations, were the part to cut.
Fix: delayed phases that rise with their phase (only their falling edge needs the delay cell),
the comparator clock from the clock's own edges (one NOR gate and one delay cell fewer), a NOR
output latch driven straight from the decided signals (no isolation inverters, dummy or two-stage
buffer), and the reset ties that duplicated others in both integrators (xp to xn and the two
virtual grounds, which both already reach vcm and vcmi): 292 to 274 MOS, six switching events a
cycle instead of nine. 920 iterations a cycle at reltol 1e-3, 731 at 2e-3.
Options of the dc bench: gear, reltol 2e-3, KLU. reltol 2e-3 keeps each integrator step within
0.1 mV rms of 0.25 (u - v) at tt (0.35 mV at ss_hot), against the dc row's 10 mV. trtol 14 would
save a further 18 % and trap 31 %, with trap's x1 steps 0.28 mV rms off; neither was taken.
Run: the eight 544-cycle runs above took 660 to 750 s each with eight on the machine, 720 to 810
iterations a cycle; at reltol 1e-4, 1950 iterations a cycle (tt).

## Bootstrapped switch, oxide stress (2026-12-21)

**The boost PMOS saw vin + vdd across its oxide.**
Symptom: during p1d the PMOS that joins the boost capacitor's top plate to the switch gate had its
gate pulled to vss while its source sat at vin + vdd: |Vgs| 2.2 V at ff_cold and vin = 0.85 V.
Cause: its gate was pulled to vss, as in the simplified form of the Abo-Gray switch ("A 1.5-V,
10-bit, 14.3-MS/s CMOS pipeline analog-to-digital converter", IEEE JSSC, 1999).
Fix: its gate is pulled to the capacitor's bottom plate, which follows vin. That alone left a
transient: as p1d rises the gate charges from the floating capacitor, whose bottom plate dipped
0.22 V below vss and took the PMOS's gate with it (1.58 V across xm5 and xm6 at ff_cold). A 1 um
NMOS from the bottom plate to vin on p1d holds it (2 um cost more boost, because the capacitor
loses charge through the recharge PMOS until the gate rises), and the main switch grew from 6 to
7 um to keep Ron under 300 ohm.
Run: `signoff sim signoff/knitpath.toml bootsw --corner C`, each corner, 2026-12-21: Ron at most
179 ohm tt, 259 ss_cold, 273 ss_hot, 138 ff_cold; the worst |Vgs| or |Vgd| of any device exceeds
vdd by 48 mV tt, 57 mV ss_cold, 39 mV ss_hot and 54 mV ff_cold, during the edges of p1d (against
2.2 V static before).
Still open: those transient excursions of 3 to 5 % above vdd.

## integ1 layout (2026-12-21)

Runs are `signoff run signoff/integ1.toml` and the kit's KLayout DRC deck on scratch GDS.

**396 DRC errors on the first full layout.**
Cause: lone 0.29 um via pads under the minimum metal area (M2.d, M4.d), gate poly touching the
active edge (Gat.d, Cnt.f), tap contacts past the strip end (Cnt.c, Cnt.h).
Fix: 0.29 x 0.5 um pads, gate bars 0.15 um above the active edge, contacts inside the strips.

**TopMetal1 spacing with a dummy ring of small capacitors.**
Cause: the cmim PCell insets the top plate by 0.48 um on small capacitors, not 0.13 um, so the
bridges between dummies violated TM1.b. Fix: the bridges run centre to centre.

**Notches and contact clashes.**
Cause: via pads standing out of 0.2 um tracks (M4.b) and guard-ring corner contacts (Cnt.b,
CntB.a1, M1.c1). Fix: track vias without pads, no contacts at the ring corners.

**The stability bench lost its sub-blocks.**
Symptom: stab1 gave no value ("unknown subckt ota") with the extracted integ1. Cause: the bench's
schematic integ2 needs `ota` and `cmfb`, which the flat extracted integ1 no longer brings.
Fix: the integ1 configuration includes them through `[spice] include`.

**Extraction cut the loop crossover by about 35 %.**
Symptom: stab1 on the early layouts crossed over at 73 to 83 MHz (tt, phi1) against 118 MHz on
the schematic without wire loads. Cause: sidewall coupling of adjacent Metal3/Metal4 tracks at
0.21 um, about 0.23 fF/um; removing the wiring capacitance of one net group at a time (scratch,
tt) ranked the virtual grounds first (feedback factor 0.81 against 0.87), then xp/xn, then
opp/opn. Fix: 0.3 um gaps, mirrored p and n track order, each output track beside its own virtual
ground (about 42 fF, 2 % of Ci1, in parallel with it). Phase margin on the extracted netlist:
84.4 deg tt, 85.5 ss_hot, 84.2 ss_cold, 82.2 ff_cold (`signoff run signoff/integ1.toml`,
2026-12-21), crossover 90 to 125 MHz.

**Fewer fingers in the OTA: the model's finger width is the limit.**
Symptom: the extracted integ1 had 148 MOS against 56 schematic instances, since every finger is
its own device, and each is a PSP evaluation at every Newton iteration of every modulator run.
Cause of the limit: the kit's lv MOS model is fitted for W = 0.15-10 um a finger
(sg13g2_moslv_parm.lib), and PSP's width scaling runs away beyond it: at the same bias a 20 um PMOS
finger (L = 1 um) carries 0.78 times the current per um of a 10 um finger and a 30 um finger 0.23
times (tt; 0.75 and 0.17 at ss_cold), a 24 um NMOS finger (L = 2 um) 1.55 times a 4 um one. Inside
the range the NMOS current per um still grows with the finger (8 um: 1.17, 12 um: 1.30 times a
4 um finger, tt), so every ratio keeps equal fingers. The PMOS mirrors (tail, top sources, bias:
305 um in 10 um units) can't shrink, so about half the devices is out of reach.
Fix: fingers up to the model's range: input pair 6 -> 10 um (three a half, ABBA, 10 um dummies),
sinks 4 -> 8 um (each sink and the replica sink on one centroid, positions 0 to 12), NMOS
cascodes 6 -> 8 um, PMOS cascodes 6.5 -> 9.75 um, the cascode rows' dummies dropped, the reset
NMOS in one 8 um finger; the replica adds nine. 148 -> 123 MOS (10 -> 6 dummies), 56 -> 63
schematic instances; 19812 -> 19665 um2 (122.0 x 161.2 um). DRC clean, LVS matched, extracted
phase margin 84.9 / 87.4 / 89.8 / 82.9 deg (tt / ss_hot / ss_cold / ff_cold; was 84.4 / 85.5 /
84.2 / 82.1). The loop bench at tt, both versions run side by side
on a quiet machine: 2.81 -> 2.66 ms a Newton iteration (-5 %), 136019 -> 137357 iterations, 382 ->
366 s; the modulator has 354 MOS instead of 372, since integ2's schematic gained the replica's seven.
Runs: `signoff run signoff/integ1.toml`; a scratch deck of single-finger devices against width at
fixed bias (tt, ss_hot, ss_cold); 2026-12-21.

## integ1 noise (2026-12-21)

**In-band noise above the 28 uV target.**
Symptom: noise1 on the extracted integ1 gives 28.5 to 35.9 uV in band over bins 2 to 1024 (33.5 uV
at tt), of which OTA1's low-frequency noise is 17 to 23 uV against its 8 uV share, and the phi2
per-sample noise 140 to 178 uV against 150 uV.
Cause: a per-device breakdown from `.noise` on the first cut (tt, input-referred, 10 Hz to
156 kHz) puts 13.8 uV on each input device, 7.7 uV on each PMOS top source and about 7.3 uV on
each side's NMOS sinks; cascodes and boost devices add about 1.1 uV. The phi2 noise at tt is
124 uV from the switches (DAC gates 112 uV, p2 switch 51 uV, about kT/C on Cs1) and 112 uV from
the OTA, whose sinks and top sources sit at gm/Id near 10 because the 1.08 V headroom allows no
more overdrive.
Fix, in design and not yet in the product (schematic only, on a branch that is not in the
repository, so the figures below are its record): OTA1 chopped at
fs/2 with three choppers of 20 um switches (at the input gates, at the folding nodes below the
sinks, and at the top sources' drains), toggled 1.3 to 4 ns after p1 rises by a static
master-slave flip-flop inside integ1 built from p1, p2 and rst, a 120/0.3 um input pair in weak
inversion and 0.25 pF more load per side. Two choppers were not enough (the unchopped top
sources alone gave 8.7 uV); longer top sources halved their 1/f but added 2 uV of phi2 noise.
Dynamic held nodes in the chopper clock gave the static benches no stable operating point, so the
flip-flop is static. On the schematic at the four corners: in band 21.7 to 27.5 uV, 1/f 1.2 to
2.0 uV, phi2 135 to 172 uV (above 150 at tt, ss_hot and ff_cold); stab1 phase margin 77.6 to
81.2 deg; the swing run took 11 % more Newton iterations a cycle. Halving the DAC switches cut
7 uV of phi2 noise but the phi2 phase margin to 57 deg at ss_hot, and was reverted.
A layout with the chopper (on a second branch, also not in the repository) passed
`signoff run signoff/integ1.toml` (DRC, LVS, extracted phase margin 75.8 to 79.0 deg) at
26,528 um2, over the 0.02 mm2 estimate; its flip-flop needed a `.nodeset` in the stability bench
to find the operating point, and noise1 on that extracted netlist gave 25.1 uV in band at tt and
26.2 uV at ss_hot.
Still open: the chopped integ1 is not yet in the product, and its modulator runs (dc, swing, loop)
are not done; the phi2 target needs more OTA1 current or another topology.
Runs: `signoff sim signoff/knitpath.toml noise1|stab1|step1|swing --corner C` on those branches.

## Summer and the loop check (2026-12-21)

The loop check compares every decision from the held states with sign(u + 8 x1 + 8 x2) outside a
2 mV band at the comparator (0.0348 in w, with the summer's gain of 0.0575 from w to the
comparator, computed from its capacitors and measured 0.0574 to 0.0576 on the loop bench), and
every x2 step with 0.5 x1 within 2 mV. The band was set before any corner was run. Runs are the
loop bench (64 cycles) and probe decks at ss_cold, schematic.

**Summer switches too weak at ss_cold.**
Symptom: 5 decisions of 64 missed at ss_cold, up to 16.8 mV at the comparator; through the summer
the comparator bench read 50 mV as 44.7 mV and 1 mV as 1.31 or 0.95 mV by the previous input.
Cause: 0.5 um / 1 um transmission gates sit near threshold at mid-rail at 1.08 V and -40 C; a
54 mV step ended 22 mV short after phi1, and the phi2 reset left 2 to 10 mV behind.
Fix: 2 um / 8 um gates, about 0.5 mV left.

**Cff 3 % too large.**
Cause: the kit's perimeter term (0.04 fF/um) made C1/Cff 7.74 instead of 8, a static 0.41 mV at
u = 0.236 V. Fix: Cff 4.03 um square.

**The comparator's turn-on kick became a signal-dependent error.**
Symptom: one miss at 2.3 mV at ss_cold; in a probe with u = 0.236 V, inputs of -1 and -2 mV were
decided wrongly. Cause: as the StrongARM turns on, the summer's top nodes drop about 80 mV in
0.3 ns; the bare bottom plates followed by 60 to 80 mV and recovered through their switches at
rates that depend on the signal, up to 7 mV of differential kick. Wider x1 and x2 switches
(4 um / 16 um) also cured it, at about 150 fF more on p1db. Fix: 50 fF from each x1 and x2 bottom
plate to vss. After it: no miss on the loop bench at the four corners, none on the swing bench.

Still open: at ss_cold, decisions below about 1 mV finish after p1d falls (1.58 ns against a
1.17 ns gap), and p1d's fall then steps the comparator input by 5 to 8 mV while it decides. This
stays inside the band, but the summer's switches should open only after the decision: a wider
clkc-to-p1d gap at the slow corners (1.6 to 2 ns) would restore it. The summer adds about 95 fF
to p1db and p2b and 21 fF to p1d and p2 (estimates from W L Cox), beyond the clock bench's 150 fF
per phase, and the stability benches still stand the summer in as 200 fF per side where it now
loads x1 and x2 with 250 fF in phi1; the modulator benches carry the real loads.

## The extracted integ1 in the modulator (2026-12-21)

**The dc runs stop far more often on the extracted integ1.**
Symptom: with integ1's layout key in the modulator configuration, the CI run of 2026-12-21 had
four of the eight tt dc runs stopped within 20 us with "timestep too small", the nominal
dcin = -0.25 run among them, three at the decision 25.4 ns into a cycle and one on the clock
edge; the run was ended there. The same eight tt decks cut to 200 cycles (scratch, `runs/lead/E`)
finished without a stop on the schematic integ1 at reltol 2e-3, while on the extracted integ1 at
reltol 1e-3 one of them (nominal, dcin = 0.5) stopped at 5.2 us.
Cause: not found. The extracted netlist has no net that is only on capacitors and no capacitor
below 1 aF; the stops are the comparator's events of the notes above, made more frequent.
Fix, for now: the modulator benches simulate integ1's schematic, which has no wire loads since
the block was drawn; integ1 stays signed off on its own (DRC, LVS, extracted phase margin). The
extracted integ1 in the loop waits in `signoff/pending` for the stops to be mended.

**The extracted integ1 back in the modulator, with the estimated wiring.**
Symptom: the stops of the note above kept integ1's layout key out of the modulator configuration.
Fix: the estimated wiring in the comparator and the clock generator (third attempt at the stops,
above) made the stops rarer with the extracted integ1 as well, and integ1 has its layout key in
the modulator configuration again: dc, swing, loop, power, startup and stab1 simulate its
extracted netlist (capacitance only).
Run: `signoff sim signoff/knitpath.toml dc` with the layout key (all 26 runs, 2026-12-21, 68 min
wall, sharing the machine with another run for half of it): all eight tt runs finished (four of
eight had stopped before the wiring), both nominal runs with an error of 0; 5 of the 24 mismatch
runs stopped (2 at ss_cold, 3 at ff_cold, the ff_cold ones at decisions and on the clock's rising
edge), the 19 others gave 0 or 0.0039 FS. `signoff sim signoff/knitpath.toml loop` on the same
netlist: no decision or x2 miss at the four corners.
A side effect: the planted OTA fault (the PMOS cascode bias on a wrong net) is a patch to the
OTA's schematic, which the extracted integ1 no longer reads, so its row is now ota2_gain: integ2's
schematic OTA carries the fault there, 46.4 to 49.9 dB against 50 at the four corners (stab2 on a
patched copy, 2026-12-21).

**The start-up row misses on the extracted integ1: the common modes sit 11 to 13 mV off.**
Symptom: in the CI run of 2026-12-21 with integ1 extracted (commit b9a6008), the startup bench
gave no figure at ss_hot and ss_cold: at the end of the 60-cycle record integ1's output common
mode was 11.2 mV above vcm (ss_hot) and integ2's input common mode 12.7 mV above vcmi (ss_cold),
against the 10 mV of the settled definition. tt (12.2 cycles) and ff_cold (1.2) were met.
Cause, in part: these are static offsets, not slow settling (the last 20 cycles stay within
1 mV of their end values). The margin was already thin on integ1's schematic: the same bench at
ss_hot with the schematic integ1 and the new wiring gives 20.3 cycles, met, with integ1's output
common mode 8.6 mV above vcm at the end (`signoff sim signoff/knitpath.toml startup --corner
ss_hot` on a copy without the layout key, 2026-12-21). The extracted parasitics add about 2.6 mV.
What sets the offset is not yet measured. An estimate from the circuit: the CMFB has no gain of
its own, and the sinks' gates (cmc) settle wherever the OTA's currents balance, so the output
common-mode error is (v_cmc - vbn)/k, with k about 0.5 the sense divider; a 5.6 mV difference
between the bias branch's vbn and the gate voltage the sinks need at ss_hot would give the
11.2 mV. The charge that the 1 um NMOS switches inject on cmc comes to under 1 mV there by the
same kind of estimate.
integ2's input common mode follows x1's common mode through its sampling capacitors. The routes
to try: a bias branch that copies the sinks' own drain voltage, or a larger sense divider.
Still open: the row startup is in signoff/pending. The fix belongs in the CMFB (its offset at
the cause), not in the tolerance.
Measured since, on a scratch copy (OTA operating points with an ideal common-mode servo, and the
startup bench with integ1 redrawn, 2026-12-21; none of it is in the product yet). The estimate
above is off by the divider: the refresh capacitors hold vcm - vbn, so the output common mode
settles at vcm + (cmc - vbn) at full weight, and cmc - vbn was +3.7, +7.3, -1.6 and +0.4 mV
(tt, ss_hot, ss_cold, ff_cold). At ss_cold the CMFB's n 1 um / p 2 um gates also left the
refresh capacitors' bottom plates 15 to 40 mV short of x1 at the end of each phase, so the error
followed the signal. A replica of one OTA half at a sixth of its current (a top-source unit under
a cascode, a tail unit into a split input finger, one sink finger with its drain held at the
folded node by a copy of the regulated cascode) set vbn within 0.18 mV of the balancing cmc at
every corner, and n 2 um / p 4 um gates with 0.5 um switches on the cmc side settled the
refresh. Shorting Cs2's bottom plates to each other in phi2 alone put integ2's input common mode
30 to 35 mV off at every corner, because the switches' charge then lands on about 20 fF; 0.25 pF
from each plate to vss held it. With all of it, start-up took 1.24, 1.27 and 1.26 cycles at tt,
ss_hot and ss_cold, every common mode within 4.2 mV, at 0.66 mW, but the ff_cold startup run
stopped with "timestep too small" on a clock edge at 2.5 us (1.3 us at reltol 1e-4), so the row
would still have no figure at ff_cold.

**The start-up common modes, fixed at their cause: the sinks' bias where they balance.**
Symptom: the note above; in this worktree before the change (extracted integ1, reltol 2e-3) the
startup bench gave 12.2 cycles at tt and 1.2 at ff_cold and no figure at ss_hot and ss_cold (last
cycle 11.3 and 12.8 mV off). Mean errors of the last 8 cycles, both phases' samples, in mV, tt /
ss_hot / ss_cold / ff_cold: integ1 output +6.5 / +11.2 / -8.9 / +2.6, integ1 input +0.6 / +0.9 /
+1.1 / +0.9, integ2 output +1.4 / +5.4 / -1.6 / -0.1, integ2 input -4.5 / -8.3 / +11.7 / 0.0.
Cause: three parts, each measured.
1. The refresh capacitors hold vcm - vbn, so the output common mode settles at vcm + (cmc - vbn)
at full weight, where cmc is the gate voltage at which the sinks carry the top sources plus the
input devices. The vbn diode ran at Vds = Vgs (0.39 V) against the folded nodes' 0.23-0.33 V, and
its PMOS unit at vdd - vbn (0.8 V) against the top sources' 0.25 V. An OTA operating point with an
ideal common-mode servo (cmc driven until the output common mode is vcm) gave cmc - vbn = +3.7 /
+7.3 / -1.6 / +0.4 mV for OTA1.
2. integ2's input common mode copied x1's error with the opposite sign through Cs2, whose bottom
plates stepped from x1 to vcm.
3. At ss_cold the CMFB's n 1 / p 2 um mid-rail transmission gates sit near threshold at 0.5-0.7 V
and left the refresh capacitors' bottom plates 15-40 mV short of xp, xn and vcm at the end of each
phase; the shortfall follows x1, so integ1's output common mode wandered with the signal (-0.8 to
-3.8 mV with 0.1 pF refresh capacitors, -0.3 to -13.8 mV with 0.25 pF). The cmc-side NMOS
switches' charge adds about +1 mV over 0.1 pF at 1 um.
Fix:
1. vbn comes from a replica of one OTA half at a sixth of its current: a top-source unit under a
cascode at the top cascodes' density (so at the top sources' Vsd), a tail unit feeding an input
finger split in halves on the two inputs (so at the tail's Vsd; their sum ignores the
differential input), both into one sink finger whose drain the regulated cascode copy (cascode
finger, boost finger at half the boost current) holds at the folded nodes' voltage. The same
servo operating point now gives cmc - vbn = +0.08 / +0.18 / -0.02 / +0.04 mV for OTA1 and within
0.11 mV for OTA2; the replica sink finger carries the OTA's sink fingers' current within 0.1 %, the
replica top and tail units the top and tail units' within 0.1 %. A first version with the input
finger as a diode on the folded node left +1.4 mV at ss_cold: its tail unit sat 75 mV below the
tail's Vsd. Cost: 15 uA more in OTA1 and 7.5 uA in OTA2 (power 0.632 -> 0.660 mW at tt).
2. integ2's Cs2 bottom plates are shorted to each other on p2d (one n 8 / p 16 um gate) instead of
tied to vcm. Alone, that let integ2's input common mode run to +30-35 mV at every corner (schematic
startup): with the plates' common mode floating in phi2, the switches' charge reaches the virtual
grounds against only the plates' ~20 fF of parasitics, restored by about 3 % a cycle. A 0.25 pF
capacitor from each bottom plate to vss holds it (+0.2 to +3.0 mV on the schematic, independent of
x1's common mode; 0.25 pF more load on x1 in phi1, phi1 crossover 90 -> 73 MHz at tt).
3. CMFB: bottom-plate gates n 2 / p 4 um, so the refresh settles at ss_cold; cmc-side NMOS
switches 0.5 um, half the charge on the 0.1 pF refresh capacitors. Tried and not kept (schematic
startup, four corners): 0.25 pF refresh capacitors with the old gates (-8.6 mV at ss_cold), with
n 2 / p 4 um gates (still -0.3 to -4.2 mV wandering at ss_cold), and n 4 / p 8 um gates at 0.1 pF
(their own charge: +4 to +6 mV).
After (extracted integ1, reltol 2e-3): 1.24 / 1.27 / 1.26 cycles at tt / ss_hot / ss_cold;
integ1 output +0.4 / +1.4 / -1.6 / +1.1, integ1 input +0.8 / +1.4 / +1.9 / +1.1, integ2 output -1.4
/ +0.7 / +2.1 / +0.9, integ2 input +2.7 / +3.5 / +4.2 / +3.0 mV (ff_cold over the 48 cycles before
its stop, below). stab1's operating point puts integ1's output common mode within 0.6 mV of vcm at
every corner (was +4.0 / +7.5 / -1.5 / +0.8 mV).
On the circuit of 00b5d99 (the extracted integ1's fingers merged, abstol 1e-9 and vntol 1e-4)
the ff_cold run stopped no more. The scratch runs on the earlier netlist had stopped at ff_cold
on a rising clock edge (2.5 us at reltol 2e-3, 1.3 us at 1e-4; the comparator input at the
decision before 1.3 us was -21 mV, so not a metastable decision): the clock-edge kind of stop of
the notes above, which any numerical change moves. With the change brought onto 00b5d99, every
corner, the startup bench's final errors of each common mode (means of the last 8 cycles):

| corner | start-up | integ1 output | integ1 input | integ2 output | integ2 input |
|---|---|---|---|---|---|
| tt | 1.2439 cycles | +0.40 mV | +0.90 mV | -1.44 mV | +2.70 mV |
| ss_hot | 1.2702 | +1.43 | +1.46 | +1.01 | +3.54 |
| ss_cold | 1.2613 | -1.73 | +1.75 | +2.27 | +4.23 |
| ff_cold | 1.2285 | +1.02 | +1.03 | +0.79 | +2.95 |

The same change: loop bench no miss at the four corners (x2 steps within 0.07 to 0.84 mV of a2 x1,
x1 steps within 1.4 to 2.7 mV of 0.25 (u - v)); power 0.6601 mW at tt; OTA1 phase margin 82.9 to
89.8 deg, DC gain 60.3 to 70.9 dB, common-mode phase margin 86.4 to 94.8 deg; OTA2 78.4 to 81.5
deg, 66.7 to 73.2 dB, 73.4 to 75.0 deg; integ1 DRC clean, LVS matched, 19,665 um2.
dc at tt without mismatch: error 0 at both inputs, 635 and 637 iterations a cycle. noise1, in-band
noise over bins 2 to 1024: 28.5 to 35.9 uV, 1/f 17.2 to 23.0 uV (as before the change).
swing at reltol 1e-4: tt, ss_hot and ss_cold finished with no miss (held peaks 0.1989, 0.1960,
0.1802 V), but the ff_cold run stopped on a clock edge at 8.85 us, at node vcm. With abstol 1e-9
and vntol 1e-4 added, as on the other long benches, all four finished with no miss: held peaks
0.1990 / 0.1974 / 0.2104 / 0.1799 V (tt / ss_hot / ss_cold / ff_cold), x2 steps within 0.08 to
0.91 mV of a2 x1, x1 steps within 0.87 to 1.81 mV of 0.25 (u - v), 1699 to 1757 iterations a cycle
against 1859 to 1905. The tt peak is the same to 0.03 mV and ss_hot's within 1.4 mV; ss_cold's
moved by 30 mV, inside the spread that a 1 ps shift of the input's phase gave at ss_cold on the
earlier circuit (0.194 to 0.224 V). swing takes the two options.
Runs: `signoff sim signoff/knitpath.toml startup|loop|power|stab1|stab2|swing` and `dc --corner tt
--samples 0`, `signoff run signoff/integ1.toml`, on a scratch worktree of 00b5d99 with the change,
2026-12-22; the earlier ones `signoff sim signoff/knitpath.toml startup --corner
tt,ss_hot,ss_cold,ff_cold` (extracted) and with `--schematic` on scratch copies of the cells, a
scratch OTA operating-point deck with the ideal servo, all 2026-12-21.

**noise1 lost its operating point at ss_hot once integ2's bottom plates floated in phi2.**
Symptom: "Transient op failed, timestep too small" in noise1 at ss_hot (the other corners and the
stability benches converged). Cause: integ2 frozen in phi2 leaves its shorted Cs2 bottom plates
with no DC path but off switches, at the bench's reltol 1e-5 and vntol 1e-9. Fix: a 1 GH servo
from the plates to vcm in the phi2 copies of noise1, stab1 and stab2, as for the other switched
nodes; a servo to x1's own common mode (a controlled source) failed stab1's operating point at
ss_hot, the fixed vcm did not. Run: `signoff sim signoff/knitpath.toml stab1 noise1 --corner
ss_hot`, then all three benches at the four corners, 2026-12-21.

**The oxide excess in the bootstrapped switch after the clock generator's wiring.**
Run: `signoff sim signoff/knitpath.toml bootsw --corner C` after the estimated wiring went into
the clock generator (2026-12-21): the worst abs(Vgs) or abs(Vgd) exceeds vdd by 43 mV tt, 72 mV
ss_cold, 42 mV ss_hot and 83 mV ff_cold (48, 57, 39 and 54 mV before); Ron at most 185, 258, 272
and 141 ohm. At ss_cold even the devices whose gate is on p1d or p1db (xm1, xm5, xm6, xm7)
exceed vdd, by 10 to 25 mV, and the largest excess is on xm3 and xm2, across the boosted nodes.
The row bootsw_oxide stays in signoff/pending.

## Room in CI (2026-12-21)

The CI run of commit df3ad91 took 82 minutes on the machine that landed it and 125 minutes on a
clean clone on another machine of the same kind, past CI's 120. Its runs spent about 870 CPU
minutes: dc 594, swing 144, loop 41 and the planted summer fault's rerun of it 41, startup 31,
power 15. The four swing runs started after the dc runs and the last one ran alone at the end.
The runs below are `signoff sim signoff/knitpath.toml BENCH` at the four corners in scratch
worktrees of df3ad91 with one change each, integ1 extracted. Up to 16 runs shared the eight cores,
which inflated their CPU seconds by up to three times (the same loop run took 4.9 CPU s a cycle
alone and 8.8 to 14 beside the others), so Newton iterations a cycle are the figures compared.

**loop, startup and power at the dc bench's options.**
Run at gear, reltol 2e-3 and KLU against the landed reltol 1e-4, same circuit, every corner:

| bench | reltol 2e-3 | reltol 1e-4 |
|---|---|---|
| loop, tt / ss_hot / ss_cold / ff_cold | no stop, no decision or x2 miss; x2 steps within 0.11 / 0.76 / 0.91 / 0.11 mV of a2 x1 and x1 steps within 1.1 / 2.2 / 2.0 / 1.5 mV of 0.25 (u - v); 639 to 661 iterations a cycle | no miss; x2 within 0.08 / 0.22 / 0.54 / 0.10 mV, x1 within 1.2 / 0.76 / 0.67 / 1.5 mV; 1758 to 1836 iterations a cycle |
| startup | no stop; tt 12.244 cycles, ff_cold 1.2285; ss_hot and ss_cold not settled, 11.3 and 12.8 mV off at the end; 637 and 643 iterations a cycle at tt and ff_cold | the CI run of aef74e0: tt 12.244, ff_cold 1.2285, ss_hot and ss_cold 11.2 and 12.7 mV off |
| power, tt (the row's only corner) | 0.63145 mW | 0.63163 mW |

Fix: the three benches take gear, reltol 2e-3 and KLU. The x2 errors stay inside the loop check's
2 mV band at every corner. Note that the x1 steps at reltol 2e-3 are up to 2.2 mV from
0.25 (u - v) at ss_hot, against 0.76 mV at 1e-4: a band on the x1 steps must allow that, or the
loop bench goes back to 1e-4.

**swing keeps reltol 1e-4.**
At reltol 1e-3, 5e-4 and 2e-3 (the last with a breakpoint every 100 ps through the decision window,
on a source of its own, or through it and the first 1.5 ns after the clock's rising edge) the
ff_cold run stopped with "timestep too small" exactly on a rising clock edge, at 9.75, 12.9, 2.15
and 7.0 us; at 1e-3 the other three corners finished with no miss (held peaks 0.179, 0.214 and
0.196 V at tt, ss_hot and ss_cold, 844 to 861 iterations a cycle). At 3e-4 all four corners
finished with no miss and the loop check's errors of 1e-4 (x2 steps within 0.09 to 0.63 mV of a2
x1, x1 steps within 0.80 to 1.56 mV), at 1262 to 1322 iterations a cycle against 1826 to 1900, but
the held peaks came out at 0.180, 0.177, 0.179 and 0.179 V (tt, ss_hot, ss_cold, ff_cold) against
0.211, 0.196, 0.194 and 0.211 V at 1e-4. The input's phase moved by 1 ps at 1e-4 gave 0.211, 0.179,
0.224 and 0.211 V, and at tt by 5 and 20 ps 0.211 V both, so the 3e-4 peaks lie outside that spread
at tt and ff_cold, where it is nil, and the option was not taken. The phase moved by 5 and by 20 ps
stopped the ff_cold run at 1e-4 too, on the clock edge at 2.45 us: no setting tried is free of that
stop, and the landed ff_cold run at 1e-4 finishes on its own trajectory.

**Truncation tolerance 14 on the dc bench: not taken.**
The 26 dc runs at trtol 14 (with the clock generator cut of the next note): the first nine runs
to end had all stopped, six at tt (one of them the nominal dcin = 0.5 run, at 4.2 us) and three
at ss_hot, between 1.1 and 23.4 us, at decisions and on clock edges; the sweep was ended there.
The eight tt runs cut to 5.1 us (about 90 cycles) separate the two changes: on the landed circuit
none stops at trtol 7 (64,100 to 67,000 iterations, 14,400 to 14,800 time points) and one of
eight stops at trtol 14 (tt, dcin = -0.25, sample 3, at 4.78 us; the others 59,600 to 66,200
iterations and 9,600 to 10,000 points). trtol 14 cuts a third of the time points but only about
4 % of the iterations, which set the cost, and it adds stops.

**Fewer devices in the clock generator: tried, not kept.**
Cut: the two feedback delay cells (two long-channel inverters each) became one inverter on
16 fF fed from p1db and p2db, and the comparator clock's NOR, NAND and inverter became one NOR3 of
the buffered clock, p2d and rst: 62 to 54 MOS. A single inverter in place of the delayed phases'
cells was tried as well, fed from p1b and p2b, but it tied p1d's delay to p1b's load: in the
comparator bench the comparator clock then led p1d's fall by only 0.95 ns at ss_cold (1.22 ns
before), less than a 1 mV decision, so that cell was left as it was.
The cut passed its block benches: non-overlap 0.69 to 1.83 ns, p1 to p1d 0.38 ns at ff_cold,
p1d's fall at most 140 ps, clkc low through phi1; in the comparator bench the gap from the
comparator clock to p1d's fall was 1.222 ns at ss_cold (1.220 before), with decisions of 1.13 and
1.76 ns at 1 mV and 10 uV and no sign, dout or select error at any corner.
But the eight 5.1 us tt dc runs stopped once (tt, dcin = -0.25, sample 2, at a decision at
1.23 us), where none of the landed circuit's eight tt runs stops in 27.85 us, for 2 % fewer
devices and 3 % fewer iterations. Any change to the comparator's or the clock's timing moves
every trajectory and so the stops, and the stops may only improve, so the cut was not kept.
The comparator's 57 MOS are each needed: the StrongARM (11), the skewed decided inverters that
isolate it from the latches (4), the output latch and its buffer (10) that hold dout for the whole
cycle, the DAC latches (16) and their clear gate (4) that hold the decision after the StrongARM
resets in phi2, and the four select gates (12).
Runs: `signoff sim signoff/knitpath.toml clk|comp` at the four corners and `dc --corner tt` with
the tran cut to 5.1 us, scratch worktrees, 2026-12-21.

**The extracted integ1 is the largest count of devices.**
Magic extracts every finger of a PCell as a device of its own: the extracted integ1 has 148 MOS,
10 of them dummies, against 56 instances in its schematic, so the modulator runs about 372 MOS of
which 92 are integ1's extra fingers. The loop bench at tt took 2.76 ms a Newton iteration with the
extracted integ1 and 2.04 ms with its schematic (1766 and 1802 iterations a cycle, reltol 1e-4,
two runs side by side). Fewer, wider fingers can cut only part of it, because the kit's sg13_lv
models are fitted for fingers of 0.15 to 10 um: in an operating-point deck at equal bias a 20 um
PMOS finger carried 0.78 times the current per um of a 10 um finger and a 30 um finger 0.23 times,
so the PMOS mirror units (10 um) can't widen, and NMOS fingers of 8 um carried 1.17 times the
current per um of 4 um ones, so every current ratio keeps equal fingers. A redrawn integ1 with the
input pair, sinks and cascodes at wider fingers inside that range (scratch, with the OTA's bias
change for the start-up row) extracted to 123 MOS and took 5 % less time a Newton iteration (loop
bench at tt, 2.66 against 2.81 ms, two runs side by side on a quiet machine). It is not in this
change, because it moves every trajectory of the modulator and comes with that bias change.

**Where the time goes, and the order of the runs.**
signoff starts the runs of all benches in one pool of eight workers in the order of the rows that
need them, the specification's rows first: the two dc rows' 26 runs, then swing's four, then the
stability, start-up and power runs, then the project's own rows (loop, bootsw), then the planted
faults. The order of the `[[bench]]` entries has no effect, so the swing runs can't be made to
start first. On this machine a 544-cycle dc run takes about 24 CPU minutes with eight runs at
once (2.6 CPU s a cycle, 4.0 ms a Newton iteration, against 2.8 ms with two runs at once), and the
26 fill about three waves of the eight workers before the swing runs start. The CI time is then
about three dc runs in a row, one swing run and the faults: 3 x 24 + 37 + 4, about 113 minutes,
with swing at reltol 1e-4. Even perfectly packed, the runs need (26 x 24 + 4 x 37 + 40) / 8, about
100 minutes of the eight cores, so the 80-minute target can't be met on this machine without
cutting the dc runs themselves by a quarter.

**What would cut the dc runs, and why it waits.**
Measured on the loop bench at tt (reltol 2e-3, 64 cycles, five runs side by side): abstol 1e-9 and
vntol 1e-4 together took 7 % fewer iterations a cycle (592 against 639) with the same loop-check
errors, and each alone 3 %; chgtol 1e-13 broke the charge transfer (19 decision and 47 x2 misses);
the trapezoidal rule with those tolerances took 17 to 31 % fewer but missed 12 to 22 decisions at
three corners and stopped at ss_cold. The clock generator cut above removes 2 % of the devices, and
integ1 redrawn at wider fingers saves 5 % a Newton iteration. Each of these moves every trajectory
of every long bench: the dc stops are drawn again, and a stop in a nominal dc, swing, loop or
start-up run fails a binding row. They wait for the next change of the circuit (the OTA's bias for
the start-up row), which moves every trajectory anyway, so that one CI run measures them together.

**The extracted integ1's fingers merged, with abstol and vntol (2026-12-22).**
Symptom: with integ1 extracted a Newton iteration of the loop bench cost 2.76 ms against 2.04 ms
with its schematic (the note above): Magic writes every finger as a device, 148 MOS where the
schematic has 56 instances, and each finger is a PSP evaluation of its own.
Cause: the fingers of one drawn device share model, gate, bulk, drain-source pair, W and L, so
they are one device with m fingers; the kit's `sg13_lv_nmos` and `sg13_lv_pmos` subcircuits pass m
to the model as its multiplier, and scale the threshold mismatch by 1/sqrt(m W L).
Fix: `make build` runs Magic's extraction (`signoff extract signoff/integ1.toml integ1`) and
`knitpath/merge.py` merges each group of fingers into one instance with m set, averaging the
diffusion areas and perimeters in the first finger's orientation; the modulator's configuration
names the merged netlist as integ1's `extracted` netlist, which signoff matches against the
schematic. 148 fingers become 61 instances (10 dummies in 5 of them); every capacitor, its
mismatch draw and every wiring capacitance stay as extracted. A merged group shares one draw of
the W and L offsets, where m fingers would average m draws: the edge part of its mismatch is
sqrt(m) larger, the threshold part (the larger) the same. integ1's own configuration keeps
Magic's netlist as extracted for its stability row. With it the four benches at reltol 2e-3 take
abstol 1e-9 and vntol 1e-4 (measured on the loop bench before, 7 % fewer iterations, same errors),
since the merge draws every trajectory again anyway.
Runs, `signoff sim signoff/knitpath.toml BENCH` on a scratch worktree, 2026-12-22:

| run | fingers as extracted, landed options | fingers merged; abstol 1e-9, vntol 1e-4 where reltol is 2e-3 |
|---|---|---|
| loop tt, two runs side by side, fingers merged alone | 639 iterations and 2.05 CPU s a cycle; x2 within 0.11 mV, x1 within 1.12 mV | 637 iterations and 1.41 CPU s a cycle (-31 %); x2 within 0.10 mV, x1 within 1.12 mV |
| loop, tt / ss_hot / ss_cold / ff_cold | no miss; x2 within 0.11 / 0.76 / 0.91 / 0.11 mV, x1 within 1.1 / 2.2 / 2.0 / 1.5 mV; 639 to 661 iterations a cycle | no miss; x2 within 0.11 / 0.78 / 0.92 / 0.10 mV, x1 within 1.1 / 2.1 / 2.0 / 1.5 mV; 594 to 630 iterations a cycle |
| startup | tt 12.244 cycles, ff_cold 1.2285; ss_hot and ss_cold 11.3 and 12.8 mV off at the end | the same four figures |
| power tt | 0.63145 mW | 0.6314 mW |
| dc tt, dcin 0.5 and -0.25, no mismatch | error 0 and 0; about 660 iterations a cycle | error 0 and 0; 616 and 623 iterations a cycle |
| swing, tt / ss_hot / ss_cold / ff_cold, reltol 1e-4 | held peaks 0.211 / 0.196 / 0.194 / 0.211 V, no miss; 1826 to 1900 iterations a cycle | held peaks 0.2111 / 0.1961 / 0.1939 / 0.2111 V, no miss, x2 within 0.08 to 0.53 mV, x1 within 0.69 to 1.56 mV; 1828 to 1902 iterations and 5.5 to 5.7 CPU s a cycle |

**The CI run with the fingers merged, and why it still takes 88 minutes.**
The CI run of 00b5d99 on a clean clone (2026-12-22) took 5287 s against 6846 s for 015f2ae on the
same machine. Its runs took about 585 CPU minutes against about 870: the dc runs 444 (1.9 to 2.3
CPU s and 613 to 667 Newton iterations a cycle, 18 to 21 minutes a finished run with eight on the
machine, against 2.8 s and about 660), swing 109, loop 10 and the summer fault's loop runs 8,
startup 9, power 4. The figures stayed: both typical dc runs error 0, 5 of the 24 mismatch runs
stopped (2 at ss_cold, 3 at ff_cold, as before) and the 19 others gave 0 to 0.0078 FS; held swing
peaks 0.2110 / 0.1961 / 0.1939 / 0.2111 V with no loop-check miss; start-up 12.244 and 1.2285
cycles at tt and ff_cold, ss_hot and ss_cold 11.3 and 12.8 mV off; power 0.6314 mW.
Perfectly packed, 585 CPU minutes are 73 minutes of the eight cores. The run took 88 because of
the order: the 26 dc runs start first and fill three waves (0, 18 and 38 minutes in); the swing
runs got workers at 44, 44, 57 and 59 minutes, when dc runs ended, and the last ran to 84; the
summer fault's four loop runs came after it (84 to 86). To end under 80 the swing runs would
have to start with the dc runs, which signoff's order of the rows does not allow, or a swing run
would have to take under 20 minutes (reltol 3e-4 took a third fewer iterations but moved the
held peaks outside the spread of a 1 ps phase shift, above). Scratch swing runs of the start-up
change shared the machine for the last 15 minutes of this run. Run: `HOME=/tmp/emptyhome bash
.ci/run` on a clean clone; the times are each run folder's first and last file times and
ngspice's analysis time.

## The real-number model, the decimator and the flow (2026-12-22)

**The model.** `model/knitpath_model.sv` steps the loop one phase at a time on Icarus. In phi1
the input is sampled through the switch polynomial h0..h3 with kT/C noise, and the comparator
decides on u + c1 x1 + c2 x2. In phi2 integ1 transfers a1 (u - v) with the finite-gain charge
balance g = 1/(1 + 1/(A beta)), where A follows x1 through the OTA's gain table, starts from the
feed-through kick x1 + k (v vref - u), slews at the measured rate and settles with tau in the 23 ns
phase, and is clipped at the largest output the OTA bench held; integ2 does the same at its own
gain. OTA and switch noise is added per sample with the sigmas of noise1 (phi1, phi2 and the 1/f
part as a per-sample equivalent), from a seeded xorshift generator. `knitpath/model.py` runs stab1,
stab2, step1, noise1, range1 and bootlin at the corner through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` (integ1 extracted), reads the capacitor ratios from that netlist, writes
`parameters.txt` in the run folder and measures 4 seeds of 2^17 samples at bin 127.

Figures, `signoff sim signoff/knitpath.toml model --corner C` (ss_cold from the CI run of a9fa1ca),
2026-12-22, integ1 extracted:

| corner | SNDR, dB | SNDR without noise, dB | SFDR, dBc | OTA1 gain at 0 V, dB | 6 dB output range, V |
|---|---|---|---|---|---|
| tt | 69.85 | 70.26 | 84.1 | 67.95 | 0.349 |
| ss_hot | 69.26 | 70.35 | 80.6 | 60.30 | 0.156 |
| ss_cold | 69.72 | 70.48 | 83.5 | 65.44 | 0.244 |
| ff_cold | 69.62 | 70.32 | 84.3 | 70.93 | at least 0.5 |

The ideal loop at the same tone and record gives 70.39 dB (`knitpath.ideal.tone_sndr`): the
coefficients leave 0.4 dB for leakage, settling and noise together, and the model's noise costs
0.4 to 1.1 dB (the noiseless records scatter by about 0.2 dB about the ideal loop's figure). The SNDR row stays pending with these figures. No attempt to raise it is
recorded yet; the routes are the chopped OTA1 (its 1/f part, 138 to 184 uV a sample here) and a
larger Cs1.
What each route can buy, from the model alone on the CI run's parameter files (4 seeds, the
same tone; not a circuit change): without OTA1's 1/f noise, as a chopped OTA1 would give, 70.16 dB
at tt and 69.83 at ss_hot; with the phi2 noise halved as well, 70.42 and 70.33 dB. Chopping alone
does not reach 70 dB at ss_hot; the phi2 noise (177 uV a sample at ss_hot) must fall too, by a
larger Cs1 or more OTA1 current. Run: the model on `build/signoff/knitpath/spec/model/C/parameters.txt`
of the CI run of a9fa1ca with sigma_flicker = 0 and sigma_ph2 halved, 2026-12-22.

**Clipping at the 6 dB point cut a swing the transistors hold.**
Symptom: the model gave 44.9 dB SNDR and 51.3 dBc SFDR at ss_hot. Cause: x1 was clipped at
range1's 6 dB point, 0.156 V at ss_hot, while the swing run at ss_hot holds 0.196 V with no
loop-check miss; the OTA still has 51.6 dB at 0.2 V there. Fix: the clip is the largest output
the bench held (0.5 V at every corner) and the gain table carries the compression. Run: `model`
at ss_hot, 2026-12-22, before and after (69.26 dB after).

**range1's operating points.**
Symptom: range1 stopped at ss_hot ("Transient op failed, timestep too small") at -0.1 V, and at
ff_cold at +-0.7 V. Each op starts afresh with gmin stepping, so walking the targets back to 0
did not help, nor did a second op, a larger gmin or more gmin steps. Fix: the bench measures one
side, 0 to 0.5 V; the negative side matched the positive within 0.01 dB at tt, ss_cold and
ff_cold, and the model mirrors it. Run: `signoff sim signoff/knitpath.toml range1`, every corner.

**The input switch's transfer.** bootlin holds nine dc levels over -3 dBFS for four cycles each
with the DAC's polarity alternating, and reads the charge on Cs1 halfway between the top plate
and the bottom plate opening, so the settling from the DAC level is in the figure. At tt the
fitted h1 is 0.99997 and h3 1.3e-5; the tracking lag at the test tone, Ron Cs dv/dt, is about
2 uV and is not in the bench. The planted fault (the boost capacitor's bottom plate returned to
vss) moves the levels by up to 43 mV (h1 1.19, h3 -2.46) and the model's SFDR at tt to
21.9 dBc, so the sfdr row catches it. Runs: `bootlin --corner tt` and `model --corner tt` on a
patched copy, 2026-12-22.

**model_swing needs a second transistor run, which signoff can't avoid.**
signoff judges `agree.swing_err_pct` only from a bench named agree and takes every figure of a
bench from that bench's own runs, so an agree bench would have to simulate the swing record
again (about 25 CPU minutes a corner), which CI has no room for. The swing bench's post
replays the model's first integrator on its own run instead: the input and bits of cycles 32 to
287 from x1 at cycle 32, with parameters from stab1, stab2, step1, range1 and bootlin at the
same corner (about 2 minutes, three at a time). It prints `swing_err_pct` beside the swing row's
figures, 2.37 % at tt (held peaks 0.1990 V transistors, 0.1943 V model; closed-loop model 0.1956
V; `swing --corner tt`, 2026-12-22). The row stays pending with a `tool:` reason.

**The decimator.** `rtl/sinc3.sv` is a CIC of three integrators and three combs at 20 bits,
decimating by 64; dout is declared without `signed`, because OpenROAD's Verilog reader rejects a
signed port in Yosys's netlist (STA-0171), and holds the two's complement word. Its bench feeds
the model's bitstream at nominal coefficients (a -3 dBFS tone of 2^17 samples and two 2^15-sample
dc runs at +-0.9 FS), then 400 ones and 400 zeros, and compares every word after the first two
with a direct convolution by (1 + ... + z^-63)^3: 0 failures in 3082 words (`python3 -m
knitpath.dec bench`, 24 s). The reset test finds no unknown output bit in 300 cycles. The planted
comb delay of two fails every compared word.

**The flow.** `python3 -m knitpath.flow` runs the stock ORFS flow for ihp-sg13g2 to `finish` at
50 ns with the slow and fast Liberty corners and a 5 % derate, then reads the final database with
each corner's Liberty alone. The flow extracts one SPEF at nominal RC, which both corners read.
`make lvs` of the stock flow is not run. Result (`signoff sim signoff/knitpath.toml flow`,
2026-12-22, 7 minutes on one core): no route violation, setup slack 38.03 / 39.22 ns and hold
slack 0.433 / 0.182 ns at slow / fast, 22,569 um2 at 44 % utilization.

**The CI run with the model, the decimator and the flow.** The CI run of a9fa1ca on a clean
clone (2026-12-22) took 5987 s against 4809 s for 61611ec. The transistor figures are those of
61611ec (the same circuit draws the same trajectories): the same 6 of 24 mismatch dc runs stop,
held swing peaks 0.1990 / 0.1974 / 0.2104 / 0.1799 V (tt, ss_hot, ss_cold, ff_cold), start-up 1.23
to 1.27 cycles, power 0.660 mW. The swing runs started 51, 63, 64 and 65 minutes in and took 27 to
28 minutes each, with the model's benches and the flow sharing the machine, plus 1.5 to 2 minutes
of the post's block benches; the planted faults ran after them, 95 to 100 minutes in. The
model's SNDR was 69.84 / 69.26 / 69.72 / 69.62 dB and SFDR 84.09 / 80.57 / 83.47 / 84.34 dBc; the
boost-plate fault gave SFDR 8.1 to 21.9 dBc and the comb fault 3082 failures in 3082 words. Run:
`HOME=/tmp/emptyhome bash .ci/run` on a clean clone, times from the run folders' files.

**Longer model records at tt.** `python3 -m knitpath.sweep` on the tt parameter file of the CI run
of a9fa1ca, one seed a record of 2^17 (2026-12-22): SNDR against level at 19.38 kHz rises 5 dB a
step from -12.4 dB at -90 dBFS to 65.9 at -10, 69.2 at -5 and 69.9 at -3 dBFS, and falls to 37.5 dB
at 0 dBFS, where the second-order loop overloads. At -3 dBFS against tone frequency: 70.17, 70.45,
69.92, 68.03, 69.89, 69.64 and 70.32 dB at 4.7, 9.3, 19.4, 38.3, 77.7, 116.1 and 155.8 kHz. The dc
transfer over +-0.95 FS in 0.05 steps stays within 0.0003 FS of the input over 4096 cycles. SFDR
at 85 C with small capacitors is not built (`signoff/pending`).

## The model true to the circuit, the first coefficient and the decimator's defaults (2026-12-23)

Runs are `signoff sim signoff/knitpath.toml BENCH --corner C` on 2026-12-23 with integ1 extracted
and the other blocks schematics, unless named otherwise. "Model" figures come from the
real-number model with parameters from those block benches.

**The model's block benches hold the real neighbours.** step1 instances two bootstrapped
switches, the clock generator driven from a 50 ohm clock with 100 ps edges, the summer with the
comparator on its top nodes, and DAC selects through the comparator's own nand and inverter cells
from p2d and a bench select line, with the top cell's decoupling and wire loads. It prints the
integrating phase (`t_phase_ns`, dacp rising to p2 falling, both at vdd/2) and the DAC step
(`step_v`), which the model reads in place of a typed 23 ns and 0.9 V. stab1 and noise1 hold the
bootstrapped switch's main device (7 um, 2 fingers) with its gate at the input's dc level plus
vdd, since a static analysis can't run a clocked switch, and range1 holds it off. comp drives x1
and x2 through a fitted output impedance per side (1.1 kohm with 0.94 pF for integ1, 1.7 kohm
with 0.80 pF for integ2, from stab1's and stab2's phi1 copies at tt), because the integrator
cells can't hold the bench's levels to 10 uV. The loop coefficients take each cap_cmim as
cap_carea times its area plus 40 aF/um times its perimeter (the kit's cmim model, the corner's
capacitor section), so c1 = c2 = 8.007 at tt (8.143 from the drawn area alone), 8.019 at the ss
corners and 7.992 at ff_cold. a1 and a2 stay 0.25 and 0.5, because Cs and Ci are built of the
same units.

| parameter (tt / ss_hot / ss_cold / ff_cold) | ideal neighbours | real neighbours |
|---|---|---|
| kick | 0.180 / 0.136 / 0.094 / 0.200 | 0.205 / 0.152 / 0.104 / 0.229 |
| slew1, V/us | 85.5 / 47.3 / 38.1 / 101.8 | 101.1 / 54.8 / 41.1 / 120.6 |
| t_phase, ns | 23 (typed) | 23.12 / 21.97 / 22.43 / 23.79 |
| sigma_ph1, uV | 124.0 / 130.3 / 104.8 / 114.1 | 124.4 / 130.7 / 104.9 / 114.3 |
| sigma_ph2, uV | 172.5 / 177.3 / 140.2 / 160.0 | 172.3 / 177.1 / 140.0 / 159.8 |
| model SNDR, 4 seeds, dB | 69.85 / 69.26 / 69.72 / 69.62 | 69.84 / 69.48 / 69.68 / 70.00 |
| model SFDR, 4 seeds, dBc | 84.09 / 80.57 / 83.47 / 84.34 | 84.02 / 80.57 / 83.62 / 84.38 |

In phi2 the summer's x1 switches are open, so x1 carries less than the old 200 fF placeholder:
the kick rose 3 to 7 % and the recovery rate 8 to 19 %. The phase is 1 ns shorter than the typed
value at ss_hot, where the clock generator's non-overlap and the select gates take their share.
stab1, noise1 and range1 moved by under 0.3 %. comp's decision times are unchanged and its kick
figure fell (0.65 to 0.32 mV at tt), because x1 and x2 now follow part of the StrongARM's
common-mode pull. The SNDR shifts lie inside the 4-seed figure's scatter.

*step1 read x1 inside the phase drivers' edges.* Symptom: the first run of the new step1 at tt
gave a settling time of 22.9 ns (14.2 before). Cause: the end value was read 0.1 ns before p2
crossed vdd/2, where the drivers' edges had already moved x1 by 0.4 mV. Fix: x1 is read at the
bench clock's edges, before any phase edge (14.9 ns). Run: `step1 --corner tt`.

The new step1 also shows a recovery overshoot that the model leaves out: at tt x1 passes its final
value by 26 mV about 7 ns into the step and is settled 10 ns before the phase ends.

**Sixteen seeds.** The model averages the noise power over seeds 1 to 16 and prints the least
and greatest single-record SNDR beside the figure. Both columns of each pair below come from the
same parameter files (`model`, every corner, the Icarus part rerun for the other seed count):

| corner | old equations, 4 seeds | old, 16 seeds | new equations, 4 seeds | new, 16 seeds (single records) |
|---|---|---|---|---|
| tt | 69.85 dB, 84.09 dBc | 69.74, 84.69 | 69.40, 84.14 | 69.72, 84.88 (69.03 to 70.43) |
| ss_hot | 69.26, 80.57 | 69.45, 80.96 | 69.85, 84.06 | 69.69, 84.51 (69.28 to 70.26) |
| ss_cold | 69.72, 83.47 | 69.85, 84.18 | 70.04, 83.97 | 69.97, 84.87 (69.23 to 70.65) |
| ff_cold | 69.62, 84.34 | 69.88, 84.81 | 69.85, 84.38 | 70.05, 85.18 (68.98 to 70.53) |

Between the two forms of the equations the 4-seed SNDR moved by -0.44 to +0.59 dB and the
16-seed SNDR by -0.02 to +0.24 dB. The model bench takes about 5 minutes a corner now, against
2.5 before.

**OTA1's gain at the settled output.** Symptom: on a tabulated gain of known cubic compression
(60 dB, halved at 0.4 V) with the quantizer held, the model gave a third harmonic of -61.5 dBc
where the charge balance gives -70.4 dBc. Cause: the gain was read at the state before the step
and used as a linear gain, while the error term belongs to the settled output and a small-signal
table needs the large-signal relation, the virtual ground e(v) = -(integral of dv/A(v) from 0 to
v). Fix: the charge on the virtual ground is kept from the phi1 hold (output at x1) to the end of
phi2 (output at x):

    x - e(x)/beta1 = x1 - (1/beta1 - a1) e(x1) + a1 (us - v vref)

with e(v) integrated exactly over the piecewise-linear table and three Newton steps (two already
agree to 1e-11 V). With a flat table it gives the old output exactly. The test
(`tests/test_model.py`) now gives -70.52 dBc against -70.42 predicted by a numpy solution of the
closed-form cubic, within its 0.5 dB. Over 16 seeds the ss_hot SFDR rose from 80.96 to 84.51
dBc: the old form made its own third harmonic at the corner with the most compressed gain table.

**The agreement figure a cycle.** The swing bench's post prints, beside `swing_err_pct`, the
largest difference between the model's and the transistors' held x1 over the 256 replayed cycles,
both phases, against the transistors' peak (`swing_cycle_err_pct`), and that difference's slope
(`swing_cycle_drift_uv`). The band is 1.0 %: only what the model leaves out accumulates over the
forced cycles, the swing run has no mismatch, and OTA1 at the locked 50 dB with beta1 0.67 leaves
at most 0.85 mV static and 0.95 mV of summed leakage at the smallest peak of 0.18 V. A test
replays a model record: 0 % with its own parameters, 1.89 % with a 40 dB OTA1 and 355 % with a
slew of 5 V/us (the peak figure 1.89 and 155 %). Gain and settling errors scale with x1 and show in
the peak figure too, and the per-cycle figure adds the slew limit and any drift.
On the transistors the row misses at every corner (post of the merged code on copies of the swing
runs of the same day):

| corner | swing_err_pct | swing_cycle_err_pct | drift a cycle | without the drift |
|---|---|---|---|---|
| tt | 2.36 % | 2.92 % | 17.2 uV | 0.83 % |
| ss_hot | 1.47 | 2.28 | 11.1 | 1.12 |
| ss_cold | 0.53 | 2.43 | 15.2 | 0.97 |
| ff_cold | 1.47 | 3.52 | 24.6 | 0.82 |

The transistor integrator drifts 11 to 25 uV a cycle against the model: at tt each phi2 step sits
0.42 mV above a1 (u - v vref) and each phi1 hold falls 0.44 mV, and its effective a1 is 0.2508 to
0.2512. Without mismatch the only asymmetry left is the extracted layout's, and the model carries
no integrator offset. With Ci turned (below) the drift is the same (17.2 uV at tt), so the
capacitors' bottom plates are not its cause. The row stays in `signoff/pending`. The route is an
offset a cycle, measured by a block bench on the extracted integ1.

**The loop check holds the first coefficient.** The loop and swing benches printed each run's largest
x1 step error against a1 (u - v vref) but held nothing to it, so one Ci1 unit lost from the
schematic and the layout alike (LVS matches) passed every row. The check now counts the steps off
by more than 5 mV (`x1_misses`, rows `loop_x1_misses` and `swing_x1_misses`). The band covers
OTA1 at the gain row's 50 dB with beta 0.67 (1.1 mV on the largest step, 1.4 mV of leakage at
0.3 V) and the top-plate switches' charge (about 1 mV). On the circuit the largest step error was
1.44 / 2.67 / 2.07 / 1.70 mV in the loop runs (tt / ss_hot / ss_cold / ff_cold) and 1.44 / 0.90 /
0.87 / 1.81 mV in the swing runs, with no miss (`loop` and `swing`, every corner). The planted
fault `tests/faults/integ1_ci1_unit_short.patch` leaves one xp-side unit out of the schematic and
the array, and the configuration rebuilds integ1 under it. On a patched copy LVS matched
(`signoff run signoff/integ1.toml --only lvs`) and the loop bench at ss_hot gave 34 misses in 64
cycles with a largest error of 17.1 mV.

**The decimator's benches on its defaults.** Symptom: with a default of WIDTH = 19 or RATIO = 32
in `rtl/sinc3.sv` the benches passed (0 failures in 3082 words), and a comb delay reset to 1000
failed one word. Cause: both benches set the parameters themselves, while the flow builds the
defaults, and the bench skipped words 0 and 1. Fix: the benches instance `sinc3` with its
defaults and compare every word from the first (words 0 and 1 equal the reference with the bits
before reset taken as 0), check dout's width and the valid strobe's edges. On scratch copies the
new bench gives 1542 failures in 3084 words for WIDTH = 19, 6168 for RATIO = 32 and 3 for the comb
reset to 1000. The reset test, which looks only for unknown bits, passes all three. The planted
fault `tests/faults/sinc3_width19.patch` is caught by dec_bench. Run: `python3 -m knitpath.dec
bench` on patched copies.

**The flow built a decimator without its input.** Symptom: after the flow, OpenSTA found no path
from din, and the final netlist under the bench gave 3081 wrong words of 3084. Cause: Yosys's
Verilog reader, the stock flow's front end, folds `din ? WIDTH'(1) : -WIDTH'(1)` to the constant
+1, while Icarus reads it right, so the RTL benches passed. The flow figures of the CI run of
a9fa1ca (38.03 / 39.22 ns setup slack) belong to that module. Fix: -1 is written `WIDTH'(-1)`,
and the flow script runs the decimator bench on its final netlist and fails on any wrong word.
din's input delay is 25 to 28 ns, when the SR latch sets dout after the comparator's decision.
Run: `python3 -m knitpath.flow`: 0 route violations, setup slack 18.80 / 20.69 ns and hold slack
0.433 / 0.182 ns at slow / fast, 21,902 um2 at 45 % utilization, 0 wrong words of 3084 on the
final netlist.

**The README's commands on a fresh clone.** `make test` stopped at once with "No module named
pytest", because only `.ci/run` made the Python environment. The Makefile now makes `build/venv`
from `requirements.txt` once, runs every Python step in it and puts its bin first on the path, so
that signoff's posts use it too. Run: `make test` on a fresh clone with `env -i HOME=<empty>
PATH=/usr/local/bin:/usr/bin:/bin`, 195 tests passed (a004038).

**OTA1's gain against output at five output common modes.** range1 with its output common-mode target made a
deck parameter (a scratch copy) ran at every corner with the target stepped from 0.45 to 0.65 V
(`range1 --at vcmo=...`). OTA1's gain in dB at 0, 0.2 and 0.3 V differential output:

| output common mode | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.45 V | 69.9 / 66.2 / 57.0 | 65.8 / 60.1 / 51.1 | 68.2 / 48.5 / 31.4 | 72.2 / 69.9 / 60.0 |
| 0.50 V | 69.5 / 68.6 / 65.3 | 65.1 / 62.1 / 55.8 | 68.1 / 62.9 / 48.1 | 71.9 / 71.5 / 69.4 |
| 0.55 V | 68.9 / 68.1 / 66.7 | 63.5 / 58.3 / 51.5 | 67.0 / 65.3 / 59.9 | 71.5 / 71.2 / 70.7 |
| 0.60 V (vcm, as built) | 68.0 / 66.8 / 64.5 | 60.3 / 51.6 / 45.4 | 65.4 / 62.4 / 55.6 | 70.9 / 70.5 / 70.0 |
| 0.65 V | 66.7 / 64.3 / 59.3 | 54.3 / 45.3 / 39.8 | 63.1 / 55.5 / 47.1 | 70.2 / 69.7 / 69.0 |

At 0.60 V the ss_hot gain falls from 60.3 dB at rest to 51.6 dB at x1's held peak of about 0.2 V,
1.6 dB above the gain row's 50 dB. The held swing is best served between 0.50 V (at least 62.1 dB
at 0.2 V) and 0.55 V (at least 58.3 dB at 0.2 V and 51.5 dB at 0.3 V). The move to a reference of
its own (vcmo) is not made yet: it adds a port to integ1, integ2 and the summer and a pin to
integ1's layout, and draws every transistor trajectory again.

**Ci turned, not landed.** With cap_cmim's top plate on the virtual ground and the
output on the bottom plate (in integ1 and integ2, `xci1p0 vgp xp ...`, and in the array,
`columns = {1: ("vgp", "xp"), 2: ("vgn", "xn"), 4: ("vgn", "xn"), 5: ("vgp", "xp")}` in
`layout/integ1.py`), integ1 passed its sign-off (DRC clean, LVS match, extracted phase margin
82.98 deg at worst, 19,665 um2, both Ci1 faults caught once the short-unit patch followed the
turned lines), and on branch ci-flip at every corner: OTA1 phase margin 82.98 to 89.91 deg and gain
60.29 to 70.93 dB, beta in phi2 0.676 at tt (0.671 before), start-up 1.23 to 1.27 cycles with every
final common-mode error within 4.3 mV, no loop miss, largest x1 step error 1.61 / 2.43 / 2.28 /
1.95 mV, both dc runs at tt with error 0, held swing 0.1972 / 0.1778 / 0.2106 / 0.1979 V with no
loop-check miss. On that branch's older range1, with the Cs1 bottom plates floating, the
operating point failed at ss_hot and ss_cold, so the swing post stopped there. range1 with the
switch's device held off (this landing) converges at both with the turned capacitors. The swing
replay gave 0.001 / 1.83 / 0.57 / 0.35 % and the per-cycle figure 2.81 / 2.56 / 2.46 / 3.28 %.
The change was kept out of this landing because it draws every transistor trajectory again, and
with it the mismatch runs that stop (6 of 24), which a change of the circuit has moved before. It
goes in with the output common mode's move, which redraws them anyway.

**The 85 C small-capacitor record.** `make hot-small-caps` runs the model bench at ss, 1.08 V,
85 C with the kit's bcs capacitors (`benches/hot_small_caps.toml`), a pairing the sign-off corners
never make: SNDR 69.72 dB (single records 69.13 to 70.50), SFDR 84.89 dBc, sigma_ph1 142.9 uV and
sigma_ph2 192.4 uV against 130.7 and 177.1 at ss_hot (model, 16 seeds, on a1abbed). Before the model changes above
the same corner gave 69.41 dB and 80.49 dBc (4 seeds).

**The CI run with all of it.** The CI run of a1abbed on a clean clone (2026-12-23) took 6224 s,
against 5987 s for a9fa1ca. The transistor figures are those of the same circuit: held swing
peaks 0.1990 / 0.1974 / 0.2104 / 0.1799 V (tt / ss_hot / ss_cold / ff_cold), the same 6 of 24
mismatch dc runs stop, start-up 1.23 to 1.27 cycles, power 0.660 mW. The model gave SNDR 69.71 /
69.65 / 69.97 / 69.84 dB and SFDR 84.92 / 84.40 / 84.88 / 85.02 dBc over 16 seeds, the swing
replay 2.36 / 1.47 / 0.53 / 1.47 % and the per-cycle figure 2.92 / 2.28 / 2.43 / 3.52 %. The swing
runs now start at once (the locked file lists its rows longest run first) and end at 33 minutes,
but the dc runs end at 85 minutes and the planted faults, which run after every row, at 104: the
boost-plate fault's four model runs followed each other at 4.4 minutes each, against about 2.5
with 4 seeds. Every fault was caught (README). Run: `HOME=<empty> CI=true bash .ci/run` on a
clean clone, times from the run folders' files.
On a scratch copy with the model's pool at eight in place of three, the tt model bench took 3.6
minutes against 5.4 on an idle machine, with the same figures (`signoff sim signoff/knitpath.toml
model --corner tt`, 2026-12-23). That change is not made here: it goes in with the next CI run.

**Longer model records at tt, with the model of this landing.** `python3 -m knitpath.sweep` on
the tt parameter file of the CI run of a1abbed, one seed a record (2026-12-23): SNDR against level
at 19.38 kHz rises about 5 dB a step from -12.0 dB at -90 dBFS to 66.1 at -10, 69.2 at -5 and
69.3 at -3 dBFS, and falls to 37.3 dB at 0 dBFS. At -3 dBFS against tone frequency: 69.86, 69.22,
69.30, 68.10, 69.80, 70.55 and 70.05 dB at 4.7, 9.3, 19.4, 38.3, 77.7, 116.1 and 155.8 kHz. The dc
transfer stays within 0.0003 FS of the input over +-0.95 FS. The datasheet's model plots are from
this run.
