Design notes
============

Each note records a failure met while the first cut of the macro was designed, with its cause and the fix. Figures name the run that gave them.

Corner names of the kit
-----------------------

At a gate drive of 0.9 V and 0 C, a 1/0.15 um nfet gives 16 uA in the kit's ``fs`` section and 51 uA in ``sf``, while the pfet gives 15.3 uA and 2.9 uA. In these models ``fs`` therefore behaves as slow NMOS with fast PMOS, and ``sf`` as fast NMOS with slow PMOS, the reverse of what the plan assumed. The corner names are used as the kit gives them. The hard write corners (slow PMOS access against fast NMOS pull-down) are ``sf_hot`` and ``ss_cold``, the weakest read margin is at ``fs_cold``, and the slow-NMOS case of the up-shifter is ``fs`` at 0 C. Measured on single devices in scratch decks at each kit section.

Delay line of the control block
-------------------------------

The first delay line used four inverters with 2 um channels. At tt it delayed WLEN by 444 ns, and at ``ss_cold`` WLEN never rose inside the access phase, because long sky130 channels sit near threshold at 0.9 V. The line then used eight minimum inverters, each loaded by a 1 um by 1 um gate, which gave about 1 ns of delay at ``ff_hot`` and 12 to 16 ns at ``ss_cold`` for four stages in a scratch deck.

Access start at low VDD
-----------------------

With the CLK buffers, the eight-stage delay line and the enable gates all on VDD, the start of the access slowed with VDD. At ``ss_cold`` and VDD of 0.75 V the wordline enable reached 50% 416 ns after CLK fell and the wordline 557 ns after, so the wordline came on only after CLK had risen again, and WEN peaked at 0.08 mV, so no write took place (design review R25). The PMOS of a 0.9 V domain sits about 0.15 V below threshold there. These figures and those below come from a scratch deck of the control block, both predecoders, one row driver with 150 fF on WLB and the 16 bitline drivers, fed through kit buffers on VCCD (``signoff sim`` at each corner, outside CI).

The control block now starts the access from VCCD. CLK is buffered on VCCD, and WLEN is driven by a VDD inverter whose input is the VCCD-level CLKI, so its PMOS is firmly off while CLK is high. An NMOS from VDD gated by the VCCD-level CLKB pulls WLEN up in parallel, since its gate drive does not depend on VDD. The pre-discharge and latch enables come from a NAND on VDD with the same NMOS pull-up. Only the start of the decode phase, when the pre-discharge and the latches wait for the wordlines to turn off, is still timed by a delay line on VDD, because it must track the row drivers, which run on VDD. Its two falling edges after CLK rises are starved by 0.42/10 um NMOS and its two rising ones drive 1 um by 1 um gates, so the line is slow only in that direction and resets within a few stage delays when CLK falls. Four attempts preceded it:

- A VCCD delay line with a plain VDD inverter for WLEN. WLEN still took 83 ns at 0.75 V, because its PMOS is below threshold, and the wordline 224 ns.
- An NMOS pull-up on WLEN and a VDD line starved on its PMOS edges. The wordline came at 40 ns at 0.75 V, but a starved PMOS below threshold never let the pre-discharge rise again at ``ss_cold``.
- The same line starved on its NMOS edges only, with minimum loads. At ``ss_cold`` and 0.9 V the pre-discharge rose 13.6 ns before the wordline had turned off (to 90% of VDD).
- PMOS stages of 0.25 um. The line took 157 ns at tt and never finished at ``ss_cold``, because the longer PMOS sits closer to threshold.

The block as drawn gives these figures at 0.9 V (1.1 V at ``ff_hot``). The dead times are measured from the pre-discharge enable at 10% of VDD to the wordline at 90%, and from the wordline back at 90% to the pre-discharge at 10% and to the latch enable at 50%.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to wordline 50%
     - Dead time, access start
     - Dead time, access end
     - Latches open after the wordline is off
   * - tt
     - 3.1 ns
     - 0.93 ns
     - 11.8 ns
     - 12.5 ns
   * - ``ss_cold``
     - 8.4 ns
     - 4.2 ns
     - 9.0 ns
     - 10.9 ns
   * - ``ff_hot``
     - 1.1 ns
     - 0.28 ns
     - 2.3 ns
     - 2.6 ns
   * - ``sf_hot``
     - 2.3 ns
     - 0.82 ns
     - 14.1 ns
     - 14.9 ns
   * - ``fs_cold``
     - 5.0 ns
     - 0.91 ns
     - 16.9 ns
     - 17.5 ns

At ``ss_cold`` and 0.75 V the wordline falls 39.7 ns after CLK and the write enable reaches VDD. The end of the access then overlaps: the delay line lets the pre-discharge and the latches start 219 ns after CLK rises, while the row driver, whose PMOS are below threshold, takes about 415 ns to turn the wordline off. The pre-discharge then pulls the bitlines low under a wordline that is still partly on, as in a read, and the latches reopen before the old wordline is fully off. WLEN is already low by then, so the decoder's new row is not enabled, but this end of the cycle was not checked in a run of its own at 0.75 V. It is left as it is, because 0.75 V lies below the supply range.

Supply nodes named like a parameter
-----------------------------------

In the first column bench every cell floated to mid-rail. The top-level supply nodes were named ``VDD`` and ``VNW``, like the parameters ``vdd`` and ``vnw``. When such a node is passed two subcircuits down (column, tile, well switch), ngspice in the kit's compatibility mode replaces it by the parameter and leaves it unconnected, so every well switch lost VNW. The benches now name their rails ``vdd_rail``, ``vnw_rail`` and ``vccd_rail``. A one-level bench is not affected, which is why the block benches passed.

Lift of the write assist
------------------------

The first footer released VSSR to a follower of 0.42 um with a bleeder of 4 um length, which lifted VSSR by only 0.08 V at ``ss_cold`` and 0.19 V at ``sf_hot`` (two footers, scratch transient). The follower was widened to 1 um and the bleeder lengthened to 8 um, which lifted VSSR by 0.17 to 0.30 V over the corners at 0.9 V. The NAND that combined the row select and WEN was moved from each footer into the row driver, which now drives WSEL and WSELB for the 8 footers of its row.

A follower from VDD lifts most where the cell needs it least. Its level is VDD less one NMOS threshold, so it grows with temperature, fast NMOS and VDD: 0.235 V at tt, 0.30 V at ``sf_hot`` and 0.42 V at ``ff_hot`` with VDD at 1.1 V (write deck of the margins bench, one sample each). Under 0.42 V the row's cells have a single state near 0.6 V, and with both bitlines at 0 the cell under test crossed to the other side within 2 ns of the wordline. Even at tt one of two samples wrote itself with its bitline at 0 in the second half of the access phase. Since no fixed lift serves both the hardest write (kit ``sf`` at 0 C needs at least 0.15 V) and the hot fast corners (0.125 V at most at ``ff`` 70 C), the follower was removed.

The footer now holds VSSR at VSS except while its row is written, and then releases it to the 8 long NMOS of the row (0.42/8 um each, gated by WSEL). VSSR rises only with the current of a cell that fights its bitline, so the assist helps exactly the cell that is being flipped, and a row whose bitlines are both low keeps its full swing. In 8-sample runs of the margins bench no sample wrote itself at any corner, and the write margin had a mean of 143.7 mV with a sigma of 8.7 mV at kit ``sf`` 0 C, 195 mV with 11.1 mV at ``ss_cold`` and 479 mV with 23.6 mV at ``ff_hot`` (``signoff sim`` of ``margins`` with ``--samples 8``). The 50-sample figures of CI are under "Write margin spread" and in the README.

Read margin at slow NMOS
------------------------

A pull-down of 0.42/0.15 um failed the read margin at ``fs_cold``: 12 mismatch samples gave a mean of 70 mV with a sigma of 21.3 mV, so the 4-sigma figure was -15 mV. A pull-down of 0.6/0.3 um halves the threshold mismatch and raised the 4-sigma figure at ``fs_cold`` to 110.6 mV over 50 samples (margins bench through ``signoff sim``).

Write margin as a DC sweep
--------------------------

With the first cut's write assist lifting VSSR and both bitlines low, the cell had only one stable state near 0.5 V, so a DC sweep of the written bitline had no held state to start from. The footer of a whole row keeps both states, but a DC sweep with the footer held in its write state (WSEL high, WSELB low) misses the 50 mV bound of ``write_margin_4sigma_mv`` at ``ss_cold``. Over 50 samples it gave a mean of 89.9 mV and a sigma of 12.0 mV, so 41.9 mV less 4 sigma (schematic, one flipping cell and 15 holding cells on the row's VSSR, a run outside CI on commit 262afbd). Most of the lift comes while VSSR floats with the flipping cell's current at the start of a write, before the row driver's weak pull-up raises WSEL, and a static sweep can't see that. The margins bench therefore writes in one access phase with the row's own row driver and footer, as the datasheet defines the margin under Results.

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

These three attempts used a measure that did not follow the write (design review R9), so the goal was measured anew with the bench described under "Write measure of the margins bench" and with the follower removed (see "Lift of the write assist"). In the CI run of commit a460595 (50 samples a corner, every well switch and footer its own instance) the worst mean was 185.3 mV at ``ss_cold`` and the largest sigma 11.7 mV at ``ff_hot``, so ``write_margin_4sigma_mv`` is 138.4 mV and the goal is met. No sample wrote itself at any corner. At kit ``sf`` 0 C, the project's own corner, the same run gave a mean of 135.0 mV with a sigma of 7.8 mV, 103.9 mV less 4 sigma. An earlier CI run of commit e1bf270, whose bench still multiplied the footers with ``m=8``, had given 116.6 mV and 100.3 mV.

Write measure of the margins bench
----------------------------------

