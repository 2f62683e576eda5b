# pasnwell

pasnwell is a 64-word by 16-bit SRAM macro on SKY130 for the always-on sensor hub of an imaging chip. Its array runs from VDD between 0.9 and 1.1 V with a 6T cell whose access devices are PMOS, so the bitlines are pre-discharged to 0 and a read charges one of them toward VDD. Every row has its own n-well strip. The selected row's well is switched to VDD and every unselected row's well is held at VNW (1.8 V), which reverse biases the access devices that leak onto the bitlines without a deep n-well. The outputs are shifted up to the 1.8 V logic supply VCCD. The technique follows the PMOS-access cell of "Fine-Grain Body Biasing Aware SRAM Bitcell Structure for Ultra Low Voltage Operation" (section 2.2), moved from 65 nm FDSOI to bulk SKY130 with nfet_01v8 and pfet_01v8 only.

## Block diagram

```
            CLK A[5:0] D[15:0] WE   (VCCD levels)
                      |
                +-----------+   PDEN WLEN WEN    +-------------------------------+
                |  control  |------------------->| bitline_driver x16            |
                |  latches, |  AL[5:0]  DL[15:0] |  pre-discharge, write driver  |
                |  enables  |---------+--------->|                               |
                +-----------+         |          +---------------+---------------+
                                      v                          | BL BLB x16
                        +------------------------+   WLB[63:0]   v
                        | row_decoder            |-------->+---------------------+
                        |  predecoder x2         |  WSEL   | array: 64 rows x 16 |
                        |  row_driver x64        |-------->| bitcell, drawn as   |
                        +-----------+------------+         | 8x8 array_tile 8x2  |
                                    | ROW[63:0]            | and 8 row_end, one  |
                                    v                      | well_switch and     |
                        +------------------------+ SEL     |                     |
                        | level_shifter x64      |-------->| write_assist a row  |
                        |  VDD to VNW            | SELB    |   VSSR[63:0]        |
                        +------------------------+         +----------+----------+
                                                                      | BL BLB x16
                                                           +----------v----------+
                                                           | sense_shifter x16   |--> Q[15:0] (VCCD)
                                                           +---------------------+
```

## Results

Every figure below comes from one CI run: a clean clone of commit dabdd95 placed beside the project's shared folder, started 2026-12-25 10:38 UTC (`time .ci/run` with an empty HOME). It took 35 min 52 s on 8 cores and 233.3 CPU minutes of user and system time, with SIGNOFF PASS for the tile, the row end, the array and the cases, SIGNOFF OPEN for the macro (only `powerup_forward_bias` open) and a lock check that passed. signoff simulated each bench with ngspice. The slice, column read, bitline, standby, Vmin, power-up and parked-clock benches, and the column reads inside the model bench, run on the extracted leaves of the drawn array (Magic's C-only extraction of `array_tile` and `row_end`), with every other block from its schematic, so signoff marks the rows "on the schematic"; every part that they leave out is loaded from the extraction of the whole array. The margins, fighting-row, sense and well benches use schematic blocks only. The model rows come from the timed SystemVerilog model in Icarus, whose block figures the model bench simulates at the same corner, and the logic rows from Icarus and the stock OpenROAD flow. A corner is the worst one of its row. `doc/datasheet.rst` gives every row at every corner from the same run.

| Row | Limit | Measured | Corner | From |
|---|---|---|---|---|
| function_typical (read errors) | 0 | 0 | tt, 0.9 V | extracted leaves |
| function_corners (read errors) | 0 | 0 at every corner | all five, 0.9 and 1.1 V | extracted leaves |
| read_access | at most 250 ns | 67.5 ns | ss_cold | extracted leaves |
| read_snm_mean | at least 20 mV | 102.7 mV | fs_cold, 50 samples | schematic |
| read_snm_sigma (stretch) | at most 107.5 mV | 9.84 mV | ss_cold, 50 samples | schematic |
| read_snm_4sigma_mv (goal) | at least 20 mV | 63.4 mV | worst mean and sigma | schematic |
| write_margin_mean | at least 50 mV | 172.1 mV | ss_cold, 50 samples | schematic |
| write_margin_sigma (stretch) | at most 212.5 mV | 12.4 mV | ss_cold, 50 samples | schematic |
| write_margin_4sigma_mv (goal) | at least 50 mV | 122.6 mV | worst mean and sigma | schematic |
| bitline_ratio | at least 50 | 959 | ff_hot, 70 C | extracted leaves |
| standby_leakage | at most 10 nA a bit | 1.60 nA | ff_hot, 70 C, 0.9 V | extracted leaves |
| read_energy | at most 3.5 pJ | 3.29 pJ (VDD 2.47, VCCD 0.31, VNW 0.52) | tt, 0.9 V | extracted leaves |
| model_agreement | at most 15% | 9.50% (7.06% at ff_hot to 9.50%), wordline 50% to Q valid | ss_cold | model against extracted leaves |
| read_vmin (stretch) | at most 0.75 V | 0.78 V, missed and pending | ss_cold | extracted leaves |
| bias_gain (stretch) | at least 5 | 9.99 | ff_hot (52.6 at ss_cold) | extracted leaves |
| logic_bench (failures) | 0 | 0 wrong verdicts in 20 cases and a reset in a march, in each of 4 runs (RTL and netlist, slow and fast block figures) | one run | controller RTL and Yosys netlist around the model |
| logic_reset (unknown outputs) | 0 | 0 | one run | controller RTL and Yosys netlist |
| logic_slack | at least 0 ns | 0.109 ns (hold, fast Liberty corner) | slow and fast Liberty, 5% derate | routed controller |
| logic_routing | 0 | 0 | one run | routed controller |

