# ampexcite

ampexcite is a 10-bit segmented current-steering DAC hard macro for IHP SG13G2. It sources a full-scale current of 1.023 mA at 3.2 MS/s into a grounded 500 Ω load in parallel with 10 pF, to excite LVDT and RVDT primaries between 1.5 and 10 kHz. Cascoded sg13_hv PMOS current sources run from AVDD (3.0 to 3.6 V). sg13_lv PMOS switch pairs, driven by sg13_lv retiming latches on DVDD (1.08 to 1.32 V), steer each source to IOUTP or to IOUTN, which is terminated inside the macro. Two static trims, set by a Python production procedure, match the unary partition to the binary one and set the full scale. The unit array is placed in a switching sequence derived for its own grid and pitch.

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

PD turns the excitation off: it cuts every branch of the bias but the IREF diode, parks the source gate lines at AVDD and stops the latch clock, and the macro rests in the same state while DVDD is absent. A comparator on IOUTP detects an open output. The logic then sets a fault flag, which raises the FAULT pin, holds the code registers at zero and holds the latch clock low, so every source parks on IOUTN, with CLK running or stopped, until RST_N clears the flag.

The six MSBs are unary (63 sources of 16 µA, each four 4 µA quarter units, one in each quadrant) and the four LSBs binary (1, 2, 4 and 8 µA from 1 µA units on their own gate line). The LSB is 1 µA.

## Results

