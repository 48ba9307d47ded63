knitpath: design review
=======================

One row per fault found in the reviews of the plan ("knitpath - design review of the plan"): the
failing case, its severity, the fix, the test or run that covers it and where it stands. Figures
name their run; "schematic" or "extracted" says which netlist of integ1 was simulated. Runs are
``signoff sim signoff/knitpath.toml BENCH --corner C`` unless a row says otherwise; noise1 and the
checks named extracted ran while integ1's layout key stood in the modulator configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 24 9 22 20 20

   * - ID
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR1
     - SNDR and SFDR taken over half the band
     - limits
     - band bins 2 to N/(2 OSR) computed from N and OSR
     - ``tests/test_spectrum.py``: a spur at bin 900 is found, a synthetic f^4 floor within 0.2 dB, a halved band or doubled OSR fails
     - the model bench measures SNDR and SFDR with it at every corner (CI run of a9fa1ca, 2026-12-22)
   * - DR2
     - the SNDR budget claimed margin it does not have
     - budgets, limits
     - the noise target of 28 uV in band; the model's SNDR at every corner
     - model SNDR rows; a make target at 85 C with bcs capacitors
     - model SNDR 69.65 (ss_hot) to 69.97 dB (ss_cold) against 70 over 16 seeds and SFDR 84.40 to 85.02 dBc against 78 (CI run of a1abbed, 2026-12-23) at -3 dBFS. The 85 C record with bcs capacitors is built (``make hot-small-caps``): 69.72 dB and 84.89 dBc (model, on a1abbed). **Open**, pending with its figures (DR22)
   * - DR3
     - OTA noise taken in band, not sampled
     - budgets
     - per-sample noise of phi1 and phi2 (phi2 integrated to at least 10 times its bandwidth), in-band share 1/OSR
     - ``benches/noise1.sp`` at the four corners
     - extracted, 2026-12-21, over bins 2 to 1024 of the test record: in band 33.5 uV tt, 35.9 ss_hot, 28.5 ss_cold, 30.0 ff_cold (target 28); OTA1 1/f 20.3, 23.0, 18.2, 17.1 uV (target 8); phi2 per sample 173, 178, 140, 160 uV (target 150). **Not met.** A chopped OTA1 (schematic, not yet drawn or in the product) gives 21.7 to 27.5 uV, see the design notes
   * - DR4
     - the swing bench recorded the phi2 kick, not the swing
     - limits
     - held state sampled before each phi1 and phi2 falling edge, continuous peak beside it
     - ``benches/swing.sp``; ``benches/step1.sp`` for the worst DAC step
     - held swing met at every corner (README); step1 settles to 0.1 % within phi2 at every corner, recovery slope under the 150 V/us budget
   * - DR5
     - the stability bench unloaded the OTA and saw one phase
     - ordinary operation, limits
     - Tian's double injection at the opp/xp tie, every load in place, DM and CM, both static phases
     - ``benches/stab1.sp``, ``benches/stab2.sp``; ``tests/test_stab.py``
     - met at every corner (README, stab1 on the extracted integ1 in the modulator configuration) and in ``signoff run signoff/integ1.toml``: 82.2 to 85.5 deg on the extracted integ1 (2026-12-21)
   * - DR6
     - reset by shorting Ci starves the PMOS input pair
     - limits
     - differential reset: outputs to vcm, virtual grounds to vcmi, CMFB preset, Ci never shorted
     - ``benches/startup.sp`` from empty capacitors
     - startup met at every corner with integ1's schematic; with integ1 extracted, met at tt and ff_cold, but the common modes stay 11 to 13 mV off at ss_hot and ss_cold (DR11)
   * - DR7
     - the DAC could act on the previous bit
     - budgets
     - DAC selects from p2d and a DAC latch set by the StrongARM's decided outputs, cleared after every phi2
     - ``benches/comp.sp`` through the summer; ``benches/clk.sp``
     - schematic with the comparator's estimated wiring, 2026-12-21: decided signal 0.46 / 0.61 ns after clkc at 1 mV / 10 uV tt, 1.13 / 1.76 ss_cold, 0.83 / 1.16 ss_hot, 0.28 / 0.36 ff_cold; sign, dout and select errors 0
   * - DR8
     - the simulation cost was optimistic
     - budgets
     - fewer switching events and devices; options chosen from long runs; every long run logs its cost
     - ``rusage`` in every long run's log; CI wall time in the README
     - the dc bench runs in CI at about 730 Newton iterations a cycle (tt); the mismatch runs that stop are DR14
   * - DR9
     - the model-against-transistors swing compared two chaotic records
     - limits
     - the model replays the transistor run's own input and bits from its x1 at cycle 32
     - the swing bench's post (``python3 -m knitpath.model swing``), because signoff takes agree.swing_err_pct only from a bench named agree, which would simulate the swing record again
     - 2.37 % tt, 1.51 % ss_hot, 0.47 % ss_cold, 1.47 % ff_cold against 10 (CI run of a9fa1ca, 2026-12-22). The row stays pending with a ``tool:`` reason
   * - DR10
     - a first-order loop (x2 path dead) passes every transistor row
     - ordinary operation
     - each cycle from the held states: dout against sign(u + 8 x1 + 8 x2) outside a 2 mV band at the comparator, x2 steps against a2 x1 within 2 mV; rows hold the misses at zero
     - ``benches/loop.sp`` at every corner, the swing bench, ``tests/test_loop.py``; planted fault ``tests/faults/summer_x2_open.patch``
     - loop bench 0 misses at the four corners (schematic) and at ss_cold and ff_cold on the extracted integ1; swing 0 misses at the four corners (schematic), all 2026-12-21; the planted fault gave 19 misses at tt and 18 at ss_cold on a copy
   * - DR11
     - the extracted first integrator was never simulated in the modulator
     - limits
     - integ1 has its layout key in the modulator configuration, so every modulator bench runs its extracted netlist
     - every modulator row in CI
     - with the comparator's and clock generator's estimated wiring, every modulator bench runs the extracted integ1 (CI run of 2026-12-21): dc_mean_typ, swing, loop, power and stab1 rows met; all tt dc runs finish, both nominal ones with error 0; the mismatch runs that stop are DR14. The startup row now misses at ss_hot and ss_cold (common modes 11.2 and 12.7 mV off against 10 mV; 8.6 mV on the schematic): **open**, in ``signoff/pending``. integ1 alone is signed off drawn and extracted (``signoff run signoff/integ1.toml``)
   * - DR12
     - the decimator's 19-bit output wraps at positive full scale
     - limits
     - bits as +-1, a 20-bit two's complement output
     - ``tb/sinc3_tb.sv`` on the model's bitstream with runs of 400 ones and 400 zeros, against a direct convolution; planted fault ``tests/faults/comb_delay.patch``
     - 0 failures in 3082 words, both full-scale words compared (``python3 -m knitpath.dec bench``, 2026-12-22); the comb fault fails every word
   * - DR13
     - the summer's common mode against the comparator's NMOS pair
     - limits
     - the summer's top nodes reset to vdd; vcmi leaves the summer's ports
     - ``benches/comp.sp``: the summer drives the comparator from its own floating capacitances
     - done; decision times under DR7
   * - DR14
     - the dc rows could not run in CI
     - budgets
     - the decision events mended, logic and devices cut, gear with reltol 2e-3
     - CI with both dc rows
     - both dc rows run in CI; dc_mean_typ met. 9 of the 24 mismatch runs stopped in the first CI run of 2026-12-21, 10 in the last with "timestep too small" at the comparator's regeneration or its latches as p2d falls. Three recorded attempts: the decision moved onto driven nodes, with fewer logic events and options from long runs; cshunt 1e-16, the trapezoidal rule, chgtol and reltol 1e-3; estimated wiring in the comparator and the clock generator (5 of 24 stopped in ``signoff sim`` on the schematic, 2026-12-21). **Open**, in ``signoff/pending``
   * - DR15
     - the comparator decides on floating summer nodes
     - ordinary operation
     - clkc rises one gate before p1 falls, while the summer's bottom plates are driven; 2 um / 8 um summer gates and 50 fF hold capacitors on its x1 and x2 bottom plates against the StrongARM's turn-on kick
     - the loop check of DR10 at every corner
     - no decision misses outside the 2 mV band (DR10)
   * - DR16
     - a thin oxide in the bootstrapped switch sees 2 V
     - limits
     - the boost PMOS's gate follows the capacitor's bottom plate; an NMOS joins that plate to vin as p1d rises
     - ``benches/bootsw.sp`` prints every device's worst abs(Vgs) and abs(Vgd); row bootsw_oxide
     - static stress gone; 4 to 7 % above vdd during the p1d edges with the clock generator's estimated wiring (1.067 vdd at ss_cold). **Open**, in ``signoff/pending``
   * - DR17
     - the CMFB's reference sets the output common mode at full weight
     - limits
     - vbn made where the sinks balance (a replica or cascoded diode), refresh capacitors large against their switches' charge, integ2's Cs2 bottom plates shorted to each other in phi2
     - ``benches/startup.sp`` at every corner on the extracted integ1, with every common mode's final error
     - the sinks biased by a replica of one OTA half, integ2's Cs2 plates shorted in phi2 with 0.25 pF anchors, CMFB gates n 2 / p 4 um; the start-up row met in the CI run of 61611ec, 1.23 to 1.27 cycles at every corner, every common mode's final error within 4.3 mV (design notes). **Closed**
   * - DR18
     - the output common mode sits near the top of the OTA's range at 1.08 V
     - limits
     - the integrators' output common mode on a reference of its own at the centre of the worst corner's range
     - an OTA bench of gain against differential output at every corner; the model's SNDR with that curve
     - range1 with its output common-mode target stepped from 0.45 to 0.65 V at every corner (2026-12-23, design notes): at 0.60 V the ss_hot gain is 51.6 dB at a 0.2 V held swing, against at least 62.1 dB at 0.50 V and 58.3 dB at 0.55 V. The move to vcmo is not made. **Open**, in ``signoff/pending``
   * - DR19
     - the loop check does not see the first integrator's coefficient
     - ordinary operation
     - a row holds every x1 step against 0.25 (u - v) within a stated band; one Ci1 unit left out of the schematic as a planted fault
     - the loop bench's x1 row
     - rows loop_x1_misses and swing_x1_misses with a 5 mV band; the planted fault (one Ci1 unit short in schematic and layout alike, LVS passes) caught by loop_x1_misses with 32 to 34 misses; largest step error on the circuit 1.44 to 2.67 mV (CI run of a1abbed, 2026-12-23). **Closed**
   * - DR20
     - the CI run has no room left for the model and the logic
     - budgets
     - loop, startup and power at the dc bench's options; swing's options from runs at every corner; the longest runs first; fewer devices
     - the CI run's wall time and each bench's CPU time in the README
     - loop, startup and power at the dc options with the same figures; swing kept at reltol 1e-4; the extracted integ1's fingers merged (31 % less CPU a cycle); the swing row and model_swing read one run (the lock names ``swing.swing_err_pct``). CI of a1abbed: 6224 s, the dc runs ending at 85 minutes and the faults at 104 (README). **Open**, in ``signoff/pending``
   * - DR21
     - the integrating capacitors' bottom plates sit on the virtual grounds
     - ordinary operation (lesser)
     - the OTA output drives Ci's bottom plate, in the schematics and in integ1's array
     - integ1's DRC, LVS and extracted phase margin; noise1 on the extracted netlist
     - Ci turned on a branch (2026-12-23): integ1 signed off, stab, start-up, loop, dc at tt and the swing rows held at every corner; not landed, to go in with the output common mode's move, which redraws every trajectory too (design notes). **Open**, in ``signoff/pending``
   * - DR22
     - the SNDR row sits at the physical edge of the 1-bit loop with 0.5 pF, and the plan's noise target misses it
     - budgets
     - the budget corrected (at most 23 uV in band at tt, 22 uV at ss_hot); the noise power averaged over 16 fixed seeds; three recorded attempts at OTA1's noise, then the out-of-reach route
     - model SNDR at every corner, 16 seeds, with the single records' spread
     - 16 seeds taken, the spread printed; 4 against 16 seeds recorded at every corner (design notes). SNDR 69.65 (ss_hot) to 69.97 dB (ss_cold) over 16 seeds, single records 69.05 to 70.89 dB (CI run of a1abbed). No attempt at the noise recorded yet. **Open**, in ``signoff/pending``
   * - DR23
     - the model's block benches stand ideal parts in for the circuit
     - ordinary operation
     - step1 with two bootstrapped switches, the clock generator, the summer and the comparator's gates; the phase time and the DAC step read from step1; the switch's own device in stab1, noise1 and range1; comp through the integrators' output impedance; c1 and c2 from area and perimeter
     - the model's parameters and SNDR and SFDR at every corner before and after
     - kick 0.180 to 0.205 and slew 85.5 to 101.1 V/us at tt, phase 21.97 to 23.79 ns against a typed 23 ns, c1 8.007 against 8.143 (design notes); the model rows in CI on those benches. **Closed**
   * - DR24
     - the model reads the OTA's gain at the state before the step
     - ordinary operation
     - the virtual ground from the integral of dv/A(v) at the settled output and at the phi1 hold, three Newton steps
     - ``tests/test_model.py``: a tabulated cubic compression gives the charge balance's third harmonic within 0.5 dB (-70.52 against -70.42 dBc; the old form -61.50 dBc)
     - ss_hot SFDR 80.96 to 84.51 dBc over 16 seeds on the same parameters (design notes). **Closed**
   * - DR25
     - the agreement row cannot fail for a wrong loop, and its locked figure named a bench that does not exist
     - limits
     - the lock reads ``swing.swing_err_pct``; the swing post prints the largest per-cycle difference and its drift, held by a row of the project's own at 1.0 %
     - the self-replay test (0 %, 1.89 % with a 40 dB OTA1, 355 % with a 5 V/us slew); the swing bench at every corner
     - model_swing met, 0.53 to 2.36 % (CI run of a1abbed). The per-cycle row misses at every corner, 2.28 to 3.52 % against 1.0 %: the transistor integrator drifts 11 to 25 uV a cycle, which the model does not carry. **Open**, in ``signoff/pending``
   * - DR26
     - the decimator's benches never test the module that the flow builds
     - errors
     - the benches instance sinc3 with its defaults and compare every word from the first; the datasheet gives the alignment; the width-19 fault
     - ``dec_bench`` and its planted fault; scratch copies with WIDTH = 19 (1542 failures), RATIO = 32 (6168) and a comb reset to 1000 (3)
     - met, 0 failures in 3084 words, the width-19 fault 1542 failures (CI run of a1abbed); the check also found the flow's netlist blind to din (Yosys folded ``-WIDTH'(1)``), now fixed and benched on the final netlist. **Closed**
   * - DR27
     - the bootstrapped switch's edges still stress its oxide
     - limits
     - the edges ordered inside the switch with gate-at-vdd cascodes; the phases loaded with the gates they drive
     - the oxide row at every corner
     - not started. **Open**, in ``signoff/pending``
   * - DR28
     - the summer opens before the smallest decisions end at ss_cold
     - ordinary operation (lesser)
     - the summer's phi1 switches open one delay cell after p1d
     - the comparator bench through the summer at ss_cold
     - not started (``signoff/pending``)
   * - DR29
     - CI starts the runs in the order of the locked rows
     - budgets
     - the lock lists its rows longest run first
     - the README's table of run start and end times
     - the lock copied; the swing runs start at once and end at 33 minutes, CI 6224 s, the dc runs ending at 85 minutes and the faults at 104 (CI run of a1abbed). Done as planned, but CI stays above 80 minutes. **Open** as ``ci:wall_time`` in ``signoff/pending``
   * - DR30
     - the start-up figure stated without its reset hold
     - documents
     - the hold stated beside the figure
     - datasheet and README
     - 1.27 cycles settle under rst, held until phi2 of the ninth clock. **Closed**
