# Design notes

Each entry is a failure met while building the circuit or its benches, with its cause and the fix.

## Bias

**PMOS trim switches with their well at AVDD.** With the source at VBPU (about 1.7 V), body effect left the switch unable to pass 5 µA, so the 5.12 µA leg gave 3.4 µA. Tying the well to the branch node instead forward-biased the off switch's drain junction whenever its leg was dumped to AVDD. Each leg now has an NMOS switch into its branch and a PMOS switch to AVDD, both gated by the one AVDD-level enable.

**Narrow trim legs came out short.** Legs scaled down to 0.4 µm width were 10 to 20% low from narrow-width effects. Every leg is now built from one 0.8 µm by 40 µm finger, with series stacks for the fractional bits.

**Mirrors below VDSAT.** The NMOS mirrors first sat at 0.57 V against a VDSAT of 0.59 V, and the master PMOS at 0.43 V against 0.51 V. The VNC diode went from 12 µm to 18 µm long and the VPC diode from 6 µm to 10 µm, which leaves about 0.2 V of margin at tt.

**Binary reference cascode in triode.** The binary reference units ran through a PMOS cascode XPRB on VBC, like the unary ones. Its margin above VDSAT was -0.099 V at tt and -0.344 V at fast in the transfer bench (headroom row missed), because VBPB sits only VSG = 1.0 V below AVDD at 1 µA a unit and the cascode, body at AVDD, needed 1.4 V of VSG: at fast its source sat 0.03 V above its drain. No gate voltage on VBC can fix it, and the array's binary drains sit 1.16 V below AVDD, above VSG, so no cascode can bring the reference drains level with them either. XPRB is gone and the binary reference units are diode connected (csa's RB port joins VBPB at the top level). Their drains now sit at VSG, nearer the array's than before. Transfer bench after the change, plain runs on the extracted csa: reference margin 0.319 V at tt, 0.293 V at slow and 0.201 V at fast (now set by the unary cascodes XPRU), partition step -0.0327, -0.0304 and -0.0353 LSB.

**Output noise over budget (open).** A `.noise` run at tt, whose deck is not in the repository, puts about 19.5 nA rms from bias and 15.8 nA rms from the 16 reference quarter units at the output in 20 Hz to 20 kHz, against 16 nA for the whole macro. The largest contributors are the IREF diode and the PMOS master mirror. The model bench that turns this into the SNR row is not built yet.

## Unit array and sequence

**Headroom claim.** The first netlist comment said the long channel keeps VDSAT low. The unit measures about 0.5 V of VDSAT and needs 0.64 V across it to stay within 1% of its saturated current. The comment now gives those figures, and VBC is set from them.

**Routing tracks in the pitch.** The first pitch allowed 8 drain tracks a half column, but every drain runs to the top edge, which needs 16 a column. The pitch of 7.0 µm counts 8 each on Metal2 and Metal4.

**Baseline won ties.** With a linear gradient alone every mirrored order scores zero, and the raster order was chosen because it came first. The raster order is now scored last.

## Switches, latches and clock

**Corner selection with `.if`.** Wrapping `.lib` lines in `.if` and `.elseif` made ngspice read every branch, so an `mos_ss` device at -40 C gave 414 µA instead of 331 µA. The block check decks carry one set of model lines, edited for each corner.

**Long clock check.** The 67-channel clock check took 8.5 minutes with the SPARSE solver. With KLU and a 10 ps print step it takes about 2 minutes, with the same results at tt.

## Top level and benches

**A node named like the corner parameter.** With `.param dvdd` from the corner, the DVDD net on the long `switch_array` instance line inside `ampexcite` became an unconnected node named `{dvdd}`, so the clock driver and every latch sat unpowered and the step bench showed a flat output. The digital supply of `ampexcite` is written VDDD in the subcircuit. The pin is still DVDD in the documents.

**Icarus ports wider than 32 bits.** Under d_cosim, Icarus placed the bits of the 63-bit thermometer port out of order, so code 19 lit line 32 instead of line 1. The benches wrap the logic in `benches/logic_cosim.sv`, which splits the lines into ports of 32 bits at most.

**DC sweep through the latches.** In a DC sweep of the whole circuit every latch that flips sends Newton's method into dynamic gmin stepping, about 550 iterations or 5 s a code, so 1024 codes would take 80 minutes a run. A transient sweep took 3.7 s a code. The `transfer` bench therefore solves four operating points (codes 0, 511, 512 and 1023) and builds every code from the 67 channel currents, each linear in the voltage of the output that it is steered into. The bench prints the difference between built and simulated outputs at those four codes (`superposition_error_lsb`), which was 0.0004 LSB at tt.

**Singular-matrix warnings.** The first transfer bench failed on ngspice's warning "singular matrix: check node ...#NOI" during gmin stepping, although the operating point then converged. The bench now fails on errors, time-step failures and operating points that could not be found, and on any missing value.

**Transient step limit.** The first step deck gave ngspice a print step of 50 ps and a largest step of 0.5 ns, and the first sine deck a print step of 1 ns with no largest step, which ngspice then takes as the print step. The step bench ran past 25 minutes at the slow corner and the sine bench past 20 minutes for 64 samples. The decks now give 1 ns and 2 ns print steps with largest steps of 5 ns and 10 ns, and the sine plays 32 samples, one whole period of the full-scale sine.

**Power figure name.** The sine deck printed its power as `power`, which no row reads, so the power row found no figure. The deck now prints `power_mw`.
