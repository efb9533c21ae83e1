Design review
=============

The plan of the register file was reviewed twice before the circuits were built, by
reading and arithmetic only. Every finding below held for the plan as it stood, and the
design carries its fix. The last column names the bench or run of this project that
exercises the case. A bench named there runs at every corner of its rows in CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Addresses were not latched and the data latch closed only during a 0.3 ns
       trigger pulse. At ``ss`` a read address that moves 0.3 ns after the edge fires a
       second wordline, and a write takes the next cycle's data.
     - serious
     - A window per port from ``rf_pgen``. Address latches in ``rf_rowdec`` and data
       latches in ``rf_wrdrv`` close as the window opens and reopen only after the
       replica wordline has fallen.
     - ``b2b``, ``write``, ``collide`` and ``pattern``, with every static input moved to
       its complement 0.3 ns after its edge; ``extra_pulses`` in ``pulse``
   * - R2
     - ``kill1`` fell before port 1's write ended, and with ``we1`` early port 1's row
       evaluated before ``kill1`` rose, so port 1 could win a collision.
     - serious
     - ``go1`` is port 1's window with its rising edge delayed, and ``kill1`` is sampled
       as ``go1`` rises and held until ``go1`` falls (see S2 and S3).
     - ``collide`` at ``twe`` of 0.4 and 3 ns, ``we1`` early and late, the word preloaded
       with port 1's data, ``wwl1`` of that word counted as an error above 10%
   * - R3
     - A precharge started by ``dout`` overlapped the read wordline and could start a
       second read.
     - serious
     - Precharge per read port, on only while that port's window is closed. The window
       closes after the replica wordline has fallen.
     - ``extra_pulses`` in ``pulse``, ``rbl_min_pct`` in ``b2b``
   * - R4
     - After power-up every read bitline could sit low with its keeper off, so every 1
       read as 0.
     - serious
     - The precharge is a level that is on between windows, so every bitline rises with
       the supply.
     - ``startup`` at every corner
   * - R5
     - A chopper made of gates spreads 2.5 times from ``ss`` to ``ff``, the same as the
       whole ``dout`` window of 0.5 to 1.4 ns.
     - serious
     - A chopper delay element of MOSFETs whose width spreads at most 2.1 times, near
       0.85 ns at ``tt``.
     - ``pulse`` at every corner with ``tckh`` of 0.4, 1.2 and 2.5 ns
   * - R6
     - The planned macro and the 128-cycle pattern would not fit a CI run.
     - serious
     - Macro under 3,000 MOSFETs, ``pattern`` at 64 cycles, a TMAX of 100 ps on every
       ``tran``, ``.ic`` preloads, and saved nodes limited to those measured.
     - wall time of ``pattern`` at ``tt`` in the README, CI wall time printed by
       ``.ci/run``
   * - R7
     - The keeper row cannot fail, because 15 off stacks at ``ff`` leak only nanoamps.
     - minor
     - Row kept, keeper sized for leakage and for coupling from neighbouring bitlines.
       No planted fault aims at it.
     - ``keeper`` prints its leakage and keeper current beside the droop
   * - R8
     - Wire loads of 0.15 fF/um were half of what the kit's rules give.
     - minor
     - 0.3 fF/um until the core was extracted. The drawn cell gives 0.96 fF a cell on each
       read bitline against the 1.5 fF estimated, and the macro now carries the extracted
       per-cell loads.
     - ``tests/test_loads.py`` against the extraction of the drawn cell
   * - R9
     - Write-margin sigma rises steeply for narrow access devices.
     - minor
     - Write-access NMOS of at least 0.65 um.
     - ``wmargin`` with 50 mismatch samples at ``ss``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Port 0 writes alone while ``wa1`` holds the same word. ``kill1`` was set and held
       until port 1's window closed, which never opened, so port 1's next write, to any
       word, was lost.
     - serious
     - ``kill1`` is no longer a sticky flag. A port 0 flag is cleared whenever both
       windows and ``go1`` are low, and ``kill1`` follows it only while ``go1`` is low.
     - ``collide`` cycles 1 and 2, a port 0 write with ``wa1`` equal and ``we1`` low, then
       port 1 alone to another word, every stored cell checked after each cycle
   * - S2
     - In a collision, ``kill1`` and port 1's latches released while ``go1`` was still
       high, so a late ``wwl1`` could write. The bench could not see it, because port 1's
       complemented data equals port 0's.
     - serious
     - ``kill1`` holds until ``go1`` falls. Port 1's decoder fires only on a rising edge of
       ``go1`` and is precharged before its window closes, so a late release cannot fire
       a row.
     - ``collide`` counts any rise of ``wwl1`` in the shared word above 10% as an error
   * - S3
     - The write enables may be 200 ps apart, but ``go1`` was sized for 100 ps and
       ``eq`` could be latched before the other port's address settled.
     - serious
     - ``go1`` delay sized for 200 ps either way at ``ff``, and ``kill1`` sampled as ``go1``
       rises.
     - ``collide`` with ``we1`` 200 ps early and 200 ps late against ``we0``
   * - S4
     - The comparator had only 0.55 ns at ``ss`` between the 0.3 ns setup and the window
       opening, and no bench placed an input change 0.3 ns before an edge.
     - serious
     - ``eq`` settles from the latched addresses and is sampled as ``go1`` rises, about
       1 ns after the edge at ``ss``.
     - ``b2b``, ``write``, ``collide`` and ``pattern`` apply each final value exactly 0.3 ns
       before its edge
   * - S5
     - The write-margin sweep ran upward from 0 V, so the bistable cell kept its flipped
       state and the bench reported a hold limit.
     - serious
     - The cell starts holding the opposite value with the low side at ``vdd``, and the
       low side is swept down to the flip.
     - ``wmargin``
   * - S6
     - All bitline wire went to ground, so coupling from falling neighbours onto a
       bitline reading 0 was never simulated.
     - serious
     - The 24 fF of bitline wire is split into 6 fF to ground and 9 fF to each
       neighbouring track, with ``rbl0`` of a column beside ``rbl1`` of the column to its
       left. The drawn core must keep its extracted coupling when it is scaled.
     - ``b2b`` cycles 0 to 2 read all ones on one port and all zeros on the other, so
       each read bitline holding a 0 faces a falling read bitline of the next column

