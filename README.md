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
estimated wiring in the comparator and the clock generator and between blocks. A real-number
model of the loop (`model/knitpath_model.sv`, on Icarus) takes its parameters from block benches at
each corner and gives the SNDR and SFDR rows; a sinc3 filter (`rtl/sinc3.sv`) decimates the
bitstream by 64 and goes through the stock OpenROAD flow on sg13g2_stdcell. The datasheet is
`doc/datasheet.md`.

**Status.** The modulator's sign-off is OPEN, not signed off; integ1's is PASS. Every row of the
specification runs in CI: the transistor rows at every corner with integ1 extracted, the model's
rows at every corner from that corner's block benches, and the decimator's bench, reset test and
flow. Met: the typical dc row, the swing, stability, start-up and power rows, the model against
the transistors (0.53 to 2.36 % against 10), SFDR, every loop-check row and every decimator and
flow row. Open in `signoff/pending`: the mismatch dc row (6 of its 24 runs stop with ngspice's
"timestep too small"), the model's SNDR (69.65 to 69.97 dB against 70, 16 seeds), the model's
per-cycle agreement with the transistors (2.28 to 3.52 % against the 1.0 % band), the
bootstrapped switch's oxide row, integ1's in-band noise at the crossings, and CI's wall time,
6224 s against the aim of 80 minutes. The datasheet (`doc/datasheet.md`) has the results with
their sources and margins.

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

From the CI run of 2026-12-23 on a clean clone of commit a1abbed (`HOME` empty, `bash .ci/run`,
`signoff run signoff/knitpath.toml`, every corner): `SIGNOFF OPEN knitpath (not signed off)`,
every failure a row of `signoff/pending`, in 6224 s. The rows whose benches hold integ1 (dc,
swing, loop, power, startup, stab1) simulated its **extracted** netlist with each device's
fingers merged into one instance; the second OTA's and the bootstrapped switch's rows come from
**schematics**; the model's rows come from the **model**, with parameters from block benches at
the same corner through the same netlists. The same run gave `SIGNOFF PASS integ1` (zero DRC
errors, an LVS match, the phase margin on the extracted netlist). Every planted fault was caught:
the OTA's cascode bias on a wrong net by ota2_gain (46.7 dB at ss_hot), the open x2 switch of the
summer by loop_misses (17 to 23 decisions), one Ci1 unit short in integ1's schematic and layout
alike by loop_x1_misses (32 to 34 cycles), the bootstrapped switch's boost capacitor returned to
vss by sfdr (8.1 to 21.9 dBc), the comb delay of two (3083 words) and the decimator's width of 19
(1542 words) by dec_bench, and the missing Ci1 unit of the layout by LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bitstream mean error, 512 cycles after 32 discarded, DC input dcin of FS, typical | at most 0.02 | 0 | FS | tt dcin=0.5 | 0 | 0 | met, integ1 extracted |
| bitstream mean error, every corner with fixed-seed mismatch | at most 0.03 |  | FS |  |  |  | **not measured**: 6 of 24 runs stop; the 18 others give 0 or 0.0039 FS |
| first-integrator differential output, peak over 256 cycles of a -2 dBFS 78 kHz sine | at most 0.3 | 0.21041 | V | ss_cold | 0.17992 | 0.21041 | met, integ1 extracted |
| model against transistors: peak first-integrator swing, relative difference | at most 10 | 2.3596 | % | tt | 0.52542 | 2.3596 | met, model replaying the extracted run |
| first OTA, differential loop phase margin with its integrator load | at least 55 | 82.892 | deg | ff_cold | 82.892 | 89.743 | met, integ1 extracted |
| first OTA, DC gain with its integrator load | at least 50 | 60.293 | dB | ss_hot | 60.293 | 70.927 | met, integ1 extracted |
| first OTA, common-mode (switched-capacitor CMFB) loop phase margin | at least 55 | 86.378 | deg | ff_cold | 86.378 | 94.832 | met, integ1 extracted |
| second OTA, differential loop phase margin with its integrator load | at least 55 | 78.388 | deg | ff_cold | 78.388 | 81.487 | met on the schematic |
| second OTA, DC gain with its integrator load | at least 50 | 66.657 | dB | ss_hot | 66.657 | 73.214 | met on the schematic |
| second OTA, common-mode (switched-capacitor CMFB) loop phase margin | at least 55 | 73.409 | deg | ff_cold | 73.409 | 74.959 | met on the schematic |
| clock cycles from the supply reaching 90% until the modulator is settled, within the 32 discarded cycles | at most 32 | 1.2702 | cycles | ss_hot | 1.2285 | 1.2702 | met, integ1 extracted, rst held until phi2 of the ninth clock after the supply ramp (the common modes settle under reset) |
| total power from the supply, bias current included, modulator running | at most 1.6 | 0.66007 | mW | tt | 0.66007 | 0.66007 | met, integ1 extracted |
| model SNDR at -3 dBFS, thermal part estimated from .noise | at least 70 | 69.650 | dB | ss_hot | 69.650 | 69.969 | **missed**, model, 16 seeds, parameters from benches with integ1 extracted |
| model SFDR at -3 dBFS | at least 78 | 84.398 | dBc | ss_hot | 84.398 | 85.018 | met, model |
| model SNDR at -3 dBFS, stretch | at least 74 | 69.650 | dB | ss_hot | 69.650 | 69.969 | missed, model (stretch) |
| model SFDR at -3 dBFS, stretch | at least 85 | 84.398 | dBc | ss_hot | 84.398 | 85.018 | missed at three corners, model (stretch) |
| self-checking decimator bench: output words that differ from the reference | at most 0 | 0 | words | tt | 0 | 0 | met |
| decimator bench: output words compared | at least 256 | 3084 | words | tt | 3084 | 3084 | met |
| Icarus reset test: cycles after reset with an unknown output bit | at most 0 | 0 | cycles | tt | 0 | 0 | met |
| Icarus reset test: cycles checked after reset | at least 256 | 300 | cycles | tt | 300 | 300 | met |
| stock OpenROAD flow: violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| setup slack at the slow corner, 5% derate | at least 0 | 18.805 | ns | tt | 18.805 | 18.805 | met |
| hold slack at the slow corner, 5% derate | at least 0 | 0.4328 | ns | tt | 0.4328 | 0.4328 | met |
| setup slack at the fast corner, 5% derate | at least 0 | 20.692 | ns | tt | 20.692 | 20.692 | met |
| hold slack at the fast corner, 5% derate | at least 0 | 0.1816 | ns | tt | 0.1816 | 0.1816 | met |
| loop bench: decisions against sign(u + 8 x1 + 8 x2) from the held states, outside the band | at most 0 | 0 | decisions | tt | 0 | 0 | met, integ1 extracted |
| loop bench: second-integrator steps off a2 x1 by more than the band | at most 0 | 0 | cycles | tt | 0 | 0 | met, integ1 extracted |
| loop bench: first-integrator steps off a1 (u - v vref) by more than the band | at most 0 | 0 | cycles | tt | 0 | 0 | met, integ1 extracted (largest step error 1.44 to 2.67 mV against 5) |
| swing bench: decisions against sign(u + 8 x1 + 8 x2) from the held states, outside the band | at most 0 | 0 | decisions | tt | 0 | 0 | met, integ1 extracted |
| swing bench: second-integrator steps off a2 x1 by more than the band | at most 0 | 0 | cycles | tt | 0 | 0 | met, integ1 extracted |
| swing bench: first-integrator steps off a1 (u - v vref) by more than the band | at most 0 | 0 | cycles | tt | 0 | 0 | met, integ1 extracted (0.87 to 1.81 mV against 5) |
| swing bench: model replaying the run's input and bits, largest per-cycle difference of the held x1 against the transistors' peak | at most 1 | 3.5173 | % | ff_cold | 2.2828 | 3.5173 | **missed**, model against the extracted run |
| bootstrapped switch: largest abs(Vgs) or abs(Vgd) of any device over 0.35-0.85 V, against vdd | at most 1 | 1.0668 | x vdd | ss_cold | 1.0361 | 1.0668 | **missed on the schematic** |

