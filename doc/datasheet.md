# ampexcite datasheet

ampexcite is a 10-bit current-steering DAC for IHP SG13G2 that sources a full-scale current of 1.023 mA at up to 3.2 MS/s into a grounded 500 Ω load in parallel with 10 pF. It is built to excite the primaries of LVDTs and RVDTs with a sine between 1.5 and 10 kHz from a sine table clocked at 3.2 MHz. You supply a 16 µA reference current, a clock, a code and two static trim codes, which a production test sets once for each die.

The six MSBs steer 63 equal unary sources of 16 µA and the four LSBs four binary sources of 1, 2, 4 and 8 µA, so one LSB is 1 µA. The sources are cascoded sg13_hv PMOS devices on AVDD. Each source is split into four quarter units, one in each quadrant of a 22 by 16 array, placed in a switching sequence derived for the array's drawn size. sg13_lv PMOS switch pairs, driven by retiming latches on DVDD, steer each source to IOUTP or to IOUTN, which is terminated inside the macro.

## Block diagram

```
 D[9:0] ─►┌──────────────────┐ T1..T63    ┌──────────┐ GP/GN  ┌──────────┐
 CLK ────►│ ampexcite_logic  │───────────►│  latch   │───────►│  steer   │──► IOUTN ─ 500 Ω
 RST_N ──►│ register, retime,│  B0..B3    │ x67      │  x67   │ cascode+ │──► IOUTP ─┬─►
 FAULT ◄──│ decoder and flag │            └────▲─────┘        │ switches │           │
          └──▲──────▲─────┬──┘                 │ CK/CKB       └────▲─────┘           │
             │      │     └─── FAULT ──►┌──────┴───┐               │                 │
             │      └───────── CKD ◄────│  clock   │◄── CLK        │ U1..U63,        │
             │                          └──────────┘               │ BN0..BN3        │
             └──────────── FAULT_IN ◄──── fault_comp ◄─────────────┼─────────────────┘
 IREF ──►┌──────────┐ VBPU VBPB ┌────────────────────────┐         │
 TRIM_G ►│   bias   │──────────►│ csa: 432 units, refs,  │─────────┘
 TRIM_U ►│ + trims  │ VBC ─────►│ dummy ring             │
 PD ────►│ + power- │           └────────────────────────┘
         │   down   │  PD also reaches the logic and the clock driver
         └──────────┘
```

| Block | Contents |
|---|---|
| ampexcite_logic | 10-bit input register on CLK, retiming register on CKD, 6-to-63 thermometer decoder, 4 binary lines, the fault flag and its blanking count (SystemVerilog, stock OpenROAD flow) |
| bias | IREF input mirror, 6-bit gain trim on the 128 µA master current, unary reference sink with the 5-bit partition trim, binary reference sink, cascode biases, level shifters for the 11 trim bits |
| csa | 252 unary quarter units, 15 binary units, the unary reference (64 quarter units) and the binary reference (4 units) as diodes inside the array, and a dummy ring (the drawn core) |
| steer | HV PMOS cascode and LV PMOS switch pair, one a source |
| latch, clock | LV retiming latches, transparent while CLK is low, and the clock driver with the late tap CKD, the fault hold, which keeps CK low and CKB high, and the power-down gate, which latches PD while CLK is low |
| fault_comp | open-output comparator on IOUTP, with a threshold of two array quarter units through a poly resistor |
| power_down | level shifter of PD, with a weak pull into power-down while DVDD is absent, and the switches that cut the bias and park the gate lines at AVDD |

The macro holds no feedback amplifier and no self-biased block. Every bias current is mirrored from IREF, the comparator's among them, so the DAC needs no start-up circuit and has no loop whose stability must be shown, and the datasheet carries no stability or start-up row.

## Pins

| Pin | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V |
| DVDD, DVSS | supply | 1.08 to 1.32 V |
| IREF | input | 16 µA into the pin, from an AVDD-referenced source of at least 100 MΩ at 10 kHz with at most 0.2 pF |
| CLK | input | sample clock, 3.2 MHz |
| RST_N | input | asynchronous reset of both logic registers and the fault flag, active low; hold it low until AVDD, DVDD and IREF are up, and release it between 10 ns and half a period after a rising CLK edge |
| PD | input | power-down, active high and asynchronous, at DVDD level; the macro also rests in power-down while DVDD is absent |
| FAULT | output | fault flag at DVDD level, high once an open IOUTP has been detected, cleared only by RST_N |
| D[9:0] | input | code, straight binary, sampled on the rising edge of CLK |
| TRIM_G[5:0] | input | gain trim, code 32 nominal, 0.25% a step, must be driven |
| TRIM_U[4:0] | input | partition trim, code 16 nominal, 0.5% a step, must be driven |
| IOUTP | output | 0 to 1.023 mA into 500 Ω in parallel with 10 pF; keep it below 0.6 V |
| IOUTN | output | complementary current into the internal 500 Ω termination; it needs no load |