Review of the first cut
-----------------------

The first cut was run outside its own benches: random traffic at three corners, the
pulse, access, ``b2b`` and write-margin benches at points of the supply and temperature
range that the five corners leave out, and block benches of the write-data latch and of
two neighbouring columns. These are the cases that failed or came close.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The ``dout`` pulse left its window inside the specified range: 1.49 to 1.54 ns at
       ``ss``, 1.62 V and 100 C, and 0.548 ns at ``ff``, 1.98 V and -40 C. The triode
       delay element follows mobility, and the five corners pair slow with cold.
     - serious
     - A velocity-saturated source discharges the timing capacitor and the detector trips
       high, so a hot die trips earlier. The chopper's gates are wide enough to drive
       their strip wiring, which is drawn short. Over all 20 points the extracted core
       gives 0.609 to 1.354 ns and the schematic 0.512 to 1.150 ns, inside the limits
       but short of the 0.53 to 1.33 ns target. Every read port of the macro is the drawn
       strip ``rf_read``.
     - ``col4_pulse`` on the extracted core at every corner, 1.62 and 1.98 V, -40 and
       100 C; ``pulse_box_slow_hot`` and ``pulse_box_fast_cold`` on the macro
   * - C2
     - A write bitline moving during a read coupled into a read bitline holding 0. An idle
       port passes ``wd`` to ``wbl``, and ``rbl0`` faced ``wbl0``. The lowest ``rbl0`` was
       61.3% of ``vdd`` at ``fs`` against a sense trip of 64%.
     - serious
     - The tracks run ``rbl0 vss wbl0 wbl1 vss rbl2 vss wblb1 wblb0 vss rbl1``, drawn in the core
       and carried into the macro's wire loads, so a supply track lies between each read
       bitline and any write bitline.
     - ``b2b`` cycles 11 to 13 and the row ``b2b_read0_margin`` (75% or more at every
       corner)
   * - C3
     - The kit's absolute path was written into every deck, so the measurement tests
       failed on a machine whose kit lies elsewhere.
     - serious
     - Kit files come from ``$PDK_ROOT`` through the configuration's ``[spice] include``
       and the tests' own header.
     - ``tests/test_paths.py``
   * - C4
     - Write data setup had about 40 ps to spare. The long data devices slowed the latch,
       and its hold loop was closed through the loaded ``wbl``.
     - margin
     - The hold loop is closed locally on the latch node, and the data devices are of
       minimum length.
     - ``wsetup`` and the row ``write_setup_hold`` (0.2 ns setup and hold, both values,
       every corner)
   * - C5
     - For words 1 to 14 only column 15 was checked, so a false 1 on another column went
       uncounted.
     - minor
     - Every read checks all 16 bits. Columns whose read bitline carries only loads must
       read 0.
     - every macro bench, ``b2b`` and ``pattern`` among them
   * - C6
     - ``startup`` did not look for a wordline pulse before the first edge.
     - minor
     - Any read or write wordline above 10% of ``vdd`` before the first edge counts as an
       error. The check found write wordlines at 11% during the ramp at ``ss``, and each
       decoder row now has a keeper on its dynamic node.
     - ``startup``

