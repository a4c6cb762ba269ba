# Design notes

Each entry is a failure met while building the circuit or its benches, with its cause and the fix.

## Bias

**PMOS trim switches with their well at AVDD.** With the source at VBPU (about 1.7 V), body effect left the switch unable to pass 5 µA, so the 5.12 µA leg gave 3.4 µA. Tying the well to the branch node instead forward-biased the off switch's drain junction whenever its leg was dumped to AVDD. Each leg now has an NMOS switch into its branch and a PMOS switch to AVDD, both gated by the one AVDD-level enable.

**Narrow trim legs came out short.** Legs scaled down to 0.4 µm width were 10 to 20% low from narrow-width effects. Every leg is now built from one 0.8 µm by 40 µm finger, with series stacks for the fractional bits.

**Mirrors below VDSAT.** The NMOS mirrors first sat at 0.57 V against a VDSAT of 0.59 V, and the master PMOS at 0.43 V against 0.51 V. The VNC diode went from 12 µm to 18 µm long and the VPC diode from 6 µm to 10 µm, which leaves about 0.2 V of margin at tt.

**Binary reference cascode in triode.** The binary reference units ran through a PMOS cascode XPRB on VBC, like the unary ones. Its margin above VDSAT was -0.099 V at tt and -0.344 V at fast in the transfer bench (headroom row missed), because VBPB sits only VSG = 1.0 V below AVDD at 1 µA a unit and the cascode, body at AVDD, needed 1.4 V of VSG: at fast its source sat 0.03 V above its drain. No gate voltage on VBC can fix it, and the array's binary drains sit 1.16 V below AVDD, above VSG, so no cascode can bring the reference drains level with them either. XPRB is gone and the binary reference units are diode connected (csa's RB port joins VBPB at the top level). Their drains now sit at VSG, nearer the array's than before. Transfer bench after the change, plain runs on the extracted csa: reference margin 0.319 V at tt, 0.293 V at slow and 0.201 V at fast (now set by the unary cascodes XPRU), partition step -0.0327, -0.0304 and -0.0353 LSB.

**Output noise over budget.** `benches/blocks/noise_check.sp` holds bias, the schematic csa and 67 steer cells with every channel on IOUTP (code 1023), trims at G=32 and U=16, into 500 Ω and 10 pF, and runs `.noise` from 20 Hz to 20 kHz on the sparse solver. The load's own noise is left out (`noisy=0`). Its impedance is 500 Ω to within 2e-7 up to 20 kHz, so the integrated output voltage divided by 500 Ω is the output current noise. `benches/noise_contributors.py` ranks the per-device totals that ngspice writes, taking the array units of one role and the 67 steer cells together. The deck also checks that the kit's poly resistor makes noise: the rppd termination on IOUTN gives 1.00 of the thermal noise of its own AC impedance.

Run on the circuits of commit 33e97c4 with the master PMOS at 96 µm by 12 µm, the deck gave 22.56 nA rms at tt, of which 19.5 nA was flicker and 11.3 nA white noise. The 16 unary reference quarter units alone gave 15.26 nA at tt and 16.15 nA at ff, so no bias, however quiet, could bring the total below 16 nA with margin, and their number had to grow. Each unit's noise reaches the output multiplied by 252/N, and N units add in power, so the reference's share falls as 1/√N. About half of the bias noise was white. XN0 alone gave 6.1 nA of channel thermal noise, which its gate area does not change, because a 16 µA diode at a gm/ID of 2.45 V⁻¹ sets it and the headroom at AVDD 2.9 V sets that gm/ID. Area alone was therefore not enough for the rest of the chain either. These changes were made:

- The unary reference is 64 quarter units (256 µA), 16 in each quadrant, on a 22 by 16 grid. The sequence was derived again (`python3 -m ampexcite.sequence`, optimised local search 0.0209 LSB), `circuits/csa.sp` was written again (`python3 -m ampexcite.csa_netlist`), and `signoff run signoff/csa.toml` passed (DRC, LVS, drawn order 0.0209 LSB and the layout fault). The unary sink, its trim legs and the XPRU cascodes grew 4 times, and the largest trim switches in proportion to their current.
- The master current is 128 µA instead of 64 µA, which halves the relative white noise of XNGB, XPM, XPO and XNU.
- Every device on IREF is built from 0.8 µm by 80 µm fingers, which gives XN0 4 times its gate area at the same VDSAT. With XN0 alone at 80 µm, full scale at nominal trims moved by 0.53% between ss at -40 C and ff at 125 C, against 0.06% with matched fingers, so the mirrors on IREF follow the diode.
- XPM and XPO are 384 µm by 24 µm, 4 times the area at the same current density.

Contributors at tt, with their share of the output noise power (`make blocks`, and the same deck on the circuits of commit 33e97c4 for the first columns):

| Device | Before | Share | After | Share |
|---|---|---|---|---|
| Unary reference quarter units (16, then 64) | 15.26 nA | 45.8% | 7.63 nA | 33.1% |
| XN0, IREF diode | 8.90 nA | 15.6% | 7.16 nA | 29.1% |
| XPO, master mirror output | 7.55 nA | 11.2% | 3.52 nA | 7.0% |
| XPM, master mirror diode | 7.55 nA | 11.2% | 3.52 nA | 7.0% |
| XNU, VNU diode | 4.87 nA | 4.7% | 3.53 nA | 7.1% |
| XNUB, unary reference sink | 4.60 nA | 4.2% | 2.45 nA | 3.4% |
| XNGB, master sink on IREF | 4.35 nA | 3.7% | 2.63 nA | 3.9% |
| 252 unary quarter units | 3.85 nA | 2.9% | 3.85 nA | 8.4% |
| Total | 22.56 nA | | 13.27 nA | |

After the change 9.8 nA of the total is flicker and 8.9 nA white noise. The totals at the corners are below:

| Corner | Before | After | Command |
|---|---|---|---|
| tt, 27 C, 3.3 V | 22.56 nA | 13.27 nA | `make blocks` |
| ss, -40 C, 3.0 V | 21.27 nA | 12.44 nA | `make noise-ss` |
| ff, 125 C, 3.6 V | 23.74 nA | 14.00 nA | `make noise-ff` |

The rows that were met still hold, each run once at one corner on the extracted csa:

| Run | Figures |
|---|---|
| `signoff sim signoff/ampexcite.toml transfer --corner tt --samples 0` | DNL 0.0308 LSB, INL 0.0304 LSB, full scale 1021.7 µA, headroom 0.322 V, off switch 0.629 V, held-out 0.0002 LSB, trims G=31 and U=16 |
| `signoff sim signoff/ampexcite.toml ripple --corner tt` | AVDD 0.124 LSB, DVDD 0.0011 LSB, AVDD at 125 C 0.130 LSB |
| `signoff sim signoff/ampexcite.toml ripple --corner slow --at temp=125` | AVDD 0.142 LSB, DVDD 0.0011 LSB |
| `signoff sim signoff/ampexcite.toml step --corner tt` | settling 39.6 ns, glitch 6.63 fC, no early moves |
| `signoff sim signoff/ampexcite.toml sine --corner tt` | error 0.0130 LSB, power 5.33 mW |
| `make blocks`, `headroom_check.sp` | worst margin 0.137 V (XNGC5 at 125 C), ss and AVDD 2.9 V |

