# knitpath: second-order delta-sigma modulator, IHP SG13G2

knitpath is a second-order, 1-bit, feed-forward switched-capacitor delta-sigma modulator for the
channel-select ADC of a zero-IF receiver. It samples at 20 MHz with an oversampling ratio of 64,
so its band is 156.25 kHz, and its full scale is +-0.5 V differential, set by the reference that
drives its feedback DAC. The input reaches the quantizer directly, so the signal transfer function
is unity and the noise transfer function (1 - z^-1)^2, and the integrators carry only shaped
quantization error. A sinc3 filter decimating by 64 turns the bitstream into 20-bit words at
312.5 kHz. The modulator uses sg13_lv MOS devices and cap_cmim capacitors only; the decimator
uses sg13g2_stdcell.

## Block diagram

     vinp,vinn --+----------------------------------------------+ u (feed-forward)
                 |                                              v
            [bootsw x2] -csp,csn-> [integ1] -x1-+----------> [summer] -cmp,cmn-> [comparator] -> dout -> [sinc3] -> 20-bit words
                p1d                    ^         +-> [integ2] -x2-+                   |
                                       +----------- DAC selects dacp, dacn <----------+
      clk -> [clkgen] - p1 p1d p2 p2d (+ complements), clkc          ibias -> [bias] - ib1, ib2

    x1[n+1] = x1[n] + 0.25 (u[n] - v[n])      integ1, Cs1/Ci1 = 0.5 pF / 2.0 pF
    x2[n+1] = x2[n] + 0.5 x1[n]               integ2, Cs2/Ci2 = 0.25 pF / 0.5 pF
    w[n]    = u[n] + 8 x1[n] + 8 x2[n]        passive summer, Cff : C1 : C2 = 25 : 200 : 200 fF
    v[n]    = sign(w[n])                      StrongARM comparator, dout = 1 for v = +1

The first integrator (integ1) is drawn; the other blocks are schematics with estimated wiring.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vinp, vinn | input | 0.6 V common mode, +-0.25 V a side at full scale | differential analog input, sampled on phi1 through the bootstrapped switches |
| vrefp, vrefn | input | 0.85 V and 0.35 V | DAC references; full scale is vrefp - vrefn |
| vcm | input | 0.60 V | signal and DAC common mode, integrators' output common mode |
| vcmi | input | 0.25 V | OTA input common mode and top-plate reference |
| ibias | input | 10 uA into the pin | bias current for both OTAs |
| clk | input | 20 MHz, 50 % duty, 0 to vdd | sampling clock; phi1 follows its high phase |
| rst | input | active high, 0 to vdd | holds the integrators and the clock generator in reset |
| dout | output | 0 to vdd, 10 fF load | bitstream, 1 for v = +1, valid mid-phi2 |
| vdd, vss | supply | 1.08 to 1.32 V | supply and ground |

The references, the common modes and the bias current come from outside the IP. The benches drive
each reference through 10 ohm.

## Operation

Each clock cycle has two non-overlapping phases of about 23 ns. In phi1 the input is sampled on
Cs1 (bottom plate through the bootstrapped switch on the delayed phase p1d), x1 on Cs2, and the
summer's bottom plates on u, x1 and x2. At the end of phi1 the comparator decides and sets dout
and the DAC latch. In phi2 Cs1's bottom plate moves to vrefp or vrefn by the decision, so integ1
integrates 0.25 (u - v), and integ2 integrates 0.5 x1.

After power-up, rst is held high while the supply ramps and until phi2 of the ninth clock after
the ramp. Every bench here ramps the supply from 0 over 100 ns and releases rst there, about 10
cycles after the supply reaches 90 %. While rst is high the reset switches tie the integrators'
outputs to vcm and their virtual grounds to vcmi, and the comparator's clock is held low, so the
modulator makes no decision while the references and common modes settle. The start-up row assumes
this reset: it counts from the supply at 90 %, the cycles under reset included, so its
figure is the settling under reset, not that of the running modulator. Every measurement here
discards the first 32 output bits after the release.

## Decimator

