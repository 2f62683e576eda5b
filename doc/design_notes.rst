Design notes
============

Each note records a failure met while the first cut of the macro was designed, with its cause and the fix. Figures name the run that gave them.

Corner names of the kit
-----------------------

At a gate drive of 0.9 V and 0 C, a 1/0.15 um nfet gives 16 uA in the kit's ``fs`` section and 51 uA in ``sf``, while the pfet gives 15.3 uA and 2.9 uA. In these models ``fs`` therefore behaves as slow NMOS with fast PMOS, and ``sf`` as fast NMOS with slow PMOS, the reverse of what the plan assumed. The corner names are used as the kit gives them. The hard write corners (slow PMOS access against fast NMOS pull-down) are ``sf_hot`` and ``ss_cold``, the weakest read margin is at ``fs_cold``, and the slow-NMOS case of the up-shifter is ``fs`` at 0 C. Measured on single devices in scratch decks at each kit section.

Delay line of the control block
-------------------------------

The first delay line used four inverters with 2 um channels. At tt it delayed WLEN by 444 ns, and at ``ss_cold`` WLEN never rose inside the access phase, because long sky130 channels sit near threshold at 0.9 V. The line now uses eight minimum inverters, each loaded by a 1 um by 1 um gate, which gave about 1 ns of delay at ``ff_hot`` and 12 to 16 ns at ``ss_cold`` for four stages in a scratch deck.

Supply nodes named like a parameter
-----------------------------------

In the first column bench every cell floated to mid-rail. The top-level supply nodes were named ``VDD`` and ``VNW``, like the parameters ``vdd`` and ``vnw``. When such a node is passed two subcircuits down (column, tile, well switch), ngspice in the kit's compatibility mode replaces it by the parameter and leaves it unconnected, so every well switch lost VNW. The benches now name their rails ``vdd_rail``, ``vnw_rail`` and ``vccd_rail``. A one-level bench is not affected, which is why the block benches passed.

Lift of the write assist
------------------------

The first footer released VSSR to a follower of 0.42 um with a bleeder of 4 um length, which lifted VSSR by only 0.08 V at ``ss_cold`` and 0.19 V at ``sf_hot`` (two footers, scratch transient). The follower was widened to 1 um and the bleeder lengthened to 8 um, which lifts VSSR by 0.17 to 0.30 V over the corners at 0.9 V. The follower drives VSSR from VDD whatever the data, so a write that flips only one cell of the row gets the same lift as one that flips all sixteen. The NAND that combined the row select and WEN was moved from each footer into the row driver, which now drives WSEL and WSELB for the 8 footers of its row.

Read margin at slow NMOS
------------------------

A pull-down of 0.42/0.15 um failed the read margin at ``fs_cold``: 12 mismatch samples gave a mean of 70 mV with a sigma of 21.3 mV, so the 4-sigma figure was -15 mV. A pull-down of 0.6/0.3 um halves the threshold mismatch and raised the 4-sigma figure at ``fs_cold`` to 110.6 mV over 50 samples (margins bench through ``signoff sim``).

Write margin as a DC sweep
--------------------------

With the write assist lifting VSSR and both bitlines low, the cell has only one stable state near 0.5 V, so a DC sweep of the written bitline has no held state to start from. The margins bench therefore ramps the written bitline over 2 us from a held state and takes the bitline level at the first crossing of Q and QB. A write of 400 ns, about the macro's access phase, needs the bitline about 0.1 V higher than this static figure, which still leaves about 0.5 V of margin at tt (scratch transient).

Up-shifter at slow NMOS and high VCCD
-------------------------------------

A plain cross-coupled up-shifter with 1 um inputs and 0.42/2 um pull-ups flipped only when its input reached 0.88 V at ``fs``, 0 C and VCCD of 1.95 V. Each cross-coupled pull-up now has a series PMOS gated by the input on its own side, so an input that rises leaves that PMOS only VCCD less VDD of gate drive. The shifter then flips with its input at 0.69 V in that case and at 0.50 to 0.67 V elsewhere (sense bench and scratch decks).

Break-before-make of the well switch
------------------------------------

With the level shifter's outputs wired straight to the two well switches, 269 fC per row select and release was drawn from VNW at tt, about 150 fC of it flowing into VDD (scratch run of the well bench). Each switch gate is now driven through its own inverter on VNW from the opposite shifter output, so a switch turns off on the fast falling edge of the shifter and on at the slow rising edge. The gap between one switch turning off and the other turning on is 1.0 to 1.6 ns over the corners, and the charge from VNW is 208 fC at tt, almost all of it the well's own charge and the shifter's (well bench in CI). The gap rests on the shifter's skew, so the shifter's pull-ups must stay weak and ratioed.

Bitline bench at an operating point
-----------------------------------