Margins: the held swing 0.090 V under 0.3 V (0.210 V at ss_cold), the worst phase margins 18 to 31
deg above 55, the DC gains 10.3 and 16.7 dB above 50, start-up 1.23 to 1.27 cycles of 32 with rst
held until phi2 of the ninth clock (the common modes settle under reset), power 0.66 mW of 1.6, SFDR
6.4 dBc above 78 at ss_hot, the agreement 7.6 % under 10. The model's SNDR misses 70 by 0.03 to 0.35
dB. The decimator's flow closes 20 MHz with 18.8 ns of setup slack (the path from din, which arrives
28 ns into the cycle) and 0.18 ns of hold slack at the fast corner.

![x1 over the swing window at tt](doc/plots/swing_tt.png)

Generated by `python3 -m knitpath.plots swing RUN_DIR doc/plots/swing_tt.png` from the swing run
at tt of the CI run above (integ1 extracted): held peak 0.199 V.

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
Python 3 with venv and access to PyPI, Icarus Verilog, Yosys and OpenROAD with the stock flow in
`$FLOW_HOME`. The first `make` target that runs Python makes the virtual environment `build/venv`
from `requirements.txt` (numpy, pytest, matplotlib), and every target runs with its `bin` first on
the path, so that signoff's post scripts use it too.

    make sim     # the main job at typical: the modulator on a DC input of +0.5 FS, printing the bitstream mean
    make test    # the measurement code's tests (pytest)

