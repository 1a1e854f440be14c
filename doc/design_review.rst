Design review
=============

The plan of aarom was reviewed before any circuit existed, and again later by
reading the plan and the specification. The table keeps every failing case
found, its severity, the fix taken into the design, and the test or run that
covers it. A case marked open is on ``signoff/pending`` or waits for the part
named.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - A replica as fast as a nominal data bitline fires SAE while a stored 0's
       data line is still near VDD, because a data line only follows its
       bitline once the bitline is below Y - Vtn.
     - Wrong reads
     - The replica is slower by design: two cells on RWL discharge six
       replica columns (k = 3), through a mux like a data path, into RDL with
       its own precharge and a copy of the sense inverter as detector.
     - ``margin`` at every corner with 10 fixed-seed samples (rows margin_0 and
       margin_1). Block run: ``benches/blocks/aarom_core_read.sp`` at five
       corners; the note ``docs/notes/aarom_core-replica-load.md`` records the
       step from k = 2 to k = 3.
   * - R2
     - Replica cells on the data wordlines join the discharge on the selected
       row; a copy of one data wordline cannot gate several replica cells.
     - Timing depends on the row
     - The replica columns' sixteen load cells have their gates on VSS; one
       added row RWL crosses every column and its two contacted cells in the
       replica columns discharge RBL.
     - ``benches/blocks/aarom_core_read.sp`` reads rows 0, 7, 8 and 15: RWL to
       SAE spread under 10 ps at every corner. The ``margin`` bench reads all
       sixteen rows of the all-0 column.
   * - R3
     - A control that resets WLEN only on an SAE edge can hold itself after
       power-up or a runt CLK-low pulse.
     - Dead macro
     - Every interlock is a level: SAE = WLEN AND DET, WLEN reset by SAE, WLEN
       set by CLK only with the replica re-armed and precharge off.
     - Project rows ``powerup`` (ramps of 10 ns and 10 us with CLK held high
       and low, and a forced start with WLEN high and RDL low) and ``runt``
       (one 150 ps CLK-low runt), at ss_cold and ff_hot.
   * - R4
     - Reading a few chosen cells misses the weakest of about 160 stored 0s
       under mismatch.
     - Optimistic margin
     - ``margin`` reads all sixteen rows of each bit's all-0 column and the
       lone 1 twice (first after its column sat discharged).
     - ``tests/test_margin.py`` has a worst cell in the last row read and in
       the middle of the sequence. ``make mismatch`` compared rows 0 and 15
       alone with the whole column over 20 samples at ss_cold on the
       extracted core with the bitline holds: the whole column was 1.0 mV
       lower on average and at most 5.3 mV, and the weakest cell lay in rows
       0 and 15 in only 6 of 20 samples (``docs/records/mismatch.md``), so
       reading the whole column is needed.
   * - R5
     - A word read once meets the ripple's worst phase only by chance.
     - Missed misreads
     - ``ripple`` adds alternating reads of the all-0 and all-1 words so that
       the ripple phase walks over the cycle (100 reads, see S2).
     - ``ripple`` at ss_cold and ff_hot (row ripple_read). ``make phases``
       runs the same deck with the ripple delayed by 0, 1/4, 1/2 (the half
       period of this case) and 3/4 of its period at ss_cold and ff_hot
       (``docs/records/phases.md``). ``make mismatch`` runs it half a
       period later at ss_cold and ff_hot on the core with the bitline holds:
       64 of 64 words at both (``docs/records/mismatch.md``).
   * - R6
     - Off current at ff_hot is 10 to 15 times the room-temperature figure, and
       bench cells on the macro's supply would be counted.
     - Standby over 1 uA
     - Minimum channel length; the macro's own supply measured alone, the
       bench's kit cells on their own source; 6 us of settling.
     - ``make leakage`` (``docs/records/leakage.md``) and ``standby`` at
       ff_hot.
   * - R7
     - A minimum cell 4.5 sigma weak in the ripple trough at ss_cold leaves
       almost no margin_0.
     - Margin in the trough
     - Cells are 0.40/0.13 um (sigma Vt about 17 mV) and the replica carries
       the slack.
     - Open: the read-path model (row model_margin) and the ``margin`` run
       with the rails held at trough levels are not built yet.
   * - R8
     - Two planned faults could not be caught.
     - Faults that prove nothing
     - The circuit fault is the column decoder's middle two columns taking
       each other's address inputs, so that a column-1 address reads column 2
       (``tests/faults/column_select_swap.patch``). The precharge select on
       the wrong phase, tried first, is not caught: a 0.40 um cell
       overpowers the 0.30 um bitline precharge PMOS, and the data-line
       precharge charges the bitline through the mux. The layout fault leaves
       out one bitline contact (``tests/faults/missing_contact.patch``).
     - signoff's faults check: the column swap fails access_time (5 ns, a
       wrong word counts half a period; tried on a copy at tt first), and the
       missing contact fails lvs of aarom_core. The model's fault is not
       planted yet (T4).
   * - R9
     - The CI budget of 30 minutes had no arithmetic behind it.
     - CI over time
     - The margin bench reads 18 cycles, the mismatch run is 10 seeds, and the
       CPU time of each bench is measured and listed in the README.
     - CI's log times each run; the README lists the times.
   * - R10
     - The clock and control energy was underestimated.
     - Energy budget
     - 0.3 pJ for clock, latches, replica and control; 0.65 pJ in all.
     - ``energy`` at tt (row energy).
   * - R11
     - Shared drain contacts would program two cells together.
     - Wrong contents
     - Cells in pairs share a source; each has its own drain and contact.
     - LVS of the drawn core against ``cells/aarom_core.spice`` (418 devices
       and 33 ports match, ``signoff/aarom_core.toml``), and the layout fault
       with one contact left out fails it.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S1
     - No bench holds the 4.0 ns access time while the supply ripples; the
       ripple bench judged Q only by the next clock edge. In the trough at
       ss_cold (0.88 V across the macro) the access time grows.
     - Late reads pass
     - ``benches/reads.py`` judges each ripple read as right only if Q holds
       the stored word from 4.0 ns after its CLK rise until the next rise.
     - ``ripple`` at ss_cold and ff_hot; ``tests/test_reads.py`` has a word
       that arrives 4.5 ns after its edge and must fail.
   * - S2
     - 44 alternating reads leave gaps of up to 3.5 ns in the ripple phase.
     - Missed misreads
     - 100 alternating reads, so each of the two words is read at 50 phases
       0.87 ns apart.
     - ``ripple`` (``benches/stimulus.py``, ``ripple_sequence``).
   * - S3
     - With a short CLK-high pulse, precharge and the address latches could
       start when CLK and WLEN are low while SAE is still high at the output
       latches.
     - Wrong reads
     - Precharge and LAT open only when CLK, WLEN, SAE (read back from the
       SAE net) and RWL are all low.
     - Project row ``narrow`` (1.5 ns CLK-high pulses at 100 MHz) at ss_cold
       and ff_hot.

