# knitpath: testbenches

Every transistor bench is a plain ngspice deck in `benches/`, run through `signoff sim` or `signoff run`,
which supply the models, the corner and the cells. A deck prints its figures as `name = value`; a
`post` script (`python3 -m knitpath.post NAME` or `python3 -m knitpath.stab`) reads what the deck
wrote to its run folder and prints the rest.

## Modulator benches

The modulator benches share `benches/modulator.inc`: the top cell, a supply ramp from 0 over
100 ns with the references ramping beside it, the 10 uA bias current sourced from the supply,
a 20 MHz clock from 50 ohm and a reset released in phi2 of the ninth clock. Every one starts
from empty capacitors (`uic`), so no run depends on a transient operating point. Each ends with
`rusage tranpoints traniter trantime`, and the post script of dc, swing, loop and startup divides
those by the clock periods simulated: `points_per_cycle`, `iters_per_cycle` and `cpu_s_per_cycle`
(CPU seconds) stand beside the bench's figures in each run's log.

| bench | input | what it measures |
|---|---|---|
| dc | DC of dcin FS from 50 ohm per side | bitstream mean over 512 cycles after 32 discarded, its error and the final x1 |
| swing | -2 dBFS sine at fs/256 | held x1 peak over 256 cycles after 32, the continuous peak, the loop check |
| loop | sine, tens of cycles | the loop check alone, at every corner |
| power | DC of 0.1 FS | vdd times the mean supply current over cycles 32 to 96 after the reset release; the reference currents apart |
| startup | DC of 0.1 FS | clock periods from vdd at 90 % until both OTAs' output and input common modes stay within 10 mV of vcm and vcmi, sampled at the end of each phase |

The loop check takes every cycle's held states, sampled 0.2 ns before the phi1 and phi2 falling
edges, and counts three kinds of miss: a decision against sign(u + 8 x1 + 8 x2) where the
comparator sees more than 2 mV (`loop_misses`), an x2 step off 0.5 x1 by more than 2 mV
(`x2_misses`), and an x1 step off 0.25 (u - v vref) by more than 5 mV (`x1_misses`). The x1 band
covers OTA1 at 50 dB (1.1 mV on the largest step, 1.4 mV of leakage at 0.3 V) and the top-plate
switches' charge, and one Ci1 unit of eight lost moves a step by 18 to 36 mV a volt of u - v.

## Stability benches (stab1, stab2)

Two copies of the integrator are frozen, one in each phase, with the phases tied to the rails:

| copy | integ1 (stab1) | integ2 (stab2) |
|---|---|---|
| phi1, hold | Cs1 top plates on vcmi, bottom plates on vcm through the bootstrapped switch's main device (7 um, 2 fingers) with its gate held at the input's dc level plus vdd; loads: a real integ2 sampling x1 and 200 fF per side for the summer; feedback factor about 0.85 | Cs2 bottom plates on x1 (vcm), top plates on vcmi; 200 fF per side for the summer; feedback factor about 0.6, integ2's worst case |
| phi2, integrate | Cs1 between the DAC references and the virtual grounds, the switch's device off; integ2 frozen in phi2; feedback factor about 0.70 | Cs2 between its shorted bottom plates and the virtual grounds |

The loop is broken at the opp/xp tie by a 0 V probe source (plus terminal on xp) with a current
injected into opp on each side. Four `.ac` runs (DM voltage, DM current, CM voltage, CM current)
give the loop gain by Tian's method (`knitpath/stab.py`); the CM loop contains the
switched-capacitor CMFB. Nodes with no DC path (virtual grounds, CMFB control) get their DC
through 1 GH inductors from bench servos that hold the state the switched circuit settles to:
virtual grounds at vcmi with zero differential output, cmc = vbn + (output CM - vcm), and integ2's
Cs2 bottom plates, shorted and floating in phi2, at x1's common mode. The
analysis starts at 100 Hz, above the servos' resonance near 3 Hz. The summer appears as 200 fF per
side to vcm, because its floating top node has no DC path in an AC analysis. The figures are the
minimum over both phases of the DM and CM phase margins, and the OTA's own gain at 1 kHz.

## Block benches

| bench | what it measures |
|---|---|
| clk | non-overlap, delayed-phase delay, comparator clock width and edges, with 150 fF on each phase |
| comp | decision time at 1 mV and 10 uV through the summer, sign, dout and DAC-select checks; x1 and x2 arrive through the integrators' output impedance (per side 1.1 kohm with 0.94 pF for integ1, 1.7 kohm with 0.80 pF for integ2, fitted to stab1's and stab2's phi1 copies at tt), vcm through 10 ohm with 2 pF |
| bootsw | Ron over 0.35 to 0.85 V with a 10 uA test current, every device's worst abs(Vgs) and abs(Vgd) |
| step1 | OTA1 recovery from the worst DAC step |
| noise1 | integ1's noise per sample in each phase and its in-band share |
| range1 | OTA1's gain at 1 kHz against differential output, 0 to 0.5 V in 0.1 V steps, integ1 in phi2 with its loads, the output held by DC servos; `range_v` is the output where the gain is 6 dB below its value at 0 |
| bootlin | the bootstrapped switches and the clock generator sampling nine dc levels over -3 dBFS onto Cs1, four cycles each, the DAC polarity alternating; `held_k` against `level_k` |

