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
                        |  row_driver x64        |-------->| bitcell, tiled as   |
                        +-----------+------------+         | array_tile 8x2 with |
                                    | ROW[63:0]            | well_switch and     |
                                    v                      | write_assist a row  |
                        +------------------------+ SEL     |                     |
                        | level_shifter x64      |-------->|   NW[63:0]          |
                        |  VDD to VNW            | SELB    |   VSSR[63:0]        |
                        +------------------------+         +----------+----------+
                                                                      | BL BLB x16
                                                           +----------v----------+
                                                           | sense_shifter x16   |--> Q[15:0] (VCCD)
                                                           +---------------------+
```

## Results

Every figure below comes from the clean-clone CI run started 2026-12-24 00:21 UTC (`make check`, 1242 s on 8 cores), in which `signoff run` simulated each bench with ngspice on the schematic netlists with junction areas and estimated wire loads. No layout is drawn yet, so the rows that the specification sets on the extracted column are judged on the schematic column, and the timed model and the self-test controller are not built. A corner is the worst one of its row.

| Row | Limit | Measured | Corner | From |
|---|---|---|---|---|
| function_typical (read errors) | 0 | 0 of 54 checked bits | tt, 0.9 V | schematic |
| function_corners (read errors) | 0 | 0 at every corner | all five, 0.9 and 1.1 V | schematic |
| read_access | at most 250 ns | 51.8 ns | ss_cold | schematic |
| read_snm_mean | at least 20 mV | 120.2 mV | ff_hot, 50 samples | schematic |
| read_snm_sigma (stretch) | at most 107.5 mV | 5.55 mV | ss_cold, 50 samples | schematic |
| read_snm_4sigma_mv (goal) | at least 20 mV | 98.0 mV | worst mean and sigma | schematic |
| write_margin_mean | at least 50 mV | 149.6 mV | ss_cold, 50 samples | schematic |
| write_margin_sigma (stretch) | at most 212.5 mV | 49.1 mV | sf_hot, 50 samples | schematic |
| write_margin_4sigma_mv (goal) | at least 50 mV | -46.7 mV, unmet and open | worst mean and sigma | schematic |
| bitline_ratio | at least 50 | 957 | ff_hot, 70 C | schematic |
| standby_leakage | at most 10 nA a bit | 1.88 nA | ff_hot, 70 C, 0.9 V | schematic |
| read_energy | at most 3.5 pJ | 2.60 pJ | tt, 0.9 V | schematic |
| model_agreement | at most 15% | not built | | model |
| read_vmin (stretch) | at most 0.75 V | 0.80 V, missed | ss_cold | schematic |
| bias_gain (stretch) | at least 5 | 0.50, missed (9.97 at ff_hot, 19.7 at sf_hot) | ss_cold | schematic |
| logic_bench, logic_reset, logic_slack, logic_routing | 0, 0, 0 ns, 0 | not built | | |

The project's own rows, from the same run:

| Row | Limit | Measured | Corner | From |
|---|---|---|---|---|
| well_settling | at most 100 ns | 7.7 ns | ss_cold, 0.9 V | schematic |
| well_break_before_make | at least 0 ns | 1.01 ns | ff_hot, 1.1 V | schematic |
| sense_delay | at most 80 ns | 17.3 ns | ss_cold | schematic |
| shifter_cold_read (`signoff/pasnwell_cases.toml`) | 0 | 0 | ss, fs and sf at 0 C, VCCD 1.8 and 1.95 V | schematic |
| shifter_cold_access (`signoff/pasnwell_cases.toml`) | at most 250 ns | 64.0 ns | sf at 0 C, VCCD 1.95 V | schematic |

Every open item, with its reason, is in `signoff/pending`, which CI prints. `signoff run` writes the full table of a configuration to `build/signoff/NAME/spec/table.md`.

## Use

You need the machine's EDA tools on the path: ngspice, tclsh, make, magic, and `signoff`, the project's sign-off command, with the SKY130 kit under `PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Regenerates the levels and benches, then runs the whole circuit through its pattern at tt and prints the pattern result, the access time and the read energy |
| `make layout` | Draws the array tile with Magic into `build/layout/array_tile.gds` |
| `make picture` | Redraws `doc/array_tile.png` from the tile's GDS with KLayout |
| `make check` | Runs `signoff run` on every configuration in `signoff/`, then the project's own tests; this is what CI runs |