The change costs 320 µA more from AVDD. Power at tt rose from 4.21 mW to 5.33 mW, within the 8 mW row but above the plan's 5 mW budget. The HV gate area of bias rose from about 21,900 µm² to 91,800 µm², and the drawn csa is now 172 µm by 107 µm. The capacitance from VBPU to AVSS is about 0.09 pF, from the operating-point junction and overlap capacitance of XNUBC and the trim switches, the 40 fF wire load and 9 fF of extracted wiring, within its 2 pF budget. The devices added on IREF are NMOS with their gates over AVSS and their drains on cascode sources, so the IREF capacitance to AVDD is unchanged; it was not measured. The larger reference changes the architecture's unary reference of 16 quarter units. The change was reviewed by reading its diff and the runs above, and is case M2 of the design review. The noise of the clocked circuit is an estimate from `.noise` on the DC operating point at code 1023.

## Unit array and sequence

**Headroom claim.** The first netlist comment said the long channel keeps VDSAT low. The unit measures about 0.5 V of VDSAT and needs 0.64 V across it to stay within 1% of its saturated current. The comment now gives those figures, and VBC is set from them.

**Routing tracks in the pitch.** The first pitch allowed 8 drain tracks a half column, but every drain runs to the top edge, which needs 16 a column. The pitch of 7.0 µm counts 8 each on Metal2 and Metal4.

**Drawn pitch.** The kit's PCell draws the channel along x, so the drawn unit site is 7.0 µm by 3.9 µm and not the 7.0 µm by 9.0 µm of the estimate. The pitch in `ampexcite/sequence.py` is now the drawn one, and the sequence was derived again for it (`python3 -m ampexcite.sequence`): optimised local search 0.0176 LSB, Q² random walk 0.0937, row-column 0.2252, hierarchical 0.4506, raster 0.4464. `circuits/csa.sp` was written again from the new placement, without its estimated wire loads.

**Metal minimum area.** The first drawing had short Metal2 and Metal4 stubs at the vias, which broke the kit's minimum-area rules M2.d and M4.d. The stubs are now drawn to the minimum area.

**AVDD drop across the array.** With the source grid on Metal1 and Metal3 alone the AVDD drop across the array, estimated from the drawn widths, came to 4.4 mV. Metal5 stripes over the columns bring it to 0.13 mV.

**Baseline won ties.** With a linear gradient alone every mirrored order scores zero, and the raster order was chosen because it came first. The raster order is now scored last.

## Switches, latches and clock

**Corner selection with `.if`.** Wrapping `.lib` lines in `.if` and `.elseif` made ngspice read every branch, so an `mos_ss` device at -40 C gave 414 µA instead of 331 µA. The block check decks carry one set of model lines, edited for each corner.

**Long clock check.** The 67-channel clock check took 8.5 minutes with the SPARSE solver. With KLU and a 10 ps print step it takes about 2 minutes, with the same results at tt.

## Top level and benches

**A node named like the corner parameter.** With `.param dvdd` from the corner, the DVDD net on the long `switch_array` instance line inside `ampexcite` became an unconnected node named `{dvdd}`, so the clock driver and every latch sat unpowered and the step bench showed a flat output. The digital supply of `ampexcite` is written VDDD in the subcircuit. The pin is still DVDD in the documents.

**Icarus ports wider than 32 bits.** Under d_cosim, Icarus placed the bits of the 63-bit thermometer port out of order, so code 19 lit line 32 instead of line 1. The benches wrap the logic in `benches/logic_cosim.sv`, which splits the lines into ports of 32 bits at most.

**Reset from time 0 in Icarus.** The first run of the logic bench counted 2 failures at the first check, because the bench held RST_N low from its declaration. An initial value gives no falling edge, so the asynchronous reset never acted and both registers stayed X until the first clock. The bench and the reset test now drive RST_N low after time 0. The RTL needed no change.

**DC sweep through the latches.** In a DC sweep of the whole circuit every latch that flips sends Newton's method into dynamic gmin stepping, about 550 iterations or 5 s a code, so 1024 codes would take 80 minutes a run. A transient sweep took 3.7 s a code. The `transfer` bench therefore solves four operating points (codes 0, 511, 512 and 1023) and builds every code from the 67 channel currents, each linear in the voltage of the output that it is steered into. The bench prints the difference between built and simulated outputs at those four codes (`superposition_error_lsb`), which was 0.0004 LSB at tt.

**Singular-matrix warnings.** The first transfer bench failed on ngspice's warning "singular matrix: check node ...#NOI" during gmin stepping, although the operating point then converged. The bench now fails on errors, time-step failures and operating points that could not be found, and on any missing value.

**Transient step limit.** The first step deck gave ngspice a print step of 50 ps and a largest step of 0.5 ns, and the first sine deck a print step of 1 ns with no largest step, which ngspice then takes as the print step. The step bench ran past 25 minutes at the slow corner and the sine bench past 20 minutes for 64 samples. The decks now give 1 ns and 2 ns print steps with largest steps of 5 ns and 10 ns, and the sine plays 32 samples, one whole period of the full-scale sine.

**Power figure name.** The sine deck printed its power as `power`, which no row reads, so the power row found no figure. The deck now prints `power_mw`.

**One ngspice process a trim setting.** The transfer bench started four to six ngspice processes a run, each loading the kit and redoing the gmin stepping, about 144 s a run. It now keeps one ngspice session a die in pipe mode (`ngspice -p`) and alters the trim and code sources between operating points. Switching temperature and supplies in one session gave the same code-1023 current as a fresh run to 10 digits (1.0245740953 mA, tt die at 125 C, 3.6 V and 1.32 V). A plain run now takes 60 to 110 s.

**Operating points that ended in NaN.** From zero, the Newton steps of gmin stepping drove IOUTN far past the supplies at some codes, the r3_cmc termination warned of its voltage limit, and the point ended in NaN or no solution. The bench now starts both outputs at half scale with a nodeset, runs `optran` so that a point with no solution fails at once, loads the die again with the bias node voltages of its first solved point as nodesets, tries a missing point again with the tolerances three times looser and three times tighter, and last reaches it by a DC sweep of the code from a code that converged. A code that none of these reach is listed and fails the run.

**The sweep past the bench's time limit.** All 1024 codes on 7 sessions took 38 minutes, past the transfer bench's 20 minutes, so the records configuration `benches/records.toml` raises the patience fourfold. Its first sample-2 run stopped because a die whose last point came from the store was left without its load; the bench now keeps it.

## Held-out codes, sweep and recorded runs

**Full sweep.** `make sweep` at commit 748d566, before the bias change of the hot low supply: tt, mismatch sample 1, extracted csa, trims G=27 and U=18, 7 sessions, 38 minutes of wall time and 220 CPU-minutes. Every code found its operating point (6 after a retry with other tolerances). The largest difference between the simulated codes and the built transfer was 0.0004 LSB (`sweep_error_lsb`); DNL and INL from the sweep were 0.0905 and 0.2418 LSB against 0.0905 and 0.2419 LSB built. The sweep was not run again after the bias change, which moved the plain tt DNL from 0.0278 to 0.0307 LSB.