Second reading of the changed plan
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A bound on the ratio of the pulse's spread could not be met, because process and
       supply alone spread the pulse 2.15 times at -40 C.
     - serious
     - The target is the pulse itself, 0.53 to 1.33 ns on the schematic over the 20
       points.
     - ``col4_pulse``
   * - D2
     - The added runs would take CI to about 30 minutes at six jobs.
     - serious
     - Jobs follow memory as well as cores, the core's short configuration runs first,
       and ``pattern`` is cut to 48 cycles. CI still took 3,433 s, and 3,992 s once the
       model bench and its fault were added, because each macro run spends minutes
       expanding the kit's models, so the time stays open in ``signoff/pending``.
     - CI wall time printed by ``.ci/run``
   * - D3
     - No short bench catches a circuit fault in the read path, and a layout patch with no
       build step leaves the clean GDS in place.
     - serious
     - The circuit fault is a pull-up width slip in ``rf_cell`` aimed at ``write_margin``.
       The layout fault reruns the Magic script.
     - ``[[fault]]`` entries of both configurations
   * - D4
     - Only column 15 was to take extracted loads, and dividing the core's bitline by
       four would copy the sense strip's wire into each cell.
     - serious
     - The bit cell is drawn as its own subcell, and its extraction gives the per-cell
       load of every line for every load cell of the macro.
     - ``tests/test_loads.py``
   * - D5
     - A test that compares committed loads with the extraction cannot run on a clean
       clone.
     - serious
     - ``make test`` draws and extracts before the unit tests.
     - ``Makefile``, CI on a clean clone

Review of the signed-off macro
------------------------------

The signed-off macro was run outside its own benches once more: the timed model through
March tests on every pairing of write and read port and seeded random traffic, the extracted
core with mismatch at the two ends of the supply and temperature range, the extracted core
with reads of a stored 1 in consecutive cycles at the model's shortest period, and one macro
run with ngspice's time accounting. These are the cases that failed or came close.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The chopper's timing node ``c`` recharged only after ``kfb`` had fallen, through
       two 0.84 um PMOS in series. Five reads of a stored 1 back to back on the extracted
       core at ``ss`` gave 1.198 ns and then 1.049 to 1.062 ns at a 5 ns period (12.4%
       short), four pulses of five at 3.333 ns and three at 2.778 ns, the model's
       ``T_CYCLE`` there. No bench read a 1 from one bit in consecutive cycles on port 0.
     - serious
     - ``c`` recharges through one 0.84 um PMOS gated by ``p`` alone, so the recharge
       starts as the pulse ends. An arm node, cleared by the pulse and set again only once
       ``kfb`` and ``p`` are both low, keeps the latch from setting a second time while
       ``kfb`` is still high. ``T_CYCLE`` is measured from consecutive reads of a 1.
     - ``rearm`` rows of ``signoff/rf_col4.toml`` (five reads at 5 ns over the 20 supply,
       temperature and process points, at 3.333 ns at every corner, each re-armed pulse
       within 10% of the first); ``b2b`` cycles 6 to 10, with its 3.333 ns stretch rows at
       ``tt`` and ``make stretch`` at the other corners; ``model_periods``
   * - E2
     - Port 1's write window closes one ``go1`` delay after a read window, because its
       replica starts on ``go1``, and ``rf_pgen`` drops a ``we1`` edge that arrives while
       the window is open. Port 1 writing every 1.88 ns at ``tt`` would lose every second
       write, while the model, whose ``T_WRITE`` came from the read row, wrote them all.
     - serious
     - The model bench characterises each write port through ``rf_wrctl``, and the model
       takes ``T_WRITE0``, ``T_WRITE1`` and a shortest write period per port. A write edge
       inside its port's open window makes the written word X with a warning.
     - ``model_periods`` (the model's shortest read and port 1 write periods on the
       macro at every corner); ``modeltb`` on both sides of each rule
   * - E3
     - The first pulse after idle on the extracted core at ``ss`` 1.62 V 100 C spanned
       1.317 to 1.405 ns over 40 mismatch samples, one past 1.4 ns.
     - serious
     - Timing capacitor 4.2 um wide instead of 4.7 um, which centres the pulse between
       both ends of the range.
     - ``first_pulse_*`` rows of ``signoff/rf_col4.toml``, 30 samples at ``ss`` 1.62 V
       100 C and at ``ff`` 1.98 V -40 C, every sample and mean with three sigma
   * - E4
     - CI took 3,967 s. One macro run spent about 111 s of 188 s on its operating point,
       in a failed direct Newton solve followed by gmin stepping.
     - margin
     - Not fixed. A transient operating point (``optran 0 0 0``) drops every ``.ic``
       preload, so preloaded reads fail. Skipping the direct solve (``optran 0 1 1``) kept
       every macro figure but saved only about 9 s a run on average and lost the
       ``.nodeset`` start of ``wmargin``'s sweep, so ngspice's default order stays (see
       ``doc/notes/optran-ic-preload.md``). Most of each run is its transient.
     - CI wall time printed by ``.ci/run``; ``ci_wall_time`` in ``signoff/pending``