`rtl/sinc3.sv`, module `sinc3`, parameters WIDTH = 20 and RATIO = 64.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | the modulator's 20 MHz clock |
| rst_n | input | 1 | synchronous reset, active low |
| din | input | 1 | dout of the modulator: 1 counts +1, 0 counts -1 |
| dout | output | 20 | two's complement word, +-262144 at full scale |
| valid | output | 1 | high for one clock when dout holds a new word, every 64 clocks |

Three integrators at the bit rate and three combs at the word rate form the filter
(1 + z^-1 + ... + z^-63)^3, whose 190 coefficients h[i] sum to 64^3 = 262144. A word of 262144
corresponds to full scale, and 20 bits hold it without wrapping after long runs of ones or zeros.

Clock edges are counted from the first at which rst_n is high (edge 0), and s[n] is +1 or -1 for
the bit that edge n samples, with bits before reset taken as 0. Word m is

    dout = sum over i = 0 ... 189 of h[i] s[64m + 60 - i]

and is valid from edge 64m + 63, three clocks after its newest bit.

## Results

Every figure below is from the CI run of commit a1abbed on a clean clone (`bash .ci/run`,
`signoff run signoff/knitpath.toml`, 2026-12-23) at the four corners tt (1.2 V, 27 C), ss_hot
(1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). "Extracted" means the bench
simulated integ1's extracted layout (capacitance, fingers merged) with the other blocks as
schematics; "model" means the real-number model with parameters from block benches at the same
corner through the same netlists, with each block among its real neighbours.

| row | limit | worst | at | source | margin |
|---|---|---|---|---|---|
| bitstream mean error, +0.5 and -0.25 FS, typical | at most 0.02 FS | 0 | tt | extracted | 0.02 FS |
| bitstream mean error, every corner with mismatch (24 runs) | at most 0.03 FS | 0.0039 in the 18 runs that finish; 6 stop | | extracted | not met: 6 runs give no figure |
| first-integrator held swing, -2 dBFS, 78 kHz | at most 0.3 V | 0.210 V | ss_cold | extracted | 0.090 V |
| OTA1 phase margin, differential / common mode | at least 55 deg | 82.9 / 86.4 deg | ff_cold | extracted | 27.9 deg |
| OTA1 DC gain with its load | at least 50 dB | 60.3 dB | ss_hot | extracted | 10.3 dB |
| OTA2 phase margin, differential / common mode | at least 55 deg | 78.4 / 73.4 deg | ff_cold | schematic | 18.4 deg |
| OTA2 DC gain with its load | at least 50 dB | 66.7 dB | ss_hot | schematic | 16.7 dB |
| start-up to settled common modes, rst held until phi2 of the ninth clock after the supply ramp | at most 32 cycles | 1.27 cycles (the common modes settle under reset) | ss_hot | extracted | 30.7 cycles |
| power, bias included | at most 1.6 mW | 0.660 mW | tt | extracted | 0.94 mW |
| SNDR at -3 dBFS, 19.38 kHz, 16 seeds | at least 70 dB | 69.65 dB (tt 69.71, ss_cold 69.97, ff_cold 69.84) | ss_hot | model | **-0.35 dB, not met** |
| SFDR at -3 dBFS | at least 78 dBc | 84.40 dBc (tt 84.92, ss_cold 84.88, ff_cold 85.02) | ss_hot | model | 6.40 dBc |
| model against transistors, held swing | at most 10 % | 2.36 % (ss_hot 1.47, ss_cold 0.53, ff_cold 1.47) | tt | model replaying the extracted run | 7.64 % |
| decimator words differing from the reference | 0 | 0 of 3084 | | RTL, Icarus | |
| decimator words after reset with an unknown bit | 0 | 0 of 300 cycles | | RTL, Icarus | |
| decimator route violations | 0 | 0 | | stock OpenROAD flow | |
| decimator setup slack, slow / fast | at least 0 | 18.80 / 20.69 ns | | stock OpenROAD flow, 5 % derate | 18.80 ns |
| decimator hold slack, slow / fast | at least 0 | 0.433 / 0.182 ns | | stock OpenROAD flow, 5 % derate | 0.182 ns |