**Held-out codes.** The plain transfer run at each corner simulates codes 15, 16, 767 and 768. At commit 9ad6078 the largest difference from the built transfer was 0.0001 LSB at tt, 0 at slow and 0.0162 LSB at fast (`signoff sim signoff/ampexcite.toml transfer --corner C --samples 0`).

**Ripple with the clock running.** `make -j2 ripple-clock` at commit 788f67a, before the bias change: tt, one 10 kHz period a supply after the settling period, the logic replaced by DC sources at code 1023 and CLK running at 3.2 MHz from a PWL source. AVDD ripple 0.127434 LSB running against 0.128359 LSB held (difference -0.00093 LSB); DVDD ripple 0.0011173 against 0.0011188 LSB. The two decks took 69 CPU-minutes. Holding the clock therefore hides no clock-driven error at the figure's resolution, and CI keeps the held clock.

**Clock edges stepped over.** The first clock-running deck drove CLK from a PULSE source, and with a largest step of several nanoseconds ngspice stepped over some edges. The decks now drive CLK from a PWL source and fail a run whose logged clock misses an edge. XSPICE forces `trtol` to 1, so the step limit comes from the largest step alone.

**Carry glitch.** The glitch figure integrates |IOUTP - ideal step through 500 Ω and 10 pF| from the latches opening over two cycles, from the raw points of the step run. The linearised grid of the print step gave 7.0 fC where the raw points give 6.77 fC, so the bench reads the raw points. Step bench at commit 9ad6078: 6.93 fC at tt (5.87 fC net).

**Shorter sine.** The sine bench plays 8 samples with a largest step of 40 ns. Against the 32-sample run at tt its error was 0.013193 LSB against 0.016109 LSB, power 4.17906 mW against 4.17810 mW, in 244 s against 1044 s (before the bias change). A planted fault on the shorter run still gave 12.47 LSB.

**Bias at the hot low supply.** At ss, 125 C and AVDD 3.0 V the ripple trough takes AVDD to 2.9 V. VBC fell to 0.4 V, below the 0.76 V VDSAT of the sinks that mirrored IREF, and the AVDD ripple was 0.424 LSB with a 17% second harmonic. The PMOS cascode gate sinks now mirror a wide diode of their own (XNL, VNL), the VNU-side mirrors run at half the current density under a cascode gate of their own (XNVK, VNK), the NMOS cascodes are four times wider, and the master PMOS is 96 µm by 12 µm for lower flicker noise. `benches/blocks/headroom_check.sp` (ss, AVDD 2.9 V, -40, 27 and 125 C, 195 device checks) gives a worst margin of 0.140 V (XNGC5 at 125 C). Ripple at ss and 125 C (`signoff sim signoff/ampexcite.toml ripple --corner slow --at temp=125`, commit 9ad6078): 0.144 LSB on AVDD, 0.0011 LSB on DVDD; at tt 0.128 and 0.0011 LSB. Sine at tt: 0.0150 LSB, 4.210 mW. Step at tt: settling 39.6 ns.

**Tighter tolerances.** `make transfer-reltol` at commit 9ad6078 (tt, no mismatch sample, reltol 1e-7, abstol 1e-14, vntol 1e-8) gave the same figures as the run at reltol 1e-6 to the printed digits: trims G=31 and U=16, partition step -0.0327 LSB, DNL 0.0307 LSB, INL 0.0303 LSB, full scale 1021.987 µA, held-out difference 0.0001 LSB.

## Crossings

`make crossings` at commit 6b21f9d (after the noise change, with the 64-unit reference), on the extracted csa, no mismatch samples, on 8 cores. The corners are in `benches/records.toml`; the cold crossing, ss at -40 C with 3.0 V and 1.08 V, is the locked slow corner and runs in CI. Every row held at every crossing:

| Crossing | Process, AVDD, DVDD, temperature, passives | DNL, INL (LSB) | Full scale | Held-out | Headroom | Off switch | Settling | Glitch | Ripple AVDD, DVDD (LSB) |
|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | ff, 3.0 V, 1.08 V, 125 C, bcs | 0.0366, 0.0364 | 1021.6 µA | 0.0151 LSB | 0.210 V | 0.541 V | 39.5 ns | 5.23 fC | 0.135, 0.0012 |
| fast_slow_passives | ff, 3.6 V, 1.32 V, 125 C, wcs | 0.0368, 0.0366 | 1022.1 µA | 0.0192 LSB | 0.200 V | 0.728 V | 39.5 ns | 6.86 fC | 0.127, 0.0015 |
| slow_fast_passives | ss, 3.0 V, 1.08 V, -40 C, bcs | 0.0315, 0.0310 | 1024.0 µA | 0 LSB | 0.297 V | 0.442 V | 39.8 ns | 6.18 fC | 0.118, 0.0010 |
| slow_hot | ss, 3.0 V, 1.08 V, 125 C, wcs | 0.0312, 0.0308 | 1023.9 µA | 0.0115 LSB | 0.333 V | 0.461 V | 39.9 ns | 5.89 fC | 0.142, 0.0011 |

The run also played the `ripple_avdd_hot` row at 125 C on each crossing; ss with bcs passives at 125 C gave 0.142 LSB. The step bench's clock delays were 0.24 to 0.49 ns to CK and 1.60 to 2.71 ns to CKD, the latest at slow_hot (ss, 125 C, DVDD 1.08 V), which is later than the 2.07 ns of the locked slow corner at -40 C. The SDC takes its late CKD latency from slow_hot, because the flow's slow Liberty corner is at 125 C. The block check decks in `benches/blocks` carry one set of model lines each and were not run at the crossings; the whole-DAC benches above hold every block as transistors. An earlier run at commit 9ad6078, before the noise change, gave figures within 0.004 V of headroom and 1.1 fC of glitch of these.

## Model

**One die in two decks.** The model takes its die from `benches/die_blocks.py`, a deck that instantiates bias and then csa first, from the netlist and seed of the whole-circuit run, and meters each csa port into its own steering cell, every channel on IOUTP. The kit draws each device's mismatch in instance order, so this deck draws the same die, and the port nets read the extracted array as well as the schematic. The transfer bench compares five sources between the two. At tt with samples 1 and 2 (`signoff sim signoff/ampexcite.toml transfer --corner tt --samples 2`, commit 12c73d7) they agreed within 1.7e-5 of the source current, against about 3e-3 for another die, and the model's INL agreed with the transistors' within 0.0012 and 0.0014 LSB. The model bench's own trim picked the same codes as the transistors' on both dies. In the first whole run with the model (`.ci/run` on a clean clone of commit dd69f5b) the five sources agreed within 2.8e-5 at tt, 3.0e-5 at slow and 9.0e-5 at fast, where leakage at 125 C differs between the two decks, and the model's INL agreed within 0.0070 LSB over the 23 samples that ran. The check had failed at 1e-4, too close to the fast figure, and now fails beyond 5e-4, about a fifth of the difference between two dies.

**A die with no first operating point.** In that run the transfer bench found no operating point at all for tt sample 4 after the noise change: gmin stepping ended in NaN at code 511 under every tolerance, source stepping failed as well, and a transient operating point ran 9 minutes and failed. The block deck of the same die converged in 4 s. A die whose first point fails is now loaded again with the bias node voltages of its block runs as nodesets, and then converged in one operating point.

