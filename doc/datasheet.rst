pasnwell datasheet
==================

pasnwell is a 64-word by 16-bit SRAM macro on SKY130 for an always-on sensor hub. It reads and writes with its array at 0.9 V, and its pins and data outputs work at the 1.8 V logic supply. The cell is a 6T cell with PMOS access devices, so the bitlines are pre-discharged to 0 and a read charges one of them toward VDD. Every row has its own n-well strip. The selected row's well is switched to VDD, and every unselected row's well is held at VNW (1.8 V), which reverse biases the access devices that leak onto the bitlines. No deep n-well is needed. The macro comes with a timed SystemVerilog model and a March C- self-test controller in the 1.8 V domain.

Every figure in this datasheet names the run that made it. Unless stated otherwise it comes from the CI run of commit dabdd95, a clean clone placed beside the project's shared folder and started 2026-12-25 10:38 UTC, which passed ``.ci/run``. A figure marked "extracted leaves" was simulated with the drawn and extracted array tile (8 rows by 2 columns) and row end strip and every other block from its schematic, with the loads of the parts that the bench leaves out taken from the extraction of the drawn array. A figure marked "schematic" was simulated on schematic blocks only, and one marked "model" comes from the timed model.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - CLK
     - in
     - VCCD
     - Clock. High is the decode phase and low is the access phase. Keep CLK high while the macro is idle.
   * - A[5:0]
     - in
     - VCCD
     - Word address
   * - D[15:0]
     - in
     - VCCD
     - Write data
   * - WE
     - in
     - VCCD
     - High for a write, low for a read
   * - Q[15:0]
     - out
     - VCCD
     - Read data. After a write, Q shows the written data.
   * - VDD
     - supply
     - 0.9 to 1.1 V
     - Array, decoder, control and bitline periphery
   * - VNW
     - supply
     - 1.8 V
     - Wells of the unselected rows and the well-switch level shifters
   * - VCCD
     - supply
     - 1.62 to 1.95 V
     - Output up-shifters
   * - VSS
     - ground
     - 0 V
     - Substrate and sources

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDD
     - 0.9 to 1.1 V
   * - VNW
     - 1.8 V, and never below VDD
   * - VCCD
     - 1.62 to 1.95 V
   * - Temperature
     - 0 to 70 C
   * - CLK
     - 1 MHz, 50% duty cycle, idle high

The corners of the results are the kit's model sections at these conditions. ``tt`` is typical at 25 C, ``ss_cold`` slow at 0 C, ``ff_hot`` fast at 70 C, ``sf_hot`` fast NMOS with slow PMOS at 70 C, and ``fs_cold`` slow NMOS with fast PMOS at 0 C. VCCD is 1.8 V except at ``ss_cold`` (1.62 V) and ``ff_hot`` (1.95 V).

Supply order
------------

Ramp VNW and VCCD first, and VDD with or after them. At power-down, VDD must fall first, with VNW following. VNW below VDD forward biases every PMOS source of a row into its well. With VDD up and VNW below about 0.45 V, each row well leaks 13 uA into the VNW rail at ``tt`` and 125 uA at ``ff_hot`` with VDD at 1.1 V (one DC sweep of VNW on the schematic well switch, outside CI).

The power-up bench ramps each supply from 0 in 1 us on the column pair with all 64 well switches, in both orders. The order above still misses its own bound on junction forward bias (``powerup_forward_bias``, at most 0.3 V), which stays open. While VNW rises before VDD, the row wells couple into the floating wordlines and bitlines of the unpowered VDD domain, which then forward bias into the VDD rail. In that order the worst junction is the bitline BL0 into the VDD rail, and the bench gives its peak current and charge over the ramp. In the reverse order the worst junction is a row well against the VNW switch's own well inside the extracted row end, whose devices have no current probe. The current into VNW is scaled to the whole macro. The figures come from the CI run named in the README.

