# knitpath

knitpath is a second-order, 1-bit, feed-forward switched-capacitor delta-sigma modulator for the
channel-select ADC of a zero-IF receiver, in IHP SG13G2 (sg13_lv MOS and cap_cmim only). It samples
at 20 MHz with an oversampling ratio of 64 (a 156.25 kHz band) and a full scale of +-0.5 V
differential, set by the bench reference that drives its feedback DAC. The input also reaches the
quantizer directly (feed-forward), so the signal transfer function is unity, the noise transfer
function is (1 - z^-1)^2, and the integrators carry only shaped quantization error: the first
integrator's swing stays small. Supply 1.08-1.32 V, -40 to 85 C; the clock, the 10 uA bias current
and the references come from the bench.

The first integrator is drawn (`layout/integ1.py`, kit PCells) and signed off on its own: DRC,
LVS and its phase margin on the extracted netlist (`signoff/integ1.toml`). Every modulator bench
simulates its extracted netlist (capacitance only, each device's fingers merged into one instance); the other blocks are schematics, with
estimated wiring in the comparator and the clock generator and between blocks. The real-number
model, the sinc3 decimator and the datasheet come later (see `signoff/pending`).

**Status.** The modulator's sign-off is OPEN, not signed off; integ1's is PASS. Every transistor
row runs in CI at every corner, the two DC rows included. The typical DC row, the swing,
stability and power rows and the loop checks are met with integ1 extracted. Open in
`signoff/pending`: the mismatch DC row, because 5 of its 24 runs stop with ngspice's "timestep
too small" at the comparator's decision or at a clock edge (after three recorded attempts, design
notes); the bootstrapped switch's oxide row, which a device exceeds by 4 to 7 % during the p1d edges;
integ1's in-band noise, 28.5 to 35.9 uV against the plan's 28 uV, whose route (chopping OTA1) is
not built into the product yet; and CI's wall time, 4809 s in the CI run of 61611ec (2026-12-22)
against the aim of under 80 minutes. That run also met the start-up row at every corner on the
extracted integ1 (1.23 to 1.27 cycles, every common mode's final error within 4.3 mV), with 6
of the 24 mismatch dc runs stopping; the Results below are still those of 00b5d99.

## Block diagram

     vinp,vinn --+----------------------------------------------+ u (feed-forward)
                 |                                              v
            [bootsw x2] -csp,csn-> [integ1] -x1-+----------> [summer] -cmp,cmn-> [comparator] -> dout
                p1d                    ^         +-> [integ2] -x2-+                   |
                                       +----------- DAC selects dacp, dacn <----------+
      clk -> [clkgen] - p1 p1d p2 p2d (+ complements), clkc          ibias -> [bias] - ib1, ib2
      vrefp vrefn vcm (bench references) -> integ1, integ2, summer; vcmi -> integ1, integ2

    x1[n+1] = x1[n] + 0.25 (u[n] - v[n])      integ1, Cs1/Ci1 = 0.5 pF / 2.0 pF
    x2[n+1] = x2[n] + 0.5 x1[n]               integ2, Cs2/Ci2 = 0.25 pF / 0.5 pF
    w[n]    = u[n] + 8 x1[n] + 8 x2[n]        passive summer, Cff : C1 : C2 = 25 : 200 : 200 fF
    v[n]    = sign(w[n])                      StrongARM comparator, dout = 1 for v = +1

| block | file | what it is |
|---|---|---|
| bootsw | `cir/bootsw.spice` | bootstrapped NMOS bottom-plate input switch, 0.2 pF boost capacitor, its boost PMOS gated from the capacitor's bottom plate, one per side |
| integ1 | `cir/integ1.spice` (+ `ota`, `cmfb`), drawn by `layout/integ1.py` | first integrator: PMOS-input folded-cascode OTA with regulated NMOS cascodes and its sinks biased by a replica of one OTA half, switched-capacitor CMFB, DAC and differential reset switches; 122 x 161 um |
| integ2 | `cir/integ2.spice` (+ `ota`, `cmfb`) | second integrator, the same OTA at half the bias current; Cs2's bottom plates shorted to each other in phi2, so x1's common mode does not reach its input |
| summer | `cir/summer.spice` | passive switched-capacitor summer, top nodes reset to vdd on phi2, 50 fF hold capacitors on the x1 and x2 bottom plates |
| comparator | `cir/comparator.spice` | StrongARM latch, NOR SR latch (dout) and NOR DAC latch set by the StrongARM's decided outputs, DAC selects, estimated wiring |
| clkgen | `cir/clkgen.spice` | non-overlapping two-phase generator with delayed phases and the comparator clock, estimated wiring |
| bias | `cir/bias.spice` | NMOS mirror of the bench current to the two OTAs |
| knitpath | `cir/knitpath.spice` | the top cell (not a signoff cell), reference decoupling and estimated wire loads between blocks |

## Results

From the CI run of 2026-12-22 on a clean clone of commit 00b5d99 (`HOME` empty, `bash .ci/run`,
`signoff run signoff/knitpath.toml`, every corner): `SIGNOFF OPEN knitpath (not signed off)`,
every failure a row of `signoff/pending`, in 5287 s. The rows whose benches hold integ1 (dc,
swing, loop, power, startup, stab1) simulated its **extracted** netlist, with each device's
fingers merged into one instance; the second OTA's rows and the bootstrapped switch's row come
from **schematics** only; every other block is a schematic in every row. Rows whose part is not
built yet (the model, the decimator, its flow) read as not measured. The same run gave
`SIGNOFF PASS integ1` for the drawn first integrator: zero DRC errors, an LVS match and its phase
margin on the extracted netlist, 82.2 to 85.5 deg against 55 (area 19,812 um2).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bitstream mean error, 512 cycles after 32 discarded, DC input dcin of FS, typical | at most 0.02 | 0 | FS | tt dcin=0.5 | 0 | 0 | met, integ1 extracted |
| bitstream mean error, every corner with fixed-seed mismatch | at most 0.03 |  | FS |  |  |  | not measured |
| first-integrator differential output, peak over 256 cycles of a -2 dBFS 78 kHz sine | at most 0.3 | 0.21114 | V | ff_cold | 0.19386 | 0.21114 | met, integ1 extracted |
| first OTA, differential loop phase margin with its integrator load | at least 55 | 82.147 | deg | ff_cold | 82.147 | 85.499 | met, integ1 extracted |
| first OTA, DC gain with its integrator load | at least 50 | 59.867 | dB | ss_hot | 59.867 | 71.21 | met, integ1 extracted |
| first OTA, common-mode (switched-capacitor CMFB) loop phase margin | at least 55 | 83.931 | deg | ff_cold | 83.931 | 93.706 | met, integ1 extracted |
| second OTA, differential loop phase margin with its integrator load | at least 55 | 78.059 | deg | ff_cold | 78.059 | 81.013 | met on the schematic |
| second OTA, DC gain with its integrator load | at least 50 | 66.272 | dB | ss_hot | 66.272 | 73.416 | met on the schematic |
| second OTA, common-mode (switched-capacitor CMFB) loop phase margin | at least 55 | 74.315 | deg | ff_cold | 74.315 | 75.67 | met on the schematic |
| clock cycles from the supply reaching 90% until the modulator is settled, within the 32 discarded cycles | at most 32 |  | cycles |  |  |  | **missed** at ss_hot and ss_cold (common modes not settled, no figure); 12.244 at tt and 1.2285 at ff_cold, integ1 extracted |
| total power from the supply, bias current included, modulator running | at most 1.6 | 0.6314 | mW | tt | 0.6314 | 0.6314 | met, integ1 extracted |
| model SNDR at -3 dBFS, thermal part estimated from .noise | at least 70 |  | dB |  |  |  | not measured |
| model SFDR at -3 dBFS | at least 78 |  | dBc |  |  |  | not measured |
| model SNDR at -3 dBFS, stretch | at least 74 |  | dB |  |  |  | not measured (stretch) |
| model SFDR at -3 dBFS, stretch | at least 85 |  | dBc |  |  |  | not measured (stretch) |
| model against transistors: peak first-integrator swing, relative difference | at most 10 |  | % |  |  |  | not measured |
| self-checking decimator bench: output words that differ from the reference | at most 0 |  | words |  |  |  | not measured |
| decimator bench: output words compared | at least 256 |  | words |  |  |  | not measured |
| Icarus reset test: cycles after reset with an unknown output bit | at most 0 |  | cycles |  |  |  | not measured |
| Icarus reset test: cycles checked after reset | at least 256 |  | cycles |  |  |  | not measured |
| stock OpenROAD flow: violations left after detailed routing | at most 0 |  |  |  |  |  | not measured |
| setup slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| setup slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| loop bench: decisions against sign(u + 8 x1 + 8 x2) from the held states, outside the band | at most 0 | 0 | decisions | tt | 0 | 0 | met, integ1 extracted |
| loop bench: second-integrator steps off a2 x1 by more than the band | at most 0 | 0 | cycles | tt | 0 | 0 | met, integ1 extracted |
| swing bench: decisions against sign(u + 8 x1 + 8 x2) from the held states, outside the band | at most 0 | 0 | decisions | tt | 0 | 0 | met, integ1 extracted |
| swing bench: second-integrator steps off a2 x1 by more than the band | at most 0 | 0 | cycles | tt | 0 | 0 | met, integ1 extracted |
| bootstrapped switch: largest abs(Vgs) or abs(Vgd) of any device over 0.35-0.85 V, against vdd | at most 1 | 1.0668 | x vdd | ss_cold | 1.0361 | 1.0668 | missed on the schematic |

Margins to the limits: the held swing 0.089 V under 0.3 V (0.211 V at ff_cold and tt), the
phase margins 19 to 27 deg above 55 on both OTAs, the DC gains 9.9 and 16.3 dB above 50, power
0.63 mW, 0.97 mW under 1.6 mW. The typical DC row holds both inputs (dcin = 0.5 and -0.25, error
0 at each). Of the 24 mismatch runs, 19 finished with an error of 0 to 0.0078 FS (two output
bits in 512) against 0.03, and 5 stopped (2 at ss_cold, 3 at ff_cold; `signoff/pending`).
Start-up is met at tt (12.2 cycles) and ff_cold (1.2); at ss_hot and ss_cold the common modes
end 11.3 and 12.8 mV from their targets, outside the 10 mV of the settled definition, so no
figure is given there (`signoff/pending`). The planted faults were caught: the OTA's cascode
bias on a wrong net by ota2_gain, the open x2 switch of the summer by loop_misses, the missing
Ci1 unit by LVS.

![x1 over the swing window at tt](doc/plots/swing_tt.png)

Generated by `python3 -m knitpath.plots swing RUN_DIR doc/plots/swing_tt.png` from the swing run
at tt of the CI run of aef74e0 (integ1 extracted): held peak 0.211 V, continuous peak 0.335 V.

### Crossings

Each block's shortest bench ran once outside CI at the crossings beyond the sign-off corners
(`make crossings`, 2026-12-21; integ1 extracted, the other blocks schematics): ss at -40 C and
1.08 V with typical passives, ff at 85 C and 1.08 V, ss with bcs passives and ff with wcs
passives. The clock and comparator rows were run again after the estimated wiring went into
those blocks (`signoff sim benches/crossings.toml clk|comp --corner C`, same day); the other rows
are from the whole run before it. Every row held except integ1's noise target:

| row | limit | worst | at |
|---|---|---|---|
| non-overlap, both directions | 0.5 to 2 ns | 0.804 ns (1.66 ns the longest, ss_cold_typ) | ff_cold_wcs |
| p1d falling edge | at most 200 ps | 127 ps | ss_cold_typ |
| decision at 1 mV through the summer, sign errors | at most 2 ns, 0 | 1.13 ns, 0 | ss_cold_typ |
| bootstrapped switch Ron | at most 300 ohm | 298 ohm | ss_cold_bcs |
| OTA1 settling after the worst DAC step | at most 23 ns | 20.0 ns | ss_cold_typ |
| OTA1 phase margin, DC gain, CM phase margin | 55 deg, 50 dB, 55 deg | 75.1 deg, 53.2 dB, 83.5 deg | ff_hot_low |
| OTA2 phase margin, DC gain, CM phase margin | 55 deg, 50 dB, 55 deg | 70.5 deg, 58.7 dB, 71.0 deg | ff_hot_low |
| loop misses, x2 misses | 0, 0 | 0, 0 | every crossing |
| integ1 in-band noise over bins 2 to 1024 (estimate from .noise, rerun after the band fix) | at most 28 uV | 38.4 uV, **missed** | ff_hot_low |

## Set-up

The project needs `signoff` (the sign-off tool installed on this machine, `signoff help`), ngspice
45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic and Netgen (for the drawn integ1),
Python 3 with numpy and matplotlib, and pytest.

    make sim     # the main job at typical: the modulator on a DC input of +0.5 FS, printing the bitstream mean
    make test    # the measurement code's tests (pytest)

`make sim` says before it starts how long it takes and prints the elapsed minutes while ngspice
runs: 15.5 minutes at tt with integ1 extracted (2026-12-21, 929 s of CPU, 658 Newton iterations
a cycle, with a CI run on the same machine for most of it; 12.0 minutes on an idle machine with
integ1's schematic before). That was before the extracted integ1's fingers were merged; in the CI
run above the same run took 17.9 minutes with seven others beside it (1.92 CPU s a cycle).
It ends with the bitstream mean, its error and the run's cost a cycle.

| target | what it does |
|---|---|
| `make build` | draws integ1 into `build/gds/integ1.gds` and writes the netlist the modulator's benches simulate, Magic's extraction with each device's fingers merged (`build/extracted/integ1_merged.spice`) |
| `make signoff` | the whole sign-off of the modulator, `signoff run signoff/knitpath.toml` |
| `make integ1` | DRC, LVS, extraction and the extracted stability row of integ1, `signoff run signoff/integ1.toml` |
| `make bench-NAME CORNER=C` | one bench at one corner (clk, comp, bootsw, step1, noise1, stab1, stab2, loop) |
| `make crossings` | each block's shortest bench at the crossings beyond the sign-off corners |
| `make layout-png` | the layout picture below |

The last line of a sign-off run is its verdict: **only SIGNOFF PASS is signed off.** A run whose
only failures stand in `signoff/pending` ends SIGNOFF OPEN: it is not signed off.

![integ1 as drawn](doc/plots/integ1_layout.png)

## Continuous integration

`.ci/run` installs what it uses (a Python virtual environment from `requirements.txt`), runs
`make test`, `make build`, then `signoff run` whole on each configuration in `signoff/` (integ1,
then the modulator), and prints `signoff/pending`. In the run above it took 5287 s (88 minutes)
on this machine's 8 cores, against the aim of 80 minutes (`signoff/pending`); the CI run of
015f2ae, with the fingers of the extracted integ1 not merged, took 6846 s. Scratch swing runs of
the next change shared the machine for the last 15 minutes of the run above.

signoff starts the runs in one pool of eight workers in the order of the rows that need them, the
specification's rows first, so the 26 dc runs take the workers before the swing runs start:

| bench | runs | CPU minutes | a simulated clock cycle | started, ended (minutes into the runs) |
|---|---|---|---|---|
| dc | 26 (5 stopped early) | 444 | 144 to 155 time points, 613 to 667 Newton iterations, 1.9 to 2.3 CPU s | 0 to 42, 18 to 61 |
| swing | 4 | 109 | 496 to 514 points, 1828 to 1902 iterations, 5.0 to 5.8 CPU s | 44 to 59, 73 to 84 |
| loop | 4 | 10 | 594 to 630 iterations, 1.9 to 2.1 CPU s | 62 to 65, 65 to 67 |
| startup | 4 | 9 | 592 to 616 iterations, 1.9 to 2.1 CPU s | 60, 62 to 63 |
| power | 1 | 4 | | 62, 66 |
| stab1, stab2, bootsw | 12 | 1 | | 60 to 66 |
| the summer fault's loop runs | 4 | 8 | | 84, 86 |

About 585 CPU minutes, 73 minutes of the eight cores if perfectly packed. The last two swing runs
got a worker only 57 and 59 minutes in, when the third wave of dc runs ended, and ran to 84; the
integ1 configuration, the tests and the build took the first 2 minutes. Every long run logs its
time points, Newton iterations and CPU time (`rusage`) in its run folder, and the post scripts of
dc, swing, loop and startup print them a simulated clock period (`points_per_cycle`,
`iters_per_cycle`, `cpu_s_per_cycle`). The times above are each run folder's first and last file
times and ngspice's analysis time.

## Files

`cir/` one block a file · `layout/` the integ1 layout script and its picture · `benches/` plain
ngspice decks (the modulator benches share `benches/modulator.inc`) and the crossings
configuration · `knitpath/` Python measurement code (waveform reader, bitstream mean, held swing,
loop check, start-up, windowed-FFT SNDR/SFDR, Tian loop gain, ideal loop, the merge of the
extracted integ1's fingers) · `tests/` pytest,
`tests/cases/` test inputs written here, `tests/faults/` planted faults · `signoff/` the
configurations, the locked limits copies and `pending` · `doc/` design notes, the design-review
table `design_review.rst`, the testbenches, plots.