**.noise stopped without an AC value.** In the block deck `.noise` ended with "too many iterations without convergence", although `op` and `ac` of the same deck converged. It runs once the input source IREF carries `ac 1`. The deck also leaves out KLU, which breaks `.noise`.

**A supply absent in DC.** The first odd-input run held IREF at 16 µA with AVDD at 0 V, and the operating point found no solution at any tolerance or from a neighbouring code. IREF comes from an AVDD-referenced source, so the bench now turns it off with AVDD and starts that case on a die loaded afresh; it then converged at once.

**Harmonics in the band.** The model plays 821 cycles in 2^18 samples at 3.2 MS/s (10.022 kHz), a number of cycles prime to the record, so the quantization error spreads over the whole spectrum. The second harmonic lies at 20.04 kHz, above the band, and no alias of harmonics 2 to 10 falls into 20 Hz to 20 kHz, so the SNR's noise holds every in-band bin but the tone. An ideal 10-bit transfer gives 80.25 dB (35 nA of quantization noise), which `tests/test_model.py` checks.

**Yield record.** `make yield YIELD_CORES=4` at commit 9ee05ff (before the noise change of the bias): the transfer at tt on 64 mismatch samples, then `benches/yield_record.py`, which takes the unit spread of those dies from their block runs and draws 1000 model dies from it (seed 1), trimmed with the design's trim steps. The unary sources spread by 0.167% and the binary bits by 0.69%, 0.40%, 0.31% and 0.20% (bit 0 to bit 3).

| | Dies | DNL mean, sigma, largest | INL mean, sigma, largest |
|---|---|---|---|
| Transistors | 64 | 0.083, 0.017, 0.144 LSB | 0.172, 0.045, 0.308 LSB |
| Model | 1000 | 0.081, 0.016, 0.133 LSB | 0.185, 0.054, 0.380 LSB |
| Model with the sequence's gradients | 1000 | 0.085, 0.015, 0.145 LSB | 0.188, 0.056, 0.444 LSB |

Every model die met DNL within 0.5 LSB and INL within 1 LSB, with and without the gradients (1% linear at a random angle a die and 1% radial), so the model's yield against the specification is 1000 of 1000. The 64 transistor dies met both as well. A run of 300 transistor dies was not made.

## Logic flow

`flow/flow.py` runs the kit's stock OpenROAD flow on `ampexcite_logic` (synthesis, floorplan, placement, clock tree, routing and finish) in the run folder it is given, then loads the routed design once more at the slow and fast Liberty corners with `flow/constraint.sdc` and the flow's extracted parasitics, and writes `logic_report.txt` there. `make flow` runs it into `build/flow`, and the `flow` bench of `signoff/ampexcite.toml` runs it in the sign-off run folder.

### Constraint figures

The clock latencies are measured from the CLK pin's rising edge at half DVDD, averaged over the 13 rising edges after reset. The values below come from step runs at commit b72fc0f, with the fault hold's NOR gate in the clock driver, which made CK about 15 to 35 ps later than before. Over those edges they spread by less than 4 ps. Adding them left the step bench's other figures where they were (settling 39.93 ns at slow and 39.39 ns at fast, glitch 6.35 fC and 7.20 fC, no early moves).

| SDC value | Figure | Command that printed it |
|---|---|---|
| CK latency, early | 0.258 ns | `signoff sim signoff/ampexcite.toml step --corner fast --out build/step_fast` (`ck_delay_ns`) |
| CK latency, late | 0.530 ns | `signoff sim signoff/ampexcite.toml step --corner slow --out build/step_slow` (`ck_delay_ns`); 0.527 ns at slow_hot |
| CKD latency, early | 1.604 ns | the fast step run (`ckd_delay_ns`) |
| CKD latency, late | 2.739 ns | `signoff sim benches/records.toml step --corner slow_hot --samples 0` (ss, 125 C, DVDD 1.08 V; `ckd_delay_ns`); 2.107 ns at the locked slow corner |
| Latch hold time after CK rises | -0.094 ns, taken as 0 | `benches/blocks/clock_check.sp` copied to `build/blocks_fast` with the fast model lines (ff, bcs, 125 C, 3.6 V and 1.32 V), `ngspice -b` |

The same clock check at the fast corner gave 0.243 ns from CLK to CK, 1.613 ns from CLK to CKD (its CKD load is 20 flip-flop clocks, the step bench's is 50 fF) and the same hold time for D rising and falling, on its 50 ps scan. The clock check was not run again with the fault hold, which does not change the latch. The decoder outputs must therefore hold until 0.830 ns after the CLK edge (CK's late latency plus 0.3 ns).

D is constrained with an input delay of 0 ns minimum and half a period maximum against the CLK pin, so the input register's own clock tree counts against D's hold. The reset release is held between 10 ns and half a period after a CLK edge, which keeps recovery and removal timed on both registers.

### First run

`signoff sim signoff/ampexcite.toml flow --out build/flow` on one core, 120 CPU-seconds for the flow and its report:

| Figure | Slow (1.08 V, 125 C) | Fast (1.32 V, -40 C) | Printed |
|---|---|---|---|
| Worst setup slack | 1.085 ns | 1.381 ns | `setup_slack_ns = 1.0847` |
| Worst hold slack | 0.336 ns | 0.112 ns | `hold_slack_ns = 0.1122` |
| Power | 7.83 µW | 11.8 µW | `power_uw = 11.8` |
| Routing DRC and antenna violations | | | `violations = 0` |

Power is OpenSTA's report with every D bit toggling once in two cycles, the reset held and both clocks at 3.2 MHz. The worst setup path is the same-edge transfer, which `report_checks -from [all_registers -clock clk] -to [all_registers -clock clk_late]` shows checked against CKD's rising edge at 0 ns for setup and at -312.5 ns for hold (slack 310.5 ns). The largest hold padding on any path is one sg13g2_dlygate4sd3_1 on a D input, 0.56 ns at slow and 0.23 ns at fast (`hold_padding_ns`).

The shortest path to a decoder output at the fast corner runs from the clk_late pin to `bin[1]` in 0.319 ns (clock tree 0.161 ns, clock to Q 0.105 ns, output buffer 0.053 ns; `shortest_output_ns`). That is longer than the 0.15 ns that `benches/harness.sp` gives the logic in d_cosim, so the transient benches see a faster logic than the flow builds.

Note that the Liberty corners and the analog corners differ in temperature (the analog slow corner is ss at -40 C, the Liberty slow corner 125 C). The latencies are fixed numbers in the SDC, so one path can see CKD's fast latency against a clock tree at the slow corner, which is pessimistic. One extraction serves both corners.

### Failures met

**Worst slack by corner.** The first report script called `report_worst_slack -corner`, which this OpenROAD does not take (STA-0562), and the run stopped. The report now runs `report_checks` on each scene with one path a group, and the flow takes the smallest slack. Each slack must carry the sign that its MET or VIOLATED says.

**Summary line read as the arrival.** The first parser read every `data arrival time` line of a path, including the summary's negated copy, and failed the run. It now takes the first one.

**Hold at the D pins.** With D held to 0 ns at the pin, the input register's clock tree (0.16 ns at fast, 0.36 ns at slow) left every D bit 0.24 ns short of hold after the tree was built. The repair after the tree inserts one delay gate on each D input, and the margin HOLD_SLACK_MARGIN of 0.05 ns leaves 0.11 ns of hold slack at fast.