step1 runs integ1 with its real neighbours: two bootstrapped switches on p1d, the clock
generator driven by a 20 MHz clock from 50 ohm with 100 ps edges, integ2, the summer with the
comparator on its top nodes, the DAC selects through the comparator's nand and inverter cells from
p2d and a bench select line, and the top cell's decoupling and wire loads. After three reset
cycles the input and the DAC alternate so that every phi2 moves Cs1's bottom plates by 0.9 V
differential (u = -0.4 V with v = +1, then +0.4 V with v = -1), and x1 steps by 0.225 V each way.
x1 is read at the bench clock's edges, before any phase edge. Cycles 5 and 6 are measured:

| figure | meaning |
|---|---|
| kick_*_v | largest abs(x1 - x1 at the end of phi2) within phi2 (differential) |
| kick_side_*_v | the same on xp alone |
| rec_rate_*_vus | per-side recovery rate: 60 % of the kick between its 80 % and 20 % points, halved |
| settle1m_*_ns | from the DAC connection to the last time the error exceeds 1 mV |
| settle01_*_ns | the same for 0.1 % of the step (0.225 mV) |
| step_err_*_mv | x1 change over the cycle less the ideal 0.25 (u - v (vrefp - vrefn)) |
| t_phase_ns | the integrating phase, from the DAC select rising to p2 falling (both at vdd/2), the shorter of the two cycles |
| step_v | the DAC step abs(u - v vref) from the bench's sources |

noise1 holds three static copies, each analysed by its own `.noise` with the default solver (KLU
breaks `.noise`). All noise figures are estimates from `.noise` on static phases, in uV rms
differential, referred to the input u unless named `_x1` (times a1 = 0.25):

| copy | network | output and band |
|---|---|---|
| ph1 | integ1 frozen in phi1: the bootstrapped switch's main device with its gate at the input's dc level plus vdd, Cs1, the top-plate switch | the voltage across Cs1, 1 kHz to 100 GHz; sqrt(2kT/Cs1) = 129 uV at 27 C is printed beside it |
| ph2 | integ1 and integ2 frozen in phi2 | the voltage across Cs1 when p2 opens, from 156.25 kHz to 10 GHz, at least 10 times the spectrum's bandwidth (`int_over_bw`) |
| ota | OTA1 alone, 1 pF a side, open loop with a DC servo | input-referred, over bins 2 to 1024 of the test record (305 Hz to 156.25 kHz) |

The per-sample figures fold into the band as sigma / sqrt(64); `inband_total_uv` is the root sum
of squares of both phases and OTA1's low-frequency noise.

range1 measures one side, because the OTA is symmetric and the runs have no mismatch: the negative
side matched the positive within 0.01 dB at tt, ss_cold and ff_cold, and its operating point did
not converge at ss_hot.

## Model, decimator and flow

These are command benches: a Python module builds and runs its own decks or logic simulation in
the run folder.

| bench | command | what it does |
|---|---|---|
| model | `python3 -m knitpath.model model` | runs stab1, stab2, step1, noise1, range1 and bootlin through the corner's header and netlist, reads Cs1/Ci1, Cs2/Ci2 and the summer's ratios from the netlist, writes `parameters.txt`, runs the model for seeds 1 to 16, each 1024 + 2^17 cycles at -3 dBFS, bin 127, and prints SNDR (noise power averaged over the seeds) with the least and greatest single-record SNDR, SFDR (from the mean spectrum), the same without noise, and the parameters |
| swing (post) | `python3 -m knitpath.model swing` | after the swing deck: the swing figures, then stab1, stab2, step1, range1 and bootlin at the same corner and the model's first integrator replayed on the run's input and bits of cycles 32 to 287 from its x1 at cycle 32; prints `model_peak_v`, `swing_err_pct`, the largest per-cycle difference of the held x1 over both phases against the transistors' peak (`swing_cycle_err_pct`), that difference's slope a cycle (`swing_cycle_drift_uv`) and the closed-loop model's peak |
| dec | `python3 -m knitpath.dec bench` | the model's bitstream at nominal coefficients (a -3 dBFS tone, then +-0.9 FS dc) and runs of 400 ones and 400 zeros through `rtl/sinc3.sv`, every word from the first against a direct sinc3 convolution, on the module with its own defaults; prints `failures` and `words` |
| reset | `python3 -m knitpath.dec reset` | `tb/sinc3_reset_tb.sv`: 300 cycles after reset, counting cycles with an unknown output bit |
| flow | `python3 -m knitpath.flow` | the stock ORFS flow for ihp-sg13g2 to `finish`, then static timing of the final database at the slow and fast Liberty corners; runs the decimator bench on the final netlist with the cell models (any wrong word fails the run); prints route violations and setup and hold slack |

The model's parameters and where each comes from:

| parameter | source |
|---|---|
| a1, a2, c1, c2 | cap_cmim capacitance in the netlist (integ1 extracted), cap_carea times area plus CJSW times perimeter at the corner's capacitor section |
| beta1, beta2 | stab1 and stab2, phi2 feedback factor |
| tau1 | 1 / (2 pi f_u) of stab1's phi2 loop |
| gain table, clip | range1: gain against output, clipped at the largest output held |
| gain2 | stab2's DC gain |
| kick, slew1 | step1: the phi2 kick over `step_v`, less a1, and twice the slower recovery rate |
| h0 to h3 | bootlin: cubic fit of held against level |
| sigma_ph1, sigma_ph2, sigma_flicker | noise1: per-sample noise of each phase, and OTA1's in-band 1/f noise times sqrt(64) |
| t_phase | step1's `t_phase_ns` |