Crossed corners
---------------

The five sign-off corners pair slow process with cold and fast with hot, and put ``sf``
and ``fs`` at 1.62 V only. Each block's shortest bench was therefore run once more, outside
CI, at seven points of the range that they leave out, and the macro benches that depend on
wire were run with the wire capacitance moved against the transistors (``make crossed``,
which runs ``benches/crossed.sh``). The kit's ``res`` and ``cap`` corners move only its
resistor and capacitor devices, which this design does not use, so the extracted and
estimated wire stays nominal at every sign-off corner. The wire points set the macro's
wire factor ``wire_scale`` to 0.8 at ``ss`` and 1.2 at ``ff``, and leave the extracted core
and strips at their extracted values.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Bench
     - Points
     - Worst result
   * - ``wmargin`` (50 samples)
     - ``ss`` 1.98 V -40 C, ``ff`` 1.62 V 100 C, ``ss`` 100 C, ``ff`` -40 C, ``sf`` 100 C,
       ``fs`` -40 C, ``sf`` 1.98 V 100 C
     - 439.6 mV at ``fs`` -40 C (limit 200 mV)
   * - ``keeper``
     - the same seven
     - 0.013% at ``ss`` 100 C (limit 20%)
   * - ``wsetup``
     - the same seven
     - 0 errors
   * - ``access``
     - the same seven, and both wire points
     - 1.720 ns at ``ss`` 100 C (limit 3.0 ns)
   * - ``startup``
     - the same seven
     - 0 errors
   * - ``collide``, ``twe`` 0.4 and 3 ns
     - the same seven, and both wire points
     - 0 errors
   * - ``b2b``
     - ``ff`` 1.62 V 100 C, ``ss`` 100 C, ``sf`` 100 C, and both wire points
     - 0 errors, lowest bitline at an edge 99.1% at ``ss`` 100 C, lowest during a read
       of 0 81.9% at ``ff`` with wire 1.2 (limits 90% and 75%)
   * - ``pulse``, ``tckh`` 0.4, 1.2 and 2.5 ns
     - both wire points, each at its own temperature and at -40 and 100 C
     - 0.590 ns at ``ff`` -40 C with wire 1.2, 1.372 ns at ``ss`` 100 C with wire 0.8
       (limits 0.5 and 1.4 ns), no extra pulse
   * - ``model``
     - the seven points
     - 10.2% at ``ff`` -40 C and at ``ss`` 1.98 V -40 C (limit 15%)
   * - ``col4`` (in CI)
     - every process corner at 1.62 and 1.98 V and -40 and 100 C
     - 0.609 to 1.354 ns

These runs were made on the revision before the chopper's re-arm was changed (E1) and
have not been repeated since. The present chopper's pulse over the whole box is held in CI
by ``col4`` and ``rearm`` on the core and by the project rows at ``ss`` 100 C and ``ff`` -40 C
on the macro. Nothing failed, so no row was added. The closest approach is the ``dout`` pulse at ``ss``
100 C, 1.367 ns in CI and 1.372 ns with light wire, 28 ps inside its limit, which the
project row at ``ss`` 100 C already holds in CI. The results are from runs of the run
function of ``benches/crossed.sh`` (``signoff sim -j 1`` one bench and point at a time) on
this revision's netlists, which leave their logs in ``build/crossed/``.