## Open-output protection

### The hazard without protection

`signoff sim benches/records.toml odd_inputs --corner tt,slow,fast -j 3` on the circuits of commit e9f332c, each case a DC operating point of the whole analog core with the latches transparent and the code held on their inputs, so the protection cannot act. The load is 1 GΩ for an open IOUTP, 1 mΩ for a short to AVSS, and a bench resistor of 1 mΩ joins IOUTP to AVDD for the short to AVDD. The oxide figure is the largest gate-source or gate-drain voltage of any LV switch (the body is the common node, so gate to body is the gate-source figure).

| Case | Code | tt: IOUTP, IOUTN, oxide | slow: IOUTP, IOUTN, oxide | fast: IOUTP, IOUTN, oxide |
|---|---|---|---|---|
| IOUTP open | 1023 | 1.665, 0.512, 1.666 V | 1.653, 0.558, 1.653 V | 1.644, 0.471, 1.644 V |
| IOUTP open | 0 | 0.173, 0.512, 1.027 V | 0.029, 0.558, 1.051 V | 0.508, 0.471, 0.847 V |
| IOUTP shorted to AVSS | 1023 | 0, 0, 1.200 V | 0, 0, 1.080 V | 0, 0, 1.320 V |
| IOUTP shorted to AVSS | 0 | 0, 0.512, 1.200 V | 0, 0.558, 1.080 V | 0, 0.471, 1.320 V |
| IOUTP shorted to AVDD | 1023 | 3.300, 3.245, 3.300 V | 3.000, 2.952, 3.000 V | 3.600, 3.542, 3.600 V |
| IOUTP shorted to AVDD | 0 | 3.300, 3.245, 3.270 V | 3.000, 2.953, 2.973 V | 3.600, 3.542, 3.569 V |

An open IOUTP at full scale rises until the off switches carry the current to IOUTN, so every common node and IOUTP sit near DVDD plus a threshold and every on switch holds that voltage from gate to source. At code 0 an open IOUTP floats at a level set by leakage and no switch sees more than DVDD. A short to AVSS is a normal code with no output voltage, and the largest oxide voltage is DVDD, from an off switch's gate to its drain. A short to AVDD forward-biases the IOUTP switches' drain junctions into their n-wells, lifts every common node and IOUTN to within 60 mV of AVDD, and drives about 6.5 mA from the AVDD short into the IOUTN termination. No protection inside the macro can undo that case, and the datasheet forbids it. The same run gave IOUTP 434 µA at tt with DVDD absent, as before; at slow the DVDD-absent case found no operating point from zero or from a nearby code, which the record leaves open.

### The comparator

`circuits/fault_comp.sp` compares IOUTP with a threshold made by two array quarter units on VBPU through an rppd resistor of about 116 kΩ (0.92 V at tt). Its tail is two more quarter units on VBPU, its input pair HV PMOS with the body on the tail, its load an HV NMOS mirror, and a second stage with a quarter-unit load drives an HV NMOS open drain into a DVDD node with a weak LV pull-up and an LV inverter, which gives FAULT_IN at DVDD level. Because the threshold current and the output current come from the same gate line, their ratio holds through every change of IREF or AVDD, which the power-up bench shows: IREF switched off and on while armed gave no comparator edge at any corner. A long HV NMOS with its gate at AVDD (XNP) holds the second stage low when the bias is absent, so the comparator says no fault without IREF.

Threshold over 8 mismatch samples: tt, slow and fast from the threshold runs of `.ci/run` on a clean clone of commit a934925, the crossings from `signoff sim benches/records.toml threshold --corner C --samples 8` and the other seeds from `signoff sim signoff/ampexcite.toml threshold --corner C --samples 8 --seed N`, both on the same commit. The sweep steps IOUTP by 5 mV, so each figure sits on that grid.

| Corner | Threshold | Offset against the threshold node |
|---|---|---|
| tt | 0.9225 to 0.9325 V | -3.4 to 4.1 mV |
| slow | 1.0025 to 1.0125 V | -5.6 to 3.0 mV |
| fast | 0.8475 to 0.8575 V | -3.2 to 4.4 mV |
| fast_hot_low | 0.8475 to 0.8575 V | -2.1 to 5.5 mV |
| fast_slow_passives | 1.0375 to 1.0475 V | -1.7 to 5.3 mV |
| slow_fast_passives | 0.8225 to 0.8325 V | -2.8 to 5.0 mV |
| slow_hot | 1.0325 to 1.0425 V | -5.1 to 3.3 mV |
| seeds 101 and 202, tt, slow, fast | 0.8425 to 1.0175 V | -7.5 to 9.8 mV |

The input adds 0.018 to 0.019 pF to IOUTP. The leakage row reads 1.19 pA at 0.6 V, which is the deck's own 1 TΩ shunts; without them the solver resolved no leakage (below 1e-17 A). An IOUTP step from 0.5 V to 1.7 V trips FAULT_IN in 9.8 to 13.4 ns over all of these runs. The comparator draws 20 µA from AVDD, and its pull-up draws 1.1 to 1.6 µA from DVDD only during a fault.

### Parking

The open-output runs of `.ci/run` on a clean clone of commit a934925 (the `open_output` bench at each corner with `clock_mode` 0, 1 and 2). The load opens a quarter period after the rising edge that follows arming, at code 1023, and the run ends 1.5 µs later.

| Corner | Time to park, CLK running, low, high | Oxide once parked | Peak oxide, time above 1.32 V | IOUTP, IOUTN at the end | Comparator at the end | FAULT at the end |
|---|---|---|---|---|---|---|
| tt | 14.5, 13.9, 14.5 ns | 1.149 V | 1.699 V, 13.1 ns | 1.046, 0.512 V | high | high |
| slow | 16.0, 14.9, 16.0 ns | 1.125 V | 1.705 V, 14.5 ns | 1.166, 0.558 V | high | high |
| fast | 12.6, 12.1, 12.6 ns | 1.138 V | 1.663 V, 11.2 ns | 0.635, 0.471 V | low | high |

With CLK stopped high the latches are closed, and only the hold of CK low in the clock driver lets them pass code 0. Once parked, the open IOUTP discharges through the IOUTP switches' drain junctions. At fast it fell below the 0.85 V threshold within the 1.5 µs of the run and the comparator cleared, while the flag held FAULT high and the macro parked, which is the case that a flag taken from the comparator would have lost. AVDD draws 1.63 mA in the parked state, as at code 0 with the comparator's 20 µA, and DVDD 1.1 to 3.0 µA (the same runs).

Note that at fast the IOUTP switch gates overshoot DVDD by about 43 mV while the latches move, so an off switch sees 1.36 V from gate to drain for a few nanoseconds in normal operation (`running_oxide_v` of the same runs). The steady value is DVDD, 1.32 V. No row holds it.

### Failures met

**Fault reported with IREF off.** With the 16 µA source at zero, the bench's 100 MΩ still fed the bias about 28 nA, every current of the comparator fell to a few nanoamperes, and the second stage floated up, so FAULT_IN read 1.2 V with IOUTP at 1.64 V. XNP now holds the second stage low against its 4 µA load, which raised the trip delay from 4.6 ns to 12 ns.