The figures below come from the last whole run of `.ci/run` on a clean clone of commit 37b8452. `signoff run` ended SIGNOFF PASS on `signoff/csa.toml` and `signoff/switch_array.toml`, and SIGNOFF OPEN on `signoff/ampexcite.toml`, whose one unmet row, the full-scale step settling on the extracted switch array, stands in `signoff/pending`. The unit array and the switch array are simulated from their extracted layouts in every bench that holds them, and the other blocks from their schematics ("extracted blocks" below). `doc/datasheet.md` gives every row at each corner, its curves and the behaviour with odd inputs.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| DNL after trim | ±0.5 LSB | 0.108 LSB | fast, 8 samples a corner | extracted blocks |
| End-point INL after trim | ±1 LSB | 0.279 LSB | slow, 8 samples a corner | extracted blocks |
| Full scale after trim | 1012.77 to 1033.23 µA | 1022 to 1024 µA | every corner | extracted blocks |
| Full-scale step settling to 0.5 LSB | 150 ns | 477.6 ns, **unmet** (40.0 ns on the schematic switch array) | fast | extracted blocks |
| Ripple, 100 mV at 10 kHz on AVDD | 0.5 LSB | 0.126 LSB (0.141 at ss and 125 C) | fast | extracted blocks |
| Ripple, 100 mV at 10 kHz on DVDD | 0.5 LSB | 0.0013 LSB | fast | extracted blocks |
| Sine, largest sample error | 0.5 LSB | 0.017 LSB | fast | extracted blocks |
| Power while playing the sine | 8 mW | 5.41 mW | tt | extracted blocks |
| SNR, 10 kHz full-scale sine, 20 Hz to 20 kHz | 76 dB | 79.58 dB | fast, 8 samples a corner | model |
| SFDR, same sine (stretch) | 70 dBc | 75.65 dBc | slow, 8 samples a corner | model |
| Model INL against the transistors | 0.2 LSB | 0.0073 LSB | fast, 8 samples a corner | model against the extracted blocks |
| Output noise at full scale, 20 Hz to 20 kHz | 16 nA | 13.27 nA | tt | model (estimate from .noise) |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | RTL |
| Flow violations, setup slack, hold slack | 0, ≥ 0 ns, ≥ 0 ns | 0, 1.09 ns, 0.107 ns | slow and fast Liberty corners | OpenROAD flow |
| Open-output comparator threshold on IOUTP | 0.65 to 1.2 V | 0.8475 to 1.012 V | fast and slow, 8 samples a corner | schematic, extracted unit array |
| Comparator leakage and capacitance on IOUTP | 1 nA, 0.2 pF | 0.0012 nA (the bench's own 1 TΩ shunts), 0.019 pF | every corner | schematic, extracted unit array |
| IOUTP opening at full scale to every source on IOUTN | 2 µs | 16.6 ns | slow, CLK running or stopped high | extracted blocks |
| FAULT still set 1.5 µs after the load opened | set | set | every corner and clock mode | extracted blocks |
| Largest LV gate-oxide voltage once parked | 1.32 V | 1.042 V | tt | extracted blocks |
| False trips over the steps, the sine, power-up in both supply orders with IREF off and on, and power-down entry and exit | 0 | 0 | every corner | extracted blocks |
| Current into AVDD and DVDD in power-down, IREF's 16 µA excluded, CLK running and D moving | 5 µA | 2.33 µA | fast | extracted blocks |
| IOUTP in power-down, and with DVDD absent and AVDD up | 10 nA, 10 nA | 1.29 nA with code 0 registered (fails with code 1023 registered at fast), 4.30 nA | fast | extracted blocks |
| PD rising to IOUTP below 1 µA | 1 µs | 121 ns | fast | extracted blocks |
| PD falling to IOUTP within 0.5 LSB of full scale | 100 µs | 22.7 µs | fast | extracted blocks |
| Switch-gate crossing spread over the 67 channels (`signoff/switch_array.toml`) | 100 ps | 9.8 ps | slow | extracted switch array alone |

The first fourteen rows are the specification's; the rows of the protection, of power-down and of the switch array are the design's own. The logic adds 4.68 µW in power-down at its fast corner, from the flow's power report, beside the standby current.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its d_cosim code model and Icarus library (`ivlng`), Icarus Verilog 13, Yosys with `read_slang`, Python 3 with numpy and pytest (`requirements.txt`), and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the logic for d_cosim, reads the RTL in Yosys, draws the unit array into `build/gds/csa.gds` and the switch array into `build/gds/switch_array.gds`, and plays the sine at typical, printing its figures |
| `make test` | what CI runs: the build, then pytest, `signoff run signoff/csa.toml`, `signoff run signoff/switch_array.toml` and `signoff run signoff/ampexcite.toml` side by side, each one's output kept together, and the pending list |
| `make logic-bench` | runs the logic's self-checking bench and reset test in Icarus and prints their figures |
| `make decks` | rewrites the transient decks from `benches/generate.py` |
| `make blocks` | runs the block check decks in `benches/blocks` outside CI, the headroom check at ss and AVDD 2.9 V among them |
| `make sweep` | simulates all 1024 codes of mismatch sample 1 at tt on 7 sessions and prints the largest difference from the built transfer (about 30 minutes on 8 cores) |
| `make transfer-reltol` | the transfer at tt with the solver's tolerances ten times tighter |
| `make crossings` | transfer, step and ripple once at the four crossing corners of `benches/records.toml` |
| `make -j2 ripple-clock` | the ripple bench with the clock running at tt, one deck a supply (about 35 minutes on 2 cores) |
| `make yield` | the transfer at tt on 64 mismatch samples, then 1000 model dies drawn from their spread (`YIELD_CORES=4` for fewer cores) |
| `make noise-ss`, `make noise-ff` | the noise check deck at ss and at ff |
| `signoff sim benches/records.toml odd_inputs --corner tt` | the odd-input cases of the datasheet, IOUTP open and shorted among them |
| `python3 benches/plots.py build/signoff/ampexcite/spec` | draws the datasheet's curves into `doc/` from a whole run (needs matplotlib) |
| `python3 benches/datasheet_table.py build/signoff/ampexcite/spec` | prints the datasheet's table of rows from a whole run |
| `make flow` | runs the logic's stock OpenROAD flow at the slow and fast corners into `build/flow` and prints violations, slack and power (about 2 CPU-minutes) |
| `make doc/csa_layout.png`, `make doc/switch_array_layout.png` | render the drawn arrays into the pictures in `doc/` |
| `make sine-record` | plays one period of a full-scale 10 kHz sine (320 samples) on the whole circuit at tt, with both drawn blocks extracted, as 8 segments on 8 cores, and prints its harmonics against the same codes held ideally |
| `signoff sim signoff/ampexcite.toml BENCH --corner tt` | one bench at one corner |

## Ports

| Port | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V |
| DVDD, DVSS | supply | 1.08 to 1.32 V. The SPICE subcircuit names DVDD as VDDD (see the design notes) |
| IREF | input | 16 µA into the pin, from an AVDD-referenced source of at least 100 MΩ at 10 kHz with at most 0.2 pF |
| CLK | input | 3.2 MHz sample clock |
| RST_N | input | asynchronous reset of the logic and its fault flag, active low; held low until AVDD, DVDD and IREF are up (logic block) |
| FAULT | output | fault flag at DVDD level, set when IOUTP opens, cleared only by RST_N (logic block); the same net holds the macro's latch clock |
| FAULT_IN | output | the open-output comparator's output into the logic (between the analog macro and the logic) |
| PD | input | power-down, active high and asynchronous, at DVDD level, into the analog macro and the logic; the macro also rests in power-down while DVDD is absent |
| D[9:0] | input | code, straight binary, sampled on the rising edge of CLK at the pin (logic block) |
| T1..T63, B0..B3 | input | decoder outputs into the switch latches (between the logic and the analog macro) |
| CKD | output | late clock tap for the logic, after every latch has closed |
| TRIM_G[5:0] | input | gain trim, code 32 nominal, 0.25% steps, must be driven |
| TRIM_U[4:0] | input | partition trim, code 16 nominal, 0.5% steps, must be driven |
| IOUTP | output | 0 to 1.023 mA into 500 Ω in parallel with 10 pF |
| IOUTN | output | complementary current, terminated inside the macro by 500 Ω to AVSS, so it needs no load |

## Timing

D is sampled on the rising edge of CLK by the input register, clocked from the pin. A second register, clocked from CKD, retimes the code for the thermometer decoder. CKD rises about 1.4 ns after the latch clock, so the decoder moves only after every latch has closed. The latches become transparent when CLK falls, so every switch moves together half a period after the code was sampled. The benches change D 0.3 ns after each rising edge, as the sine-table logic on the same clock would.

## Trim procedure

`ampexcite/trim.py` acts as a production tester. It talks to any object with `set_trims(gain, unary)` and `measure(codes)`, which returns the DC output current at each code. At 27 C, AVDD 3.3 V and DVDD 1.2 V it measures the codes on both sides of every unary step, computes the mean unary source against sixteen binary LSBs, and picks TRIM_U. It then reads code 1023 and picks TRIM_G for 1.023 mA. Each pick is confirmed on the part and moved by a step where the reading asks for it. The codes are then held for every supply and temperature.

## Switching sequence

`python3 -m ampexcite.sequence` scores the candidate orders for the 22 by 16 grid at the drawn pitch of 7.0 µm by 3.9 µm, against a linear gradient of 1% at every angle in 5° steps and a radial gradient of 1%, and keeps the smallest worst accumulated error (combined figure, from its run at the drawn pitch):

| Order | Combined worst accumulated error |
|---|---|
| raster (scored last, the baseline) | 0.2918 LSB |
| hierarchical symmetrical | 0.3970 LSB |
| row-column symmetrical | 0.1317 LSB |
| Q² random walk, best of 64 seeds | 0.0580 LSB |
| optimised local search (chosen) | 0.0209 LSB |

`layout/csa.py` draws every site of that placement from one PCell variant of the unit (`doc/csa_layout.png`), and the `drawn_order` bench of `signoff/csa.toml` reads the sites and drain nets back from the GDS and scores them with the same gradient model.

`python3 -m ampexcite.csa_netlist` writes `circuits/csa.sp` from the chosen placement.

`layout/switch_array.py` draws the 67 latch and steering channels and the clock driver from the leaf cells of `layout/latch.py`, `layout/steer.py` and `layout/clock.py` (`doc/switch_array_layout.png`). The channels take the order of csa's drain-port labels along its top channel, in two rows that face each other across the IOUTP and IOUTN buses, with the clock driver in the middle. Every latch input and CLK, CKD, FAULT and PD leave the top edge, every source input and VBC the bottom edge, IOUTP and IOUTN the right side, and DVDD and DVSS both sides. `signoff/switch_array.toml` checks its DRC, LVS and extraction, its clock skew and a planted layout fault.

## Bench CPU time

From the last whole run of `.ci/run` on a clean clone of commit 37b8452 (eight cores, one ngspice thread a run, HOME empty), each run timed from its command file to the last file that it wrote:

| Bench | Runs | Time a run | Total |
|---|---|---|---|
| transfer | 27 (3 corners, 8 mismatch samples and one plain run each) | 106 s on average, 161 s at most | 48 minutes |
| power_up | 6 (3 corners, both supply orders) | 299 s on average, 340 s at most | 30 minutes |
| model | 25 (3 corners with 8 samples, and the plain run at tt) | 60 s on average, 76 s at most | 25 minutes |
| step | 3 | 497 s on average | 25 minutes |
| open_output | 9 (3 corners, 3 clock modes) | 149 s on average, 172 s at most | 22 minutes |
| sine | 3 | 326 s on average | 16 minutes |
| ripple | 4 (3 corners and ss at 125 C) | 238 s on average | 16 minutes |
| threshold | 27 (3 corners, 8 mismatch samples and one plain run each) | 15 s on average, 18 s at most | 7 minutes |
| wake | 3 | 129 s on average | 6 minutes |
| standby | 3 | 91 s on average | 5 minutes |
| dvdd_absent | 3 | 67 s on average | 3 minutes |
| flow | 1 | 221 s | 4 minutes |
| logic | 1 | under 1 s | |
| skew (`signoff/switch_array.toml`) | 3 | about 1 minute each | 3 minutes |
| planted faults | 5 in `signoff/ampexcite.toml`, one layout fault each in csa and switch_array | 287 s, 171 s and 10 s of wall time | |

pytest took 4.0 minutes, then `signoff run signoff/csa.toml`, `signoff run signoff/switch_array.toml` (3.6 minutes with its skew rows) and `signoff run signoff/ampexcite.toml` ran side by side: its spec check took 27.9 minutes of wall time and its planted faults 4.8 minutes. The whole `.ci/run` took 34.2 minutes (2049 s), past the 30-minute aim. The extractions of the switch array add about a third to every transient bench that holds it (step 372 s a run before, power_up 215 s, sine 256 s, ripple 177 s, open_output 110 s), and those benches set the length of the spec check. The times a run are longer than on an idle machine, because pytest and the two other sign-offs share the cores with the first runs.

## Further documents

- `doc/design_review.rst`: the cases found by reviewing the plan, with their fixes and the runs that cover them.
- `doc/datasheet.md`: the user guide with every row at each corner, the curves and the odd inputs.
- `doc/design_notes.md`: failures met in the design, with their causes and fixes.
- `signoff/pending`: every row, part and fault that is not met or not built yet.
