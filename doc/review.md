# knitpath: design-review table

One row per finding of the design review of the plan (DR1-DR9, "knitpath - design review of the
plan"), with the test or run that answers it and its status. Figures are from the schematic
(nothing is drawn yet), from `signoff sim signoff/knitpath.toml BENCH --corner C` unless stated,
run on 2026-12-20 (DR7 and DR8: 2026-12-21).

| ID | finding | test or run that answers it | status |
|---|---|---|---|
| DR1 | SNDR/SFDR measured over half the band | `tests/test_spectrum.py`: band bins 2..N/(2 OSR) computed from N and OSR; a spur at bin 900 is found; a synthetic f^4 floor gives its computed SNDR within 0.2 dB; a halved band or doubled OSR fails these tests (checked by editing the code in a scratch copy: 27 deliberate edits, each failed the suite) | code and tests done; the model that uses them is a later issue |
| DR2 | the SNDR budget claimed margin it does not have | model SNDR at every corner; make target at 85 C with bcs capacitors | waits for the model (later issue). The integ1 noise bench (DR3) already puts the in-band thermal and 1/f noise at 32-40 uV (-76 to -78 dBc of the -3 dBFS tone), above the plan's 21.5 uV: with quantization at 70.4 dB the sndr row is expected to miss, see `signoff/pending` |
| DR3 | OTA noise taken in band, not sampled | `benches/noise1.sp` (`make bench-noise1`): per-sample sigma of phi1 (2kT/Cs) and phi2 (`.noise` of the integrating network to >= 96x its bandwidth, default solver), in-band share /OSR | run at all four corners. phi1: 129.5 uV/sample (tt), 16.2 uV in band; phi2: 184.5 uV/sample, 23.1 uV in band (18.4-23.5 over corners) against the 12 uV budget: **budget not met** (the phi2 switch kT/C on Cs1 alone equals phi1's 16 uV); OTA1 1/f in band 21-28 uV against 5 uV: **not met** (needs chopping or correlated double sampling) |
| DR4 | the swing bench recorded the phi2 kick, not the swing | `benches/swing.sp` + `knitpath.post swing`: held state `x1_peak_v` sampled 0.2 ns before each phi1 and phi2 falling edge, continuous peak `x1_cont_peak_v` beside it; `benches/step1.sp` (`make bench-step1`): 0.9 V diff DAC step | swing (CI rehearsal, schematic): held x1_peak_v 0.212 V tt, 0.190 ss_hot, 0.182 ss_cold, 0.208 ff_cold (row 0.3 V, plan 0.22 V); continuous 0.41 / 0.33 / 0.26 / 0.45 V. step1: settles to 0.1 % within phi2 at every corner (11.8 ns tt, 20.3 ns ss_hot of the 23 ns left after the DAC connects); per-side recovery slope 22-64 V/us against the 150 V/us budget: **budget not met**, settling still inside phi2 |
| DR5 | the stability bench unloaded the OTA and saw one phase | `benches/stab1.sp`, `benches/stab2.sp`: Tian's double injection at the opp/xp tie with every load in place, DM and CM, static phi1 and phi2, minimum reported; A0 of the OTA at 1 kHz; `tests/test_stab.py`: the PM code on an RC-loaded transconductor of computed PM within 0.5 deg (analytic and a small ngspice deck) | done, rows met at every corner (README) |
| DR6 | reset by shorting Ci starves the PMOS inputs | differential reset in `cir/integ1.spice`, `cir/integ2.spice` (xp-xn and the virtual grounds tied together and to vcm/vcmi, CMFB preset, Ci never shorted); `benches/startup.sp` from empty capacitors at every corner | startup row met at every corner in the CI rehearsal (README): 11.2 cycles tt, 21.3 ss_hot (above the 20-cycle budget, within the 32-cycle row), 3.3 ss_cold, 1.2 ff_cold |
| DR7 | the DAC could act on the previous bit | DAC selects = p2d AND the comparator's DAC latch, which the StrongARM's decided outputs set and which is cleared from the end of phi2 until the next decision, so both selects stay inactive until this cycle's decision (`cir/comparator.spice`); `benches/comp.sp` (`make bench-comp`, clkc with ss_cold's timing and 230 ps edge) and `benches/clk.sp` (`make bench-clk`) | decided signal after clkc rises, 1 mV / 10 uV: 0.43 / 0.57 ns tt, 1.06 / 1.54 ns ss_cold, 0.73 / 1.01 ns ss_hot, 0.28 / 0.36 ns ff_cold (2026-12-21); sign, dout and select errors 0 at all four corners. Clock bench: clkc high 2.19 ns tt, 3.08 ss_cold, 3.55 ss_hot, 1.40 ff_cold, rising in 154 / 229 / 240 / 99 ps (20-80 %); non-overlap 0.73 (ff_cold) to 1.86 ns (ss_hot), p1d delay at least 0.36 ns; it rises 0.6 (ff_cold) to 1.5 ns (ss_hot) before p1d falls and stays below 1.4 mV through phi1. In the modulator (tt, 40 cycles) the decisions now follow sign(u + 8 x1 + 8 x2) from the held states; in 544-cycle runs up to 10 of 544 disagree by up to 0.19 V in w (11 mV at the comparator, ss_cold): open, for the loop check of the next issue |
| DR8 | the simulation cost was optimistic | each long deck prints ngspice's `rusage` (time points, iterations, CPU time) in its run log; options measured and chosen in the design notes; CI wall time in the README | the dc bench runs in CI again: 274 MOS (from 292), six switching events a cycle (from nine), gear with reltol 2e-3 at 720-810 Newton iterations a cycle, 11 to 13 minutes a 544-cycle run with eight on the machine. The swing, power and startup benches stay at reltol 1e-4 (1950 iterations a cycle). **Open**: 9 of 24 mismatch dc runs stop with "timestep too small" (Newton divergence at the comparator's regeneration or the DAC-select chain, which ngspice cannot recover from with the kit's compiled PSP), so `dc_mean_mismatch` stays in `signoff/pending`. CI run of 2026-12-21 on a clean clone: 4204 s wall time with three other simulation jobs on the machine, the same nine runs stopping |
| DR9 | the model-against-transistors swing compared two chaotic records | the agree bench replays the transistor run's input and bits (`knitpath.post swing` already writes `bits.txt` and `x1_held.txt` for it) | waits for the model (later issue) |