The stretch rows are missed: SNDR (74 dB) at every corner, SFDR (85 dBc) at every corner but
ff_cold (85.02 dBc). The thermal part of the SNDR is an estimate from `.noise` on static phases,
applied per sample with seeded noise, and the noise power is averaged over seeds 1 to 16 (single
records 69.05 to 70.89 dB). The model's SNDR without its noise is 69.87 to 70.47 dB, about the
ideal loop's figure at the same tone. The swing bench replays the model's first integrator on the
transistor run's own input and bits from cycle 32. Cycle by cycle the two differ by at most 2.28
to 3.52 % of the transistors' peak, because the transistor integrator drifts 11 to 25 uV a cycle,
which the model does not carry. The flow's final netlist gave no wrong word of 3084 under the
decimator bench. The model at 85 C and 1.08 V with the kit's small capacitors (`make
hot-small-caps`, a corner the sign-off does not pair, on a1abbed, 2026-12-23) gives 69.72 dB and
84.89 dBc.

## Power and area

| item | figure | source |
|---|---|---|
| modulator power, 1.2 V, tt, bias current included | 0.660 mW | extracted, CI run above |
| integ1 area, drawn | 122.0 x 161.2 um (19,665 um2) | layout |
| rest of the modulator | not drawn | |
| decimator area, standard cells placed and routed | 21,902 um2 at 45 % utilization | stock OpenROAD flow, `python3 -m knitpath.flow` on the merged RTL, 2026-12-23 |
| decimator power at 20 MHz | 0.23 to 0.35 mW by the flow's report at its default switching activity | estimate |

## Unmet rows

| row | figure | reason |
|---|---|---|
| bitstream mean error with mismatch | 6 of 24 runs stop; the others 0 or 0.0039 FS | ngspice stops with "timestep too small" at the comparator's decision or a clock edge; three recorded attempts |
| SNDR at -3 dBFS | 69.65 to 69.97 dB | the 1-bit loop's quantization noise alone gives about 70.5 dB at the test tone, and kT/C of both phases on 0.5 pF brings a noiseless OTA to 70.04 dB at 85 C, so OTA1's thermal and 1/f noise and phi2's excess (20 to 30 uV in band against about 7.5) take the rest; the three recorded attempts at OTA1's noise are still to come |
| model against transistors, cycle by cycle | 2.28 to 3.52 % against 1.0 % | the transistor integrator drifts 11 to 25 uV a cycle, which the model does not carry |
| bootstrapped switch oxide stress | 1.036 to 1.067 x vdd | a device sees 4 to 7 % over vdd during the edges of p1d |
| integ1 in-band noise at the crossings | 28.4 to 38.4 uV against 28 uV | OTA1's 1/f noise; chopping is not built into the product |

## Plots

The model's output spectrum at -3 dBFS, 19.38 kHz (bin 127 of 2^17, seed 1):

![spectrum](plots/spectrum.png)

The model's SNDR against input level at 19.38 kHz:

![SNDR against level](plots/sndr_level.png)

The model's dc transfer error over 4096 cycles:

![dc transfer](plots/dc_transfer.png)

The first integrator's output over the swing row's 256 cycles (transistors, integ1 extracted):

![x1 swing](plots/swing_tt.png)

integ1 as drawn:

![integ1 layout](plots/integ1_layout.png)

The three model plots come from `python3 -m knitpath.sweep` (what `make sweep CORNER=tt` runs) on
the parameter file of the model's tt run in the CI run above, one seed a record (2026-12-23).
SNDR is 69.30 dB in this single record at -3 dBFS (69.22 at -5 dBFS) and falls to 37.3 dB at
0 dBFS, where the loop overloads. Over tone frequency at -3 dBFS it stays between 68.1 and
70.6 dB from 4.7 to 155.8 kHz. The dc transfer error stays within 0.0003 FS over +-0.95 FS. The
swing plot is from the swing run at tt of the CI run above (`python3 -m knitpath.plots swing`),
and the layout from `make layout-png`.