The first bitline bench solved operating points with ``.nodeset`` on every cell. Some of the 128 latches settled in the wrong state, and the vectors of one operating point were gone after the next. The bench is now one transient from stored data, in phases of 300 ns, and it voids the run if the selected or a held cell has lost its data.

Write margin spread
-------------------

The 4-sigma write-margin goal takes the worst mean over the corners (``ss_cold``) less four times the largest sigma (a fast corner). With the lifted VSSR the written row's cells drift toward a single state, and how far each cell has drifted when the bitline wins depends on its mismatch. That drift, not the bitline, sets the spread at the fast corners. Three attempts are recorded here.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst mean
     - Largest sigma
     - Goal figure
     - Run
   * - Bitline ramped over 2 us, access device 2/0.15 um
     - 239.9 mV (``ss_cold``)
     - 85.8 mV (``fs_cold``)
     - -103.2 mV
     - ``signoff run`` in CI, 50 samples a corner
   * - Bitline ramped over 2 us, access device 2/0.18 um
     - about 162 mV (``ss_cold``)
     - about 130 mV (``sf_hot``)
     - about -360 mV
     - scratch runs of 8 samples a corner
   * - Bitline ramped over 400 ns (one access phase), access device 2/0.15 um
     - 149.6 mV (``ss_cold``)
     - 49.1 mV (``sf_hot``)
     - -46.7 mV
     - ``signoff run`` in CI, 50 samples a corner (8 scratch samples had estimated 10 mV)

The third attempt is kept, because a write lasts one access phase and a longer ramp measures the drift. Its spread is still set by drift at the hot corners with fast NMOS, where the follower lifts VSSR most (0.28 to 0.30 V against 0.13 V at ``ss_cold``). The goal stays open in ``signoff/pending`` with its best figure, -46.7 mV. A lift that stays flat over the corners is the next step: in scratch runs a bleeder of 0.42/2 um lowered the lift at ``sf_hot`` to 0.24 V and the spread there, but not yet enough. A longer access device (0.18 um) cuts its leakage a hundredfold at ``ff_hot`` and raises the read margin by 30 to 50 mV, but it lowers the write margin at ``ss_cold`` to about 89 mV over one access phase, so it waits for a lift that stays flat over the corners.

Leakage of the held cells
-------------------------

The bias gain was 0.50 at ``ss_cold`` in the first CI runs, and this note once explained it by junction leakage at 0 C. That explanation was wrong. ngspice puts gmin (1e-12 S by default) across every junction, so the 64 drain junctions on a bitline passed about 1 pA for each volt of well bias, against a few fA of real leakage at the cold corners. The figure 0.50 was the ratio of the two well biases, 0.9 V over 1.8 V.

An access device of a held cell leaks into its bitline through three paths in these models: the channel (subthreshold) current from the held 1-node, the drain-to-well junction, and gate-induced drain leakage (GIDL). Gate tunnelling is switched off in the kit's pfet_01v8 model (``igcmod`` and ``igbmod`` are 0), so it has no share. The table gives the three parts for the 63 held cells of a bitline, with the bitline at 0, the wordline off and the held node at VDD, the well at VNW (biased) or at VDD (unbiased). The remainder column is the bitline current less the three parts.

.. list-table:: Leakage of 63 held cells into a bitline at 0, 2/0.15 um access device, in pA
   :header-rows: 1

   * - Corner
     - Well
     - Channel
     - Junction
     - GIDL
     - Remainder
     - Total
   * - ``tt``, 25 C, 0.9 V
     - biased
     - 18.5
     - 0.0703
     - 0.00846
     - 0.0000016
     - 18.6
   * -
     - unbiased
     - 1990
     - 0.0703
     - 0.00108
     - 0.00018
     - 1990
   * - ``ss_cold``, 0 C, 0.9 V
     - biased
     - 0.0339
     - 0.00223
     - 0.0071
     - 0
     - 0.0432
   * -
     - unbiased
     - 10.8
     - 0.00223
     - 0.000902
     - 0.0000005
     - 10.8
   * - ``ff_hot``, 70 C, 1.1 V
     - biased
     - 52200
     - 10.7
     - 0.292
     - 0.0508
     - 52200
   * -
     - unbiased
     - 522000
     - 10.7
     - 0.0676
     - 0.519
     - 522000
   * - ``sf_hot``, 70 C, 0.9 V
     - biased
     - 95.1
     - 10.7
     - 0.00846
     - 0.0000077
     - 106
   * -
     - unbiased
     - 7930
     - 10.7
     - 0.00108
     - 0.00067
     - 7940
   * - ``fs_cold``, 0 C, 0.9 V
     - biased
     - 22.4
     - 0.00223
     - 0.00846
     - 0.000002
     - 22.4
   * -
     - unbiased
     - 2100
     - 0.00223
     - 0.00108
     - 0.0002
     - 2100