`make sim` says before it starts how long it takes and prints the elapsed minutes while ngspice
runs: 15.5 minutes at tt with integ1 extracted (2026-12-21, 929 s of CPU, 658 Newton iterations
a cycle, with a CI run on the same machine for most of it; 12.0 minutes on an idle machine with
integ1's schematic before). That was before the extracted integ1's fingers were merged; in the CI
run above the same run took 18 minutes with seven others beside it (1.93 CPU s a cycle).
It ends with the bitstream mean, its error and the run's cost a cycle.

| target | what it does |
|---|---|
| `make build` | draws integ1 into `build/gds/integ1.gds` and writes the netlist the modulator's benches simulate, Magic's extraction with each device's fingers merged (`build/extracted/integ1_merged.spice`) |
| `make signoff` | the whole sign-off of the modulator, `signoff run signoff/knitpath.toml` |
| `make integ1` | DRC, LVS, extraction and the extracted stability row of integ1, `signoff run signoff/integ1.toml` |
| `make bench-NAME CORNER=C` | one bench at one corner (clk, comp, bootsw, step1, noise1, stab1, stab2, loop) |
| `make crossings` | each block's shortest bench at the crossings beyond the sign-off corners |
| `make layout-png` | the layout picture below |
| `make model CORNER=C` | the model bench at one corner: block benches, `parameters.txt`, SNDR and SFDR |
| `make sweep CORNER=C` | longer model records at one corner (SNDR against level and tone frequency, dc transfer) and the datasheet's model plots |
| `make hot-small-caps` | the model bench at 85 C and 1.08 V with the kit's small capacitors, a pairing the sign-off corners never make |
| `make dec` | the decimator's bench on the model's bitstream and its reset test (Icarus) |
| `make flow` | the decimator through the stock OpenROAD flow, slow and fast corners, and its bench on the final netlist (about 10 minutes) |

The last line of a sign-off run is its verdict: **only SIGNOFF PASS is signed off.** A run whose
only failures stand in `signoff/pending` ends SIGNOFF OPEN: it is not signed off.

![integ1 as drawn](doc/plots/integ1_layout.png)

## Continuous integration

`.ci/run` installs what it uses (the Makefile's virtual environment, `make venv`), checks
that ngspice, signoff, KLayout, Magic, Netgen, Icarus, Yosys and OpenROAD are on the path, runs
`make test`, `make build`, then `signoff run` whole on each configuration in `signoff/` (integ1,
then the modulator), and prints `signoff/pending`. In the run above it took 6224 s (104 minutes)
on this machine's 8 cores, against the aim of 80 minutes (`signoff/pending`). The CI run of
a9fa1ca took 5987 s, with the swing runs behind the dc runs, 4 model seeds and four faults.
The commits after a1abbed change documents, plots and `signoff/pending`, and the model runner now
passes each run's corner header to the coefficients' reading instead of looking for it beside the
netlist. The tt model bench and the tt swing replay gave the same figures after that change
(69.708 dB and 84.916 dBc, 2.35956 and 2.9188 %, 2026-12-23), and pytest passed; `.ci/run` was
not run again.

signoff starts the runs in one pool of eight workers in the order of the rows that need them, and
the locked file lists its rows longest run first, so the swing runs start at once. The times
below are minutes from the start of `.ci/run`, from each run folder's files:

| bench | runs | started | ended | note |
|---|---|---|---|---|
| swing | 4 | 3 | 31 to 33 | 1699 to 1756 Newton iterations and 5.1 to 5.4 CPU s a simulated cycle, then about 2 minutes of the post's block benches and replay |
| dc | 26 (6 stop early) | 3 to 62 | 20 to 85 | 1.9 to 2.5 CPU s a cycle, about 20 minutes a run that finishes |
| flow | 1 | 64 | 77 | one core, with the bench on the final netlist |
| dec, reset | 2 | 69 | 70 | |
| model | 4 | 69 to 73 | 77 to 80 | six block benches three at a time, then 17 model records three at a time |
| startup, power | 5 | 77 to 79 | 79 to 84 | |
| stab1, stab2, bootsw, loop | 16 | 80 to 82 | 80 to 84 | |
| the six planted faults | 18 | 85 | 85 to 104 | the boost-plate fault's four model runs one after another, 85 to 104 |

The integ1 configuration, the tests and the build take the first 3 minutes. The dc runs set the
end of the rows: four workers carry the swing runs for half an hour, and the last dc runs start at
62 minutes. The faults run only after every row, and the boost-plate fault's model runs, 4.4
minutes each with 16 seeds, follow each other. Every long run logs its time points, Newton
iterations and CPU time (`rusage`) in its run folder, and the post scripts of dc, swing, loop and
startup print them a simulated clock period (`points_per_cycle`, `iters_per_cycle`,
`cpu_s_per_cycle`).

## Files

`cir/` one block a file · `model/` the real-number model · `rtl/` the decimator · `tb/` its
benches · `flow/` its configuration for the stock flow · `layout/` the integ1 layout script · `benches/` plain
ngspice decks (the modulator benches share `benches/modulator.inc`) and the crossings
configuration · `knitpath/` Python measurement code (waveform reader, bitstream mean, held swing,
loop check, start-up, windowed-FFT SNDR/SFDR, Tian loop gain, ideal loop, the merge of the
extracted integ1's fingers, the model's and the decimator's runners, the flow script, the sweeps) · `tests/` pytest,
`tests/cases/` test inputs written here, `tests/faults/` planted faults · `signoff/` the
configurations, the locked limits copies and `pending` · `doc/` design notes, the design-review
table `design_review.rst`, the testbenches, plots.