The write margin was first measured by ramping the written bitline over the access phase with the wordline and the assist on from the start, and the selects came from kit buffers on the 0.9 V rail. The figure followed the drift of the cell under the lift and the slow select, not the bitline. The bench now follows the plan's definition. The written bitline steps to VDD less V at the wordline edge with the other bitline at 0, holds for the 500 ns access phase, is released 2 ns after the wordline, and the stored state is judged 160 ns after the clock rises. V is bisected in 8 steps between 0 and VDD, and the bench prints the middle of the last interval. The step is VDD/256 (3.52 mV at 0.9 V), so the printed figure lies within 1.76 mV of the bisected level. The two sides are two cells of the same sample, one written from Q = 0 and one from Q = 1, and the worse is printed, with the flip time of a full write (``write_time_ns``) and the count of cells that wrote themselves with both bitlines at 0 (``self_writes``). Runs before commit e25d679 bisected 7 steps of 7.0 mV and printed the lower bound of the last interval, so they read about 3.5 mV low, and this note gave their resolution wrongly as 3.5 mV (design review R27). With 8 steps and the middle, every margin moved up by 1.76 or 5.27 mV, always inside its old 7-step interval.

The first version of this bench ran the control block, the predecoders, the row and the cell in one deck and bisected each side in turn. It took about 90 s a sample, because every ``reset`` expands the whole circuit again (about 4 s) and each of the 20 transients simulates the control block. The PWL breakpoints of a first replay deck raised its time steps to 3,400 a transient. The bench is now ``scripts/margins.tcl``, which runs two decks a sample through signoff's header:

- ``benches/margins_drive.sp`` runs one write cycle through kit buffers on VCCD, the control block, the predecoders and the selected row driver with estimated loads, and records the row driver's four inputs. It runs in every sample, in the sample's own run folder and with the sample's own mismatch. An earlier version ran it once a corner without mismatch and kept its table under ``build/margins``, named by a hash of the header's text, so a changed kit or simulator could have reused a stale table (design review R28). A test in ``tests/run.tcl`` runs the script against a stand-in ngspice and traces every file that it opens, writes or includes.
- ``benches/margins_write.sp`` replays those inputs, reduced to the points that leave a 2 mV error, into two rows. Each row has its own row driver, level shifter, 8 well switches and 8 footers, each with its own mismatch, and the other 15 cells of the row as kit access, pull-up and pull-down devices with ``m=15`` and the cell's junctions. Cell a is written from Q = 0 and cell b from Q = 1 in the same transient, so both sides are bisected at once. Each bitline level is set by replacing the written bitline's PWL source with ``alter``, so the deck needs no ``reset``, and the butterfly of the calibration run is squared in ``scripts/margins.tcl``.

A sample took 10.0, 10.7, 11.0 and 11.1 CPU s at tt, ``ff_hot``, ``ss_cold`` and kit ``sf`` 0 C before these changes, and takes 9.6, 7.8, 7.8 and 8.1 CPU s now, with the drive deck in every sample (``signoff sim`` runs of 8, 8, 4 and 4 samples on two cores, on a machine shared with other runs). The write deck runs with ``.option bypass=1``, which left every margin of 8 samples at tt and at ``ff_hot`` the same and moved the write time by at most 0.64%. At kit ``sf`` 0 C one side of 4 samples, which sat on a bisection boundary, moved one step (3.5 mV). Trials that were not kept: KLU (no gain), bypass in the drive deck (the write time moved 2.0% at kit ``sf`` 0 C), a larger time step in either deck (the write time moved 2 to 3.5%, or a side moved a step at tt) and a looser reduction of the drive table (the write time moved 2.2%). The bisection is tested on stand-in cells with known thresholds in ``tests/run.tcl``.

Butterfly squared in Tcl
------------------------

Squaring the read butterfly with the DC curves' square of ``scripts/curves.tcl`` stopped on a sample at kit ``sf`` and 0 C with "curve B does not fall": a short time step near a breakpoint let the ramp's output rise by more than its input. The runner now uses a port of the bench's former ngspice loop, which gave the same read SNM to six digits at tt, ``ff_hot`` and kit ``sf`` 0 C (``signoff sim`` runs of ``margins``, 8, 8 and 4 samples), and a test holds a curve that steps back.

Fighting row
------------

The margins bench writes one cell while the row's other 15 cells hold data that does not fight. ``benches/margins_fight.sp`` writes all 16 cells of two rows against their old data, one row from Q = 0 through BL and one from Q = 1 through BLB, with the written bitlines stepped to 50 mV short of VDD. It counts the cells that keep their old data and prints the higher VSSR of both rows while the wordline is on (``tclsh scripts/margins.tcl fighting``). Every cell flipped at ``ss_cold`` (lift 100.6 mV) and at kit ``sf`` 0 C (lift 573.6 mV) in ``signoff sim`` runs at commit c45dc27. In scratch sweeps of the same decks the nominal row still flipped with its bitlines 200 mV short of VDD at ``ss_cold`` and 150 mV short at kit ``sf`` 0 C. The footers carry the current of every fighting cell, so the lift grows with the number of cells that fight, and the shared cell ground helps the write. The fighting margin is judged at the one level and not bisected.

Search state of the margins bench
---------------------------------

The first bisection of the write margin lost its state after every transient. ngspice's ``let`` puts a vector in the current plot, and each ``tran`` makes a new plot, so the bounds and edges of the search were gone by the next step. Its lower bound, named ``low``, also resolved to the node ``low`` of the bench's other cells, and the margin came out as a waveform. The search now keeps its state in the constants plot, which every plot sees, and every name of the search starts with ``wm_``.

Multiplied instances in the write deck
--------------------------------------

To save time, the first write deck placed each row's 8 well switches and 8 footers as one instance with ``m=8``. ngspice can drop ``m=`` on a subcircuit, and even when it keeps it, the 8 copies share one mismatch draw, so the spread of the eight footers did not average out as it does in the macro. Its 15 other cells were kit devices with ``m=15`` but no junction areas. Each switch and footer is now its own instance, the loads carry the cell's junctions, and a test refuses ``m=`` on any instance of a project subcircuit in ``benches/``. This made a sample about 40% slower, so the drive deck, whose control block and predecoders only set the row driver's input edges, now runs once a corner without mismatch instead of once a sample.

Probe names of the extracted tile
---------------------------------

The power-up and parked-clock benches first probed and initialised the cells as ``xcol.xt0.xc7_0.q``, which exist only in the schematic tile. With the extracted tile, whose nets carry the path joined by underscores (``xcol.xt0.xc7_0_q``), every probe failed. Their generator now joins the path below the tile with underscores, as the other column benches do.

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

Through the critical read the wrong bitline of the critical column rose to 258 mV at ``ff_hot`` with VDD at 1.1 V, 121 mV at 0.9 V and 66.6 mV at kit ``fs`` 70 C (slice), against the plan's budget of 0.2 V. The 63 held access devices at 0.15 um length leak 0.83 nA each at ``ff_hot`` and 1.1 V even with the well at VNW, 52 nA into about 100 fF. A 0.18 um access device would cut that leakage a hundredfold but costs 65 to 72 mV of the cold write margin, so the rise is cut in the sense stage instead.

Each sense stage now holds the other bitline at 0 once a read resolves: an NMOS of 0.42/1 um on BLB gated by the buffered sense output of BL, and its twin. The keeper turns on only after the read bitline has tripped its own inverter, so it never fights the read current, and in a write it only reinforces the bitline driver. With 52 nA fed into the other bitline for the whole 500 ns access phase, the sense bench now holds that bitline at 19 to 25 mV at every corner and crossing run, where the same current would have raised it by 0.26 V. Most of what remains is coupling from the rising read bitline. In the CI run of commit a460595 the slice's wrong bitline stayed between 19.8 mV (``sf_hot``, 0.9 V) and 31.5 mV (``ff_hot``, 1.1 V). Against the sense trip of each corner from the same run, the gap is at least 262 mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sense trip
     - Wrong bitline, 0.9 V and 1.1 V
   * - tt
     - 350 mV
     - 21.7, 25.4 mV
   * - ``ss_cold``
     - 369 mV
     - 20.6, 24.7 mV
   * - ``ff_hot``
     - 421 mV
     - 25.8, 31.5 mV
   * - ``sf_hot``
     - 288 mV
     - 19.8, 24.7 mV
   * - ``fs_cold``
     - 416 mV
     - 24.0, 28.2 mV

The crossings are compared the same way in the crossing table below. The project rows ``wrong_bitline`` (slice) and ``sense_wrong_bitline`` (sense bench) bound the rise at 200 mV.

Read Vmin
---------

On the schematic tile the column pair read at 0.8 V at ``ss_cold`` and failed at 0.79 V and below, against the stretch goal of 0.75 V (vmin bench in an earlier CI run). On the extracted tile, with its larger bitline capacitance, the CI run of commit a460595 gave 0.81 V. This note once said that the sense stage and up-shifter stopped moving Q at 0.75 V. That was wrong: the sense bench alone read correctly at 0.75 V, and in the column read the wordline enable rose 420 ns after CLK fell and the write enable never rose, so the control block set the limit (design review R25, and "Access start at low VDD" above).