The channel carries most of the leakage at every corner, biased or not, and the bias cuts it by a factor of 10 (``ff_hot``) to 320 (``ss_cold``). The junction part does not change with the well bias in these models, and it reaches a tenth of the biased total only at ``sf_hot``, where the slow PMOS leaves the channel at 95 pA. GIDL grows with the drain-to-well voltage, so it is larger with the well biased, but it takes a sixth of the total only at ``ss_cold``, where the 63 cells leak 43 fA together. The biased leakage therefore follows the access device's channel at every corner.

The split was made by ``tclsh scripts/leakage_split.tcl``, which is not run by CI. For each corner of the locked limits it writes a deck with one access device as drawn in ``netlist/bitcell.sp`` (with its junction areas), every terminal on a source, the kit's model files loaded as the sign-off header loads them, and gmin at 1e-21 S. It reads the device's own operating-point outputs (``id`` for the channel, ``ibd`` for the junction, ``igidl`` for GIDL) and takes the total from the bitline source. The bitline bench agrees with it: at ``ss_cold`` it gave 43.5 fA biased and 10.87 pA unbiased, at ``sf_hot`` 106.0 pA biased and at ``ff_hot`` 52.2 nA, where the bench also holds the selected row's cell on the bitline.

gmin and integration of the leakage benches
-------------------------------------------

