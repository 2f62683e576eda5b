Design review
=============

The plan was reviewed before design by reading the specification and the plan and working concrete cases by hand. No simulation was run for the review. The table keeps each finding with its failing case, its severity, the fix or the reason for none, and the run that covers it. Rows R1 to R8 come from the first review, rows C1 to C3 from a second reading of the plan, rows R9 to R17 from the review of the first whole circuit, rows R18 to R28 from the review of the drawn tile, the model and the logic, and rows R29 to R33 from the review of the plan for the drawn macro. A row whose part is not built yet says so. A run named here is a bench of ``signoff/pasnwell.toml`` or ``signoff/pasnwell_cases.toml`` at the corners that its row names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the corner with slow PMOS and fast NMOS, the PMOS access device cannot pull the 0-node of the cell above the trip of the other inverter against the NMOS pull-down, so a write fails.
     - high
     - Every write releases the written row's cell ground VSSR from its footer to the row's long degeneration devices in ``write_assist``, so the flipping cell's own current lifts it (R16 replaced the first cut's NMOS follower). Note that in the kit's models the corner named ``sf`` is the one with fast NMOS and slow PMOS, so the hard write corners are ``sf_hot``, ``ss_cold`` and kit ``sf`` at 0 C (R10).
     - margins (write_margin_mean, write_margin_sigma) and slice (function_corners) at every corner
   * - R2
     - With one pre-discharge enable that never overlaps the wordline, the old 1-node charges the unwritten bitline during a write, both up-shifter inputs turn on and VCCD draws crowbar current.
     - high
     - Each bitline's pre-discharge is ``PDEN`` or a write that keeps that bitline low (``bitline_driver``).
     - slice at every corner: Q is checked after every write (``write_errors``) and ``i_vccd_write_ua`` is printed
   * - R3
     - The sense swing and read current of a minimum access device miss the access time at the slow corners.
     - high
     - Access and pull-up devices near 2 um, the bitline recounted with junction areas, the sense swing budgeted at 0.6 V.
     - slice (read_access) at every corner, margins (read_snm_mean) at ``sf_hot``
   * - R4
     - The well switch makes before it breaks when both PMOS switches are driven straight from a ratioed level shifter, so VNW feeds VDD at every row change.
     - medium
     - Each switch gate is driven by its own inverter on VNW from the opposite shifter output, so each switch turns off on the fast edge of the shifter and on at the slow one.
     - well bench (``t_break_ns``, ``q_vnw_fc``) at every corner, and slice (read_energy, ``q_vnw_change_fc``) at tt
   * - R5
     - VDD up before VNW forward biases the row wells into the VNW rail.
     - medium
     - The datasheet requires VNW to rise with or before VDD and fall with or after it. No cheap circuit fix exists, because a gate driven from VDD would need its body at the higher of VDD and VNW. The power-up bench showed that the required order also forward biases junctions, because the rising wells lift the floating wordlines and bitlines of the unpowered VDD domain. The level shifter now settles unselected without VDD, which removed the crowbar current from VNW, and three attempts at the forward bias are recorded in the design notes.
     - power-up bench in both orders at tt, ``ss_cold`` and ``ff_hot`` (powerup_forward_bias, still missed and pending, powerup_wells, and the printed powerup_forward_bias_reversed and powerup_vnw_current)
   * - R6
     - The read-energy budget undercounted the clock, latch and well energy.
     - medium
     - The budget was recounted.
     - slice (read_energy) at tt
   * - R7
     - A sequential Vmin search over full-column runs would hold CI up.
     - medium
     - The search runs short write-then-read runs of the column pair in two rounds, seven coarse supplies side by side and then four finer ones, so it takes two run lengths and resolves 10 mV.
     - vmin (read_vmin) at ``ss_cold`` and the CI wall time
   * - R8
     - The skewed inverter's trip moves strongly with corner, and the wrong bitline's leakage rise must stay below the lowest hot trip.
     - low
     - The trip is stated for each corner and crossing in the design notes. The sense keeper of R11 holds the wrong bitline at 0 once a read resolves, so it stays far below the lowest trip (274 mV at kit ``sf`` 0 C).
     - sense bench (``sense_trip_mv``), bitline (bitline_ratio) and slice (``wrong_bitline_mv``) at every corner
   * - C1
     - A write that changes one bit must lift the row's shared cell ground with the current of one flipping cell, so a clamp sized for sixteen flipping cells barely lifts it, and no bench wrote one bit.
     - high
     - The first cut lifted VSSR with an NMOS follower from VDD, whatever the data. Since R16 the lone flipping cell's own current lifts VSSR through the row's 8 degeneration devices, which no other cell loads. The slice writes a word that differs from the stored one in one bit of the critical column and reads it back, and the margins bench carries the row's 8 footers and the 15 cells that do not flip.
     - slice (function_corners) at every corner, margins (write_margin_mean, write_margin_sigma)
   * - C2
     - The output up-shifter was never run with slow NMOS at 0 C and a nominal or high VCCD, where its PMOS is strongest against NMOS inputs driven from 0.9 V.
     - medium
     - Each cross-coupled pull-up has a series PMOS gated by its own side's input, so the shifter flips with its input at 0.69 V in the worst case. Because the kit's ``fs`` section is its slow-NMOS corner, the project rows run ``ss``, ``fs`` and ``sf`` at 0 C with VCCD at 1.8 and 1.95 V.
     - ``signoff/pasnwell_cases.toml``: shifter_cold_read and shifter_cold_access on the column pair
   * - C3
     - A user who idles the macro with a clock gate that stops low leaves a wordline on with both bitlines floating, and leakage charges the wrong bitline into the sense stage.
     - medium
     - The case holds for the first cut. At ``ff_hot`` with VDD at 1.1 V the biased leakage of 63 cells into a bitline at 0 is 52 nA, about 0.5 V a microsecond on 100 fF. The selected cell's own access device stopped the wrong bitline at 359 mV, below the 421 mV trip, so Q held. The sense keeper of R11 now holds the wrong bitline at 0 once the read resolves, and the parked-clock run gives 30 mV. The timed model's flag of a CLK held low is not built yet and stands in ``signoff/pending``.
     - parked_clock (parked_clock_hold) at ``ff_hot``, 1.1 V
   * - R9
     - The write-margin figure followed the drift of the cell under the lifted VSSR while the written bitline ramped, not a write, and only one side of the cell was written.
     - high
     - The margins bench steps the written bitline to VDD less V at the wordline edge with the other bitline at 0, holds one access phase, releases the row as the macro does, judges the stored state and bisects V in each sample, on both sides of the cell at once (``scripts/margins.tcl``). The bisection is tested on stand-in cells of known threshold.
     - margins (write_margin_mean, write_margin_sigma, the 4-sigma goal, ``write_time_ns``) at every corner, and ``tests/run.tcl``
   * - R10
     - No locked corner has fast NMOS with slow PMOS at 0 C, the hardest write.
     - high
     - Kit ``sf`` at 0 C is a corner of ``signoff/pasnwell_cases.toml`` with the write-margin rows, a project 4-sigma goal and the slice's pattern.
     - ``signoff/pasnwell_cases.toml`` at ``sf_cold_vccd18``: write_margin_sf_cold_mean and _sigma, the goal write_margin_sf_cold_4sigma_mv, self_writes_sf_cold and function_sf_cold
   * - R11
     - The leakage of the 63 held cells raised the wrong bitline by 258 mV at ``ff_hot`` with VDD at 1.1 V, and no row bounded it.
     - medium
     - Each sense stage holds the other bitline at 0 once its read resolves (two NMOS keepers of 0.42/1 um gated by the buffered sense outputs). The sense bench feeds the worst leakage, 52 nA, into the other bitline as a current.
     - slice (wrong_bitline) at every corner and both VDD levels, sense (sense_wrong_bitline) at every corner, parked_clock at ``ff_hot``, and the crossing table of the design notes
   * - R12
     - The read margin at slow NMOS and 70 C, the lowest of all, was not run.
     - medium
     - Kit ``fs`` at 70 C is a corner of ``signoff/pasnwell_cases.toml`` with the read-margin rows and a project 4-sigma goal.
     - ``signoff/pasnwell_cases.toml`` at ``fs_hot``: read_snm_fs_hot_mean and _sigma, the goal read_snm_fs_hot_4sigma_mv
   * - R13
     - The up-shifter's supply margin was searched at VCCD of 1.62 V only.
     - medium
     - The sense bench runs 20 mismatch samples at slow NMOS and 0 C with VCCD of 1.8 and 1.95 V, and the Vmin search was run once at slow NMOS, 0 C and VCCD of 1.95 V. The up-shifter needed no new size.
     - ``signoff/pasnwell_cases.toml`` (sense_mismatch_delay), vmin at ``ss_cold``, and the crossing runs of the design notes
   * - R14
     - The bias gain at 0 C was set by ngspice's gmin across every junction, not by the circuit.
     - medium
     - The leakage benches set gmin far below what they measure and show that the figure holds at a tenth of it, and the design notes split the held cells' leakage into channel, junction and gate-induced parts.
     - bitline (bitline_ratio, bias_gain) and standby at every corner, with their gmin rows
   * - R15
     - The margins bench drove the write assist and the wordline from kit buffers on the 0.9 V rail, whose slow select set the figure.
     - high
     - The project's row driver drives WLB, WSEL and WSELB, with its inputs recorded from the control block and predecoders of the same sample. No node of the 0.9 V domain in any bench is driven by a kit cell on the 0.9 V rail.
     - margins at every corner and at ``sf_cold_vccd18``
   * - R16
     - The follower of the write assist lifted VSSR most at hot, fast NMOS and high VDD, where the assisted cell was no longer bistable.
     - high
     - The follower was removed. A written row's VSSR is released to 8 long NMOS, so it rises only with the current of a cell that fights its bitline, and a cell whose bitlines are both low keeps its full swing.
     - margins (self_writes) at every corner and ``self_writes_sf_cold``, with the write-margin rows and goals
   * - R17
     - CI ran 27 minutes and 171 CPU minutes with half the specification built.
     - medium
     - The slice, column and sequence benches use KLU, which halves their run time with the same figures, and the margins bench takes about 10 s a sample. The CI wall time and CPU minutes of a clean clone are recorded in the README.
     - the CI run named in the README
   * - R18
     - The model's agreement was taken from CLK falling, where the wordline part agrees by construction, and hid an 18% error of the wordline-to-Q access at ``fs_cold``.
     - high
     - The error is taken on the wordline-to-Q interval, the read current is counted over the bitline swing while the wordline slews, the sense bench is fed by a real cell on C_BL, and the model bench forces time points over the reads of its own column read.
     - model (model_agreement, model_agreement_goal) at every corner, on the wordline-to-Q interval
   * - R19
     - The model took an unknown CLK as an edge, checked no setup or clock phase, and dropped a write at a CLK fall without VCCD silently.
     - medium
     - CLK at X, a setup of A, D or WE under 50 ns, CLK high under 200 ns or low under 300 ns, and a CLK fall without VCCD make Q unknown and, on a write, the word unknown.
     - the model's tests in ``tests/model.tcl``, one case each
   * - R20
     - The datasheet gave no model parameters, two unexplained access times and no run for the tile picture.
     - low
     - ``scripts/datasheet.tcl`` writes the model's parameters at every corner into ``doc/model_parameters.rst`` from the model bench of the named run, the datasheet says why the column read's access differs from the slice's, and the tile picture names its run.
     - the datasheet generator's tests in ``tests/datasheet.tcl``
   * - R21
     - The flow's script took any number as the worst slack, including the 1e+30 of a design with no timed path.
     - low
     - ``scripts/flow.tcl`` reads the period from ``flow/constraint.sdc`` and refuses a setup or hold slack larger than it.
     - ``tests/flow.tcl``, with an unconstrained setup slack and an unconstrained hold slack that must fail
   * - R22
     - The tile is two-thirds overhead (8 well switches and 8 footers on every 16-cell row), and the n-taps of its tap column have no contact.
     - medium
     - The cell is redrawn at 2.54 by 4.445 um (11.29 um2), with shared diffusion and contacts. The tile holds cells only, with a contacted n-tap and p-tap in every row of its tap column, and one well switch and one footer serve each 16-cell row from the row end strip. ``make layout`` prints the largest tap distance it drew (3.47 um in the tile, 5.52 um in the array).
     - ``signoff/array.toml``: DRC and the goal ``array.area_per_bit_um2`` (at most 15 um2)
   * - R23
     - The loads that the benches put in place of undrawn parts did not match the extraction: 152 fF against 135 to 138 fF a bitline, and 12.6, 35 and 12.6 fF against 20.8, 65 and 28.4 fF on the critical row's WLB, NW and VSSR.
     - medium
     - Every load of an unsimulated part comes from the extraction of the drawn array: ``cbl_rest`` (130 fF at tt) from ``benches/array_loads.sp``, and the other 7 tiles of each row from the same bench less the column pair's own share (``benches/loads.sp``), with the runs named beside them in the generators.
     - slice (read_energy, read_access) at every corner, on these loads
   * - R24
     - The tile cannot be placed beside itself: its bitlines stop short of its boundary and nothing reaches its right edge.
     - medium
     - Every row and column net and the rails run through the tile's edges, and ``scripts/layout_array.tcl`` places 8 by 8 tiles and 8 row end strips by abutment, drawing only the global rails.
     - ``signoff/array.toml``: DRC and LVS of the drawn 64 by 16 array
   * - R25
     - The read Vmin was set by the control block, whose delay line on VDD started the access 420 ns after CLK fell at 0.75 V, and the Vmin search judged reads only.
     - medium
     - The access starts from VCCD: the CLK buffers are on VCCD, and the wordline and pre-discharge enables are driven onto VDD by gates with VCCD-level inputs and NMOS pull-ups. Only the start of the decode phase waits for a VDD delay line that tracks the row drivers. The search judges writes too and names the first signal that failed at each failing level.
     - vmin (read_vmin, access_start, access_start_low) at ``ss_cold``, and the search's tests in ``tests/run.tcl``
   * - R26
     - The power-up bench's shared row driver carried the coupling of 61 rows, 7.6 times a macro driver's, and the figure was a voltage alone.
     - medium
     - The shared row's driver and level shifter are placed 8 times in parallel, and the bench prints the worst junction's forward current and charge from the devices' own junction currents. The VDD-absent clamp is not built yet, so the bound is still missed.
     - powerup (powerup_forward_bias, powerup_junction_current, powerup_junction_charge) at tt, ``ss_cold`` and ``ff_hot``
   * - R27
     - The margins bench was described wrongly (its two sides are two cells), resolved 7.0 mV and printed a lower bound, and no run had the row's other cells fighting.
     - low
     - The notes are corrected, the bisection runs 8 steps and prints the middle of the last interval (3.5 mV steps), and a fighting-row bench writes all 16 cells of a row against their old data.
     - margins tests in ``tests/run.tcl``, and fighting_row (write_fighting_row) at ``ss_cold`` and kit ``sf`` 0 C
   * - R28
     - The margins bench kept its drive table under ``build/margins`` and reused it across runs, keyed by the header's text only.
     - medium
     - Each run computes its drive table in its own run folder, with its own mismatch.
     - a test in ``tests/run.tcl`` that traces every file the runner opens, writes or includes
   * - R29
     - A replica bitline sized for the average cell would leave a 4-sigma weak cell unread, with no flag.
     - high
     - Not yet built: reads do not end on a replica bitline yet.
     - not yet built
   * - R30
     - A replica that also ended writes would cut the write window that the write margin was measured with.
     - high
     - Not yet built. A write keeps its wordline until CLK rises, and the margins bench writes over the macro's whole access phase.
     - not yet built
   * - R31
     - Replica cells in a biased row well run slow, and a replica-ended wordline could overlap the decode.
     - medium
     - Not yet built.
     - not yet built
   * - R32
     - The drawn levels would push CI further past its budget.
     - medium
     - The CPU time of each configuration and bench is tabled from the clean-clone run. The drawn levels are not built yet.
     - the CI run named in the README, with its table in the design notes
   * - R33
     - A VDD-absent detector on VNW can clamp too late or cost too much standby current.
     - medium
     - Not yet built: the detector comes with the power-up work of the drawn macro.
     - not yet built