.. list-table::
   :header-rows: 1

   * - Order
     - Corner
     - Largest forward bias
     - Its current and charge
     - Peak VNW current
     - Unselected wells off VNW after the ramp
   * - VNW and VCCD before VDD
     - ``tt``
     - 0.536 V
     - 6.9 nA, 0.30 fC
     - 3.16 mA
     - 0
   * - VNW and VCCD before VDD
     - ``ss_cold``
     - 0.607 V
     - 8.1 nA, 0.34 fC
     - 3.51 mA
     - 0
   * - VNW and VCCD before VDD
     - ``ff_hot``
     - 0.433 V
     - 10.9 nA, 0.47 fC
     - 2.87 mA
     - 0
   * - VDD before VNW and VCCD
     - ``tt``
     - 0.587 V
     - not probed
     - 4.23 mA
     - 0
   * - VDD before VNW and VCCD
     - ``ss_cold``
     - 0.574 V
     - not probed
     - 5.16 mA
     - 0
   * - VDD before VNW and VCCD
     - ``ff_hot``
     - 0.742 V
     - not probed
     - 8.58 mA
     - 0

Power-down was not simulated.

Clock and timing
----------------

Each cycle starts when CLK rises. You launch A, D and WE on that edge, while the macro pre-discharges the bitlines. When CLK falls, the control block latches A, D and WE and turns on the addressed wordline for the access phase. The control block takes CLK on VCCD, so the start of the access does not slow with VDD (the wordline falls 7.1 ns after CLK at ``ss_cold`` and 0.9 V, and 29.7 ns at 0.75 V, on the column read). Only the pre-discharge and the reopening of the latches after CLK rises wait for a delay line on VDD, which tracks the row drivers turning the wordline off. A read charges one bitline of each column, the sense stage trips, and the up-shifter drives Q. A write drives the written bitlines to VDD and lifts the selected row's cell ground to help the write. The wordline turns off when CLK rises again, and Q holds through the next decode phase until CLK falls.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bound
     - Worst figure
     - From
   * - CLK falling to Q valid
     - at most 300 ns
     - 73.6 ns at ``ss_cold``
     - model
   * - Wordline 50% to Q valid (read access)
     - at most 250 ns
     - 67.5 ns at ``ss_cold``
     - extracted leaves
   * - A, D and WE stable before CLK falls
     - at least 50 ns
     - not simulated
     - timing budget of the controller's flow
   * - CLK high
     - at least 200 ns
     - not simulated
     - wordline release, latch reopening and well settling
   * - CLK low
     - at least 300 ns
     - not simulated
     - the bound of CLK falling to Q valid
   * - Q held with CLK parked low after a read
     - at least 20 us
     - 22 us, the run's end, at ``ff_hot`` and 1.1 V
     - extracted tile

The benches launch A, D and WE 2 ns after CLK rises, so the 50 ns before CLK falls is the timing budget that the self-test controller is routed to, not a simulated setup time. A, D and WE need no hold time after CLK falls, because the latch reopens only after the wordline is off.

The least phases of CLK come from the design's own bounds rather than from a search. The low phase must hold a whole access, which the datasheet bounds at 300 ns from CLK falling to Q valid, and a write completes inside the same time. The high phase must let the wordline turn off and the latches reopen, which the control block does with the same kind of delay line that delays the wordline after CLK falls, and then let the addressed row's well settle within its 100 ns bound (``well_settling``). A delay of up to 100 ns for the first part and the well's 100 ns give the 200 ns. The timed model checks the setup time and both phases.

Keep CLK high when the macro is idle. The standby figures are taken with CLK parked high. A CLK parked low keeps the addressed wordline on, and Q still holds, because the sense stage holds the other bitline at 0. The timed model reports a CLK held low for more than 1 us, and it drives Q unknown after 20 us, the longest time that the parked-clock bench shows.

Self-test controller
--------------------

