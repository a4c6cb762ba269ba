Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan, and a second time later by reading. Each case below failed for the plan as it then stood. The table gives the failing case, its severity, the fix, and the run or test that covers it. A cover marked open is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the clock running, the ripple bench needs 640 cycles of the whole circuit, 8 to 40 minutes a corner, and times out.
     - high
     - Code 1023 is registered, then CLK is held low so the latches stay transparent. AVDD and DVDD each ripple for two periods in their own window, and the second period is measured.
     - ``ripple`` at every corner, and the clock-running comparison at tt in the design notes.
   * - R2
     - An HV NMOS trim switch gated from a 1.08 V pin degenerates its leg, so 100 mV on DVDD moves full scale by about 3 LSB.
     - high
     - The 11 trim bits are level-shifted to AVDD in ``bias``, and each leg's current is steered into its branch or to AVDD, so no switch sits at a mirror's source.
     - ``ripple_dvdd`` at every corner, with the high trim pins driven from the rippling DVDD through kit buffers. No planted fault gates a leg from DVDD; the circuit faults are the crossed switch gates, drawn in the switch array's layout, and the small IREF diode.
   * - R3
     - Any current into IREF reaches IOUTP multiplied by 64. A 1 pF capacitor from the IREF diode's gate line to AVDD gives 0.4 LSB, and a plain PMOS bench source gives 2.1 LSB.
     - high
     - PMOS gate lines are decoupled to AVDD and NMOS gate lines to AVSS, and the IREF node has less than 0.3 pF to AVDD. Every bench feeds IREF as 16 µA with 100 MΩ in parallel with 0.2 pF.
     - ``ripple_avdd`` at every corner. No planted fault adds capacitance to the IREF gate line.
   * - R4
     - A unary reference of one quarter unit carries its noise to the output multiplied by 252, 22 to 33 nA rms against a 16 nA budget.
     - medium
     - The unary reference is 64 quarter units (256 µA), 16 in each quadrant, and the binary reference 4 binary units. With 16 quarter units (64 µA) the flicker noise of the reference alone came to 15.3 nA rms at tt, so the count was raised after the review (design notes, output noise).
     - ``csa`` netlist tests and ``benches/blocks/noise_check.sp`` at tt, ss and ff. Row ``noise`` of the model bench at tt (see M2).
   * - R5
     - The latches close on the edge that launches the register. A fast register moves the binary bits half a period before the unary bits, 15 LSB wrong for 156 ns at the 511 to 512 carry.
     - medium
     - The decoder's register is clocked from the tap CKD of the clock driver, which rises after every latch has closed. The d_cosim output delay is the kit flip-flop's fastest clock to Q.
     - ``early_moves`` on the step bench at every corner, and the flow's ``flow_hold`` row. The planted logic fault (``tests/faults/decoder_off_by_one.patch``) fails ``logic_bench``; no planted fault clocks the logic ahead of the latches.
   * - R6
     - The planned runs came to 94 core-minutes before the planted faults, over 65 minutes on two cores.
     - medium
     - Ripple with the clock held, transfer from four operating points per trim setting, a sine of 32 samples, and the planted fault aimed at the typical-corner row alone.
     - The CPU time of each bench in the last whole run, in the README.
   * - R7
     - The locked configuration is of kind models, so nothing would check the drawn array's DRC, LVS or extraction.
     - high
     - Once drawn, ``csa`` gets its own configuration of kind analog and its layout key in the main configuration.
     - ``signoff/csa.toml`` (DRC, LVS, extraction); see T7.
   * - R8
     - With σ 0.4% on a unary source and 2% on a binary unit, 24 fixed seeds fail a correct design 3 to 9% of the time.
     - medium
     - σ(I)/I at most 0.3% on a unary source and 1.5% on a binary unit (unit device 2 µm by 6 µm).
     - ``dnl`` and ``inl`` with 8 samples at each corner, and the 64-sample yield record at tt in the design notes.
   * - R9
     - A 16 by 16 grid holds the 252 quarter units but not the binary units and references.
     - low
     - The array is 22 by 16 sites, and the sequence places the binary units and both reference clusters.
     - ``tests/test_sequence.py`` and ``tests/test_csa_netlist.py``.
   * - R10
     - ngspice's default reltol of 1e-3 is coarser than a 0.05 LSB figure (5e-5 of full scale).
     - medium
     - The DC transfer runs at reltol 1e-6, the ripple bench at 1e-5 and the clocked transients at 1e-4, and figures are taken over settled intervals.
     - ``transfer`` at every corner, and the tenfold-tighter run at tt in the design notes.
   * - C1
     - The sine-table logic changes D about 0.3 ns after the rising edge. With the register on the late tap, about 1 ns after the pin, bits are captured old or new by their routing, so 511 to 512 can become 1023 or 0.
     - high
     - D is sampled on the CLK pin's own edge by an input register, and a second register on CKD retimes the code for the decoder. The hold requirement on D is then the flip-flop's own, referred to the pin.
     - ``step`` and ``sine`` change D 0.3 ns after each rising edge, and ``flow_hold`` times D with zero hold at the CLK pin.
   * - C2
     - With only the specified load, IOUTN floats. At code 0 it rises to about DVDD + 0.4 V, the IOUTP switches conduct and full scale flows into the load, and the LV switches see 1.7 V.
     - high
     - IOUTN is terminated inside the macro by a 500 Ω rppd resistor to AVSS, and the benches leave IOUTN unloaded.
     - ``step``, ``sine`` and ``transfer``, which load IOUTP alone.
   * - T1
     - The superposition figure compares the built transfer only with the four operating points it was built from, so it cannot show a code where superposition fails.
     - medium
     - The transfer bench also simulates codes 15, 16, 767 and 768, which the build does not use, in its plain run at each corner, and prints the largest difference (``heldout_error_lsb``). ``make sweep`` simulates all 1024 codes of one mismatch sample at tt.
     - Row ``heldout`` at every corner; the sweep record in the design notes.
   * - T2
     - No bench showed the plan's headroom budget (every source and cascode 0.1 V above VDSAT) or the off switch's margin below DVDD. Once shown, the binary reference cascode XPRB ran in triode at every corner: -0.099 V at tt, -0.344 V at fast.
     - high
     - The transfer bench prints both margins from codes 0 and 1023, reading csa only through its port nets and a replica unit for VDSAT. XPRB is removed and the binary reference units are diode connected, which no gate voltage on VBC could mend.
     - Rows ``headroom`` and ``off_switch`` at every corner.
   * - T3
     - The step bench's settling at the 511 to 512 carry read 0 ns, because the charge injected at the carry jumps the output by 1.3 LSB and decays inside the band.
     - medium
     - The step bench prints the carry's glitch area in fC against the ideal step through the load.
     - Row ``glitch`` (20 fC) at every corner.
   * - T4
     - At ss, 125 C, AVDD 3.0 V and DVDD 1.08 V the AVDD ripple was 0.424 LSB with a second harmonic of 17%: at the 2.9 V trough VBC fell to 0.4 V, below the 0.76 V VDSAT of the sinks that mirrored IREF.
     - high
     - The PMOS cascode gate sinks mirror their own wide diode (VNL), the VNU-side mirrors run at half the current density under their own cascode gate (VNK), and the NMOS cascodes are four times wider.
     - Row ``ripple_avdd_hot`` at slow with 125 C; ``benches/blocks/headroom_check.sp`` at ss and AVDD 2.9 V (``make blocks``).
   * - T5
     - The specification's ranges allow crossings that the three locked corners do not hold: fast process hot at the low supplies, and passives of one extreme against transistors of the other.
     - medium
     - Transfer, step and ripple run once at four crossing corners outside CI (``make crossings``).
     - The crossing record in the design notes.
   * - T6
     - The whole ``.ci/run`` took 40 minutes on 8 cores against an aim of 30. The transfer bench started four to six ngspice processes a run and the sine bench took 13 minutes.
     - medium
     - The transfer bench keeps one ngspice session a die and alters the trim sources; the sine plays 8 samples with a largest step of 40 ns.
     - The bench times and the whole run's wall time in the README.
   * - T7
     - The unit array was only a netlist with estimated wire loads, so nothing checked DRC, LVS or extraction, and the placement could drift from the derived sequence.
     - high
     - ``layout/csa.py`` draws csa from the same placement that writes ``circuits/csa.sp``; ``signoff/csa.toml`` checks DRC, LVS and extraction, and ``drawn_order`` scores the drawn order with the sequence's gradient model. Every bench that holds csa simulates its extraction.
     - ``signoff run signoff/csa.toml`` (row ``drawn_order``, 0.03 LSB) and the layout fault, one quarter unit's drain on its neighbour's track, which LVS must catch.
   * - M1
     - A model that took its parameters from the channel currents that the transfer is built from would agree with the transistors by construction. A block deck with another instance order draws another die, the extracted csa cannot be probed by device name, and reading delvto and factuo back leaves out the w and l draws, about 8% of a unit's variance.
     - high
     - The model's die comes from block runs that instantiate bias and then csa first, from the same netlist and seed as the whole circuit, and read each source at csa's port nets. The transfer bench compares five sources between the block runs and the whole circuit and fails unless they agree within 5e-4 of the source current.
     - Row ``model_agreement`` at every corner and sample, with the same-die check inside the transfer bench.
   * - M2
     - A .noise run at tt put 22.6 nA rms at IOUTP in 20 Hz to 20 kHz at code 1023 against the plan's 16 nA, and the 16 unary reference quarter units alone gave 15.3 nA, so no quieter bias could meet the budget with margin.
     - medium
     - The unary reference is 64 quarter units on a 22 by 16 grid, the master current 128 µA, every device on IREF is built from 0.8 µm by 80 µm fingers, and the master PMOS is 384 µm by 24 µm. The output noise at tt is 13.3 nA. The change costs 320 µA from AVDD, so power at tt is 5.33 mW against the plan's 5 mW budget and the specification's 8 mW. It changes the architecture, and it was reviewed by reading its diff and its runs (headroom, ripple, settling, the csa sign-off), not by reviewers outside the design.
     - Row ``noise`` (16 nA) at tt, with the planted small IREF diode that must fail it; ``snr`` at every corner and sample; ``benches/blocks/noise_check.sp`` at tt, ss and ff.
   * - M3
     - Timed as a plain second clock, the transfer from the input register to the retiming register on CKD is checked against the next edge, so the flow pads every bit by more than 1 ns and adds a cycle of latency that no bench simulates.
     - medium
     - The SDC describes it as a same-edge transfer (a zero-cycle setup check, hold on the previous edge), with CK's and CKD's latencies as early and late values from the step bench at the fast and slow corners.
     - Rows ``flow_setup`` and ``flow_hold``; ``ck_delay_ns`` and ``ckd_delay_ns`` of the step bench.
   * - M4
     - Decoder outputs that move before the latches have closed after CK would move the binary bits half a period before the unary bits.
     - medium
     - The SDC holds the decoder outputs after CK for the latch hold time at the fast corner plus 0.3 ns.
     - Row ``flow_hold``, and ``early_moves`` on the step bench.
   * - M5
     - The specification asks that each feedback amplifier's stability and each self-biased block's start-up are shown.
     - low
     - The macro holds no feedback amplifier and no self-biased block. Every bias current is mirrored from IREF, so no stability or start-up row applies.
     - The odd-input run at tt (IREF 20% low and high), in the datasheet.

   * - W1
     - Once every source is parked on IOUTN, an open IOUTP discharges through the IOUTP switches' drain junctions and falls back through the comparator's threshold. A FAULT pin taken from the comparator would then drop while the primary is still broken, release the code, and let IOUTP rise to 1.67 V again, over and over.
     - high
     - One fault flag in the logic, set by the comparator's rising edge and cleared only by RST_N, drives the FAULT pin, the code registers' clear and the clock driver's hold.
     - Rows ``fault_held`` (FAULT still high 1.5 µs after the load opened; at fast the comparator had cleared by then) at every corner and clock mode, and the logic bench's cases of a comparator pulse that drops.
   * - W2
     - With CLK stopped low (the trim procedure's state) or high, a flag that reaches the latches only through the clocked registers never parks the sources, so an open output at code 1023 keeps 1.67 V on every on switch.
     - high
     - The flag clears both code registers asynchronously, as RST_N does, and holds CK low and CKB high in the clock driver, so the latches pass code 0 with CLK running or stopped.
     - Rows ``open_output_time`` (2 µs) and ``parked_oxide`` (1.32 V) at every corner with CLK running, stopped low and stopped high, on the ``open_output`` bench.
   * - W4
     - While AVDD or IREF ramps, the threshold and IOUTP are both near 0 V and the comparator's offset decides its output, so a healthy die could latch a fault at power-up.
     - medium
     - The threshold is made from array quarter units on VBPU, so it follows the output current through any change of IREF or AVDD, a pull-down holds the comparator at no fault without bias, and the logic ignores the comparator for 4 CLK edges after RST_N rises and after PD falls. The datasheet says that RST_N stays low until AVDD, DVDD and IREF are up and that the protection arms only after those edges.
     - Row ``false_trips_power_up`` at every corner in both supply orders, with IREF switched off and on while armed; rows ``false_trips_step``, ``false_trips_sine`` and ``false_trips_power_down``; the logic bench's blanking cases after reset and after power-down.
   * - D1
     - At tt on 8 mismatch samples of a seed that CI does not use, one die found no operating point at code 1023 after trim, and both detours failed: one swept from code 0 to 1023 in a single step, the other started from code 1022, which had never been solved. Once the comparator was in the netlist the plain run at tt failed the same way at code 15.
     - high
     - A code with no operating point of its own is reached from the whole solution of a nearby code that converges directly, loaded as nodesets on every node, and the bench fails only when no such route reaches it. A DC sweep that moved one latch input at a time fell back to gmin stepping from zero at every step and was not used.
     - Every transfer row at every corner and sample; seeds 2 to 5 at tt (32 dies) and the yield record of 64 dies in the design notes, where every die converged.
   * - D2
     - The odd-input table did not say what an open or shorted IOUTP does to the LV switches, and the datasheet did not say how to release RST_N or when the protection arms.
     - medium
     - The odd-input bench adds IOUTP open at codes 0 and 1023 and shorted to AVSS and to AVDD, each with IOUTP, IOUTN and the largest LV gate-oxide voltage, at tt, slow and fast. The datasheet gives them before and after the protection, forbids a connection to AVDD, and states the reset and arming rules.
     - ``signoff sim benches/records.toml odd_inputs --corner tt,slow,fast``, recorded in the design notes and the datasheet.
   * - W3
     - Cutting only the master and reference branches in power-down leaves six 4 µA auxiliary branches on IREF (XPA1 to XPA4, XNA2, XNA3), 24 µA from AVDD against a 5 µA budget, and a running CLK still charges about 1 pF of CK and CKB at 3.2 MHz, 3.8 µA from DVDD.
     - high
     - ``power_down`` cuts every branch of the bias but the IREF diode: XNA1 through a series switch, the NMOS cascodes through VNC, VNK and VNL at AVSS, the master mirrors through VPM and VPC at AVDD, and VBPU, VBPB and VBC at AVDD. A bypass keeps the IREF pin a diode while its cascode is cut. The clock driver latches PD while CLK is low and gates CLK with it, so CK and CKD stop low and CKB high without a runt pulse.
     - Rows ``standby_current`` (5 µA, CLK running and D moving) and ``pd_ioutp`` on the ``standby`` bench, ``wake_time``, ``pd_off_time``, ``false_trips_power_down`` and ``bias_shift`` on the ``wake`` bench, at every corner; the planted fault ``aux_branch_not_cut``, which leaves XNA1 out of the cut and fails ``standby_current``; the logic bench's power-down cases.
   * - P1
     - With DVDD absent and AVDD up, every latch holds both switch gates low, so each source splits between IOUTP and IOUTN and IOUTP carries 434 µA at tt whatever the code, a DC current into the primary that nothing can turn off.
     - high
     - The PD level shifter has a weak pull toward power-down on each of its AVDD-side nodes, which a present DVDD overrides. With DVDD absent it rests in power-down and every source is off.
     - Row ``dvdd_absent_ioutp`` (10 nA) on the ``dvdd_absent`` bench at every corner, and the odd-input case with DVDD absent.
   * - W5
     - The transfer bench built every code from ``@n.xdut.xswitch.xsteerK.xmp`` and read each common node by its hierarchical name, and the extracted switch array is flat with renumbered devices, so every transfer row would stop.
     - high
     - The bench finds each channel's two switches and its cascode in the netlist by the nets on their terminals (drain or source on IOUTP or IOUTN, gate on GPk or GNk), reads the common node under its flat name (``xsteerK_com``), takes the cascode margin as v(Uk) - v(COMk) against a replica's saturation voltage, and fails when a channel is not found. The open-output deck probes the flat names.
     - Every transfer row on the extracted switch array; ``tests/test_transfer.py`` on a flat netlist with one switch written source first and with one switch missing.
   * - X1, X5
     - A drawn block whose p-taps sit on two grounds extracts them as one node, and a switch array whose ports leave on every side cannot meet the logic above it and csa below it with straight wires.
     - high
     - The switch array's only ground is DVSS. Every latch input and CLK, CKD, FAULT and PD leave its top edge in channel order, every source input and VBC its bottom edge in csa's drain-port order, IOUTP and IOUTN the right side, and DVDD and DVSS both sides.
     - LVS of ``signoff/switch_array.toml``; ``tests/test_switch_array_layout.py`` on the edge and order of every port, the two rows and the width.
   * - L1
     - The schematic switch array carried estimated wire loads of 45 fF on each clock line and 120 fF on each bus, and no coupling. The first extraction gave 349 fF on CK, and with the lower row's latch inputs on Metal3 beside the upper row's source inputs and under the buses, the 67 inputs falling together at the next register update drew 61 fC out of IOUTP, a 9.6 µA dip that took settling from 40 ns to 487 ns.
     - high
     - A DVSS plane on Metal4 between the latch inputs, gate and clock lines and the source inputs on Metal5 and the buses on TopMetal1 above it, and the IOUTP drain landing moved away from the latch input track. The charge fell to 7.6 fC, which still takes settling at tt to 477 ns, because the lower row's latch inputs cross the steering cells' VBC line and common-node wiring with no layer between. Open: a shielded channel for those inputs outside the steering cells.
     - Rows ``settling``, ``glitch`` and ``early_moves`` on the step bench with both drawn blocks extracted, at every corner (``settling`` in ``signoff/pending``), and the ``skew`` row of ``signoff/switch_array.toml``.
   * - D3
     - IOUTP's 1.29 nA in power-down needs code 0 registered; with code 1023 at fast it exceeds 10 nA.
     - low
     - Datasheet and README state the registered code.
     - ``pd_ioutp``, code 0 only; no bench registers a high code in power-down.