The search now judges the writes of the column read as well as its reads, and for a failing level it names the first signal along the path that missed its level: the wordline enable or the write enable below 90% of VDD, the wordline above 10%, a failed write with every enable in place (the cell's write), the read bitline or the sense output below VDD/2, and otherwise Q. With the access started from VCCD, ``signoff sim`` of the vmin bench at ``ss_cold`` (the tree of commit 55f3276) found 0.78 V. At 0.77 V the read bitline stayed below VDD/2 in the critical read, and at 0.75 V the writes failed with the wordline and the write enable in place, so the cell sets the limit now. Its PMOS access device is below threshold there and cannot pull the 0-node up against the pull-down, even with the assist. The wordline fell 35.4 ns after CLK at 0.75 V and 7.9 ns at 0.9 V in the same runs. At kit ``fs``, 0 C and VCCD of 1.95 V the earlier search gave 0.79 V (crossing run, see below), before the control block changed.

Sense trip by corner
--------------------

The DC trip of the skewed inverter is 350 mV at tt, 369 mV at ``ss_cold``, 416 mV at ``fs_cold``, 288 mV at ``sf_hot`` and 421 mV at ``ff_hot`` (sense bench in CI). The lowest hot trip is at ``sf_hot``, and the lowest of all at kit ``sf`` 0 C (274 mV, crossing run). The plan had expected the lowest trip at the corner it called ``fs_cold``, which in this kit is slow NMOS.

Loads from the extracted array
------------------------------

The slice and the column read load each of the 14 unpopulated columns with a capacitor ``cbl_rest`` on each bitline, and the critical row with the wire of its 7 other tiles. They were estimates of 152 fF, and of 12.6 fF, 35 fF and 12.6 fF on WLB, NW and VSSR (design review R23). ``benches/loads.sp`` ramps one bitline of the extracted 64-row column from 0 to VDD with every wordline off, the wells at VNW and the cells holding checkerboard, and takes the charge. It gave 138 fF at tt, 140 fF at ``ss_cold`` and 134 fF at ``ff_hot`` (``signoff sim signoff/loads.toml loads`` at commit c9ab43f, not run by CI), and ``cbl_rest`` is now 138 fF. The wire of one tile's row, summed from the capacitors of the extracted tile (``signoff extract signoff/array_tile.toml`` at the same commit), is 2.97 fF on WLB, 9.29 fF on NW and 4.06 fF on VSSR, so the 7 other tiles now carry 20.8 fF, 65 fF and 28.4 fF. The rows of the margins and fighting-row benches carry the wire of all 8 tiles of a row the same way, 23.8 fF, 74.3 fF and 32.5 fF against the estimates of 14.4 fF, 40 fF and 14.4 fF, which lowered the write margin at kit ``sf`` 0 C by about 7 mV (4 samples, ``signoff sim`` of ``margins``).

Read energy by supply
---------------------

The slice now prints the read energy of each supply beside the total. With the control block started from VCCD and the loads above, its first run at tt (the tree of commit 55f3276, trapezoidal rule) gave 3.486 pJ: 2.550 pJ from VDD, 0.478 pJ from VCCD and 0.458 pJ from VNW. The same run with its window moved 10 ns earlier gave 0.547 pJ from VCCD, and the charge of four sub-windows did not add up to that of the whole window. The trapezoidal rule rings on the currents of the supply sources, as it does in the leakage benches, and the ringing at the edges of the window set about 0.07 pJ of the figure. With gear the windows agree to five digits, and the same run gave 3.255 pJ: 2.543 pJ from VDD, 0.278 pJ from VCCD and 0.434 pJ from VNW (scratch copies of the run at tt, VDD 0.9 V). The slice therefore integrates with gear. It moved the access at tt from 19.42 to 19.16 ns and the wrong bitline from 21.8 to 21.4 mV. The first cut's 3.46 pJ, taken with the trapezoidal rule and the old loads, carried the same error.

Length of the slice run
-----------------------

The first slice run limited the time step to 0.2 ns, which forces at least 55,000 points over the 11 us pattern, and it had not finished after 10 minutes. With a limit of 2 ns the step still shrinks at every edge, and one corner took about 9.5 minutes on one core, so the slice's ten runs filled two waves of CI. The slice, column, bitline, standby and sequence benches now set ``.option klu``. At tt the slice then took 350 s against about 640 s, with the same figures to the last printed digit (two copies of one run side by side, scratch). A maximum step of 10 ns instead would have saved as much, but it moved the read energy by 8%, so the 2 ns step stays.

Measures that find nothing
--------------------------

In the first Vmin search at 0.7 V the access measures found no edge on Q, and the bench still printed an access time of 0, because its running maximum started at 0. A failed ngspice measure keeps its old value, so every measure of the generated benches now starts at a sentinel and prints an error when it is still there, which voids the run. The Vmin search counts such a missing edge as a failed read and stops on any other ngspice error.

Leakage of the level shifter
----------------------------

The input inverter's PMOS of the level shifter leaks with its full VDD across it on the selected row, about 4 nA a row at ``ff_hot`` with VDD at 1.1 V (scratch run of the well bench). Its length was raised from 0.15 to 0.25 um. The selected row's figure was not measured again after the change.

Crossings of the corner ranges
------------------------------

The locked corners leave out several crossings of process, temperature and supply. Each block's shortest bench was run once at each of them, outside CI, with ``signoff sim`` of ``signoff/crossings.toml`` and no mismatch: the sense bench for the sense stage and up-shifter, the well bench for the level shifter and well switches, the margins bench for the cell, footers and row driver (8 bisection steps, before the bench went to 7), and the column read for the column with its control, decoder and bitline drivers on the extracted tile. ``ss_cold`` is repeated for reference. The column read's wrong bitline and the sense trip of the same crossing are compared in the last column, which must stay at least 100 mV.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Column read: errors, access (ns)
     - Sense: delay (ns), trip (mV)
     - Wrong bitline, column read (mV)
     - Trip less wrong bitline (mV)
     - Read SNM, write margin (mV)
     - Self-writes
     - Well: settling, break-before-make (ns)
   * - ``ss_cold`` (ss, 0 C, 0.9 V, VCCD 1.62 V)
     - 0, 70.0
     - 18.7, 369
     - 20.7
     - 348
     - 134, 197
     - 0
     - 8.2, 1.93
   * - kit ``sf`` at 0 C, 0.9 V
     - 0, 96.0
     - 27.0, 274
     - 16.8
     - 258
     - 181, 148
     - 0
     - 11.9, 1.63
   * - kit ``sf`` at 0 C, 1.1 V
     - 0, 10.4
     - 5.0, 355
     - 21.0
     - 334
     - 267, 249
     - 0
     - 3.6, 1.58
   * - kit ``fs`` at 70 C, 0.9 V
     - 0, 6.8
     - 10.1, 429
     - 27.7
     - 401
     - 103, 506
     - 0
     - 3.8, 1.66
   * - ss at 70 C, 0.9 V, VCCD 1.62 V
     - 0, 16.1
     - 11.0, 378
     - 23.5
     - 355
     - 155, 334
     - 0
     - 5.0, 1.98
   * - ff at 70 C, 0.9 V, VCCD 1.95 V
     - 0, 7.0
     - 6.2, 339
     - 24.0
     - 315
     - 124, 485
     - 0
     - 3.4, 1.36
   * - kit ``fs`` at 0 C, 0.9 V, VCCD 1.95 V
     - 0, 16.0
     - 13.5, 416
     - 24.7
     - 391
     - 108, 316
     - 0
     - 4.6, 1.72

The bitline bench was run at the same crossings. Its read-to-leakage ratio and bias gain (at the crossing's own temperature) were 4.2e7 and 339 at ``ss_cold``, 2.3e7 and 27,119 at kit ``sf`` 0 C, 2.3e7 and 54 at kit ``sf`` 0 C with VDD at 1.1 V, 2,554 and 25 at kit ``fs`` 70 C, 120,724 and 83 at ss 70 C, 1,215 and 19 at ff 70 C with VDD at 0.9 V, and 414,184 and 94 at kit ``fs`` 0 C with VCCD at 1.95 V. Every gmin check moved by less than 0.9%.

At kit ``sf`` 0 C the bench first failed: with the bitlines at VDD/2 and the held wells at VNW, the held bitline's current came out at -5.6 fA, because the reverse current of the wells' junctions into the bitline outweighed the channel leakage out of it, and the bench stopped on a leakage that was not positive. The ratio and the gain now take the held bitline's current by its size. No locked corner is affected, since their held currents are positive.

No block stopped working or missed a row at any crossing, so none needed mending. The lowest sense trip is at kit ``sf`` 0 C, and the lowest read margin at kit ``fs`` 70 C, which is kept with mismatch as the project corner ``fs_hot`` of ``signoff/pasnwell_cases.toml``. Kit ``sf`` at 0 C, the hardest write, is kept there as ``sf_cold_vccd18`` with the write-margin rows and the slice, whose pattern read without error there in one ``signoff sim`` run (access 105 ns, wrong bitline 16.9 mV). The read Vmin search at kit ``fs``, 0 C and VCCD of 1.95 V gave 0.79 V (``signoff sim`` of ``vmin`` in ``signoff/crossings.toml``), against 0.80 V at ``ss_cold``, so the up-shifter's PMOS at the high logic supply does not set a worse limit and keeps its size. The sense stage and up-shifter with 20 mismatch samples at that case read every sample right within 17.3 ns (``sense_mismatch_delay``).

The design has no kit resistor or capacitor: every netlist in ``netlist/`` instantiates only ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``, which ``tests/run.tcl`` checks, and the only capacitors simulated are the extracted wiring of the tile and the benches' own load estimates. So no passive was run against the transistors' corners.

Drawn array
-----------

The array is drawn in Magic by three short scripts, each of one leaf or level, and ``make layout`` runs them in order into ``build/layout``:

.. list-table::
   :header-rows: 1

   * - Cell
     - Script
     - Size (um)
     - Contents
   * - ``array_tile``
     - ``scripts/layout_tile.tcl``
     - 5.60 by 35.56
     - 8 rows by 2 columns of the bitcell (2.54 by 4.445 um, 11.29 um2), the second column mirrored, with a 0.52 um tap column between them that holds a contacted n-tap on the row's NW track and a p-tap on the VSS track in every row
   * - ``row_end``
     - ``scripts/layout_row_end.tcl``
     - 8.01 by 35.56
     - one well switch and one write-assist footer for each of 8 rows, with the wordlines passing through
   * - ``array``
     - ``scripts/layout_array.tcl``
     - 52.81 by 284.48
     - 8 by 8 tiles and 8 row ends placed by abutment, and the metal3 rails (VSS along the bottom row, VNW and VDD along the top row), the only wires it draws

``scripts/floorplan.tcl`` holds what the tile and the row end share: the row pitch, the span of the row well strip at the tile's side edges, and the metal1 tracks on which WLB, NW, VSSR, VDD and VSS cross them. Both scripts read their device sizes from the leaf netlists and stop on a floor plan that they cannot draw. BL, BLB, the VDD line of each cell and the VSS line of the tap column run through the top and bottom edges on metal2. Each script measures the largest distance from a point of an n-well or of the substrate to a contacted tap of its own kind on the saved geometry, and writes no GDS above 15 um (3.47 um in the tile, 5.52 um in the array). ``make picture`` draws ``doc/array.png`` and the close-up ``doc/array_tile.png``.

.. image:: array.png

In the cell, the access device and the pull-up share the storage node's diffusion, the two pull-downs share their source on VSSR, and the row's well strip is drawn over the PMOS, since the generator's own well reaches 0.31 um past the diffusion along the gate. The cross-coupling is the only part that differs between the halves: one gate contact sits in the gap between the wells and the other below the pull-down. The row end holds, from left to right, the input pads, the VNW well with the two PMOS gate inverters and the VNW switch, the NMOS inverters with the footer folded below them, the degeneration device, and the row's own well with the VDD switch. The footer's 4 um of width is folded into 3 fingers and the VDD switch into 2.

The drawn levels are checked in configurations of their own, each with DRC in Magic's full rules and the kit's KLayout deck, LVS with netgen, and one row on the level alone:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
   * - ``signoff/array_tile.toml``
     - read current of a cell of the tile into its held bitline, and the planted fault of merged row wells
   * - ``signoff/row_end.toml``
     - time for a row's well to reach VDD after its select, and back to VNW, through the extracted strip into the charge of a whole row
   * - ``signoff/array.toml``
     - read current of the far-end cell of column 0 through the whole extracted bitline, with the column's other 63 cells holding the inverse, at an operating point; the area per bit against the goal of 15 um2

The slice and the other column benches simulate the extracted tile and row end, and every load of a part that they leave out comes from the extraction of the array. ``benches/array_loads.sp`` ramps one row's WLB, NW and VSSR and one bitline of the extracted array in turn and takes each charge, and ``benches/loads.sp`` does the same on the column pair (an extracted tile and row end), once alone and once with the row's 14 other cells from the schematic:

.. list-table::
   :header-rows: 1

   * - Net
     - Array (tt)
     - Column pair
     - Column pair and 14 cells
     - Other 7 tiles
     - Their wire alone
   * - WLB
     - 53.9 fF
     - 7.8 fF
     - 40.3 fF
     - 46.1 fF
     - 13.7 fF
   * - NW
     - 201.0 fF
     - 33.9 fF
     - 200.2 fF
     - 167 fF
     - 0.8 fF
   * - VSSR
     - 138.0 fF
     - 21.8 fF
     - 125.7 fF
     - 116 fF
     - 12.3 fF
   * - bitline
     - 130.1 fF
     - 121.9 fF
     -
     -
     -

These are ``signoff sim`` runs at tt of ``array_loads`` (``signoff/array_loads.toml``) and ``loads`` (``signoff/loads.toml``) on the layout of commit 12fb581, not run by CI. The array gave 132 fF a bitline at ``ss_cold`` and 126 fF at ``ff_hot``. A row of the column benches carries the "other 7 tiles" load, and the critical row of the slice, whose other 14 cells are in the bench, the "wire alone" load. The NW wire comes out near zero because the drawn cells share their diffusion, so their junctions to the well are smaller than the schematic's, and that difference offsets the well's wire. The unpopulated bitlines carry 130 fF (``cbl_rest``, 138 fF before).

The first cuts failed in these ways:

- The kit generator's n-well reaches 0.31 um past the diffusion along the gate, which left no room between rows. Devices are made without their own well, and the row's strip supplies it.
- Magic refuses contacts of two subcells that partly overlap, which the shared diffusion of the cell needs, so the devices are flattened in place.
- A poly contact must keep 0.235 um from p-diffusion, not 0.19 um, and the lower cross-coupling contact 0.21 um of poly spacing from the pull-up gate end of the row below. Together they raised the pitch from 4.2 to 4.445 um.
- The array first came out at 15.19 um2 a bit. The pull-up's drain above the access gate's end is trimmed to the 0.25 um it needs, which narrows each cell by 0.08 um.
- A saved cell left in the working folder kept its old paint, and old rails shorted VDD to VNW in LVS. Each script now clears its cell before drawing.
- A first tap measure counted points on a well's edge as substrate, giving 4.41 um instead of 3.47 um for the tile. The marking and the search now share one grid, with tests.
- In the row end, one PMOS-length poly line crossed both inverter NMOS, which extracted at L = 0.25 um. The poly narrows to the NMOS length between them.
- The footer's fingers extracted at W = 3 instead of 4 um, because Tcl's integer division gave 4/3 = 1. The finger width is computed in floating point.
- At a trial pitch of 3.6 um, WLB merged with SEL in every row, which only LVS found. The script now stops when the WLB track covers the upper input pad.
- A trial degeneration device of 0.42/8 (see "Write assist of a whole row") did not fit the strip as one gate. Drawn as three series devices in columns joined alternately at their top and bottom, it passed DRC and LVS but widened the strip from 8.01 to 8.96 um and the array from 14.68 to 14.96 um2 a bit. That device was not kept.

A planted fault (``tests/faults/merged_row_wells.patch``) draws the tap column's n-well over the whole row pitch, which merges every row's well strip. LVS reports the shorted NW ports in the ``faults`` check of ``signoff/array_tile.toml``.

Benches of the drawn array
--------------------------

These failures were met while the array's benches were written:

- The first load benches stopped with "RHS v(vdd_rail)[0] invalid", because they saved only the source currents and then read the supplies' levels. They now save both rails.
- The first run of the array's load bench held about 144 nA in VSSR at its operating point, because the 1024 cells, with nothing to start them, settled balanced. Every cell of both load benches now starts from a checkerboard.
- The array's far-end read took about 155 s an operating point with the default solver (3 corners in CI). KLU took 26 s for the same figures (``signoff sim`` at tt).
- The planted fault of merged row wells had been written against an earlier wording of a comment in ``scripts/layout_tile.tcl``, so it applied only with fuzz. signoff still applied and caught it, but a fault that applies loosely can land on the wrong line. It was regenerated, and ``tests/run.tcl`` now checks that every planted fault applies cleanly with ``git apply --check``. That test then caught the well-switch fault after a comment of ``netlist/well_switch.sp`` changed, and it was regenerated too. A copy with it applied still fails ``well_break_before_make`` at tt (-1.19 ns).

Write assist of a whole row
---------------------------

One well switch and one footer now serve a row of 16 cells. The margins benches carry them on each row, with the row's 16 cells and the row's wire from the extracted array (15.7 fF on WLB, 0.9 fF on NW, 14.1 fF on VSSR). Row a's cell under test writes with its 15 neighbours fighting, and row b's with its 15 neighbours already holding the written data, and the bench prints the worse. The holding case is the harder write, because only the written cell's current lifts VSSR.

The first single footer had a degeneration device of 0.84/2 (W/L 0.42, the eight 0.42/8 devices of the 2-cell footers in parallel), whose DC current came within 4 to 12% of theirs at every corner. The write margin still fell, from 100.0 to a mean of 48.9 mV at kit ``sf`` 0 C with holding neighbours (10 samples). The eight footers' gates had loaded WSEL so heavily that it rose over about 30 ns, while the footer was already off, so VSSR floated with the fighting cell's current first (0.147 V at 100 ns at ``ss_cold``, against 0.04 V with the single footer). A longer device raised the lift of a lone cell (kit ``sf`` 0 C means of 71.7, 93.2 and 110.0 mV at 0.42/3, 0.42/6 and 0.42/10, 10 samples) but also the lift from the 16 cells' leakage with all bitlines low: at 0.42/8, 15 of the first 20 samples at ``ff_hot`` wrote themselves, and at 0.42/4, whose ``ff_hot`` samples were clean, kit ``sf`` 0 C gave 47.3 mV less 4 sigma against the goal of 50 mV. A fighting cell at kit ``sf`` 0 C and the leaking row at ``ff_hot`` draw similar currents (about 1 and 0.4 uA), so no linear device serves both.

The fix keeps the 0.84/2 device and makes WSEL slow on purpose: the row driver's WSEL pull-up is a 0.42/0.5 PMOS. VSSR floats with the fighting cell's current until WSEL rises, and that window is longest at slow PMOS, where the write is hardest. The footer itself (4/0.15) is off during writes and carries no read current, so it has half the width of the eight it replaced. These are ``signoff sim`` runs of commit a5d2ca1, 50 samples at 0.9 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Write margin mean, sigma
     - Self-writes
     - VSSR lift of a fighting row
   * - ``tt``
     - 231.1, 11.8 mV
     - 0
     - 50.8 mV
   * - ``ss_cold``
     - 172.1, 12.4 mV
     - 0
     - 28.7 mV
   * - ``ff_hot``
     - 342.4, 12.2 mV
     - 0
     - 474.0 mV
   * - ``sf_hot``
     - 225.7, 11.7 mV
     - 0
     - 61.3 mV
   * - ``fs_cold``
     - 262.3, 12.1 mV
     - 0
     - 39.5 mV
   * - kit ``sf`` 0 C
     - 170.9, 12.4 mV
     - 0
     - 437.4 mV

The write margin less 4 sigma is 122.6 mV over the locked corners (140.7 mV with the eight footers) and 121.3 mV at kit ``sf`` 0 C (100.0 mV before). Every cell of a fighting row flipped at every corner. The read margin does not depend on the footer and came out as before.

The well bench drives the row's single switch from its own level shifter, fed by the row driver, predecoders and control block, and loads it with the row's 16 cells and wire. The switch has half the combined width of the eight 2-cell switches, which had settled a lone 70 fF estimate of the well in 8.2 ns at ``ss_cold``. It settles the whole row in 51.6 ns at ``ss_cold`` and 0.9 V (limit 100 ns) and breaks before it makes by at least 0.81 ns (``ff_hot``, 1.1 V), in ``signoff sim`` runs of ``well`` at commit a5d2ca1. The row end's own bench, on the extracted strip into the charge of a whole row, gave 30.5 ns at ``ss_cold`` with sources driving the selects (``signoff run signoff/row_end.toml`` at commit 66145b0). At ``ss_cold`` the falling WLB pulls the selected row's well 46 mV below VDD through the access gates, and the switch restores it in about 150 ns. The planted fault of the well switch was rebased on the new sizes and still fails ``well_break_before_make``.

Bias gain at the cold corners
-----------------------------

In the CI run of commit dabdd95 the bitline bench at ``ss_cold`` gave an unbiased leakage of the 63 held cells of 1.97 nA into a bitline at 0, against 10.8 pA in the run of commit e3495d3, and ``bias_gain`` fell from 339 to 52.6 there (the stretch bound is 5, and ``ff_hot`` is unchanged at 9.99). The bench switches the held wells to VDD through the shared row's level shifter, which now drives the gate inverters of 61 row switches, each four times as wide as the 2-cell switch's. A likely cause is that the held wells are still moving during the last 50 ns of the 300 ns phase at 0 C, so the figure holds their displacement current. The sweep of the datasheet curves (commit c464fc7) points the same way: at ``tt`` with the wells at VDD it gave 890 pA at 0 C and 922 pA at 10 C, nearly flat, where a junction or channel leakage would fall severalfold. This was not checked against the waveforms, and the bench was not changed in this run.

Supply and clock sequences
--------------------------

The power-up bench (``benches/powerup.sp``, generated by ``scripts/gen_sequences.tcl``) is the column pair of the column read with its control, decoder, row drivers, level shifters and all 64 well switches. Each supply ramps from 0 to its level in 1 us. The parameter ``order`` is 0 for the datasheet's order (VNW and VCCD at 0.1 us, VDD at 1.6 us) and 1 for the reverse. CLK is parked high and the address selects row 21. The bench checks every junction of the macro's devices (p+ against its n-well, each n-well and n+ node against the substrate) and prints the largest forward bias. The VNW current is scaled to the macro, with 8 well switches a row and 64 level shifters. A step limit of 5 ns is used because with 20 ns a sense latch that flips on the VDD ramp overshot VCCD by 0.65 V in a single truncation error, which a 1 ns step did not reproduce.

Each figure below comes from one ``signoff sim`` run of the bench on the schematic. The tt run of order 1 used a 2 ns step limit. Run times were taken while a second ngspice shared the machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Order
     - Forward bias
     - Worst junction
     - Peak VNW current
     - Wells off
     - Run time
   * - tt
     - datasheet
     - 0.648 V
     - shared wordline WLBH to VDD
     - 13.9 mA
     - 0
     - 53 s
   * - ``ss_cold``
     - datasheet
     - 0.753 V
     - shared wordline WLBH to VDD
     - 11.2 mA
     - 0
     - 44 s
   * - ``ff_hot``
     - datasheet
     - 0.494 V
     - shared wordline WLBH to VDD
     - 17.4 mA
     - 0
     - 46 s
   * - tt
     - reversed
     - 0.580 V
     - row well to the VNW switch's well
     - 0.44 mA
     - 0
     - 2 min
   * - ``ff_hot``
     - reversed
     - 0.754 V
     - row well to the VNW switch's well
     - 5.3 mA
     - 0
     - 35 s

The datasheet's order misses its 0.3 V bound at every corner run, and the cause is in the circuit, not the ramp. With VNW up and VDD still at 0, the level shifters have no input drive, and both outputs of each cross-coupled pair settle near 1 V. The well-switch inverters on VNW read that level as high, so both switch gates sit near 0 and both switches of every row conduct from VNW into the unpowered VDD rail (27 uA a switch at tt, about 14 mA for the macro). When the switches turn on, the row wells step from near 0 to about 1.35 V, and their gate coupling lifts the floating wordlines of the unpowered row drivers until the p+ drain of each driver's PMOS conducts into the VDD rail at 0.5 to 0.75 V (scratch transient at tt with those nodes saved). The reversed order gives the forward bias of design review R5, where the row well at VDD conducts into the VNW switch's own well at 0.

Three attempts were made at the datasheet's order, each run with the power-up bench at tt:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Forward bias
     - Worst junction
     - Peak VNW current
     - Run
   * - First cut
     - 0.648 V
     - shared wordline WLBH to VDD
     - 13.9 mA
     - ``signoff sim`` of ``powerup``
   * - A weak NMOS (0.42/2 um) holds the level shifter's OUT low from OUTB, so the shifter settles unselected while VNW ramps alone
     - 0.694 V
     - shared wordline WLBH to VDD
     - 0.70 mA
     - ``signoff sim`` of ``powerup``, kept in the design
   * - As before, with an NMOS from each wordline to VDD gated by the shifter's OUTB
     - 0.689 V
     - shared wordline WLBH to VDD
     - 0.89 mA
     - scratch copy of the bench; OUTB sits near 0.6 V until VNW passes about 1.3 V, too late to hold the wordline, so the clamp was not kept
   * - As the third, with an NMOS from each wordline to VDD gated by its own row well
     - 0.580 V
     - bitline BLB0 to VDD
     - 0.89 mA
     - scratch copy of the bench; the wordlines stay down, and the bitlines are lifted through the junctions of the access drains instead

The second attempt removes the crowbar current from VNW into the unpowered VDD rail, so it stays. The bound is still missed, because every floating node of the VDD domain that the rising wells reach through a capacitance is lifted until a junction to the unpowered VDD rail conducts. A fix needs a signal in the VNW domain that tells VDD is absent and clamps every wordline and bitline while it is, or a datasheet that ramps VNW with VDD rather than before it. The row ``powerup_forward_bias`` stays in ``signoff/pending`` with its best figure, 0.806 V at ``ss_cold``, the worst of its three corners in the CI run of commit cee9176, where ``tt`` gave 0.694 V as in the second attempt.

The shared driver of the bench's held rows carried the coupling of 61 rows (244 access gates of the column pair), about 7.6 times a macro driver's 32 gates, and the worst junction was the p+ drain of that driver's output PMOS (design review R26). The bench now places 8 copies of the shared row's driver and level shifter in parallel, so that each carries the gates, footers and well switches of about 8 held rows, as a driver of the macro carries those of its own row, and the VNW current of the shared shifters is scaled by 61/8. The bench's own rows still carry only the 4 access gates of the column pair on their wordlines, with their other 14 cells as a capacitor to ground, so their coupling from the well is lower than in the macro. The junctions are now checked by loops over the node pairs in the deck, grouped by the cathode, which cut the deck from 9,300 to about 820 lines. The deck prints every junction's largest forward bias and the peak and charge of the junction current of every device outside the extracted tile (BSIM4's ``ibd`` and ``ibs``), and ``scripts/powerup_junctions.tcl`` picks the worst junction and sums its devices' currents, using the table ``benches/powerup_junctions.txt`` that the generator writes beside the deck. The devices of the extracted tile are renamed by the extraction and have no current probe, so a junction inside the tile is printed by its voltage only. The current is the sum of the devices' peaks, an upper bound of the peak of their sum.

With these changes ``signoff sim`` of the power-up bench (commit 18053a0) gave, in the datasheet's order, 0.626 V at tt, 0.724 V at ``ss_cold`` and 0.448 V at ``ff_hot``, each at the shared wordline WLBH to VDD, where the 8 drivers' drains carried a peak of 0.52 uA, 1.75 uA and 0.09 uA and a charge of 5.3 fC, 13.8 fC and 1.8 fC over the ramp. In the reversed order the worst junction is a row well inside the tile against the VNW switch's well, at 0.609 V (tt), 0.586 V (``ss_cold``) and 0.748 V (``ff_hot``). Each run took about 40 s. The row ``powerup_forward_bias`` stays in ``signoff/pending``. The peak VNW current scaled to the macro, a printed figure, moved from 0.70, 0.64 and 0.75 mA to 1.12, 3.85 and 0.52 mA at tt, ``ss_cold`` and ``ff_hot``, with each of the 8 shifters now driving about 8 rows' well switches instead of one shifter driving 61. Which current of the shifters makes the rise was not traced (the CI run of commit e3495d3 gave the same figures).

The first junction table of the power-up bench was written through the SPICE writer, which folds long lines onto continuation lines, so ``scripts/powerup_junctions.tcl`` read 311 continuation lines as junctions and refused the run (1,850 of 2,161 junctions printed). The table is now written whole.

The parked-clock bench (``benches/parked_clock.sp``) writes 0x5555 to row 21 over an inverse background, reads it, and stops CLK low in a second read with the wordline on. At ``ff_hot`` with VDD at 1.1 V, Q held through the 22 us run (``t_hold_us`` = 22, the run's end). Before the sense keeper, the wrong bitline peaked at 359 mV against the 421 mV trip of the sense bench, held there only by the selected cell's own access device, one PMOS threshold above its 0 node. With the keeper it stays at 30 mV (one ``signoff sim`` run of 36 s). Only ``ff_hot``, where the held cells leak most, is run.

Planted fault of the well switch
--------------------------------

The planted fault ``tests/faults/well_switch_same_sense.patch`` buffers each well-switch gate from the shifter output of its own sense, so both switches follow the shifter's skew the wrong way (design review R4). At tt the well bench gave ``t_break_ns`` of -1.74 ns at 0.9 V and -1.49 ns at 1.1 V, against 1.0 to 1.6 ns for the product, and the VNW charge of a select and release rose from 208 to 841 fC. In ``signoff run signoff/pasnwell.toml --only faults`` the patched copy failed well_break_before_make at all 10 corner and supply points, from -2.78 ns (``ss_cold``, 0.9 V) to -1.24 ns. That run then began the clean copy's rerun of every row, starting with the slice, and it was stopped there, so the clean half of the check comes from CI's own well bench figures (at least 1.01 ns). The patch keeps the gate nets GVDD and GVNW. Wiring the switch gates straight to SEL and SELB removes those nets, so the well bench cannot measure the gap and the run fails as an error rather than a caught fault.

Self-test controller benches
----------------------------

The March C- controller (``rtl/pasnwell_bist.sv``) is checked in Icarus around the timed model. ``scripts/bist.tcl`` runs every bench, and signoff runs it as the ``bist`` bench. You run it by hand with ``make bist``, which writes its logs to ``build/bist``. The script first maps the controller onto sky130_fd_sc_hd with Yosys (``read_slang``, typical Liberty) and then runs each bench on the RTL and on that netlist, with the kit's functional cell models and a 1 ns unit delay. This netlist is not the flow's, so the gate runs show only that the mapped logic behaves as the RTL does.

The logic bench (``benches/bist_tb.sv``) clocks the controller and the model together at 1 MHz with a 50% duty cycle. ``benches/bist_memory.sv`` gives the model one of two sets of block figures. The slow set puts Q exactly at the specification's limit, 250 ns after a 50 ns wordline, which is the datasheet's bound of 300 ns after CLK falls, and the fast set puts it 9.2 ns after a 4 ns wordline. Every case cycles VDD, so the array starts unknown, and then pulses start. Each of the 640 operations is checked at the macro's pins as the macro latches it, and then the verdict and the first failing address are checked. Reset is asserted at power-up and again in the middle of a march, and it must leave busy, done, fail and mem_we low. ``failures`` counts the wrong cases and wrong resets over the four runs. A run that does not end within 20,000 cycles, or a done that does not come within 4 cycles of the last operation, stops the bench with ``$fatal``.

Faults are planted by ``bist_memory``, which writes into the model's array at the end of each access phase and leaves the model unchanged. A cell is named word.bit. A cell that cannot fall starts unknown, so its first write of 0 succeeds.

.. list-table::
   :header-rows: 1

   * - Fault
     - First element to fail
     - Address reported
   * - 0.0 stuck-at 0
     - up(r1,w0)
     - 0
   * - 63.15 and 21.7 stuck-at 1 (two cases)
     - up(r0,w1)
     - 63, 21
   * - 63.3 and 37.8 cannot rise (two cases)
     - up(r1,w0)
     - 63, 37
   * - 0.12 cannot fall
     - down(r0,w1)
     - 0
   * - 40.2 and 7.11 stuck-at 1
     - up(r0,w1)
     - 7
   * - 10.1 and 50.9 cannot fall
     - down(r0,w1)
     - 50
   * - 63.4 inverted by a rise of 0.4
     - up(r0,w1)
     - 63
   * - 0.5 inverted by a rise of 63.0
     - up(r1,w0)
     - 0
   * - 32.6 inverted by a rise of 31.6
     - up(r0,w1)
     - 32
   * - 5.14 set to 1 by a rise of 62.14
     - down(r0,w1), the only one
     - 5
   * - 33.9 set to 1 by a rise of 1.2
     - up(r0,w1)
     - 33
   * - 0.7 set to 0 by a rise of 63.7
     - up(r1,w0)
     - 0
   * - 30.3 and 60.10 set to 0 by rises of 5.3 and 40.10
     - down(r1,w0), the only one
     - 60
   * - 44.9 set to 0 by a fall of 0.9
     - up(r1,w0), the only one
     - 44
   * - 63.13 set to 1 by a fall of 20.13
     - final (r0), the only one
     - 63
   * - 2.1 inverted by a fall of 63.1
     - down(r0,w1)
     - 2

The faults that only one element finds tie the direction of each element to a case. In scratch copies of the controller, an ascending down(r0,w1) missed 5.14 and reported 10 for the cells that cannot fall, an ascending down(r1,w0) reported 30 for the pair set to 0, a descending up(r1,w0) missed 44.9, and a final element whose reads were not compared missed 63.13. Two clean cases, the first and the last, must pass.

The reset test (``benches/bist_reset_tb.sv``) asserts rst_n with the clock, start and Q unknown, then toggles the clock with start and Q unknown and then random, still in reset. Reset is released between clock edges, 20 idle cycles and a whole march on the fast model follow, and every output is sampled every 10 ns from 20 ns after reset is asserted. ``unknown_outputs`` counts the output bits that were ever X or Z, over the RTL and the netlist runs. In a scratch copy with fail_address left out of the reset, it gave 6.

``tests/faults/bist_final_read_dropped.patch`` narrows the read decode to the elements with two operations, so the final element issues 64 writes of 0 and compares nothing. In ``signoff run signoff/pasnwell.toml --only faults`` the patched copy gave ``failures`` = 80 (20 in each run), so logic_bench failed. That run then started the clean copy's rerun of every row and was stopped there. The clean half comes from ``signoff sim signoff/pasnwell.toml bist``, which gave 0 failures and 0 unknown outputs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Measured
     - From
   * - ``bist.failures``
     - 0
     - 0 (20 cases and 2 resets in each of 4 runs)
     - model with RTL and with a Yosys netlist
   * - ``bist.unknown_outputs``
     - 0
     - 0 of 32 output bits in both runs
     - RTL and Yosys netlist

Datasheet curves
----------------

``make curves`` runs the sweeps of the datasheet curves into ``build/curves`` and draws them into ``doc/`` with gnuplot, and ``make plots`` draws them again from ``build/curves`` alone. ``doc/curves.txt`` names the sweep behind each plot with its date and commit, and lists the figures that the plots show. Every figure below comes from the sweeps of commit 552fa85, started 2026-12-24 09:35 UTC (``tclsh scripts/curves.tcl sweep``, 22 minutes on three cores).

.. list-table::
   :header-rows: 1

   * - Plot
     - Sweep
     - Figures
   * - ``access_vdd.png``
     - column read on the extracted tile at ``tt``, ``ss_cold`` and ``ff_hot``, VDD from 0.75 to 1.1 V in steps of 0.05 V (``signoff/curves.toml``)
     - access at 0.9 V of 18.0 ns (``tt``), 70.0 ns (``ss_cold``) and 7.0 ns (``ff_hot``). At ``ss_cold`` the column does not read at 0.75 and 0.8 V, which are marked at the foot of the plot.
   * - ``leakage_temp.png``
     - bitline bench on the extracted tile at ``tt`` and 0.9 V, 0 to 70 C in steps of 10 C
     - 63 held cells leak 1.13 pA into a bitline at 0 with their wells at VNW and 196 pA with them at VDD at 0 C, and 991 pA and 47.1 nA at 70 C, a ratio of 174 falling to 47.5
   * - ``butterfly.png``
     - ``benches/butterfly.sp``, DC sweeps of both halves of the schematic cell at ``tt``, no mismatch
     - read SNM 170.5 mV, equal in both lobes
   * - ``write_margin.png``, ``read_snm.png``
     - margins bench at ``tt``, 50 mismatch samples (``signoff/pasnwell.toml``)
     - write margin mean 270.3 mV, sigma 7.93 mV. Read SNM mean 144.0 mV, sigma 7.87 mV.

The write-margin histogram has one bin a level of the bisection, because the bench resolves the margin only to VDD over 128 (7.03 mV). At ``ss_cold`` and 0.8 V the column read found Q edges, but the read data were wrong, so that supply is marked as not reading too. The sweep of the column reads exits with 1, because signoff voids the run at 0.75 V, where no measure found a Q edge. The plot script judges each run from its own log and stops on any run that did not finish.

Read margin of the butterfly ramp
---------------------------------

The DC butterfly of the cell at ``tt`` without mismatch gives a read SNM of 170.5 mV, while the margins bench gives 151.3 mV for the same cell (``signoff sim`` of ``margins`` with ``--samples 0``). Both take the same square from their curves, which was checked by running the square of ``scripts/curves.tcl`` on the bench's own curves (151.3 mV). The difference lies in the margins bench's input ramp of 400 ns. In a scratch copy of ``benches/butterfly.sp`` driven by that ramp, the output of each half lags its DC curve by about 30 mV of input near the trip, and the SNM came out at 151.2 mV. With a ramp of 4 us it was 169.6 mV. The read SNM of the margins bench is therefore conservative by about 19 mV at ``tt``, and the bench was left unchanged.

Timed model
-----------

The timed model (``model/pasnwell.sv``) takes its block figures from the model bench (``scripts/model.tcl``) at the same corner. The bench runs the sense trip (``benches/model_trip.sp``), a write cycle of the column pair for the wordline delay and the write time (``benches/model_write.sp``), the column pair with BL0 held by a source for the bitline charge up to the trip, the read current and the held rows' leakage at half the trip (``benches/model_bitline.sp``), the standby bench at the corner's gmin, and the sense stage and up-shifter on a bitline that rises as the column's does (``benches/model_sense.sp``). It then runs the critical read on the model in Icarus and the column read on the extracted tile, and compares the time from CLK falling to Q.

In ``signoff sim`` runs of the first bench, the model's clock-to-Q time was within 4.4% (``ss_cold``), 5.2% (``tt``) and 5.8% (``ff_hot``) of the column read. From the wordline alone the error was 6.6%, 9.9% and 16.4%, where the access at ``ff_hot`` is only 2.5 ns.

The bench now compares the model with the column read from the wordline 50% to the later Q 50%, the interval that defines read access (design review R18), and prints the time from CLK falling as ``access_error_clock_pct``. That one agrees by construction in its wordline part, because both take the wordline delay from the same control, decoder and row driver. Taken from CLK falling, the error at ``fs_cold`` was 7.66%, but from the wordline it was 18.1%: the model gave 14.68 ns and the column 17.93 ns (``signoff sim`` at commit d62acce). In a scratch copy of the ``fs_cold`` column read that saved its waveforms, the column took 8.26 ns from the wordline to the trip, 8.02 ns in the sense stage and 1.65 ns in the up-shifter, against 6.75, 6.73 and 1.20 ns in the model. Two causes were found:

- The bench took the settled read current at half the trip, 8.35 uA. With the bitline held, the current rises from 0.24 uA 0.6 ns after the wordline's 50% point to 8.75 uA 3.6 ns after it, while the wordline slews. The bench now counts the held bitline's charge from the wordline leaving VDD (its 95% point) until it reaches C_BL times V_trip, and I_READ is that charge over the time from the wordline's 50% point (6.69 uA and 8.41 ns at ``fs_cold``). A first count from the pre-discharge's 10% point took in the pre-discharge's own current into the held bitline and gave 37.5% at ``ff_hot``.
- The sense bench drove its bitline from an ideal current source, which kept rising linearly past the trip. The column's bitline slows near the top as the access device leaves saturation, and at slow NMOS the skewed inverter drives its buffer over only with the bitline near 0.75 to 0.8 V. Each bitline of the sense bench is now C_BL charged by a cell of its own (8.35 ns at ``fs_cold``).

The column read's 2 ns steps read the ``ff_hot`` access as 2.457 ns, against 2.99 ns with 0.1 ns steps (scratch run). The model bench therefore uses its own column read, ``benches/model_column_read.sp``, the column read's first three cycles, which end with the critical read, and forces time points in it and in the sense deck, 0.1 ns apart at the critical read's CLK fall and widening by 2% of the time since, over 60 ns. Points widening by 5% moved the ``fs_cold`` reference from 17.93 to 18.73 ns, against 17.78 ns with points 0.02 ns apart, so they were not kept. The column read bench itself keeps its 2 ns steps, since its figures are read at the cold corners, where the access is long. The attempts, each ``signoff sim`` of the model bench at every locked corner, gave these errors on the wordline interval:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ``ss_cold``
     - ``ff_hot``
     - ``sf_hot``
     - ``fs_cold``
   * - Before (commit d62acce)
     - 9.88%
     - 6.56%
     - 16.36%
     - 1.89%
     - 18.10%
   * - Charge counted from the wordline's 95% point, cell-fed sense bitline (8031bce)
     - 1.54%
     - 1.20%
     - 30.45%
     - 6.25%
     - 0.23%
   * - Forced time points, 0.05 ns and 2% over 300 ns (b5dcbc0)
     - 1.24%
     - 0.45%
     - 2.60%
     - 1.61%
     - 1.07%
   * - 0.1 ns and 5% over 40 ns, three-cycle reference (698a2d8)
     - 2.23%
     - 1.59%
     - 4.06%
     - 1.83%
     - 3.99%
   * - 0.1 ns and 2% over 60 ns (b4779ef, kept)
     - 1.69%
     - 0.26%
     - 3.43%
     - 1.85%
     - 0.81%

The kept bench took 212.5 CPU s at ``ss_cold`` against 212.0 s for commit d62acce, run side by side. These runs used the control block before the access was started from VCCD; CI's figures come with the run named in the README.

The model takes an unknown CLK, a change of A, D or WE less than 50 ns before CLK falls, CLK high for less than 200 ns or low for less than 300 ns, and a CLK fall without VCCD as making Q unknown, and on a write the addressed word (every word if the address is unknown). The least phases are not simulated. The low phase is the datasheet's 300 ns from CLK falling to Q, and the high phase allows 100 ns for the wordline to end and the latches to reopen and 100 ns for the well to settle (design review R19).

The first trip deck solved an operating point for VDD/2 and then swept the bitline. The vector of VDD/2 vanished with the operating point's plot, so the trip measure stopped with "no such variable". The deck now takes VDD/2 from the sweep itself.

The first model let a write that had started before VDD dropped land in the array after the drop had made it unknown, so a word read back its data across a supply loss. The model now counts supply losses, and a read or write lands only if none came during its access phase.

That fix first blocked a write on a loss of any supply, so a write through a short loss of VCCD alone left the old data, though VCCD feeds only the up-shifters. A write now lands unless VDD, VNW or ground was lost during its access phase, and Q still goes unknown on a loss of any of them.

The first cut of the self-test controller started down(r1,w0) at address 0 instead of 63, because only the step into down(r0,w1) reloaded the top address. A clean memory then failed at address 1. Both descending elements now start at 63.

The reset test first packed the controller's outputs into a vector of 31 bits, one fewer than the 32 output bits, so the top bit of mem_a was never checked. The vector now holds 32 bits. The CI run of commit 3e2c8d5 still ran the 31-bit test, and ``tclsh scripts/bist.tcl`` gave 0 unknown outputs with 32.

The first CI run of the bench (commit 9b54a31) voided every model run and the Vmin search with "Killed". Each command ran its four column decks side by side while signoff ran all five corners and the Vmin search at once, and the machine ran out of memory. The bench now runs its decks one after another.

Half-width sense NMOS, a short sense PMOS, a long sense NMOS and small up-shifter pull-downs each moved the model's access time at ``ss_cold`` by under 10% in scratch runs, and the model followed the transistors in each, so none of them fails a row. The planted fault of the model therefore slowed the control block's delay line instead (``control_delay_load.patch``). In a ``signoff sim`` run of a patched copy, the model's clock-to-Q time at ``ss_cold`` rose to 337.7 ns against the 300 ns bound of ``model_clock_to_q``, while the wordline-to-Q access did not change. Since the access now starts from VCCD and no longer waits for that delay line, the fault would move nothing, so it was replaced. The planted fault ``tests/faults/wordline_pulldown_long.patch`` draws the row driver's wordline pull-down at 0.42/8 um, the size of the footer's long device, instead of 1.5/0.15 um. In the scratch control deck of "Access start at low VDD" it delayed the wordline at ``ss_cold`` from 8.4 to 150 ns, and the row ``model_access_start`` bounds the model's wordline term at 50 ns there. In ``signoff sim`` runs of the model bench at ``ss_cold`` (commit cc0100d), the clean copy gave a wordline term of 7.83 ns and the patched copy 114.7 ns, so the row fails under the fault. The patched copy's clock-to-Q time, 279.4 ns, still met its 300 ns bound.

Slack of an unconstrained flow
------------------------------

``scripts/flow.tcl`` took any number as the worst slack, and the stock flow reports 1e+30 when no path is timed, for example after a misnamed clock port in the constraints (design review R21). The script now reads the clock period from ``flow/constraint.sdc`` and refuses a setup or hold slack larger than it. ``tests/flow.tcl`` holds a report with each slack at 1e+30, which must fail, and constraints without a period line. The flow run at commit e3495d3 gave a setup slack of 197.0 ns and a hold slack of 0.109 ns against the 1000 ns period.

Quoted conditions in signoff's values
-------------------------------------

The first results table of the datasheet (``scripts/datasheet.tcl``) split each line of signoff's ``values.csv`` at every comma, and it stopped on the values of the CI run of commit cee9176, because the condition of a sampled row is quoted and holds a comma (``"tt vdd=0.9, mean of 50 samples"``). The script now reads the lines with tcllib's ``csv`` package, and a test case holds such a line.

CI time
-------

CI took 210.6 to 225.5 CPU minutes in the runs of commits bbcbe15 and 3e2c8d5, against about 180. The slice (ten runs, about 5 CPU minutes each at ``tt``), the margins bench (350 samples, about 10 CPU seconds each at ``ss_cold``) and the bitline bench (eight runs, about 2 CPU minutes each at ``ss_cold``) take most of it, by the ``signoff sim`` runs below. These changes were tried, each in ``signoff sim`` runs of one bench at one corner:

- A maximum step of 5 ns in the write transients of the margins bench would save about 15 CPU minutes, but in 10 samples at ``tt`` it lowered the sigma of the write margin from 9.26 to 6.67 mV. It was not kept.
- A maximum step of 2 ns in the same transients, with 1 ns kept for the butterfly of the calibration run, left every one of 10 samples at ``tt`` and at ``ff_hot`` on the same side of every bisection step, so the means and sigmas came out the same to the last printed digit. It took 13% (``tt``) and 17% (``ff_hot``) less CPU time, and it was kept. Over the 50 samples of CI (run of commit cee9176) it moved some samples at ``ff_hot`` by a bisection step: the sigma there rose from 11.74 to 12.40 mV, so ``write_margin_4sigma_mv`` fell from 138.4 to 135.8 mV against its bound of 50 mV. The worst write and read means, the sigma of the read margin, the figures at ``tt`` (as in the sweep of the curves) and those at kit ``sf`` 0 C came out the same as before to the printed digit. The earlier figures of the other corners were not kept, so they were not compared.
- A maximum step of 10 ns in the bitline bench cut its two runs at ``ss_cold`` from 268 to 149 CPU seconds, but it moved the bias gain at 0 C from 339 to 224, while 0.5 ns gave 342. It was not kept, as the 20 ns step under "gmin and integration of the leakage benches" was not.
- A maximum step of 4 ns in the slice cut its two runs at ``tt`` from 629 to 421 CPU seconds, but the read energy rose from 3.460 to 3.589 pJ, over its 3.5 pJ limit. It was not kept. With 1 ns the same run gave 3.404 pJ and an access of 21.31 ns against 20.87 ns at 2 ns, so the 2 ns step of CI gives about 1.6% more read energy than 1 ns.
- The Vmin search ran 7 coarse levels side by side and then 4 fine ones, 11 column reads in two rounds. It now bisects the 10 mV levels from 0.6 to 0.9 V one run a round, with 0.9 V run beside the first level. At ``ss_cold`` it found the same 0.81 V in 6 runs and 518 CPU seconds, and took 7 min 18 s instead of two rounds. The search is tested on stand-in thresholds in ``tests/run.tcl``, which also limit it to 8 runs.

With these changes the CI run of commit cee9176 (a clean clone beside the shared folder, started 2026-12-24 17:06 UTC) took 31 min 49 s and 197.7 CPU minutes, against 32 min 50 s and 225.5 CPU minutes for commit 3e2c8d5 in the same place. The three sign-off runs had followed each other: the macro's spec checks took 1306 s, its planted faults 198 s, and the cases 391 s, while the macro's run used about six of the eight cores on average. The cases were then run beside the macro's run in ``make check``. In a clean clone of commit aea1234 with nothing beside it, started 2026-12-24 18:10 UTC, the kernel killed the slice of the cases at kit ``sf`` 0 C for lack of memory after 772 s, so ``function_sf_cold`` gave no value and the cases failed. Each slice run holds about 2.3 GB, and the two runs together started up to 16 ngspice runs on a machine of 23 GB. The CI run was stopped there, and the configurations run one after another again.
A clean clone of commit e9d1fd6, with them in that order and nothing beside it, started 2026-12-24 18:36 UTC, passed ``.ci/run`` in 30 min 16 s and 191.7 CPU minutes. Commit 0392e50 passed it in a clean clone beside the shared folder, started 2026-12-24 19:27 UTC, in 31 min 5 s and 193.8 CPU minutes, and in a clean clone with nothing beside it, started 2026-12-24 20:24 UTC on another, slower machine, in 50 min 50 s and 321.2 CPU minutes. In that run the macro's spec checks took 2103 s, its planted faults 304 s and the cases 622 s, each about 1.6 times the run of cee9176, with the same values. The bitline bench alone at ``ss_cold`` (``signoff sim``, its two runs side by side) took 349 CPU seconds on that machine, against 268 on the machine of the trials above, and its two runs took 8% longer inside CI than alone, while the slice runs, at about 2.3 GB each, took 450 to 590 s each inside CI against about 300 CPU seconds each before. So the CPU minutes depend on the machine by a factor of 1.3 to 1.7, and the slice's runs slow most when eight run at once. On the slower machine, commit d944b36, whose changes after 0392e50 are a shared reader of signoff's values in the Tcl scripts, a test, and the README, the pending list and these notes, passed ``.ci/run`` in a clean clone beside the shared folder, started 2026-12-24 21:42 UTC, in 51 min 49 s and 328.8 CPU minutes, and with nothing beside it, started 22:34 UTC, in 44 min 46 s and 295.8 CPU minutes, both with the same values. The budget of 30 minutes and about 180 CPU minutes is still missed and stays in ``signoff/pending``.

The CI run of commit e3495d3 (a clean clone beside the shared folder, started 2026-12-25 05:22 UTC, empty HOME) passed in 32 min 25 s and 190.2 CPU minutes, on a machine where the bitline bench alone at ``ss_cold`` took 230.3 CPU seconds with nothing else running (235.1 s for commit d466352 before this work). ``make check`` now times each configuration, and every bench prints ngspice's own elapsed time at the end of its run, which ``scripts/cpu_table.tcl`` sums. The elapsed time of a single-threaded run is its processor time while no more runs than cores share the machine, so the table's total (186.9 minutes) stays close to the 190.2 CPU minutes that also hold signoff, Magic, netgen, Icarus, Yosys and the flow. Eight copies of a slice's first 2 us run side by side took about 10% more CPU time each than two side by side (scratch runs at tt), so the sharing of the 8 cores adds little.

.. list-table::
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Minutes
   * - ``array_tile``: DRC, LVS, extraction and tile bench (wall 7 s)
     - 3
     - 0.1
   * - ``pasnwell``: slice
     - 10
     - 52.9
   * - ``pasnwell``: margins (250 samples, drive and write decks)
     - 500
     - 34.1
   * - ``pasnwell``: bitline
     - 10
     - 22.5
   * - ``pasnwell``: model (5 corners, 5 decks each)
     - 25
     - 16.4
   * - ``pasnwell``: vmin (``ss_cold``)
     - 6
     - 12.1
   * - ``pasnwell``: powerup
     - 6
     - 4.2
   * - ``pasnwell``: standby
     - 5
     - 4.0
   * - ``pasnwell``: well, sense, parked clock, fighting row
     - 18
     - 2.3
   * - ``pasnwell``: planted faults (model at ``ss_cold``, well bench)
     - 15
     - 3.7
   * - ``pasnwell_cases``: margins (100 samples)
     - 200
     - 14.1
   * - ``pasnwell_cases``: column read (5 cold corners)
     - 6
     - 9.4
   * - ``pasnwell_cases``: slice, sense (20 samples at 2 corners), fighting row
     - 43
     - 11.0
   * - Total of the printed ngspice time
     - 847
     - 186.9

The results table of the datasheet (``scripts/datasheet.tcl``) stopped on the values of this run with "no source is known for bench fighting_row", because its list of benches and what they simulate did not hold the new bench. The fighting row was added to it as a schematic bench after the run, and the tables were written again from the run's values.

By configuration, ``make check`` measured 155.1 CPU minutes for the macro (1600 s of wall time), 34.7 for the cases (330 s) and 0.2 for the tile (7 s). The slice, the margins bench and the bitline bench take 129 of the 187 minutes. Against the runs before this work, the margins bench went from about 10 to 11 to 7.8 to 9.6 CPU seconds a sample (see "Write measure of the margins bench"), and the slice grew by about 6% with the gear integration. These trials were made and not kept, because they moved a figure by more than 1%:

- ``.option bypass=1`` in the slice cut a run at tt from 316 to 253 CPU seconds and moved the read energy by 0.46%, but its VCCD part by 7% (0.278 to 0.298 pJ).
- The same option in the column read cut a run at ``ss_cold`` from 80 to 69 CPU seconds, but moved the wrong bitline from 20.6 to 19.9 mV (3.3%).
- A maximum step of 4 ns in the slice with gear cut a run at tt from 449 to 400 CPU seconds (both multithreaded scratch copies), but moved the access from 19.16 to 18.69 ns and the wrong bitline from 21.4 to 19.4 mV.

A clean clone of commit f932823 with nothing beside it, started 2026-12-25 06:26 UTC on the same machine, passed in 37 min 29 s and 211.0 CPU minutes: the macro took 1814 s and 169.4 CPU minutes, the cases 421 s and 41.2 CPU minutes. The bitline bench alone at ``ss_cold`` took 317.9 CPU seconds right after it, against 230.3 an hour before, so the machine had slowed (the yardstick by 38%, the CI run by 11%). The commits in between changed documents, the datasheet's generator and the power-up post script's file reader, none of which simulates. On a 2-core machine 190.2 CPU minutes would take about 95 minutes, an estimate from the CPU time and not a run. The budget of 150 CPU minutes and 30 minutes on 8 cores is still missed, and ``ci_budget`` stays in ``signoff/pending``. The bitline bench was left as it is, since it is the yardstick of the CI times.

The CI run of commit dabdd95 (a clean clone beside the shared folder, started 2026-12-25 10:38 UTC, empty HOME) passed in 35 min 52 s and 233.3 CPU minutes, with the drawn array in place. The bitline bench alone at ``ss_cold`` took 287.9 CPU seconds right after it on the same machine, against 230.3 for commit e3495d3, so part of the rise is the machine and part the bitline bench itself (25.8 CPU minutes in CI against 22.5), which now simulates the extracted row end and the array's row loads. By configuration, ``make check`` measured 190.8 CPU minutes for the macro (1745 s), 38.5 for the cases (300 s), 3.1 for the array (68 s), and 0.2 each for the tile and the row end. The printed ngspice time:

.. list-table::
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Minutes
   * - ``array``: far-end read at an operating point
     - 3
     - 2.3
   * - ``array_tile`` and ``row_end``: their rows
     - 6
     - 0.2
   * - ``pasnwell``: slice
     - 10
     - 58.0
   * - ``pasnwell``: margins (250 samples, drive and write decks)
     - 500
     - 48.3
   * - ``pasnwell``: bitline
     - 10
     - 25.8
   * - ``pasnwell``: model
     - 25
     - 19.2
   * - ``pasnwell``: vmin (``ss_cold``)
     - 6
     - 11.3
   * - ``pasnwell``: well
     - 10
     - 5.8
   * - ``pasnwell``: powerup, standby, sense, parked clock, fighting row
     - 19
     - 11.9
   * - ``pasnwell``: planted faults
     - 15
     - 7.8
   * - ``pasnwell_cases``: margins (100 samples)
     - 200
     - 18.6
   * - ``pasnwell_cases``: column read, sense, slice, fighting row
     - 49
     - 19.7
   * - Total of the printed ngspice time
     - 853
     - 228.8

The margins bench grew from 34.1 to 48.3 minutes because each of its two rows now carries all 16 cells with one switch and footer, and the well bench from a small deck to the row's driver, shifter and 16 cells (5.8 minutes). The budget of 150 CPU minutes and 30 minutes on 8 cores is still missed, and ``ci_budget`` stays in ``signoff/pending``.