Between the analog macro and the logic run the decoder outputs (T1 to T63, B0 to B3), the late clock tap CKD, the comparator's output FAULT_IN (macro to logic) and the fault flag back into the clock driver (logic to macro, the same net as the FAULT pin).

The range covered is -40 to 125 C.

## Timing

D is sampled on the rising edge of CLK and must be held 0 ns after it at the pin. The retiming register takes the code on the same edge from CKD, 1.6 to 2.1 ns later, and the decoder then drives the latches, which hold while CLK is high. When CLK falls every switch moves together, so IOUTP starts to move half a period after the edge that sampled D (156 ns at 3.2 MHz, plus the clock driver's 0.26 to 0.54 ns), and a full-scale step settles to 0.5 LSB about 40 ns later. The latency from D to IOUTP is therefore half a sample period. The delays come from `signoff sim signoff/ampexcite.toml step` at the fast and slow corners (`ck_delay_ns`, `ckd_delay_ns`), and the flow's timing of the logic is in the design notes.

## Trim procedure

The two trims are static. Find them once for each die at 27 C, AVDD 3.3 V and DVDD 1.2 V with `ampexcite/trim.py`, which acts as a production tester through two calls, `set_trims(gain, unary)` and `measure(codes)`, the second returning the DC output current at each code:

1. Set TRIM_G to 32 and TRIM_U to 16, and measure the codes on both sides of every unary step. The mean unary source against sixteen binary LSBs gives the untrimmed partition step.
2. Pick TRIM_U for a unary source of exactly sixteen binary LSBs, measure again, and move it by a step where the reading asks for it.
3. Read code 1023 and pick TRIM_G for 1.023 mA, then confirm it the same way.

Hold both codes for every other supply and temperature of that die. With the clock held low the latches are transparent, so the tester can step D and read the DC output at each code.

## Open-output protection

A broken primary or cable leaves IOUTP open. The full-scale current then lifts IOUTP and every switch's common node to about 1.65 V, which the LV switches would hold from gate to source. A comparator watches IOUTP against a threshold of 0.82 to 1.05 V over the specification's ranges (normal output is at most 0.52 V). When IOUTP rises through it, the comparator raises FAULT_IN and the logic sets its fault flag, which

- drives the FAULT pin high,
- holds both code registers at zero, as RST_N does, and
- holds CK low and CKB high in the clock driver, so the latches pass code 0 whether CLK runs or is stopped low or high.

Every source is then parked on IOUTN within 12 to 17 ns of the load opening, and the largest voltage across any LV gate oxide falls back to at most 1.04 V. The overstress lasts until then, 11 to 15 ns at up to 1.68 V. In normal operation the IOUTP switch gates overshoot DVDD while the latches move, so the largest oxide voltage while the code plays is 1.36 V at the fast corner (DVDD 1.32 V), 1.23 V at tt and 1.12 V at slow, from a switch's gate to its drain for a few nanoseconds. The driver's fast pull-down and the gate's coupling to its moving common node set it. The flag holds until RST_N is asserted, also when the open IOUTP has discharged below the threshold and the comparator has cleared. To restart after the load is mended, pulse RST_N low.

The logic ignores the comparator for 4 rising CLK edges after RST_N rises, so the protection arms only once CLK has run those cycles. Before that an open output is not detected, and with CLK stopped after reset it is never armed. Keep RST_N low until AVDD, DVDD and IREF are up.

The modes, the parked state among them, are in the table of the next section.

The comparator adds 0.02 pF to IOUTP and no leakage that the threshold bench resolves: it reads 1.2 pA, the current of the bench's own 1 TΩ node shunts. Its figures at each corner, with the runs that made them, are in the table below and in the design notes.

## Power-down

Drive PD high to turn the excitation off between measurements. PD is asynchronous and at DVDD level. In power-down every branch of the bias but the IREF diode is cut, the gate lines of the sources and their cascodes are parked at AVDD, the open-output comparator is off, and the clock driver stops CK and CKD low and CKB high without cutting a clock pulse short, so D and CLK may keep moving. The logic keeps its code and its fault flag, and FAULT keeps its level. IOUTP falls below 1 µA within 121 ns of PD rising. It then decays slowly while the common nodes of the switch pairs discharge through the on switches, to 7.9 nA at tt and 15.5 nA at the fast corner 8 µs later, and, with code 0 registered, carries 1.29 nA at most once settled (the standby run, which starts in power-down from reset). With a high code registered, the closed IOUTP switches pass the leakage of the parked sources, and at the fast corner with code 1023 registered IOUTP fails the 10 nA of the pd_ioutp row. The IREF pin stays a diode to AVSS, at 1.44 V 8 µs into power-down at tt against 1.46 V in operation, so the reference source keeps conducting, and its 16 µA is the only standby current that the macro cannot remove. Apart from it the macro draws 0.073 µA at tt and 2.33 µA at the fast corner with CLK running and D moving. The logic adds 4.68 µW at its fast corner (3.14 µW at slow) in power-down, from the flow's power report, because its input register keeps sampling D.

When PD falls every bias node returns to its value before power-down (0.27 mV at most), and IOUTP is back within 0.5 LSB of its full-scale current after 16.5 to 22.7 µs. It overshoots first, to 1369 µA at most about 2 µs after PD falls, so start a measurement only after the wake-up time. The logic ignores the comparator for 4 rising CLK edges after PD falls, as after RST_N rises.

With DVDD absent and AVDD up, the PD level shifter rests in power-down, so only leakage flows into the primary (4.3 nA at most) while the digital supply is missing. The figures of this section come from the `wake`, `standby` and `dvdd_absent` runs of the whole run in the Performance section, at tt, slow and fast.

| Mode | IOUTP | IOUTN | AVDD | DVDD |
|---|---|---|---|---|
| On | the code's current into the load | the complement into the termination | 1.63 mA at tt whatever the code (sources, bias, comparator, IREF) | the latches and clock driver while CLK runs |
| Power-down (PD high) | below 1 µA within 0.12 µs, leakage once settled | no current | IREF's 16 µA and leakage | leakage and the CLK input stage, 2.33 µA at most with AVDD |
| Fault parked, IOUTP open | no current; floats near 1.0 V and falls slowly through the switches' drain junctions | the whole 1.023 mA, 0.51 V at tt | 1.63 mA at tt | 1.1 to 3 µA, mostly the comparator's pull-up |
| DVDD absent, AVDD up | leakage only, the macro rests in power-down | no current | IREF's 16 µA and leakage | none |

## Layout

Two blocks are drawn: the unit array (csa, 172.0 µm by 107.3 µm) and the switch array (169.8 µm by 69.9 µm, 0.0119 mm²), which holds the 67 latch and steering channels and the clock driver. Every bench that holds them simulates their extraction (capacitance only), and the bias, the comparator and power-down are still simulated from their schematics. In the switch array the channels take csa's drain-port order in two rows facing each other across the output buses, with the clock driver in the middle. The latch inputs and CLK, CKD, FAULT and PD leave its top edge in channel order, so that the logic can sit above it, and the source inputs and VBC its bottom edge in csa's order. IOUTP and IOUTN leave its right side, and DVDD and DVSS both sides. Its only ground is DVSS.

| Figure of the drawn switch array | tt | slow | fast | Budget |
|---|---|---|---|---|
| Spread of the switch-gate crossings over the 67 channels after the latches open | 6.6 ps | 9.8 ps | 5.0 ps | 100 ps |
| IOUTP and IOUTN wiring capacitance | 167 fF, 182 fF | | | 0.5 pF each |

A full-scale step settles in about 40 ns, as on the schematic, but when the next code is loaded half a cycle before the latches open, the lower row's latch inputs, which cross the steering cells, couple up to 7.6 fC into IOUTP. At a full-scale code change this is a 1.5 µA dip that decays with the load's 5 ns, so the settling row, which watches the output until the next code appears, reads 477 ns against its 150 ns limit and is listed as unmet. The dip is over long before the sample is taken at the end of the cycle, and one period of a 10 kHz sine played on the transistors showed every harmonic within 1.5 dB of the same codes held ideally (curve below).

## Performance

Every figure below comes from one whole run of `.ci/run` on a clean clone of commit 37b8452 (34.2 minutes on 8 cores), whose `signoff run signoff/ampexcite.toml` ended SIGNOFF OPEN: every row is met but the settling, which is listed in `signoff/pending` (see Layout). The table was written from that run's folders by `python3 benches/datasheet_table.py build/signoff/ampexcite/spec`. The corners are tt (27 C, AVDD 3.3 V, DVDD 1.2 V), slow (ss, -40 C, 3.0 V and 1.08 V, wcs passives) and fast (ff, 125 C, 3.6 V and 1.32 V, bcs passives). Rows with mismatch take 8 fixed-seed samples at each corner, and their corner figure is the worst sample; the other rows come from one run without mismatch. "Schematic, extracted array and switch array" means that the unit array and the switch array are simulated from their extracted layouts (capacitance only) and the other blocks from their schematics; "schematic, extracted array" means that the bench holds the unit array but not the switch array. The model's noise is an estimate from `.noise` at the operating point of full scale, because ngspice has no periodic noise analysis. The logic and flow rows are single runs at no analog corner, and the flow times its own slow and fast Liberty corners.

| Row | Limit | Unit | tt | slow | fast | Mismatch range | From |
|---|---|---|---|---|---|---|---|
| dnl | at most 0.5 | LSB | 0.098 | 0.1009 | 0.1078 | 0.0484 to 0.1078 | schematic, extracted array and switch array |
| inl | at most 1 | LSB | 0.2627 | 0.2792 | 0.2467 | 0.1242 to 0.2792 | schematic, extracted array and switch array |
| full_scale | at least 1012.77 and at most 1033.23 | uA | 1022 | 1024 | 1022 |  | schematic, extracted array and switch array |
| partition_step | printed only | LSB | -0.0329 | -0.0306 | -0.0356 |  | schematic, extracted array and switch array |
| settling | at most 150 | ns | 477.4 | 477.4 | 477.6 |  | schematic, extracted array and switch array |
| ripple_avdd | at most 0.5 | LSB | 0.1232 | 0.1169 | 0.1261 |  | schematic, extracted array and switch array |
| ripple_dvdd | at most 0.5 | LSB | 0.0011 | 0.00105 | 0.001287 |  | schematic, extracted array and switch array |
| function_typical | at most 0.5 | LSB | 0.01414 |  |  |  | schematic, extracted array and switch array |
| function | at most 0.5 | LSB | 0.01414 | 0.01387 | 0.01694 |  | schematic, extracted array and switch array |
| power | at most 8 | mW | 5.407 |  |  |  | schematic, extracted array and switch array |
| snr | at least 76 | dB | 79.64 | 79.7 | 79.58 | 79.58 to 79.74 | model |
| sfdr | at least 70 (stretch) | dBc | 76.07 | 75.65 | 76.61 | 75.65 to 83.44 | model |
| model_agreement | at most 0.2 | LSB | 0.0029 | 0.003 | 0.0073 | 0.0011 to 0.0073 | model against the schematic, extracted array and switch array |
| logic_bench | at most 0 |  | 0 |  |  |  | RTL in Icarus |
| logic_reset | at most 0 |  | 0 |  |  |  | RTL in Icarus |
| flow_violations | at most 0 |  | 0 |  |  |  | OpenROAD flow |
| flow_setup | at least 0 | ns | 1.086 |  |  |  | OpenROAD flow |
| flow_hold | at least 0 | ns | 0.1068 |  |  |  | OpenROAD flow |
| false_trips_power_up at avdd_first 0 | at most 0 |  | 0 | 0 | 0 |  | schematic, extracted array and switch array |
| false_trips_power_up at avdd_first 1 | at most 0 |  | 0 | 0 | 0 |  | schematic, extracted array and switch array |
| open_output_time at clock_mode 0 | at most 2000 | ns | 14.8 | 16.6 | 12.81 |  | schematic, extracted array and switch array |
| open_output_time at clock_mode 1 | at most 2000 | ns | 13.95 | 15.18 | 12.11 |  | schematic, extracted array and switch array |
| open_output_time at clock_mode 2 | at most 2000 | ns | 14.8 | 16.6 | 12.81 |  | schematic, extracted array and switch array |
| fault_held at clock_mode 0 | at least 1 |  | 1 | 1 | 1 |  | schematic, extracted array and switch array |
| fault_held at clock_mode 1 | at least 1 |  | 1 | 1 | 1 |  | schematic, extracted array and switch array |
| fault_held at clock_mode 2 | at least 1 |  | 1 | 1 | 1 |  | schematic, extracted array and switch array |
| parked_oxide at clock_mode 0 | at most 1.32 | V | 1.042 | 1.009 | 1.039 |  | schematic, extracted array and switch array |
| parked_oxide at clock_mode 1 | at most 1.32 | V | 1.028 | 0.99 | 1.02 |  | schematic, extracted array and switch array |
| parked_oxide at clock_mode 2 | at most 1.32 | V | 1.042 | 1.009 | 1.039 |  | schematic, extracted array and switch array |
| wake_time | at most 100 | us | 18.75 | 16.51 | 22.71 |  | schematic, extracted array and switch array |
| pd_off_time | at most 1000 | ns | 109.6 | 65 | 120.7 |  | schematic, extracted array and switch array |
| false_trips_power_down | at most 0 |  | 0 | 0 | 0 |  | schematic, extracted array and switch array |
| bias_shift | printed only | mV | 0.04508 | 0.0109 | 0.2706 |  | schematic, extracted array and switch array |
| standby_current | at most 5 | uA | 0.07254 | 0.05231 | 2.329 |  | schematic, extracted array and switch array |
| pd_ioutp | at most 10 | nA | 0.1553 | 0.01936 | 1.287 |  | schematic, extracted array and switch array |
| dvdd_absent_ioutp | at most 10 | nA | 0.01474 | 0.5019 | 4.304 |  | schematic, extracted array and switch array |
| heldout | at most 0.05 | LSB | 0.0001 | 0 | 0.0153 |  | schematic, extracted array and switch array |
| headroom | at least 0.1 | V | 0.3219 | 0.2972 | 0.2 |  | schematic, extracted array and switch array |
| off_switch | at least 0.2 | V | 0.6294 | 0.4318 | 0.7808 |  | schematic, extracted array and switch array |
| noise | at most 16 | nA | 13.27 |  |  |  | model |
| glitch | at most 20 | fC | 4.725 | 4.978 | 2.983 |  | schematic, extracted array and switch array |
| ripple_avdd_hot at temp 125 | at most 0.5 | LSB |  | 0.141 |  |  | schematic, extracted array and switch array |
| early_moves | at most 0 |  | 0 | 0 | 0 |  | schematic, extracted array and switch array |
| threshold | at least 0.65 and at most 1.2 | V | 0.9325 | 1.012 | 0.8575 | 0.8475 to 1.012 | schematic, extracted array |
| comparator_leakage | at most 1 | nA | 0.00119 | 0.00119 | 0.00119 |  | schematic, extracted array |
| comparator_capacitance | at most 0.2 | pF | 0.01864 | 0.0181 | 0.01918 |  | schematic, extracted array |
| false_trips_step | at most 0 |  | 0 | 0 | 0 |  | schematic, extracted array and switch array |
| false_trips_sine | at most 0 |  | 0 | 0 | 0 |  | schematic, extracted array and switch array |
| threshold_typical | at least 0.65 and at most 1.2 | V | 0.9225 |  |  |  | schematic, extracted array |

The rows dnl to power, snr, sfdr and model_agreement are the specification's (sfdr is a stretch row); the logic and flow rows are its logic rows. The others are the design's own. The pd_ioutp row is taken with code 0 registered. The power counts AVDD and DVDD while the sine plays, IREF included, with the logic in d_cosim drawing no current; the flow's power report adds 12.4 µW for the logic at its fast corner (8.17 µW at slow).

Over the specification's ranges beyond the three corners (fast and hot at the low supplies, and passives of one extreme against transistors of the other) every row of the transfer, step and ripple benches was met as well; the figures are in the design notes. The 64-die yield record at tt gave no die outside the DNL and INL limits, and neither did 1000 dies of the model drawn from its spread.

## Curves

![DNL and INL of the worst sample](linearity.png)

![Spectrum of the 10 kHz sine on the model](spectrum.png)

![Full-scale step and the 511 to 512 carry](step.png)

![The drawn unit array](csa_layout.png)

![The drawn switch array](switch_array_layout.png)

![One period of a 10 kHz sine on the transistors beside the ideal codes](sine_record.png)

Each curve was drawn by `python3 benches/plots.py build/signoff/ampexcite/spec` from the same run: the DNL and INL of the sample with the largest INL (slow, sample 4), the spectrum of the 10.022 kHz sine on the model of tt sample 1 (821 cycles in 2^18 samples at 3.2 MS/s, held output, noise added in the band), and the full-scale step and the 511 to 512 carry of the step bench at tt. The layout pictures come from `make doc/csa_layout.png` and `make doc/switch_array_layout.png`. The 320-sample sine record comes from `make sine-record` on the circuits and layout of commit 37b8452 (the design notes give its figures), drawn by `python3 benches/plots.py RUN --sine-record build/sine_record/spec/sine_record/tt`.

## Odd inputs

Each case below comes from one run at tt on the whole analog core, with the latches transparent and the code on the latch inputs, `signoff sim benches/records.toml odd_inputs --corner tt` on the circuits of commit e9f332c (`benches/odd_inputs.py`).

| Input | IOUTP | Other figures |
|---|---|---|
| TRIM_G 0, TRIM_U 16 | 942.4 µA at code 1023 | DNL at code 16 -0.031 LSB |
| TRIM_G 63, TRIM_U 16 | 1103.7 µA at code 1023 | DNL at code 16 -0.031 LSB |
| TRIM_G 32, TRIM_U 0 | 943.6 µA at code 1023 | DNL at code 16 -1.337 LSB |
| TRIM_G 32, TRIM_U 31 | 1100.0 µA at code 1023 | DNL at code 16 +1.020 LSB |
| IREF 12.8 µA (20% low), trims nominal | 819.8 µA at code 1023 | headroom 0.282 V, off switch 0.681 V |
| IREF 19.2 µA (20% high), trims nominal | 1228.8 µA at code 1023 | headroom 0.357 V, off switch 0.548 V |
| AVDD absent, DVDD 1.2 V, IREF off | 0 µA at codes 0 and 1023 | DVDD draws 0.02 µA |
| DVDD absent, AVDD 3.3 V | 0.05 nA (the `dvdd_absent` run at tt of commit 29d1544); 434.1 µA at codes 0 and 1023 before the power-down block | AVDD draws 0.03 µA besides IREF (1.45 mA before) |

Full scale follows IREF in proportion, and the gain trim's ends give 942 and 1104 µA at full scale, about 8% either side of nominal. At the ends of the partition trim a unary source sits 1.34 LSB below and 1.02 LSB above sixteen binary LSBs. With DVDD absent the latches hold both switch gates of every pair low, which before the power-down block let each source split between IOUTP and IOUTN, so that IOUTP carried about 0.42 of full scale whatever the code. The PD level shifter now rests in power-down without DVDD, every source is off, and IOUTP carries 4.3 nA at most (fast, in the run of the Performance section). With AVDD absent the output carries no current and DVDD draws only leakage.

The output faults below come from the same run, with the code held on the latch inputs, so that the protection cannot act (the figures at slow and fast are in the design notes). The column with the protection gives the parked state of `signoff sim signoff/ampexcite.toml open_output --corner tt` where the protection trips, and otherwise repeats the state without it, because the protection does not trip. The oxide figure is the largest gate-source or gate-drain voltage of any LV switch.

| Output | Code | Without the protection: IOUTP, IOUTN, oxide | With the protection: IOUTP, IOUTN, oxide |
|---|---|---|---|
| IOUTP open | 1023 | 1.665 V, 0.512 V, 1.666 V | parked, FAULT high: 1.03 V, 0.512 V, 1.149 V |
| IOUTP open | 0 | 0.173 V, 0.512 V, 1.027 V | no trip, the same |
| IOUTP shorted to AVSS | 1023 | 0 V, 0 V, 1.200 V | no trip, the same |
| IOUTP shorted to AVSS | 0 | 0 V, 0.512 V, 1.200 V | no trip, the same |
| IOUTP shorted to AVDD | 1023 | 3.300 V, 3.245 V, 3.300 V | parked at code 0, FAULT high: 3.300 V, 3.245 V, 3.270 V |
| IOUTP shorted to AVDD | 0 | 3.300 V, 3.245 V, 3.270 V | the same, FAULT high |

Never connect IOUTP to AVDD or to any node above about 1.3 V. The IOUTP switches' drain junctions then conduct into their wells, IOUTN and every common node follow IOUTP, about 6.5 mA flows from IOUTP into the IOUTN termination, and the LV switches hold up to AVDD across their oxide. The protection raises FAULT but cannot remove that stress. A short to AVSS is harmless: the output current flows into it and the oxide voltages are those of normal operation. At code 0 an open IOUTP carries no current and is not detected until a code above 0 lifts it through the threshold.

With the clock stopped low the latches stay transparent and IOUTP follows the decoder, which holds the last code registered. The ripple bench runs in exactly that state, with code 1023 registered and CLK then held low, and its output holds full scale to the ripple figures in the table above. With the clock stopped high the latches hold the code they last took; no run was made of that case.