`make bench BENCH=margins CORNER=fs_cold` runs one bench at one corner.

No block of the macro is a feedback amplifier or self-biased, so no stability or start-up row applies.

## Ports

| Port | Direction | Levels | Function |
|---|---|---|---|
| CLK | in | 0 to VCCD | 1 MHz, 50% duty. High is the decode phase, low the access phase. CLK must be parked high when the macro is idle, because a low CLK leaves the addressed wordline on with both bitlines floating. Use a clock gate that stops high. |
| A[5:0] | in | 0 to VCCD | word address, launched on the rising edge of CLK |
| D[15:0] | in | 0 to VCCD | write data |
| WE | in | 0 to VCCD | high for a write |
| Q[15:0] | out | 0 to VCCD | read data, valid 250 ns after the wordline falls and held through the next decode phase; a write also shows the written data |
| VDD | supply | 0.9 to 1.1 V | array and periphery |
| VNW | supply | 1.8 V | unselected-row wells and the well-switch level shifters |
| VCCD | supply | 1.8 V (1.62 to 1.95 V) | output up-shifters |
| VSS | ground | 0 V | substrate and sources |

VNW must rise with or before VDD and fall with or after it. With VDD up and VNW below about 0.45 V, every row well leaks into the VNW rail: 13 uA a row at tt and 125 uA a row at ff_hot with VDD at 1.1 V. These figures come from one DC sweep of VNW on the schematic well switch, run outside CI while the switch was designed.

The power-up bench ramps the supplies from 0 in 1 us each, in both orders, on the column pair with all 64 well switches. The figures below come from single `signoff sim` runs on the schematic, with the VNW current scaled to the macro. Note that the datasheet's order does not yet meet its 0.3 V bound, because the unpowered level shifters turn on both well switches of every row and the wells then lift the unpowered wordlines (see the design notes). Only the order that VDD ramps first is printed without a bound. Power-down was not simulated.

| Order | Corner | Largest forward bias | Peak VNW current | Unselected wells off VNW after the ramp |
|---|---|---|---|---|
| VNW and VCCD before VDD | tt | 0.648 V (limit 0.3 V) | 13.9 mA | 0 |
| VNW and VCCD before VDD | ss_cold | 0.753 V (limit 0.3 V) | 11.2 mA | 0 |
| VNW and VCCD before VDD | ff_hot | 0.494 V (limit 0.3 V) | 17.4 mA | 0 |
| VDD before VNW and VCCD | tt | 0.580 V | 0.44 mA | 0 |
| VDD before VNW and VCCD | ff_hot | 0.754 V | 5.3 mA | 0 |

With CLK stopped low after a read at ff_hot and VDD at 1.1 V, Q held for the whole 22 us of the parked-clock run and the wrong bitline stopped at 359 mV, below the 421 mV sense trip. Only that corner was run, so CLK must still be parked high.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | One block a file, hand-written SPICE. `row_decoder.sp`, `array_tile.sp` and `column.sp` are generated by `scripts/gen_netlists.tcl`. |
| `benches/` | ngspice decks. `slice.sp`, `column_read.sp`, `bitline.sp` and `standby.sp` are generated by `scripts/gen_benches.tcl`. |
| `scripts/` | Tcl generators, the tile layout, the standby scaling, the margins and Vmin searches, the leakage split of the held cells (`leakage_split.tcl`, run by hand), and the Python script of the tile picture |
| `signoff/` | Configurations, the copy of the locked limits and the list of open items |
| `tests/` | The project's own tests, with their inputs in `tests/cases/` |
| `doc/` | Design review and design notes |