Review of the plan for the third read port
------------------------------------------

The plan for the third read port, the scan latch, the whole macro drawn and the cost of the
sign-off was read once more by reading and arithmetic, against the built two-port design.
The findings below apply to the third read port, the sign-off's cost and the scan latch.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The two-port sign-off already took 12,020 CPU-s on 8 cores. The third port adds
       about 780 MOSFETs, about 23% to every macro run, and each run then holds about
       3.7 GB, past the 3 GB a job that the Makefile assumed. About 4,800 CPU-s went to
       model expansion and operating points, and the model bench's fault reran its
       period searches and macro period run at every corner.
     - serious
     - Latches and cells are preset by switches that open at 10 ps instead of ``.ic``, so
       the operating point takes about 5 s (``doc/notes/operating-point-ic-cost.md``).
       ``write`` and ``collide`` run on the write-path block ``rf_wpath`` and judge the
       stored cells (``doc/notes/write-path-block.md``). The 300 MHz reads at the four
       corners other than ``tt`` are ``make stretch``, with results in the README. The
       period searches and the period macro run are the ``periods`` bench, so the planted
       model fault reruns only the characterisation and access runs. ``make test`` takes
       its job count from a run's measured peak memory.
     - CPU and wall time printed by ``.ci/run``; the README's cost table per bench. Not
       met yet: the CI run of c15bd9f, with the scan chain, took 4,955 s and 21,569 CPU-s,
       and the run of 5894354 with the same netlists 3,564 s and 14,965 CPU-s (b9a34bc
       before the scan chain: 2,841 s and 14,765 CPU-s). A three-port run costs about 1.3 times a two-port run for the
       same steps, and six runs of 3.6 GB slow each other down
       (``doc/notes/macro-run-cost.md``; ``ci_wall_time`` in ``signoff/pending``)
   * - F2
     - A CPU budget does not bound the wall time on 8 cores, where the longest runs and the
       fault reruns at the end set it, while on 2 cores the runs pack almost perfectly and
       12,000 CPU-s is about 6,000 s.
     - serious
     - Both budgets are held, CPU time for a machine of 2 cores and wall time on 8 cores.
       ``ci_wall_time`` stays pending until both are met.
     - ``.ci/run`` prints both; both missed in the CI run of c15bd9f
   * - F3
     - With no read enable every ``clk`` edge starts all three ports. The locked power row
       measured 3.97 mW for two reads and one write, and port 2 reading changing data adds
       about 6.4 pJ a cycle, past 5 mW.
     - serious
     - The locked row keeps its workload of two reads and one write, with port 2 reading a
       word of zeros. Three reads of changing data are a stretch row.
     - ``power`` (``p_mw``, 4.72 mW in the CI run of c15bd9f) and the stretch row
       ``power_three_reads`` (5.81 mW, missed)
   * - F4
     - Port 2 within 5% of port 0 cannot hold, because port 1 is already 6.6 to 8.7% behind
       port 0 in ``access``, whose all-ones read lets the next column's falling ``rbl1``
       help ``rbl0``, and ``rbl2`` has supply tracks on both sides.
     - margin
     - Port 2 is held within 5% of the slower of ports 0 and 1.
     - project row ``read_access_port2`` at every corner (94.5 to 95.7% in the CI run of
       c15bd9f)
   * - F5
     - The scan write and the L2 capture fight a PMOS as a write does, and the write margin
       is lowest at ``fs`` 1.62 V -40 C (439.6 mV against 521.6 mV at ``ss``), a point
       outside the five corners.
     - margin
     - Both stacks are sized over 30 mismatch samples (scan write 0.84 um, capture 0.65 um,
       L2 of minimum devices). The margin is how far below ``vdd`` the scan clock may stay
       and still flip the latch. It is lowest at ``fs`` 1.62 V 100 C rather than at -40 C,
       where the first sizing (capture 0.42 um, scan write 0.65 um) left 184 and 218 mV
       (``doc/notes/scan-margin-fs-hot.md``), so the rows hold ``ss`` and ``fs`` at both
       ends of the temperature range.
     - project rows ``scan_write_margin`` and ``scan_capture_margin`` (``smargin``), 372.3
       and 252.6 mV at ``fs`` 100 C in the CI run of c15bd9f