**Threshold off centre.** The first cut tripped at 0.904 V at tt, 0.831 V at fast and 0.985 V at slow. XRT went from 27 µm to 27.6 µm a segment, which puts tt at 0.9235 V.

**A planted fault that left no figure.** The first threshold deck measured the rising edge of FAULT_IN, which a comparator with swapped inputs never makes, so the run was voided and the row had no value to miss. The deck now takes the threshold as the lowest IOUTP at which FAULT_IN is high: 0 V when it is high from the start, the sweep's 2 V when it never rises. The swapped inputs read 0 V.

**Leakage read from an unsettled operating point.** At ss and -40 C, samples 4 and 8 found no operating point by gmin or source stepping, and ngspice fell back to its transient operating point: with the deck's reltol at 1e-6 at the AC analysis (`.ci/run` on a clean clone of commit 455e944), and with reltol 1e-4 at the start of the threshold sweep. The second left IOUTP's capacitance still charging, and sample 4 read 250 nA of comparator "leakage" where its neighbours read below 1e-17 A. The threshold deck now ties every node to ground through `rshunt=1e12`, and no run of tt, slow or fast with their 8 samples needs the fallback (`signoff sim signoff/ampexcite.toml threshold --corner C`, one run a corner). The shunts add 1.19 pA to the leakage figure at 0.6 V. The threshold moved by up to 2 mV, a step of the sweep's interpolation, and at tt the trip delay by 0.005 ns. The deck also takes the leakage from the threshold sweep instead of a sweep of its own, runs at reltol 1e-4, and steps IOUTP 50 ns into a 150 ns run, so a run takes about 15 s instead of 25 s.

**Reference level before the first analysis.** `let half = v(dvdd)[0] / 2` written before the first analysis failed, because no vector exists yet. The threshold deck computes it after each analysis.

**A ternary in a source's braces.** The first power-up deck wrote each supply ramp as a B source whose start was `{avdd_first > 0.5 ? 1u : 8u}`. ngspice left that expression unevaluated and both supplies sat at odd constant levels from time 0, so the code never reached the output. The starts are now params of their own, and the ramps are PWL sources.

**Time step too small in the power-up deck.** With IREF following AVDD's ramp, the transient stopped at the end of the ramp at ss and -40 C ("trouble with node xdut.xbias.nx0"), and with IREF delayed it stopped later at tt and slow at reltol 1e-3. IREF now rises over 2 µs, 1 µs after AVDD is up, and the deck runs at reltol 1e-4, which passed in both supply orders at every corner in 244 to 282 s a run.

**The flag in Icarus.** An asynchronous reset acts only on an edge in Icarus, so a RST_N low from time 0 would have left the flag unknown, and FAULT drives the clock driver. The transient benches start RST_N high and take it low at 1 ns.

## Logic with the fault flag

**Bench left FAULT_IN floating.** The logic bench as it stood never drove FAULT_IN, so the flag and the registers' clear went unknown and the new RTL gave 23989 failures. The bench drives FAULT_IN, and its model holds the flag and the blanking count.

**A gating check on armed.** With FAULT_IN as a clock, OpenSTA took `armed` at the trip gate for a clock gate and reported -155.6 ns of hold against FAULT_IN's falling edge. Paths from clk and clk_late to fault_in are cut, because the blanking count holds trip low after reset and armed rising while FAULT_IN is high is meant to set the flag.

**The comparator in the power figure.** At a 312.5 ns period the fault_in clock counted the flag and the trip gate as toggling at 3.2 MHz. `set_power_activity` does not take a clock port (STA-0310), so the clock's nominal period is 1 ms.

**FAULT_IN unconstrained without a clock.** With no clock on FAULT_IN, `check_setup` reported the flag's clock pin unclocked and FAULT unconstrained. The flow now fails on any `check_setup` report.

The flow run of `.ci/run` on a clean clone of commit a934925, with the clock latencies of the step runs with the fault hold: no violation, setup slack 1.086 ns at slow and 1.392 ns at fast, hold slack 0.328 ns and 0.109 ns, power 8.21 µW and 12.4 µW, the longest path from FAULT_IN 1.66 ns with 8.70 ns of slack, 21 endpoints timed from FAULT_IN. OpenSTA does not time through the registers' clear-to-output arcs, so the decoder outputs are not timed from FAULT_IN. The blanking counter and the armed flip-flop are clocked every cycle after arming too, which costs about 1 µW of the logic's power.

## Power-down

PD enters at DVDD level and `circuits/power_down.sp` shifts it to AVDD as the trim bits are shifted, into PDA and its complement PDB. In power-down it cuts XNA1 through a series switch, pulls VNC, VNK and VNL to AVSS, which cuts every NMOS cascode and so the master, its trim legs and the VNU mirrors, pulls VPM and VPC to AVDD, which turns off the master PMOS mirrors, and parks VBPU, VBPB and VBC at AVDD. VBC at AVDD turns the steering cascodes off, so no source node drains into IOUTP. Cutting XNC0 would leave the IREF pin without a path, so XBP joins IREF to the diode's drain while VNC is low. Two weak devices tip the shifter's latch into power-down when DVDD is absent, and a present DVDD overrides them. The block is the last instance of the top level, so every die keeps its mismatch draws. The ten devices that the clock driver gained for its PD gate come before the latches, so the draws of the latches, the steering cells and the comparator moved. Over the 24 samples of the whole run of commit 29d1544 the threshold stayed within 0.8475 to 1.0125 V, as before.

The clock driver latches PD while CLK is low and adds it as a third input of the gate that already takes the fault hold. A PD edge during a high phase then takes effect at the next falling edge, so the gate never cuts a pulse short. The two static PMOS of the three in series are twice the width of the clock's own, so the stack rises as fast as the two before. The step bench at tt gave the same settling (39.7 ns) and glitch (6.62 fC) to the digits that the datasheet prints, and the clock latencies at fast, slow and slow_hot moved by at most 5 ps, which the constraints now carry.

The wake, standby and DVDD-absent runs of `.ci/run` on a clean clone of commit 29d1544:

| Corner | PD rising to IOUTP below 1 µA | IOUTP 8 µs after PD rose | PD falling to within 0.5 LSB | Peak after PD falls | Largest bias shift | Standby AVDD, DVDD | IOUTP in power-down | IOUTP with DVDD absent |
|---|---|---|---|---|---|---|---|---|
| tt | 108 ns | 7.3 nA | 18.8 µs | 1352 µA | 0.045 mV | 0.009, 0.054 µA | 0.24 nA | 0.05 nA |
| slow | 91 ns | 5.7 nA | 16.5 µs | 1369 µA | 0.011 mV | 0.009, 0.034 µA | 0.03 nA | below 0.01 nA |
| fast | 116 ns | 22.2 nA | 22.7 µs | 1326 µA | 0.271 mV | 0.035, 2.30 µA | 1.98 nA | 7.79 nA |