``rtl/pasnwell_bist.sv`` runs March C- over all 64 words: (w0), up(r0,w1), up(r1,w0), down(r0,w1), down(r1,w0), (r0). It runs in the VCCD domain on sky130_fd_sc_hd, on the same CLK as the macro, and compares Q at the next rising edge of CLK. A march takes 640 cycles, 640 us at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - The macro's CLK
   * - rst_n
     - in
     - Asynchronous reset, active low. It clears busy, done, fail and mem_we.
   * - start
     - in
     - Starts a march when sampled high with busy low
   * - mem_a[5:0], mem_d[15:0], mem_we
     - out
     - To the macro's A, D and WE, launched on the rising edge of clk
   * - mem_q[15:0]
     - in
     - From the macro's Q
   * - busy
     - out
     - High from start until the last compare
   * - done
     - out
     - High after a march, within 4 cycles of its last operation, until the next start
   * - fail
     - out
     - High when any compare failed
   * - fail_address[5:0]
     - out
     - Address of the first failing compare

Through the kit's stock OpenROAD flow, with the slow and fast Liberty corners and a 5% derate, the controller has a worst slack of 0.109 ns (hold, fast corner) and no routing violation, with 302 cells on a die of 5646 um2.

Timed model
-----------

``model/pasnwell.sv`` has the macro's pins, with each supply as a bit that is 1 while the supply is in range. Its read access is

.. math::

   t_{access} = \frac{C_{BL} V_{trip}}{I_{read} - I_{leak}} + t_{sense} + t_{shift}

and Q is valid :math:`t_{wordline} + t_{access}` after CLK falls. The model bench simulates every parameter at the corner, and you pass them in as parameters of the module. A write lands :math:`t_{wordline} + t_{write}` after CLK falls.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench
     - Meaning
   * - ``T_WORDLINE``
     - write cycle of the column
     - CLK 50% falling to the selected wordline 50%
   * - ``C_BL``
     - bitline, first access phase
     - Charge that the column's bitline takes up to the sense trip, over the trip
   * - ``V_TRIP``
     - sense trip, DC
     - Bitline level that brings the skewed inverter's output to VDD/2
   * - ``I_READ``
     - bitline, second access phase
     - Mean current of the selected cell into its bitline over the swing to the trip. The bitline is held at half the trip, and its charge is counted from the wordline leaving VDD until it reaches :math:`C_{BL} V_{trip}`, so the current's rise while the wordline slews is part of it.
   * - ``I_LEAK``
     - bitline, first access phase
     - Current of the 63 held rows out of the bitline at half the trip. Where it flows into the bitline (a negative figure), the model takes 0.
   * - ``T_SENSE``, ``T_SHIFT``
     - sense delay
     - Bitline at the trip to the sense output 50%, then to Q 50%, for the slower of a read of 1 and of 0. Each bitline is ``C_BL`` charged by a cell of its own, so it slows near the top as the column's does.
   * - ``T_WRITE``
     - write cycle of the column
     - Wordline 50% to the later of two written cells crossing over
   * - ``I_STANDBY``
     - standby
     - Current of every supply with CLK parked high, scaled to the macro and divided by 1024