The write margin rows count a write of one 500 ns access phase with the row's own row driver and write-assist footer, and the read energy and access are taken with one sky130_fd_sc_hd__inv_1 input and no wire on each Q. A DC sweep of the write margin with the footer held in its write state misses the 50 mV bound at ss_cold (schematic, 50 samples), and a flip-flop's D pin with 10 fF of wire on each Q takes the read energy at tt over 3.5 pJ (extracted leaves). Both are runs outside CI on commit 262afbd. `doc/datasheet.rst` gives both conditions under Results.

The project's own rows, from the same run:

| Row | Limit | Measured | Corner | From |
|---|---|---|---|---|
| well_settling | at most 100 ns | 51.6 ns | ss_cold, 0.9 V | schematic |
| well_break_before_make | at least 0 ns | 0.81 ns | ff_hot, 1.1 V | schematic |
| wrong_bitline (slice) | at most 200 mV | 27.8 mV | ff_hot, 1.1 V | extracted leaves |
| sense_wrong_bitline | at most 200 mV | 23.6 mV | ss_cold | schematic |
| sense_delay | at most 80 ns | 18.7 ns | ss_cold | schematic |
| self_writes | 0 | 0 of 50 samples at every corner | all five | schematic |
| write_fighting_row (all 16 cells of a row written at once) | 0 | 0, VSSR lifted to 28.7 mV | ss_cold | schematic |
| access_start (CLK 50% to wordline 50%, column read) | at most 50 ns | 7.11 ns at 0.9 V | ss_cold | extracted leaves |
| access_start_low | at most 50 ns | 29.7 ns at 0.75 V | ss_cold | extracted leaves |
| model_access_start (the model's wordline term) | at most 50 ns | 7.12 ns | ss_cold | model bench |
| model_agreement_goal (stretch) | at most 5% | 9.50%, missed and pending | ss_cold | model against extracted leaves |
| bitline_gmin, bitline_gmin_hot, standby_gmin | at most 2% | 0.0005%, 0.0002%, 0.0018% | fs_cold, fs_cold at 70 C, ss_cold at 70 C | extracted leaves |
| powerup_forward_bias | at most 0.3 V | 0.607 V, missed and pending | ss_cold | extracted leaves |
| powerup_junction_current, powerup_junction_charge (printed) | none | 8.1 nA and 0.34 fC through the junction of BL0 to the VDD rail | ss_cold | extracted leaves |
| powerup_wells | 0 | 0 | tt, ss_cold, ff_hot, both orders | extracted leaves |
| parked_clock_hold | at least 20 us | 22 us (the run's end) | ff_hot, 1.1 V | extracted leaves |
| shifter_cold_read (`signoff/pasnwell_cases.toml`) | 0 | 0 | ss, fs and sf at 0 C, VCCD 1.8 and 1.95 V | extracted leaves |
| shifter_cold_access (`signoff/pasnwell_cases.toml`) | at most 250 ns | 104.1 ns | sf at 0 C, VCCD 1.8 V | extracted leaves |
| function_sf_cold (`signoff/pasnwell_cases.toml`) | 0 | 0 | kit sf, 0 C | extracted leaves |
| write_margin_sf_cold_4sigma_mv (goal, `signoff/pasnwell_cases.toml`) | at least 50 mV | 121.1 mV (mean 170.9 mV, sigma 12.4 mV) | kit sf, 0 C, 50 samples | schematic |
| write_fighting_row_sf_cold (`signoff/pasnwell_cases.toml`) | 0 | 0, VSSR lifted to 437 mV | kit sf, 0 C | schematic |
| read_snm_fs_hot_4sigma_mv (goal, `signoff/pasnwell_cases.toml`) | at least 20 mV | 68.8 mV (mean 98.7 mV, sigma 7.5 mV) | kit fs, 70 C, 50 samples | schematic |
| sense_mismatch_delay (`signoff/pasnwell_cases.toml`) | at most 80 ns | 27.5 ns, every sample right | slow NMOS at 0 C, 20 samples | schematic |
| model_clock_to_q | at most 300 ns | 73.6 ns | ss_cold | model |
| tile_read_current (`signoff/array_tile.toml`) | at least 0.35 uA | 1.85 uA | ss_cold | extracted tile |
| row_end_select (`signoff/row_end.toml`, row well within 10 mV of VDD after its select) | at most 100 ns | 30.5 ns | ss_cold | extracted row end |
| row_end_release (`signoff/row_end.toml`, back within 10 mV of VNW) | at most 100 ns | 3.74 ns | ss_cold | extracted row end |
| array_read_current (`signoff/array.toml`, far-end cell through the whole bitline) | at least 0.35 uA | 1.85 uA | ss_cold | extracted array |
| array_read_leak_ratio (`signoff/array.toml`) | at least 50 | 959 | ff_hot | extracted array |

The drawn 64 by 16 array with its 8 row end strips covers 15035 um2, 14.68 um2 a bit against the goal of 15 um2 (`array.area_um2` and `array.area_per_bit_um2`, same run, DRC clean and LVS matched). The bitcell is 2.54 by 4.445 um (11.29 um2), and one well switch and one write-assist footer serve each 16-cell row from the row end strip.

CI time: the run above took 35 min 52 s and 233.3 CPU minutes (226.8 user and 6.5 system). The macro's configuration took 1745 s and 190.8 CPU minutes, the cases 300 s and 38.5 CPU minutes, the array 68 s and 3.1 CPU minutes, and the tile and the row end a few seconds each. The bitline bench alone at ss_cold (`signoff sim signoff/pasnwell.toml bitline --corner ss_cold`) took 287.9 CPU seconds on the same machine right after it with nothing else running, against 230.3 CPU seconds for commit e3495d3, whose CI run took 190.2 CPU minutes; that bench now also simulates the extracted row end and the array's row loads. The slice, the margins bench and the bitline bench take 132 of the 229 minutes of simulation that the benches print (table in `doc/design_notes.rst` under "CI time"). On a 2-core machine 233.3 CPU minutes would take about 117 minutes, an estimate from the CPU time and not a run. The run is over the 150 CPU minutes and 30 minutes aimed at, and the CI budget stays open in `signoff/pending`. A clean clone of commit c464fc7 with nothing beside it, where the lock check does not apply, started 2026-12-25 11:19 UTC, passed `.ci/run` in 46 min 39 s and 249.2 CPU minutes with the same verdicts (the tile, the row end, the array and the cases SIGNOFF PASS, the macro SIGNOFF OPEN with only `powerup_forward_bias` open, 411 tests passed); the sweeps of the datasheet curves ran beside it on three cores for most of that time. Commit c464fc7 differs from dabdd95 in one procedure that checks and writes the tile and the array, the merged-well fault regenerated on the tile script with a test that every planted fault applies cleanly, and documents.

Every open item, with its reason, is in `signoff/pending`, which CI prints. `signoff run` writes the full table of a configuration to `build/signoff/NAME/spec/table.md`. The crossings of the corner ranges, run outside CI, are tabled in `doc/design_notes.rst`.

## Use

You need the machine's EDA tools on the path: ngspice, tclsh, make, magic, Icarus Verilog (iverilog and vvp), Yosys, and `signoff`, the project's sign-off command, with the SKY130 kit under `PDK_ROOT`. The controller's flow also needs OpenROAD-flow-scripts under `FLOW_HOME`, with OpenROAD and KLayout, and Tcl's json package from tcllib. The datasheet curves also need gnuplot, from Debian's `gnuplot-nox` package (`apt-get install gnuplot-nox`). gnuplot was chosen over matplotlib because the plotting script can then be Tcl like the project's other scripts, and it needs no Python environment. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Regenerates the levels and benches, draws the array, then runs the whole circuit through its pattern at tt, 0.9 and 1.1 V (5 min 26 s on two cores in a `signoff sim` run of the slice at tt on commit 492774d, outside CI) and ends with a table of the pattern result, the access time and the read energy |
| `make check` | Runs `signoff run` on `signoff/array_tile.toml`, `signoff/row_end.toml`, `signoff/array.toml`, `signoff/pasnwell.toml` and `signoff/pasnwell_cases.toml`, each timed, then the table of simulation time and the project's own tests; this is what CI runs |
| `make layout` | Draws the array tile, the row end and the 64 by 16 array with Magic into `build/layout` (`array_tile.gds`, `row_end.gds`, `array.gds`) |
| `make tile` | Draws the array tile alone into `build/layout` |
| `make picture RUN="..."` | Redraws `doc/array.png` and the tile's close-up `doc/array_tile.png` from their GDS with KLayout, with the run that you name printed under each |
| `make bist` | Runs the self-test controller's logic bench and reset test in Icarus, on the RTL and on a sky130_fd_sc_hd netlist from Yosys, into `build/bist` (4.9 s in a run of commit 0ec4ec6) |
| `make curves` | Reruns the sweeps of the datasheet curves into `build/curves` through `signoff/curves.toml` and the margins bench, then redraws them (37 minutes on three cores for the sweeps of commit c464fc7, beside a CI run) |
| `make plots` | Redraws the datasheet curves in `doc/` and their record `doc/curves.txt` from `build/curves` only |
| `make results RUN="..."` | Writes `doc/results.rst`, the datasheet's table of every row at every corner, from the values that the last `make check` left in `build/signoff`, naming the run that you give |
| `make bench BENCH=margins CORNER=fs_cold` | Runs one bench at one corner |
| `make slice CORNER=ss_cold` | Runs the whole circuit at another corner |
| `make flow` | Takes the self-test controller through the stock OpenROAD flow in `build/flow` (73 s on two cores in a run of commit 0ec4ec6) and prints its worst slack, routing violations, die area and cell count |

The crossings of the corner ranges are in `signoff/crossings.toml`, which CI does not run. You run one bench there with `signoff sim signoff/crossings.toml sense --corner sf_cold --samples 0`. The sweeps of the datasheet curves are in `signoff/curves.toml`, which includes the locked corners and is not run by CI either. The loads of the parts that the column benches leave out (the unpopulated bitlines and each row's other 7 tiles) are measured on the extracted array by `signoff sim signoff/array_loads.toml array_loads --corner tt`, less the column pair's own share from `signoff sim signoff/loads.toml loads --corner tt`, also outside CI. `make check` prints the wall and CPU time of each sign-off configuration, and then a table of the elapsed time of every ngspice run that the benches print, summed by configuration and bench (`scripts/cpu_table.tcl`).

No block of the macro is a feedback amplifier or self-biased, so no stability or start-up row applies.

## Datasheet

`doc/datasheet.rst` is the user guide of the macro: its pins, operating conditions, supply order (VNW and VCCD before VDD), CLK idle level (high), timing (Q valid at most 300 ns after CLK falls), the self-test controller and the timed model, every row at every corner, the main curves, the area, the figures that are estimates, and what changed from the published FDSOI design. Its table of every row at every corner, `doc/results.rst`, is generated by `scripts/datasheet.tcl`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | One block a file, hand-written SPICE. `row_decoder.sp`, `array_tile.sp`, `row_end.sp`, `column.sp` and `array.sp` are generated by `scripts/gen_netlists.tcl`. |
| `benches/` | ngspice decks and the self-test controller's Icarus benches. `sense.sp`, `well.sp`, `butterfly.sp`, `tile.sp`, `row_end.sp`, `model_trip.sp` and `model_sense.sp` are hand-written. `slice.sp`, `column_read.sp`, `bitline.sp`, `standby.sp`, `margins_drive.sp`, `margins_write.sp`, `margins_fight.sp`, `model_write.sp`, `model_bitline.sp`, `loads.sp`, `array_loads.sp` and `array_read.sp` are generated by `scripts/gen_benches.tcl`, and `powerup.sp`, its junction table `powerup_junctions.txt` and `parked_clock.sp` by `scripts/gen_sequences.tcl`. |
| `scripts/` | Tcl generators, the layout of the tile, the row end and the array (`layout_tile.tcl`, `layout_row_end.tcl`, `layout_array.tcl`, with their shared `floorplan.tcl`, `layout_procs.tcl` and the tap distance measure `tap_distance.tcl`), the margins runner (`margins.tcl`), the Vmin search, the standby scaling, the power-up bench's worst junction (`powerup_junctions.tcl`), the summary of the main job, the table of simulation time (`cpu_table.tcl`), the leakage split of the held cells (`leakage_split.tcl`, run by hand), the datasheet curves (`curves.tcl`), the datasheet's results table (`datasheet.tcl`), and the Python script of the layout pictures |
| `signoff/` | Configurations, the copy of the locked limits and the list of open items |
| `tests/` | The project's own tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | The datasheet with its generated results table, design review, design notes, the pictures of the array and its tile, and the datasheet curves with their record `curves.txt`, which `scripts/curves.tcl` writes |
