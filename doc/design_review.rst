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
     - ``ripple`` at every corner. The clock-running comparison at tt is open.
   * - R2
     - An HV NMOS trim switch gated from a 1.08 V pin degenerates its leg, so 100 mV on DVDD moves full scale by about 3 LSB.
     - high
     - The 11 trim bits are level-shifted to AVDD in ``bias``, and each leg's current is steered into its branch or to AVDD, so no switch sits at a mirror's source.
     - ``ripple_dvdd`` at every corner, with the high trim pins driven from the rippling DVDD through kit buffers. The planted fault that gates a leg from DVDD is open.
   * - R3
     - Any current into IREF reaches IOUTP multiplied by 64. A 1 pF capacitor from the IREF diode's gate line to AVDD gives 0.4 LSB, and a plain PMOS bench source gives 2.1 LSB.
     - high
     - PMOS gate lines are decoupled to AVDD and NMOS gate lines to AVSS, and the IREF node has less than 0.3 pF to AVDD. Every bench feeds IREF as 16 µA with 100 MΩ in parallel with 0.2 pF.
     - ``ripple_avdd`` at every corner. The planted fault of 2 pF on the IREF gate line is open.
   * - R4
     - A unary reference of one quarter unit carries its noise to the output multiplied by 252, 22 to 33 nA rms against a 16 nA budget.
     - medium
     - The unary reference is 16 quarter units (64 µA), four in each quadrant, and the binary reference 4 binary units.
     - ``csa`` netlist tests. ``noise_na`` of the model bench is open.
   * - R5
     - The latches close on the edge that launches the register. A fast register moves the binary bits half a period before the unary bits, 15 LSB wrong for 156 ns at the 511 to 512 carry.
     - medium
     - The decoder's register is clocked from the tap CKD of the clock driver, which rises after every latch has closed. The d_cosim output delay is the kit flip-flop's fastest clock to Q.
     - ``early_moves`` on the step bench at every corner. The flow's hold row and the planted logic fault are open.
   * - R6
     - The planned runs came to 94 core-minutes before the planted faults, over 65 minutes on two cores.
     - medium
     - Ripple with the clock held, transfer from four operating points per trim setting, a sine of 32 samples, and the planted fault aimed at the typical-corner row alone.
     - The CPU time of each bench in the last whole run, in the README.
   * - R7
     - The locked configuration is of kind models, so nothing would check the drawn array's DRC, LVS or extraction.
     - high
     - Once drawn, ``csa`` gets its own configuration of kind analog and its layout key in the main configuration.
     - Open: the drawn array is not built yet.
   * - R8
     - With σ 0.4% on a unary source and 2% on a binary unit, 24 fixed seeds fail a correct design 3 to 9% of the time.
     - medium
     - σ(I)/I at most 0.3% on a unary source and 1.5% on a binary unit (unit device 2 µm by 6 µm).
     - ``dnl`` and ``inl`` with 8 samples at each corner. The 300-sample run at tt is open.
   * - R9
     - A 16 by 16 grid holds the 252 quarter units but not the binary units and references.
     - low
     - The array is 18 by 16 sites, and the sequence places the binary units and both reference clusters.
     - ``tests/test_sequence.py`` and ``tests/test_csa_netlist.py``.
   * - R10
     - ngspice's default reltol of 1e-3 is coarser than a 0.05 LSB figure (5e-5 of full scale).
     - medium
     - The DC transfer runs at reltol 1e-6, the ripple bench at 1e-5 and the clocked transients at 1e-4, and figures are taken over settled intervals.
     - ``transfer`` at every corner. The tenfold-tighter comparison at tt is open.
   * - C1
     - The sine-table logic changes D about 0.3 ns after the rising edge. With the register on the late tap, about 1 ns after the pin, bits are captured old or new by their routing, so 511 to 512 can become 1023 or 0.
     - high
     - D is sampled on the CLK pin's own edge by an input register, and a second register on CKD retimes the code for the decoder. The hold requirement on D is then the flip-flop's own, referred to the pin.
     - ``step`` and ``sine`` change D 0.3 ns after each rising edge. The flow's hold row is open.
   * - C2
     - With only the specified load, IOUTN floats. At code 0 it rises to about DVDD + 0.4 V, the IOUTP switches conduct and full scale flows into the load, and the LV switches see 1.7 V.
     - high
     - IOUTN is terminated inside the macro by a 500 Ω rppd resistor to AVSS, and the benches leave IOUTN unloaded.
     - ``step``, ``sine`` and ``transfer``, which load IOUTP alone.