The model is held to the extracted column read on the interval from the wordline 50% to the later Q 50% (``model_agreement``, at most 15%, and the project's goal ``model_agreement_goal``, 5%). The interval from CLK falling is printed beside it as ``access_error_clock_pct``. It agrees more closely, because the model's wordline delay comes from the same control, decoder and row driver as the column read's. The model bench runs the column read up to and through its critical read (``benches/model_column_read.sp``, the first three of its four cycles), with time points forced over the 60 ns after the critical read's CLK fall, 0.1 ns apart at first, and the sense bench likewise from its reads, because the column read's own 2 ns steps read the access of about 3 ns at ``ff_hot`` short.

.. include:: model_parameters.rst

The model also checks its pins. Each of the following leaves Q unknown, and on a write it leaves the addressed word unknown, or every word when the address is unknown:

- CLK at X or Z, or a change of CLK out of X or Z
- A, D or WE changing less than 50 ns before CLK falls (a late change of A spoils both the old and the new word of a write)
- a CLK high phase under 200 ns, or a low phase under 300 ns
- CLK falling while VCCD is off, because the pins and the control block's VCCD side are then undefined
- a read or write cut short by CLK rising, or by the loss of VDD, VNW or VSS during its access phase

The loss of any supply makes Q unknown, and the loss of VDD, VNW or VSS makes every word unknown. Each violation is reported on the simulator's output with its time.

Results
-------

These are the specification's rows at their worst corner. The table under "Every row at every corner" gives each value that signoff judged.

The write margin is VDD less the lowest level of the written bitline that still writes the cell in one access phase of 500 ns (CLK at 1 MHz). The bitline steps to that level at the wordline edge and the other bitline stays at 0, while the row's own row driver and write-assist footer act as in the macro. Each sample writes both sides of the cell, one with the row's other 15 cells written against their data and one with them already holding it, and the lower margin counts. Most of the lift of VSSR comes at the start of a write, while VSSR floats with the flipping cell's current until the row driver's weak pull-up has raised WSEL. A DC sweep of the written bitline with the footer held in its write state misses that start, so it reads a lower margin and misses the 50 mV bound of ``write_margin_4sigma_mv`` at ``ss_cold`` (schematic, 50 samples, one run outside CI on commit 262afbd). A CLK low phase of 300 ns, the least that the timing allows, gave the same mean at ``ss_cold`` and a mean less 4 sigma 0.6 mV lower (schematic, 50 samples, one run outside CI on commit 262afbd).

The read energy and the access times are taken with each Q driving one sky130_fd_sc_hd__inv_1 input and no wire. A heavier load on Q adds its charge from VCCD to the read energy. With the D pin of a sky130_fd_sc_hd__dfxtp_1 and 10 fF of wire on each Q, the read at ``tt`` and 0.9 V exceeds 3.5 pJ (extracted leaves, one slice run outside CI on commit 262afbd).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - From
   * - ``function_typical`` (read errors)
     - 0
     - 0
     - ``tt``, 0.9 V
     - extracted leaves
   * - ``function_corners`` (read errors)
     - 0
     - 0 at every corner
     - all five, 0.9 and 1.1 V
     - extracted leaves
   * - ``read_access``
     - at most 250 ns
     - 67.5 ns
     - ``ss_cold``
     - extracted leaves
   * - ``read_snm_mean``
     - at least 20 mV
     - 102.7 mV
     - ``fs_cold``, 50 samples
     - schematic
   * - ``read_snm_sigma`` (stretch)
     - at most 107.5 mV
     - 9.84 mV
     - ``ss_cold``, 50 samples
     - schematic
   * - ``read_snm_4sigma_mv`` (goal)
     - at least 20 mV
     - 63.4 mV
     - worst mean less 4 times the largest sigma
     - schematic
   * - ``write_margin_mean``
     - at least 50 mV
     - 172.1 mV
     - ``ss_cold``, 50 samples
     - schematic
   * - ``write_margin_sigma`` (stretch)
     - at most 212.5 mV
     - 12.4 mV
     - ``ss_cold``, 50 samples
     - schematic
   * - ``write_margin_4sigma_mv`` (goal)
     - at least 50 mV
     - 122.6 mV
     - worst mean less 4 times the largest sigma
     - schematic
   * - ``bitline_ratio``
     - at least 50
     - 959
     - ``ff_hot``, 70 C
     - extracted leaves
   * - ``standby_leakage``
     - at most 10 nA a bit
     - 1.60 nA
     - ``ff_hot``, 70 C, 0.9 V
     - extracted leaves
   * - ``read_energy``
     - at most 3.5 pJ
     - 3.29 pJ (VDD 2.47, VCCD 0.31, VNW 0.52)
     - ``tt``, 0.9 V
     - extracted leaves
   * - ``model_agreement``
     - at most 15%
     - 9.50%, from the wordline 50% to Q valid
     - ``ss_cold``
     - model against extracted leaves
   * - ``read_vmin`` (stretch)
     - at most 0.75 V
     - 0.78 V, missed
     - ``ss_cold``
     - extracted leaves
   * - ``bias_gain`` (stretch)
     - at least 5
     - 9.99
     - ``ff_hot``
     - extracted leaves
   * - ``logic_bench`` (failures)
     - 0
     - 0
     - one run
     - controller RTL and netlist
   * - ``logic_reset`` (unknown outputs)
     - 0
     - 0
     - one run
     - controller RTL and netlist
   * - ``logic_slack``
     - at least 0 ns
     - 0.109 ns
     - slow and fast Liberty, 5% derate
     - routed controller
   * - ``logic_routing``
     - 0
     - 0
     - one run
     - routed controller

Every row at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~

A condition names the corner and any VDD, temperature or supply order that the row sets, otherwise the corner's own. Rows of ``pasnwell_cases`` run at the project's own cases: slow, ``sf`` and ``fs`` at 0 C with VCCD at 1.8 or 1.95 V, and kit ``fs`` at 70 C.

.. include:: results.rst

Curves
------

The curves come from the sweeps of ``make curves`` at commit c464fc7, started 2026-12-25 11:20 UTC, whose circuits are those of the CI run named above. ``doc/curves.txt`` lists every point.

.. figure:: access_vdd.png

   Read access time against VDD at ``tt``, ``ss_cold`` and ``ff_hot``, extracted leaves. At 0.9 V it is 19.1 ns at ``tt``, 72.5 ns at ``ss_cold`` and 5.6 ns at ``ff_hot``. At ``ss_cold`` the column reads at 0.8 V in 320 ns and not at 0.75 V. The column read steps by at most 2 ns, which reads the short accesses of ``ff_hot`` coarsely (5.6 ns at 0.9 V and 5.2 ns at 0.95 V).

The curves come from the column read (``benches/column_read.sp``) and the tables' ``read_access`` from the slice, so the two give different access times at the same corner (19.1 against 18.6 ns at ``tt``, 72.5 against 67.5 ns at ``ss_cold``, each from its own run). The column read simulates the column pair and only the extracted array's load for the other 14 cells of the selected row, and it times the later of 2 outputs. The slice drives the whole critical row with its wire, the periphery of all 16 columns and the loads of the other bitlines, and it times the last of 16 outputs. The slice also integrates with gear and the column read with the trapezoidal rule, so neither access is the longer at every corner.

.. figure:: leakage_temp.png

   Leakage of the 63 held cells into a bitline at 0 against temperature at ``tt`` and 0.9 V, with the wells at VNW and at VDD, extracted leaves. The bias cuts it 47.5 times at 70 C. With the wells at VDD the figure stays near 0.9 nA from 0 to 10 C, where it was 0.19 nA at 0 C before, so at the cold end it likely holds the held wells' settling rather than their leakage (see "Bias gain at the cold corners" in the design notes).

.. figure:: butterfly.png

   Read butterfly of the schematic cell at ``tt``, 25 C and 0.9 V without mismatch. The static noise margin is 170.5 mV. The margins bench reads about 19 mV less for the same cell, because its input ramps in 400 ns.

.. figure:: write_margin.png

   Write margin of 50 mismatch samples at ``tt``, schematic: mean 231.1 mV, sigma 11.79 mV.

.. figure:: read_snm.png

   Read static noise margin of the same 50 samples: mean 146.0 mV, sigma 8.84 mV.

.. figure:: array.png

   The 64 by 16 array: 8 row end strips at the left and 8 by 8 tiles, drawn by ``make picture`` from the layout of commit df29bf2, the same layout as the CI run named above.

.. figure:: array_tile.png

   Close-up of one tile, 8 rows by 2 mirrored columns of the bitcell with the tap column between them, from the same layout.

Area
----

The array of 64 by 16 cells with its 8 row end strips covers 15035 um2, 14.68 um2 a bit against the goal of 15 um2 (``array.area_um2`` and ``array.area_per_bit_um2``, CI run of commit dabdd95). The bitcell is 2.54 by 4.445 um (11.29 um2), a tile 5.60 by 35.56 um, and a row end strip, which holds one well switch and one write-assist footer for each of its 8 rows, 8.01 by 35.56 um. The decoder, row drivers, level shifters, bitline periphery and control are not drawn yet, so the area of the whole macro is not known.

Estimates
---------

These figures rest on estimates rather than on drawn layout:

- Every block outside the array tile and row end is simulated from its schematic with estimated wire loads, and the periphery blocks that a bench leaves out are estimated loads (for example the 62 row drivers and 16 bitline drivers on the control lines). The array's own loads come from its extraction.
- The slice populates the column pair, and the other 14 columns are their periphery with the extracted bitline capacitance. The read energy of 16 bits is therefore the slice's, not a drawn macro's.
- The standby leakage a bit is the standby bench's current of the column pair and one row of each kind, scaled to the macro's counts of cells, rows and columns and divided by 1024.
- The power-up bench's current into VNW is scaled from the column pair to the macro.
- The read SNM of the margins bench is low by about 19 mV against a DC butterfly (see "Curves").

Changes from the published FDSOI design
---------------------------------------

The cell follows the PMOS-access cell of "Fine-Grain Body Biasing Aware SRAM Bitcell Structure for Ultra Low Voltage Operation" (section 2.2), which was designed in a 65 nm FDSOI process. The table gives what changed in bulk SKY130 and why.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Change
     - Why
     - Figure
   * - Reverse bias only
     - The published process allows source-to-body voltages up to 2.0 V (section 3.1). In bulk, a well below the PMOS sources forward biases their junctions, so the selected row's well sits at VDD and only unselected rows are biased.
     - Selected well at VDD, unselected at 1.8 V. The junction forward bias of the power-up order is the open row ``powerup_forward_bias``.
   * - VNW capped by the 1.8 V devices
     - The well switch and its level shifter are nfet_01v8 and pfet_01v8, whose oxide takes 1.8 V. VNW therefore stops at 1.8 V, so the reverse bias is 0.9 V at VDD of 0.9 V and 0.7 V at 1.1 V.
     - VNW at 1.8 V, the bias gain below
   * - Weaker body effect in bulk
     - A well bias moves the threshold of a bulk PMOS less than a back gate moves an FDSOI device. The bias cuts the held cells' channel leakage, which carries most of it at every corner, 10 times at ``ff_hot`` and 320 times at ``ss_cold`` (split of the leakage in the design notes).
     - ``bias_gain`` from 9.99 at ``ff_hot`` to 52.6 at ``ss_cold``. Leakage of 63 held cells into a bitline at 0: 52.2 nA biased against 522 nA unbiased at ``ff_hot``. At ``ss_cold`` the unbiased figure rose to 1.97 nA in this run (10.8 pA before), which the design notes question under "Bias gain at the cold corners".
   * - Supply set by SKY130 thresholds
     - The published cell reads down to 0.19 V at typical (section 3.3). The standard-threshold 1.8 V devices of SKY130 sit far above that. At slow and 0 C the access PMOS is weak at 0.9 V, and below 0.78 V the cell's read current no longer swings its bitline in time and, at 0.75 V, the access PMOS can no longer write the cell, so the array runs from 0.9 V.
     - Read Vmin 0.78 V at ``ss_cold`` (``read_vmin``, stretch bound 0.75 V, missed)
   * - Wells per row for n-well spacing
     - The published cell biases its wells one or two bits at a time (section 3.2). SKY130 keeps separate n-wells 1.27 um apart, so a well of its own for each cell would add that spacing to every cell. One strip serves the 16 cells of a row instead, separated from the next row's by the row's NMOS region (1.585 um).
     - 14.68 um2 a bit in the drawn array with its row ends, against 4.56 and 3.90 um2 a bit published
   * - 64 cells a bitline
     - The published bitlines carry 1024 cells (section 3.2). The macro holds 64 words, and with the weaker body effect the 63 held cells already leak 52 nA at ``ff_hot`` and 1.1 V. Scaled to 1023 held cells, the same leakage would leave a ratio of about 59 at that corner (an estimate), and the bitline's capacitance would grow 16 times.
     - ``bitline_ratio`` 959 at ``ff_hot`` and 70 C, against at least 50