The bitline and standby benches set gmin to 1e-18 S. At that value the 64 drain junctions of a bitline pass 0.12 fA together at 1.8 V of well bias, against 43 fA of held leakage at ``ss_cold``. Each bench runs its transient again with gmin at 1e-19 S and prints the change of its figures as ``gmin_change_pct``. The bitline bench takes the larger change of ``read_leak_ratio`` and ``bias_gain``, and the standby script the change of ``leak_na_per_bit``. Three project rows hold the change to 2% (``bitline_gmin`` at the corner's temperature, ``bitline_gmin_hot`` at 70 C, ``standby_gmin`` at 70 C and 0.9 V). Every run converged at both values of gmin: the bitline bench at each locked corner at its own temperature and at 70 C, and the standby bench at each locked corner at 70 C and 0.9 V.

Both benches also integrate with gear. With the trapezoidal rule the current of a source that holds a bitline rang from one time point to the next by about 90 nA at ``ss_cold``, and its average over the 50 ns window kept a residue of -0.56 pA, more than ten times the held leakage. With gear the current is steady at 43.5 fA, and the split above gives 43.2 fA. Note that a maximum time step of 20 ns, which would halve the run time, moved the unbiased leakage at ``ss_cold`` from 10.9 to 13.5 pA, so the benches keep the 1 ns step.

In the standby bench nothing sets the up-shifters, because both bitlines sit at 0. The first operating point at ``sf_hot`` left one of them balanced at 1.65 V for the whole run, while the run at the lower gmin found it latched, and the gmin check moved by 28%. Each up-shifter is now guided to the selected row's data by a nodeset. Its low side idles at 0.23 V at ``sf_hot``, where the output stage then draws 2.0 nA from VCCD for the column pair, against 0.13 nA with the balanced latch.

The figures before and after are given below. Before is the bench as it was (gmin 1e-12 S, trapezoidal rule, ideal wordline and well selects), and after is the bench described here. Both come from ``signoff sim`` runs of the bitline and standby benches at every locked corner, outside CI. The bitline ratio and the standby leakage are at 70 C, as their rows are, and the bias gain is at the corner's own temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bitline ratio, before and after
     - Bias gain, before and after
     - Bitline gmin change, at the corner and at 70 C
     - Standby per bit, before and after
     - Standby gmin change
     - Run time, bitline at the corner and at 70 C, standby
   * - ``tt``
     - 12131, 13546
     - 5.88, 106.6
     - 0.00086%, 0.00027%
     - 0.252 nA, 0.241 nA
     - 0.00006%
     - 208 s, 172 s, 89 s
   * - ``ss_cold``
     - 45391, 120724
     - 0.496, 250.0
     - 0.235%, 0.0001%
     - 0.0468 nA, 0.0354 nA
     - 0.0002%
     - 241 s, 194 s, 53 s
   * - ``ff_hot``
     - 956.8, 959.2
     - 9.97, 9.99
     - 0.00002%, 0.00002%
     - 1.884 nA, 1.873 nA
     - below print resolution
     - 150 s, 169 s, 56 s
   * - ``sf_hot``
     - 33447, 69807
     - 19.66, 74.36
     - 0.0001%, 0.0001%
     - 0.0641 nA, 0.0675 nA
     - below print resolution
     - 147 s, 173 s, 51 s
   * - ``fs_cold``
     - 2517, 2554
     - 5.94, 93.99
     - 0.0004%, 0.00003%
     - 1.319 nA, 1.308 nA
     - below print resolution
     - 153 s, 155 s, 52 s

The bias gain now meets its stretch goal of 5 at every corner, lowest at ``ff_hot`` (9.99), and the bitline ratio is lowest at ``ff_hot`` too (959). The bitline bench took 23 to 37 s a run before and takes 147 to 241 s now, because it runs twice and carries the control block and decoder, so its ten runs add about 24 CPU minutes to CI. The standby bench went from 15 to 23 s to 51 to 89 s, about 4 CPU minutes more. The runs were made two at a time on a machine shared with other work.

Inputs of the bitline bench
---------------------------

The bitline bench drives the column as the macro does. CLK, the address and the data reach the control block through kit buffers on VCCD, and the predecoders, the row driver of the selected row 21 and one row driver shared by the 63 held rows make WLB, WSEL and WSELB, with a level shifter for each driver's well select. The selected row's wordline and well carry the estimated load of its 14 other cells and the well switches and footers of its 7 other tiles, as in the slice. The control outputs and predecoder lines carry estimated loads of the drivers that the bench leaves out.

Each phase lasts 300 ns, first with both bitlines held at 0 and then at VDD/2. The currents are averaged over the last 50 ns of each phase.

.. list-table::
   :header-rows: 1

   * - Phase
     - CLK
     - Address
     - Current taken
   * - Read
     - falls 100 ns into the phase
     - 21
     - read current of row 21 into BL0
   * - Biased
     - high
     - 42, which neither driver decodes
     - leakage of the held rows into BLB0, every well at VNW
   * - Unbiased
     - high
     - 0, the held rows' driver
     - the same with the held wells at VDD, while WLEN keeps their wordlines off as in a decode phase

The bitlines are still held by sources, because the figures are defined at bitline levels of 0 and VDD/2, and those sources measure the currents. The new inputs moved the read current by at most 0.05% (1.8458 to 1.8457 uA at ``ss_cold``, 50.056 to 50.072 uA at ``ff_hot``), so the changes of the table above come from gmin and the integration method.

Wrong-bitline rise at ff_hot
----------------------------

Through the critical read the wrong bitline of the critical column rises to 258 mV at ``ff_hot`` with VDD at 1.1 V and to 121 mV at 0.9 V, against well under 1 mV at every other corner (slice in CI, ``wrong_bitline_mv``). The plan budgeted 0.2 V. The read is still right, because the skewed inverter trips at about 0.42 V at ``ff_hot`` (sense bench), but the margin is thin. The leakage comes from the 63 held access devices at 0.15 um length, which leak 0.83 nA each at ``ff_hot`` and 1.1 V even with the well at VNW. At 0.18 um the same device leaks 7.4 pA (scratch operating point), so the longer access device is the fix once the write margin allows it.

Read Vmin
---------

The column pair reads at 0.8 V at ``ss_cold`` and fails at 0.79 V and below, against the stretch goal of 0.75 V (vmin bench in CI and a run of the two-round search). At 0.75 V Q no longer moves on writes either, where the written bitline is driven to VDD, so the sense stage and up-shifter at VCCD of 1.62 V set the limit there, not the cell.

Sense trip by corner
--------------------

The DC trip of the skewed inverter is 350 mV at tt, 369 mV at ``ss_cold``, 416 mV at ``fs_cold``, 288 mV at ``sf_hot`` and 421 mV at ``ff_hot`` (sense bench in CI). The lowest hot trip is at ``sf_hot``, where the wrong bitline stays below 1 mV through a read. The plan had expected the lowest trip at the corner it called ``fs_cold``, which in this kit is slow NMOS.

Length of the slice run
-----------------------

The first slice run limited the time step to 0.2 ns, which forces at least 55,000 points over the 11 us pattern, and it had not finished after 10 minutes. With a limit of 2 ns the step still shrinks at every edge, and one corner takes about 9 minutes on one core.

Measures that find nothing
--------------------------

In the first Vmin search at 0.7 V the access measures found no edge on Q, and the bench still printed an access time of 0, because its running maximum started at 0. A failed ngspice measure keeps its old value, so every measure of the generated benches now starts at a sentinel and prints an error when it is still there, which voids the run. The Vmin search counts such a missing edge as a failed read and stops on any other ngspice error.

Leakage of the level shifter
----------------------------

The input inverter's PMOS of the level shifter leaks with its full VDD across it on the selected row, about 4 nA a row at ``ff_hot`` with VDD at 1.1 V (scratch run of the well bench). Its length was raised from 0.15 to 0.25 um. The selected row's figure was not measured again after the change.
