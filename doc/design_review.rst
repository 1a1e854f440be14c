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
       extracted core: the whole column was at most 0.4 mV lower, because a
       stored 0's data line is near 0 V at SAE and the trip point sets
       margin_0 (``docs/records/mismatch.md``).
   * - R5
     - A word read once meets the ripple's worst phase only by chance.
     - Missed misreads
     - ``ripple`` adds alternating reads of the all-0 and all-1 words so that
       the ripple phase walks over the cycle (100 reads, see S2).
     - ``ripple`` at ss_cold and ff_hot (row ripple_read). ``make phases``
       runs the same deck with the ripple delayed by 0, 1/4, 1/2 (the half
       period of this case) and 3/4 of its period at ss_cold and ff_hot
       (``docs/records/phases.md``). The half-period run of ``make
       mismatch`` (``docs/records/mismatch.md``) predates the ripple deck's
       step control and stopped in ngspice at ss_cold
       (``docs/notes/benches-timestep.md``).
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
       agreement`` (``docs/records/agreement.md``): the model without junction
       or gate capacitance on its lines agreed within 2.2 mV at SAE for a
       stored 0, as the full model did, and missed by 817 mV across the
       swing. The full model missed too (204.5 mV), so model_agreement stands
       on ``signoff/pending`` (``docs/notes/model-agreement.md``). The
       comparison found the bitline-to-bitline coupling that a falling
       neighbour puts on a stored 1 (2.48 fF of about 12 fF), now in the
       model and open in the array. Sigmas:
       ``benches/model/params.py`` reads the kit's delvto coefficients and
       shifts each device's gate.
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
       those two decks hold the step control to trtol 1.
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
     - The README's table of run times from the last whole run.
   * - T4
     - A model fault planted in the drawn core changes nothing once every
       bench simulates the extraction.
     - Fault that proves nothing
     - The model's fault goes on the replica path in a block that stays
       schematic (the control's detector).
     - Open. The control's detector NMOS at 0.15 um
       (``tests/faults/replica_detector.patch``), planted by hand on a copy,
       moved model_margin at ss_cold from 257.5 to 256.9 mV (before the model took in bitline coupling): the row stays
       met, since a stored 0's data line is near 0 V at SAE even when SAE
       comes earlier. SAE's NAND NMOS on WLEN in place of DET stopped the
       model's block run instead of moving its figure. A slip that the row
       catches is still to be chosen (``signoff/pending``).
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