No comparator edge came in any of the three wake-up runs. At fast the standby current is the leakage of the LV devices on DVDD at 125 C. The logic adds 3.14 µW at its slow corner and 4.68 µW at its fast corner in power-down (the flow's power report), because its input register keeps sampling D.

### Failures met

**Overshoot on leaving power-down.** The first wake-up run at tt (`signoff sim signoff/ampexcite.toml wake --corner tt`) returned to full scale within 0.5 LSB in 19.2 µs, but overshot to 1433 µA, 40% above full scale, 2 µs after PD fell. The IREF node rose from 1.44 V to 1.71 V and took about 10 µs to come back. Two causes add up. XBP let go at once, while VNC and so the diode's cascode were still low, which left the 16 µA without a path. When the cascodes turn on, each mirror on IREF leaves triode, and the charge of its channel returns onto the IREF gate line, the largest gate line of the bias. XBP now lets go over about a microsecond, through a weak pull-down on its own gate node and a MIM capacitor of 400 µm², which brought the peak down to 1352 µA (32%). The second cause is left. Only a slower release of the cascodes, over tens of microseconds, would keep the charge within the diode's reach. The datasheet gives the overshoot with the wake-up time.

**No operating point in power-down.** The standby deck holds PD high from the start, with every source off and the switch common nodes floating. At tt gmin stepping, source stepping and the transient operating point all ended in NaN. The deck now ties every node to ground through `rshunt=1e12`, and it converges at every corner. At 1 TΩ a node at AVDD draws 3.3 pA, so the shunts add at most a few nanoamperes to the AVDD figure, and the IOUTP figure is the current in the load resistor.

**Slow operating points with the power-down block.** The first whole run with power-down (`.ci/run` on a clean clone of commit 5c4b840) passed every row but took 35.6 minutes, because every transfer and model run took about twice as long as before. One operating point of the transfer's die at tt, sample 2, took 1279 iterations (16.3 s) against 459 (5.8 s) with the block left out. Leaving out the pull-downs changed little, and leaving out the pull-ups brought it to 628. Their gates hung on the shifter's latch node PDB, which only a weak pull and a 0.4 µm PMOS hold, so during gmin stepping the pull-ups conducted and fought the bias. An inverter from PDA now drives every gate that PDB drove, and the same point takes 292 iterations (3.9 s). The DVDD-absent deck then found no operating point at tt, and it takes `rshunt=1e12` as the standby deck does.

**A looser tolerance for the power-up bench.** To make room in CI, the power-up deck was tried at reltol 1e-3 with `rshunt`. It ran at slow and fast and at tt with AVDD first, but at tt with DVDD first it stopped on a time step too small at node NX0, 1.7 µs after IREF was up. At reltol 1e-4 that run completes, with and without the shunts, so the deck keeps reltol 1e-4 and no shunts.

**The PD current after entry.** Once PD is high, IOUTP falls below 1 µA within about 0.1 µs, but then decays slowly, because the common nodes of the switch pairs hold their charge and discharge through the on switches, more slowly as they fall into subthreshold. At tt IOUTP still carried 7.3 nA 8 µs after PD rose (`pd_ioutp_na` of the wake bench). The row on IOUTP in power-down is taken from the standby bench, which starts in power-down, and the datasheet gives both.

**A crash in the flow's power report.** `set_case_analysis 0` on `clk_late`, to give the power figure in power-down, made `report_power` crash with signal 11. The report now deletes the `clk_late` clock at its end and gives its port no activity, and it checks that the 87 code-register pins and decoder outputs are then idle.

**The reset test does not catch PD ignored.** With PD left out of the blanking, the reset test still finds no unknown output, because Icarus treats the comparator's edge from 0 to X as rising and the flag becomes a known 1. The self-checking bench catches that version with 318 failures, and `tests/test_logic.py` keeps it among its wrong versions.

**A slower router.** With PD the detailed router needed 10 iterations instead of 4 to clear its last violation, so the flow takes about 200 CPU-s instead of 90. It ends with no violation.

## Drawn switch array

`layout/switch_array.py` tiles the three leaf cells, each drawn from the kit's PCells by its own script (`layout/latch.py`, `layout/steer.py`, `layout/clock.py`). The block is 169.8 µm by 69.9 µm (0.0119 mm²), 2.2 µm narrower than csa. Each of its 34 columns is 4.4 µm wide and holds one channel of the lower row and one of the upper row, and the clock driver sits in a column of its own in the middle, 0.9 µm clear of the steering cells' wells on each side. The channels take the order in which csa's drain ports are labelled along its top channel, the lower row the even places. Each latch input rises on Metal3 to the top edge and each source input falls on Metal5 to the bottom edge, so the lower row's latch inputs and the upper row's source inputs cross the whole block. A DVSS plane on Metal4 covers the block between the latch rows' DVDD halves and lies between the latch inputs, gate lines and clock lines below it and the source inputs on Metal5 and the buses on TopMetal1 above it. Each bus is two TopMetal1 strips 3 µm wide over the switches of the two rows, joined by a Metal5 strap at the right side, where both outputs leave.

| Net | Wire capacitance in the extraction | Schematic's estimate before |
|---|---|---|
| IOUTP | 167 fF | 120 fF |
| IOUTN | 182 fF | 120 fF |
| CK | 237 fF | 45 fF |
| CKB | 220 fF | 45 fF |
| VBC | 206 fF | (in the bias's 40 fF) |

The figures are the sums of the extracted capacitors on each net (`signoff extract signoff/switch_array.toml switch_array`). The switches' junctions come on top of the buses' wiring, and both stay well under the plan's 0.5 pF.

### Failures met

**Leaf cells.** The latch first went into two tiers 8.1 µm tall, but the PCells cannot share a diffusion between devices of different width, and the narrower gate's end came within 40 nm of the wider diffusion (Gat.d). The diffusions were split and the drivers moved to a third tier, 10.15 µm in all. The same cell met off-grid Activ and Metal1 at odd row centres, a 220 nm pSD gap (pSD.a, pSD.b), a small p-tap implant (pSD.k), small isolated Metal1 on the series nodes (M1.d), rail vias 210 nm apart (V1.b), a via at the end of its Metal1 (V1.c), a poly notch (Gat.b), a thin Metal1 neck (M1.a) and notches between via pads and tracks (M1.b, M2.b). The steering cell's gate-contact pads broke M1.d, and its two switches' pSD, 230 nm apart, was merged into one box. The clock driver's strap vias sat off the 5 nm grid and at rail ends without enclosure (V1.c, V1.c1). Each cell then passed DRC and LVS alone, in rows of abutted copies and, for the steering cell, mirrored against its own bus edge.

**Tiling.** The latch rows' n-wells end with a PMOS 120 nm from the cell edge, which a neighbour covers but the last cell of a run does not (NW.c); each run of latches now carries its well 0.5 µm further. The side straps took Via1 and Via2 at the very end of their Metal1 and Metal2 (V1.c1, V2.c1), three Via2s on the clock pads were 210 nm apart (V2.b), and the DVDD and DVSS halves of the Metal4 plane were 300 nm apart, where wide metal needs 600 nm (M4.f). LVS of the whole block matched from its first run.

**Digital feedthrough at the next code.** The first extracted run of the step bench at tt (`signoff sim signoff/ampexcite.toml step --corner tt`) gave 487 ns of settling against 40 ns on the schematic. The step itself settled in 40 ns, but when the register loaded the next code at the following CLK rising edge, with the latches closed, the 67 latch inputs falling together drew 61 fC out of IOUTP, a 9.6 µA dip. In that layout the lower row's latch inputs ran on Metal3 beside the upper row's source inputs and under the buses on Metal4, and the extraction gave 39 fF from the latch inputs to the source inputs, 20 fF to IOUTP and 5 fF from CK to the source inputs. The same run with those capacitors taken out of the netlist gave 8 fC. Three layouts were tried:

| Layout | Latch inputs to source inputs, IOUTP, VBC, COM | Charge at the next code | Settling at tt |
|---|---|---|---|
| Source inputs on Metal3, buses on Metal4 | 39, 20, 4.3, 2.7 fF | 61 fC | 487 ns |
| Metal4 DVSS plane, source inputs on Metal5, buses on TopMetal1 | 3.1, 5.3, 5.7, 4.7 fF | 10 fC | 479 ns |
| The same, with the IOUTP drain landing moved from 1035 nm to the drain's own x at 1725 nm | 3.1, 2.5, 5.7, 4.8 fF | 7.6 fC | 477 ns |

What is left comes from the lower row's latch inputs where they cross the steering cells on Metal3, directly over the cells' VBC line and the common nodes' wiring on Metal2 and Metal1, with no layer between to shield them. Settling to 0.5 LSB needs less than about 2.5 fC, because the 500 Ω and 10 pF load turns q into a peak of q / 5 ns. The row stays unmet on the extraction and stands in `signoff/pending` with its best figure. A layout that routes the lower row's latch inputs outside the steering cells, in a shielded channel of their own between the columns, would be the next step.

**The transfer bench on the extraction.** With the switch array extracted, the transfer's operating points at codes 0 and 1023 failed gmin stepping at tt, and the run passed its 20 minutes on routes. The extracted csa has no substrate tie, so its substrate is a node that only capacitors reach, and with the switch array's 9,000 capacitors added gmin stepping no longer found its way. The same deck with the capacitors left out converged, and so did the full deck with `rshunt=1e12`, which the bench now sets: 86 s, no retry, and the same full scale to 1 nA (1021.746 µA against 1021.745 µA on the schematic). The device probes are found by their nets (W5). Magic writes a switch's common node as either end, and PSP reports ids in the direction of conduction, so the probe needs no sign.

**Probes on the extracted nets.** signoff does not rename `v(xdut.xswitch.xsteer1.com)` in a deck, so the open-output deck stopped on a missing vector. The deck now writes the flat names (`xsteer1_com`), and the post-processing takes either name.

### A 10 kHz sine on the transistors

`make sine-record` (`signoff sim benches/records.toml sine_record --corner tt`) plays one whole period of a full-scale 10 kHz sine, 320 samples, on the whole circuit with csa and the switch array extracted, as 8 segments of 40 samples side by side on 8 cores, each started 4 samples early so that the circuit has settled, and stitches the samples held at the end of each cycle (`benches/sine_record.py`). The run on the circuits and layout of commit 37b8452 took 43 minutes on 8 cores while a whole sign-off run shared them.

| Harmonic | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|
| Transistors (dBc) | -98.3 | -89.3 | -98.6 | -79.0 | -98.5 | -78.3 | -98.5 | -97.3 | -98.5 |
| The same codes held ideally (dBc) | -98.3 | -88.1 | -98.3 | -79.2 | -98.3 | -78.0 | -98.3 | -98.7 | -98.3 |

Every harmonic lies within 1.45 dB of the ideal codes', which are the quantization of a 320-sample record. The difference between the record and the ideal codes scaled to its full scale carries its 2nd harmonic at -134.6 dBc and its 3rd at -106.1 dBc, so the dynamic error of the drawn switch array does not count at this rate. The feedthrough of a code change (the settling entry above) moves the output only in the cycle's first half, well before the sample is taken.

## Operating points that need a route

**A die with no operating point at code 1023.** Seed 2, sample 7 at tt (`signoff sim signoff/ampexcite.toml transfer --corner tt --seed 2 --samples 8 -j 3`) found no operating point at code 1023 after trim (TRIM_G 32, TRIM_U 16) once the comparator was in the netlist, at any tolerance scale, and both sweeps of the old detour failed: one swept from code 0 to 1023 in a single step, the other started from code 1022, which had never been solved. The plain run at tt failed the same way at code 15. A code with no operating point of its own is now reached by a route: a nearby code (fewest latch inputs to move, then nearest) is solved directly, the die is loaded again with every node voltage of that point as nodesets, and the code is solved from there. The die is then loaded back with its own bias. Sample 7 reached code 1023 from code 1022 with DNL 0.0957 LSB, INL 0.2475 LSB and full scale 1024.256 µA, and the plain run reached code 15 from code 14 with its earlier figures. Forced on codes that converge directly, the route gave the same output current to 0.3 pA. Seeds 2 to 5 at tt (32 dies) met every row with the repaired bench. A route costs about 35 s.

**A DC sweep did not continue.** A detour that swept one latch input at a time, with itl2 at 400, stopped at every step on "singular matrix: check node xdut.xswitch.xsteer3.com", and ngspice fell back to gmin stepping from zero, which failed at the code sought. Even steps of a fiftieth of the input swing fell back once. Adding a start code and a route position to the latch-input sources changed the matrix of every point, and the same die then failed at code 0. The sources stay as they were.

**Nodesets on source-held nodes.** Under KLU a nodeset on a node that only a voltage source holds cannot be stamped, and ngspice warned and solved nothing. The route leaves those nodes out.

## Yield record after the protection

`make yield` at commit e9f332c, with the comparator, the fault hold of the clock driver and the route of the transfer bench: the transfer at tt on 64 mismatch samples on 8 cores (18 minutes), then `benches/yield_record.py` with 1000 model dies drawn from their spread (seed 1). Every die converged: 61 directly, 2 after a retry with other tolerances, and sample 58 reached code 0 by a route from code 1. The plain run reached code 15 by a route from code 14. The unary sources spread by 0.168% and the binary bits by 0.68%, 0.37%, 0.26% and 0.21% (bit 0 to bit 3).

| | Dies | DNL mean, sigma, largest | INL mean, sigma, largest |
|---|---|---|---|
| Transistors | 64 | 0.083, 0.016, 0.117 LSB | 0.191, 0.058, 0.328 LSB |
| Model | 1000 | 0.081, 0.016, 0.132 LSB | 0.185, 0.054, 0.381 LSB |
| Model with the sequence's gradients | 1000 | 0.089, 0.015, 0.164 LSB | 0.189, 0.056, 0.431 LSB |

Every die of both met DNL within 0.5 LSB and INL within 1 LSB. The model's INL agreed with the transistors' within 0.0033 LSB on all 64 dies, full scale of the plain run was 1021.745 µA, headroom 0.322 V and off switch 0.629 V. This record replaces the one at commit 9ee05ff, which came before the noise change.

**Full sweep after the protection.** `make sweep` at commit d5049db: tt, mismatch sample 1, extracted csa, trims G=29 and U=17, 7 sessions, 30 minutes of wall time. Every code found its operating point: 4 after a retry with other tolerances, and codes 240, 476 and 524 by a route from the next code up. The largest difference between the simulated codes and the built transfer was 0.0004 LSB (`sweep_error_lsb`), and DNL and INL from the sweep were 0.0714 and 0.2426 LSB against 0.0714 and 0.2427 LSB built. This record replaces the one at commit 748d566.