Third review: the corners, the drawn core and the model
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - T1
     - At the macro's SAE a stored 0's data line is near 0 V, so a model
       with too little bitline capacitance (the drains' junctions left out)
       still agrees with the macro on margin_0; block runs carry no mismatch.
     - Optimistic model
     - The agreement also compares earlier sense instants; sigmas come from
       the kit's mismatch coefficients and threshold-shift sensitivities.
     - ``agreement`` at tt in CI (row model_agreement) and ``make
       agreement`` (``docs/records/agreement.md``): on the same macro run the
       model without junction or gate capacitance on its lines agrees within
       a few mV at SAE for a stored 0, as the full model does, and misses by
       902.1 mV across the swing, while the full model agrees within 13.9 mV
       (three attempts in ``docs/notes/model-agreement.md``). The comparison
       found the bitline-to-bitline coupling of a floating neighbour (T6).
       Sigmas: ``benches/model/params.py`` reads the kit's delvto
       coefficients and shifts each device's gate.
   * - T2
     - A solver setting that cleared one stalled margin run let another stop
       in the next whole run, so a met row could turn into a failure.
     - Unmeasured samples
     - The cause was found: the macro's VDD, fed through 1 ohm, had no
       capacitance of its own, and Newton did not settle on it when the
       replica detector, SAE and the sense inverters switched together. The
       macro now has its own decoupling (``cells/aarom_decap.spice``, eight
       thick-oxide gates, about 0.5 pF); no solver setting was changed.
       ``docs/notes/benches-timestep.md`` has the runs.
       The ripple and powerup decks stopped after a Newton failure on a long
       step, from which ngspice does not recover with the kit's OSDI devices;
       those two decks held the step control to trtol 1. With the bitline
       holds (T6) readall, access, energy and timing runs stopped the same
       way, and every deck now holds it (``benches/options.inc``).
     - Every margin run of CI on the extracted core, and ``make mismatch``
       (220 margin runs), recorded in ``docs/records/mismatch.md``; ``make
       crossings`` on the extracted core; ``make phases`` (the ripple deck at
       four phases at ss_cold and ff_hot, the powerup deck at all five
       corners), recorded in ``docs/records/phases.md``.
   * - T3
     - New items (the circuit fault, the core's checks, the extraction's
       capacitors, a slower solver) could push CI past 30 minutes on 8 cores.
     - CI over time
     - A budget of core-seconds per bench in the README, from measured runs;
       the margin stall's cure is a circuit change that made the stalled run
       faster; the step control of the ripple and powerup decks costs the
       ripple deck about 1.5 times its run time and is kept to those decks.
     - The README's table of core-seconds per bench from the last whole
       run. Open: with trtol 1 in every deck (T2, T6) the best clean-clone
       run took 11,970 core-seconds and the last one 14,912 on a slower
       machine, against the 12,000 budget (``signoff/pending``, ci_time;
       ``docs/records/ci-time.md``).
   * - T4
     - A model fault planted in the drawn core changes nothing once every
       bench simulates the extraction.
     - Fault that proves nothing
     - The model's fault goes on the replica path in a block that stays
       schematic (the control's detector).
     - Planted: a sense inverter with its input PMOS at 10 um in place of
       1.0 um (``tests/faults/sense_trip.patch``, a [[fault]] on
       model_margin). On bit 0 it was caught while the model copied bit 0's
       inverter to every bit (49.07 mV at sf_hot in CI of 30d4d67); once the
       model read every bit with its own inverter (U7) it gave 60.32 mV at
       sf_hot and was no longer caught, so the patch now plants it on bit 3:
       23.15 mV at ss_cold (CI of 103fb38) in CI's faults check. Two slips on the replica path left the row met and
       are kept as records, not faults: the detector NMOS at 0.15 um
       (``tests/faults/replica_detector.patch``, 257.5 to 256.9 mV at ss_cold
       on the first model) and the detector PMOS at 10 um
       (``tests/faults/replica_detector_pmos.patch``: the wide gate loads RDL
       more than the higher trip gains, SAE came later, 175.2 mV at sf_hot).
       The model's stored 0 keeps 4.5-sigma margin above 60 mV until SAE
       comes about 230 ps early at sf_hot (model, shifted SAE), which no
       detector sizing gives, since RDL falls through the whole range of
       trip points within about 100 ps.
   * - T5
     - The core's block bench would simulate the schematic core without its
       wire loads once the core is drawn, and crossings run before the
       drawing never see the drawn core.
     - Missed wire load
     - ``benches/blocks/run.py --core extracted`` includes
       ``build/extracted/aarom_core.spice`` in place of the schematic;
       ``make crossings`` runs on it.
     - ``docs/records/crossings.md`` (extracted core, 36 runs pass) beside
       ``docs/records/crossings-schematic.md`` (before the drawing). The
       record says that the core's extracted wires do not follow the
       capacitance corner.
   * - T6
     - The unselected columns' bitlines floated. A stored 1 read beside a
       neighbour left high, lifted above the rail by the read's own bitline
       precharging beside it and falling with the new row, lost about 0.35 V
       of bitline (macro run at tt: the neighbour at 1.34 V), and the model
       put model_margin at 3 mV at sf_hot.
     - Stored 1 read as 0
     - Hold devices on every data bitline to VSS, gated by the other
       columns' Ys (``rom/program.py``, ``layout/core.py``): every
       unselected bitline is held during a read and shields the selected
       one (``docs/notes/aarom_core-bitline-holds.md``).
     - ``signoff run signoff/aarom_core.toml`` (DRC, LVS, core row, layout
       fault); model_margin at every corner in CI, 174.8 mV at sf_hot in a
       run of the bench (model); margin_1 at sf_hot 402.3 mV in a run of
       the margin bench (extracted core); the model keeps the floating case
       for a core without holds, with tests in ``tests/test_readpath.py``.
   * - T7
     - As the address latches open for a read of another column, the old
       column stays selected until the column decoder follows, and its
       bitlines precharge again for about 0.2 ns at tt.
     - Energy, coupling
     - With the holds the old column's bitlines are discharged again as the
       new column's Y rises, before the wordline rises, so the precharge no longer
       couples into the read; the charge is still spent. Not changed.
     - Seen in the agreement's macro run (PCB0 low from 160.45 to 160.7 ns
       at the column change, ``docs/notes/model-agreement.md``); the energy
       bench's random words include it.

Fourth review: the landed macro
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - U1
     - bl15 ran one gap from the replica's columns: 1.39 fF to the replica
       bitline, which falls rail to rail each read while a stored 1 on bl15
       floats, and DL3 0.134 fF to the replica data line; no bench read a
       stored 1 on bl15.
     - Least stored 1 unmeasured
     - A VSS line on Metal2 and Metal1 between bl15 and the replica, also
       between DL3's and RDL's bars and stubs; the margin sequence reads
       words 3 and 59 (stored 1s on bl15); the model sweeps every bit with
       the replica's bitline and data line as aggressors (U7).
     - ``make coupling`` in CI (``layout/coupling.py``, tests in
       ``tests/test_coupling.py``): no capacitor left between a data bitline
       or data line and RBL or RDL. margin_1 covers bl15 at every corner with
       its samples; at sf_hot without mismatch bl15's stored 1 after a column
       change went from 396.8 to 426.5 mV
       (``docs/notes/aarom_core-replica-neighbours.md``).
   * - U2
     - The replica's two cells were single strips with their own source at
       the array's top edge beside the tie (source area 0.136 against
       0.076 um2).
     - Replica unlike the array
     - RWL drawn as one row of a shared-source pair with a dummy partner on
       VSS, a dummy row at the top edge and a dummy column beyond the
       replica; the two cells moved to the middle replica columns.
     - The extraction's AS, AD, PS and PD of the replica cells equal a data
       cell's; core_discharge at ss_cold 0.298 ns; the replica's slack at
       ss_cold 0.181 ns against 0.179 ns before (same note). Open: bl0's
       column still sits at the array's left edge with no dummy column
       beside it (``signoff/pending``).
   * - U3
     - Wire loads between blocks at half the drawn core's Metal2 figure, none
       on the inner nets of the control and the sense block.
     - Optimistic timing and energy
     - Every net between blocks at 0.3 fF/um for its length in the README's
       floor plan (``cells/aarom.spice``), and the long inner nets of the
       control, the decoders and the latches at the same rate in their own
       files.
     - Before the redesign, on the cells of cb1631a: energy 0.901 pJ, peak
       1.046 mA, rms 201 uA at tt (the energy bench at 10 ps steps); access
       1.446 ns at ss_cold and 0.874 ns at tt against 1.333 and 0.811 with
       the old loads; the timing record ``docs/records/timing-before.md``.
   * - U4
     - The access bench never timed its first read, word 63.
     - Slow read untimed
     - Word 3 (A) is read first and not timed, so word 63 (5) after it moves
       every Q and is timed with every read after it.
     - ``tests/test_reads.py`` (a delay on any bit of word 63 sets the
       figure); access at every corner in CI: 1.333 ns at ss_cold, 0.811 ns at tt (CI of 103fb38).
   * - U5
     - The agreement dropped a missing level, bit or swing and judged the
       read at SAE alone.
     - Optimistic model passes
     - Any missing level, bit or instant is an error.
     - ``tests/test_agreement.py`` with a truncated swing that must fail.
   * - U6
     - The 4.5-sigma direction came from a gradient without ripple.
     - Weak cell in the trough missed
     - The direction is taken first at the still supply, then again at each
       read's worst frequency and phase and its two worst frequencies, until
       the worst point stops moving (three times at most); each device alone
       at 4.5 sigma is read too, and the least point is kept.
     - ``tests/test_readpath.py``: a cell whose current matters only at a
       lowered rail gets the cell direction. At sf_hot the stored 0's
       direction is now mostly the cell's, (+0.94, -0.32, +0.13)
       (``docs/notes/model-every-bit.md``).
   * - U7
     - The model swept one bit with bit 0's sense inverter copied to every
       bit; the macro's least stored 1 was bit 3, beside the replica.
     - Worst bit unread
     - Every bit's own sense inverter in the trip run, with its own trip
       table and input sigmas; every bit's heaviest stored 0 and weakest
       stored 1 swept in one batch, with the replica's bitline and data line
       and every moving neighbour as aggressors, the data lines of the other
       bits included (the extraction's 0.057 fF between neighbouring data
       lines, which the agreement found: attempt 5 of
       ``docs/notes/model-agreement.md``). The slip on bit 0 no longer
       failed model_margin (60.32 mV at sf_hot on the core before the
       shield); the fault is now the same slip on bit 3's inverter.
     - model_margin at every corner in CI: 152.6 mV at sf_hot, 237.6 at ss_cold, 262.4 at tt, 263.7 at fs_cold, 301.7 at ff_hot (CI of 103fb38); the fault caught by the
       faults check: 23.15 mV at ss_cold (CI of 103fb38). ``tests/test_readpath.py`` has per-bit trip
       tables and the data lines' capacitive divider with known answers.
   * - U8
     - Lines pinned to the rail until PDB, the stored-1 kick taken end to
       end, and no test of the ripple half.
     - Model error under ripple
     - The bitline's and data line's precharge devices drive their lines with
       their on-current from a block run (``benches/model/precharge.sp``),
       integrated from before CLK's rise; the kick is the least value over the
       sense window less its value at SAE's start. Open: the model always
       takes the larger kick of a latch that flips, and a read that repeats
       the word before (no flip) is then about 22 mV pessimistic under
       ripple.
     - ``tests/test_readpath.py`` (precharge tables with a swapped sign, the
       kick over the window); the agreement under ripple (V5).
   * - U9
     - About 0.2 pJ a read buys neither speed nor margin (WLEN into sixteen
       drivers, the WB latch's fight, oversized clock phases, the old
       column's precharge on a column change).
     - Energy
     - WLEN gates the A5:A4 predecoder (five gate inputs); a set of the WLEN
       latch that ends itself (ARM includes WLEN); PCH rises only after the
       column select has settled; the control sized to its loads; the
       latches', the data lines', the replica's and the column's charging
       currents moved apart in time. RWL is not released at the detector's
       trip (about 10 fJ by the review's count), and the column is still
       decoded from A1:A0: both stay as they were, with the reason in
       ``docs/notes/aarom_ctrl-quieter-read.md``.
     - CI of 53e5034 at tt: energy 0.810 pJ (energy_quiet, at most 0.60,
       stays in ``signoff/pending`` after seven recorded attempts, same note),
       peak supply current 0.632 mA (peak_current met), rms 148 uA. On the same
       words and reads the standard-cell table takes 0.727 pJ on random words
       and 0.570 pJ on the sequential fetch, against 0.793 and 0.790 pJ
       (``docs/records/compare.md``, code of a87c84e).
   * - U10
     - Housekeeping that misled a reader.
     - Misleading record
     - ``as_printed`` removed from standby; the bench-order comment says that
       signoff follows the rows' order; the coupling check's imaginary part
       bounded near what the runs show; every record names the commit it ran
       on (``benches/provenance.py``, ``docs/records/README.md``); no file
       says that a run was made by hand; ``make read`` prints its progress;
       the README names the run of every figure.
     - ``tests/test_provenance.py``, ``tests/test_params.py`` (the coupling
       bound, ``docs/notes/model-coupling-bound.md``); the README's
       results table names its run.

Fifth review: the plan for the repairs and the quieter read
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - V1
     - The repairs' own work would put CI near 14,000 core-seconds at trtol 1.
     - CI over time
     - A counted table in the README before the work; the model's bits and
       aggressors in one batched sweep; trtol 1 kept.
     - Open: on this session's machine the clean-clone run took 14,912
       core-seconds against 12,000 (``signoff/pending``, ci_time;
       ``docs/records/ci-time.md``).
   * - V2
     - A step control proven before the redesign would not be proven on the
       read that the redesign changes where every stall fell.
     - CI stops
     - trtol 1 kept through the repairs; the step control chosen once on the
       redesigned read. At trtol 7 12 of 42 margin runs and one access run
       stopped, each 0.54 to 1.90 ns after a CLK fall; the 13 ran through at
       trtol 3, which then lost 4 of 200 runs of ``make mismatch``; trtol 1
       kept in every deck.
     - Open. Every run of two clean-clone CI runs finished at trtol 3, but
       ``make mismatch`` lost 4 of 200 margin runs (fs_cold sample 66, sf_hot
       36, 69 and 98) and ``make timing`` one run, so the decks went back to
       trtol 1; the clean-clone CI of b6639db on trtol 1 finished every run,
       and no ``make mismatch`` has been made on trtol 1 with the new blocks
       (``docs/notes/benches-timestep.md``).
   * - V3
     - Folding WLEN into a predecoder adds stages to every data wordline but
       not to RWL, against 0.18 ns of replica slack at ss_cold.
     - Replica no longer tracks
     - RWL is driven in the row decoder through a copy of the gated
       predecoder, a line loaded as a group line and a wordline driver; the
       project row ``wordline_lag`` (from the model's SAE runs, at most 90 ps,
       half the replica's least slack) bounds a data wordline's half-rail
       rise after RWL's at every corner.
     - wordline_lag in CI of 53e5034: -5.8 to -7.1 ps at the five corners
       (a data wordline rises first), with the four group lines drawn to one
       length; with them unequal (a87c84e) -9.3 to -15.7 ps, and the model,
       reading row 1's wordline, missed the macro by 54 mV across a stored
       0's fall (``docs/notes/model-agreement.md``).
   * - V4
     - A held neighbour sits at VSS and is no yardstick for bl15's coupling.
     - Check that proves nothing
     - The coupling check bounds every data bitline's and data line's
       coupling to RBL and RDL at 0.2 fF.
     - ``make coupling`` in CI and ``tests/test_coupling.py``; the margins
       before and after in ``docs/notes/aarom_core-replica-neighbours.md``.
   * - V5
     - The ripple half of the model was ungated.
     - Model error under ripple
     - A test drives the model's own ripple through its rail function on both
       edge directions; the agreement bench also runs the margin sequence at
       tt under the specification's ripple with an edge 0.1 ns after read 17's
       CLK rise, compares the model at each read's phase, and model_agreement
       is the worse of the still and the rippled comparison.
     - pytest; model_agreement in CI: 22.0 mV (under ripple; still 17.0 mV; CI of 103fb38), and ``docs/records/agreement.md``.

Seventh review: the quieter read's control under the ripple
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - Y1
     - Timing measured on still rails; at ss_cold a CLK-low phase near the
       least, in the trough, reads wrong words.
     - Misleading datasheet
     - Figures marked still rails; trough timing waits for its row.
     - ``ripple_read`` in CI: 64 words.
