Design review
=============

Before design work started, the plan was read by three reviewers who each
looked for one kind of failure across the whole design. Their findings are
listed in the Design review of the plan as R1 to R15. This table is our own
record of them. Each row gives the failing case as the review worked it out,
its severity, the fix that the plan (rocksalt-cells architecture) now carries,
and the test or run that covers it. The review worked its cases by calculation
and ran no simulation.

Build order steps 1 to 3 are built. Step 1 gave the compiler core (pattern
parser, PCell unit cache, tiler, ptap guard ring with inner tap columns and
rows for arrays over 40 um, netlister) and the NMOS cells mirror_n and pair_n.
Step 2 added interdigitated, 1:N and series-stacked patterns, PMOS arrays with
the ntap ring, the LEF writer, eleven pattern cases matched in LVS, the
centroid checker with its faults and the LU distances. Step 3 added the device
sweep tables, the sizing equations, the tanh-intercept kappa and the sizing
report doc/sizing.md. Step 4 is built. It opened with the repair of our own
checks (Review of the built arrays, below) and added the 1:4 mirror
mirror_1to4_n, the block assembler and the cascoded tail tail_n, the first
block, whose two arrays the checks take one instance at a time. Every array
and block is signed off in CI by the configuration signoff/arrays.toml. Step 5
is built. The amplifier ota is placed from the primitives and tail_n, its
netlist is written by the block's netlister, and every bench of the
specification runs in signoff/ota.toml (doc/ota.md). Step 6 is built. The
block assembler lays the amplifier out in two rows with one routing channel,
and every row is signed off on the extracted netlist. Step 7 is built. The
amplifier has its four views (Views, below), and the configuration ends in
SIGNOFF OPEN for the listed miss of the half-length fault alone. Step 8 is
built. The amplifier has rows of our own at 10 nA and over its input
common-mode range, and was run at the corner crossings (Corner crossings,
below). Step 9 is built. The sign-off cost is back within its budget (R6),
and the cap_cmim and rppd arrays are built with load_caps and res_pair. Where a covering test belongs to a later step, the row says that it is not built yet
and names the step.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 27 28

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - R1
     - high
     - The form 1/A = (1/VN + 1/VP)(2/kappa) predicts half the small-signal
       gain. At 27 C with kappa = 0.61, VN = 63 V and VP = 240 V it gives
       55.4 dB, while Gm/Gout gives 61.4 dB. A sizing comparison strict
       enough to see a factor of 2 would fail a correct design.
     - Size with A = kappa/(UT (1/VN + 1/VP)) and print equation 5.10 of
       Mead, Analog VLSI and Neural Systems, chapter 5, Voltage Output,
       next to it. The prediction must agree with the AC bench within 30%.
     - Built in step 3. rocksalt.sizing sizes with the derived form and
       doc/sizing.md prints equation 5.10 beside it. The sizing test compares
       the prediction with signoff sim on a one-stage check amplifier (pair_n
       with a mirror_p load) at tt and 27 C within 30%: predicted 52.6 dB
       against 51.0 dB simulated. Since step 5, tests/test_ota.py also
       compares it with the amplifier's own AC bench on its schematic at tt,
       27 C, 3.3 V: 69.2 dB predicted against 69.7 dB.
   * - R2
     - high
     - A W/L of 10 on every mirror at L = 10 um puts 9,000 um2 of gate into
       the three mirrors. That is more than the arrays' share of the
       20,000 um2 area row.
     - W/L of 10 for the pair only. The mirrors are sized for matching and
       area, and the sizing report carries a footprint table per array.
     - Footprint table of doc/sizing.md (step 3), with every array drawn by
       the tiler: 6,393 um2 of arrays for the amplifier, the tail arrays
       still preliminary. The mirrors have W/L of 1.6 and 2 at L = 10 um.
       Since step 6 the area row runs on the amplifier's layout: 13,545 um2
       with every guard ring, of which the six arrays take 6,841 um2, in
       signoff run signoff/ota.toml.
   * - R3
     - high
     - Halving the length of Q8 costs about 5 dB. With the outputs sized for
       54 dB the faulty copy still reads about 49 dB and passes the 40 dB
       gain row. The same patch makes Q7:Q8 a 1:2 mirror, and no row
       looked at that.
     - Size for the 54 dB stretch regardless. Plant the half-length fault
       and list its miss with the measured gain. Add the locked row
       offset_systematic (within 3 mV), which the 30 mV of the 1:2 mirror
       trips.
     - Predicted in doc/sizing.md (step 3): the half-length copy keeps
       61.3 dB at its worst condition, a listed miss of the 40 dB row, and
       its 1:2 mirror needs 24.6 mV of input, which offset_systematic
       catches. Since step 6 the fault entries half_length_output
       (spec:gain_db) and half_length_output_offset (spec:offset_systematic)
       of signoff/ota.toml plant the patch in the layout and the netlist. On
       the extracted netlist the first reads 61.94 dB at worst and stands in
       signoff/pending as a listed miss; the second is caught at 24.717 mV.
   * - R4
     - high
     - Under the DC servo of the gain bench the gain does not depend on the
       mirror ratio. Every net is also a loop through the two Metal3 edge
       straps, so cutting one gate strap opens nothing, and cutting one unit
       moves the gain by 0.0 dB.
     - The fault patch leaves out the gate contacts of every Q8 unit.
       ``.option rshunt=1e15`` gives the floating gate a DC path so that
       ngspice solves the deck. A test shows that the open is present in
       the extracted netlist.
     - Built in step 1 for the option. Every bench deck sets
       ``.option rshunt=1e15``. Since step 6 the fault entries
       open_mirror_gate (lvs) and open_mirror_gate_gain (spec:gain_db) of
       signoff/ota.toml are both caught, the second at -84.3 dB, and
       tests/test_open_gate.py shows Q8's four gates on nets of their own in
       the extracted netlist of the patched copy.
   * - R5
     - medium
     - A patch that doubles only the output branch of the tail is rejected by
       the ratio check, and a build error is not a catch. Doubling both
       branches keeps the ratio at 1:1, and the supply stays at 2 Ib.
     - The patch changes the tail pattern and its stated ratio to 1:2
       together. Qb then carries 2 Ib and the supply reads 4 Ib.
     - Fault entry doubled_tail of signoff/ota.toml, planted on the
       schematic in step 5 and on the layout since step 6. The extracted
       netlist of the patched copy reads a supply ratio of 4.0159 at its
       worst and fails spec:supply_current at all 45 conditions.
   * - R6
     - high
     - A sign-off that takes 30 min of parallel simulation on 8 cores takes
       about 96 min on 2 cores. The offset row alone would be 1,800
       extracted DC sweeps.
     - Budget in core-minutes, with 90 core-minutes of simulation (arrays 5,
       ota 45, pierce 40) and 8 minutes of serial work. Monte Carlo runs as
       one operating point per sample, the amplifier as a follower that
       skips the failing direct iteration, and a bench judged at 10 nA and
       100 nA solves both biases in one run. Core-minutes are measured per
       configuration.
     - Core-minutes from report.json, recorded in the closing note of each
       issue that changes a configuration. After step 3 the whole arrays run
       (signoff run signoff/arrays.toml, 14 cells) took 14.8 s of wall time
       and 1.3 core-minutes of CPU on 8 cores, of which the spec check with
       its extraction (--only spec) took 0.67 core-minutes, against the
       arrays budget of 10. In step 5 the ota run on the schematic took
       157 s of wall time and 19.4 core-minutes against its budget of 30,
       most of it the 1,800 Monte Carlo operating points. On the extracted
       netlist of step 6 the ota run takes 60.7 core-minutes and 561 s of
       wall time, twice its budget, because an operating point of the
       extracted netlist with its 1,645 resistors takes 1.34 s of CPU
       against 0.62 s on the schematic. With the model row and its fault of
       step 7 the ota run took 43.5 core-minutes and 377 s of wall time on a
       quieter machine. The 10 nA and common-mode rows of step 8 bring it
       to 81.4 core-minutes and 666 s, against 42.6 core-minutes for the
       step 7 configuration timed beside it, and on 5c712a5 it took 91.9
       core-minutes and 758 s, over the budget. In step 9 the benches solve
       both biases in one run, the offset bench is a follower with
       noopiter, and the runs fall from 4149 to 2169. The ota run then took
       26.9 core-minutes and 244 s of wall time on 8 cores (doc/ota.md,
       Cost), within its budget of 45. A clean clone's .ci/run at acad600
       took 418 s of wall time and 32.3 core-minutes, of which make, pytest,
       our own checks and the arrays run took the first 177 s, against 877 s
       and 93.9 core-minutes recorded for 5c712a5 when it landed. The pierce
       run is step 10.
   * - R7
     - high
     - An NMOS Pierce core places XI near 0.7 V, and an NMOS rectifier sits
       lower still. Both are under the amplifier's input floor of about
       0.85 V at 2.2 V and -40 C, and the regulator's tail runs out of
       headroom.
     - PMOS core and PMOS rectifiers, which put the regulator inputs near
       VDD - 0.7 V. The amplitude bench prints the regulator's tail
       headroom. The third review corrects these levels (T7).
     - Pierce amplitude bench. Not built yet, build order steps 9 and 10.
   * - R8
     - high
     - Over a 10 ms window the amplitude moves only between 0.96 and 1.19
       times its .ic value, and the amplitude row cannot fail. With matched
       rectifiers the amplifier's random offset sets the target, and for one
       sign of that offset the loop rests at zero current.
     - A reference rectifier with a deliberate size ratio. An equilibrium
       bench (forced sine, control node held, zero crossing of the
       regulator current). Full start-up from zero amplitude. Loop phase
       margin from an envelope model. Long transients run outside CI. The
       second review below replaces the integrator (S1).
     - Pierce amplitude and startup benches and the record of the
       outside-CI transients. Not built yet, build order steps 9 and 10.
   * - R9
     - high
     - A 10 MOhm rppd bias resistor is 38,500 squares with about 1.8 pF of
       distributed capacitance. At 5 MOhm the margin already falls to 4.85.
     - A MOS pseudo-resistor biases XI. rppd is used only up to about
       1 MOhm.
     - Pierce margin bench with the bias element in place. Not built yet,
       build order steps 9 and 10.
   * - R10
     - medium
     - With 4 uS of start-up gm the margin is 5.32 with nothing else
       connected, and about 4.6 with the capacitors at wcs and a real bias
       element.
     - Start-up gm of at least 6 uS. The third review found that 300 nA
       cannot give it at 125 C and sizes the core instead (T6).
     - Pierce margin row. Not built yet, build order steps 9 and 10.
   * - R11
     - medium
     - Settling the bias at twice the critical value gives 95 mV at -40 C,
       which is under the 100 mV minimum.
     - A target of 200 mV, with the settled current derived from the
       large-signal relation.
     - Pierce amplitude row and the oscillator's part of the sizing report.
       Not built yet, build order steps 9 and 10.
   * - R12
     - medium
     - If the pair's true sigma were 2.2 mV, the locked 2.5 mV pair row over
       40 samples would fail about one run in ten.
     - Pair budget of at most 2.0 mV, which needs a gate area of at least
       25 um2 per device.
     - Built and signed off in step 1 by the locked row pair_offset_sigma.
       pair_n has four units of W = 5 um and L = 2 um per device, so W/L is
       10 and each device has 40 um2 of gate. The mismatch coefficient
       predicts sqrt(2) x 7 mV um / sqrt(40 um2) = 1.57 mV. The schematic
       Monte Carlo (signoff sim, 40 samples, tt) gave 1.55 mV, and the
       extracted run (signoff run signoff/arrays.toml, tt, -40 C, 3.3 V)
       gave 1.49 mV, against the 2.5 mV limit.
   * - R13
     - medium
     - The kit's LU.b passes an N+ shape when any part of it lies within
       20 um of a tie. A 60 um array whose inner units sit 18 to 30 um from
       the ring passes the deck and still breaks the rule as written.
     - Our own LU.b measurement, with a test case at 20.01 um. Inner tap rows
       or columns where an array exceeds 40 um. The wide-line spacing rules
       stayed with the kit's deck in sign-off. The plan now asks for our own
       measurement of them as well (A7 below).
     - Built in steps 1 and 2. Inner tap columns and rows are drawn for
       arrays over 40 um (mirror_n has one inner column, tall_nmos one inner
       row, and cross_nmos one of each, crossing). rocksalt.checks.rules
       measures LU.b, and LU.a in PMOS arrays, on every array in make test,
       with tests at 20.01 um and 19.99 um. The largest LU.b of any array is
       11.45 um (cross_nmos).
   * - R14
     - medium
     - ntap1 draws no nSD, and a closure check on the implant finds no shape
       on an ntap ring.
     - ptap rings are checked on Activ, pSD and Metal1. ntap rings are
       checked on Activ and Metal1, inside the NWell and with no pSD.
     - Built in step 2. rocksalt.checks.centroid checks a ptap ring on
       Activ, pSD and Metal1 and an ntap ring on Activ and Metal1 inside the
       NWell with no pSD. Its tests cut one ring edge for each kind, and the
       open_guard_ring fault of the arrays sign-off does the same in the
       tiler.
   * - R15
     - medium
     - With series = 2 the lower element of each position touches only the
       shared rail and an unlabelled inner node. Assigning elements by drain
       label then places 8 of 16 and fails a correct layout.
     - Join series elements at unlabelled two-terminal nodes and assign each
       chain by its labelled end. The swap fault is also run on a series
       case.
     - Built in step 2. The checker joins elements at unlabelled nodes
       shared by exactly two of them and assigns each chain by its labelled
       ends. Its tests pass series2_nmos clean and fail it swapped, and the
       swapped_units_series fault runs the swap on series2_nmos and
       series3_pmos.

The first plan also had the cap_cmim plates wrong. The plan now puts the
bottom plate on Metal5 and reaches the top plate through Vmim on TopMetal1,
with the per-label straps on those two layers. The capacitor tiler draws it
so, with each plate's track in a Metal4 channel between rows. The centroid
checker traces every top plate through Vmim and TopMetal1 and every bottom
plate on Metal5 to its label, and tests/test_cap_centroid.py fails a unit with
its Vmim removed, a cut track and two swapped units. LVS and DRC of load_caps
and the three capacitor cases pass in signoff/arrays.toml.

Views
-----

Build order step 7 gave the amplifier the views that the rest of a chip flow
reads. Each is covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - View
     - Source
     - Covered by
   * - LEF
     - views/lef/ota.lef from the LEF writer
     - signoff's lef check (a pin on its own net's metal, every other shape
       under OBS, the size) and its rebuilt check against each build, both in
       signoff/ota.toml
   * - xschem symbol
     - views/symbols/ota.sym from rocksalt.views.symbol
     - tests/test_symbol.py, which netlists tests/cases/ota_symbol.sch in
       xschem and compares the instance's node order with the `.subckt ota`
       line, and fails a symbol with INP and INN swapped
   * - behavioural model
     - veriloga/ota_tanh.va, compiled by openvaf in `make`, with the card
       veriloga/ota_tanh_tt.lib from rocksalt.views.model
     - the model_tracking row at tt over every temperature and supply, the
       doubled_kappa fault, which must fail it, and tests/test_model.py,
       which holds the compiled model to the hand calculation at 27 C and
       +-50 mV and checks that each grid point is used where it stands
   * - datasheet
     - doc/ota_datasheet.md from rocksalt.views.datasheet
     - tests/test_datasheet.py, and the datasheet names the sign-off run and
       commit of its figures

Corner crossings
----------------

Build order step 8 ran the amplifier's shortest benches on the extracted
netlist at the crossings of process, passives and temperature that the
specification's corners leave out, at 2.2 V and 3.6 V and at 10 nA and
100 nA (Wide-range amplifier, section Corner crossings). Every binding row
held at every crossing. The rows of our own at 10 nA and over the input
common-mode range held at every corner, temperature and supply, and are
binding. One case missed a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - PSRR at 1 kHz at Ib = 10 nA is 58.30 dB at ff MOS with res and cap
       at wcs, 125 C, 3.6 V, under the 60 dB of the psrr_db stretch row,
       which the specification sets at 100 nA (72.53 dB at the same
       crossing). Above the dominant pole the gain from INP falls tenfold
       with Ib, and the gain from VDD falls by 5.7 dB only.
     - low
     - None. The specification's row at 100 nA is met, and the design is
       not changed. The case is listed with its figure in the
       study:corner_crossings row of the pending list.
     - `signoff run studies/ota_crossings.toml --only spec -v`, run by
       hand and not in CI, at 8712494

Second review
-------------

A second review of the plan raised three more cases. They were found by
reading the plan and the specification, and none of them has been simulated,
because the block they concern does not exist yet. All three concern the
Pierce oscillator (the plan, section Pierce oscillator), which is build order
steps 9 and 10. Each row gives the rule that the design will follow.

.. list-table::
   :header-rows: 1
   :widths: 5 40 40 15

   * - Id
     - Case
     - Rule
     - State
   * - S1
     - Take the regulator amplifier at 10 nA (Gm of 0.13 uS) on a 100 pF
       integrator at 27 C and 200 mV amplitude. Gm/C is 1,300 per second.
       The sink's relative current changes by 27 per volt at its gate, the
       crystal gives 0.23 V per unit of relative current, and the rectifier
       slope is about 0.6. The integrator path is then about 5,000 per
       second against an envelope pole near 4 per second. The loop crosses
       over near 140 rad/s with under 2 degrees of phase margin before the
       rectifier's pole, and 45 degrees would need about 100 nF. The
       amplitude rings for about a second or never settles. Every pierce
       row can still pass, because the amplitude bench holds the integrator
       and the phase margin is only printed.
     - No integrating regulator on an on-chip capacitor. The regulator
       amplifier's output current goes into the diode side of the sink's
       1:N mirror, so that the crystal's envelope pole dominates the
       amplitude loop. The build fails when the phase margin of the
       amplitude loop is below 45 degrees at any corner.
     - The netlist (rocksalt.pierce) feeds the regulator's output current
       straight into the diode NS of the 1:32 sink mirror, with no capacitor
       on NS. The amplitude bench (rocksalt.benches.amplitude) prints
       phase_margin_deg from the three poles at all 45 conditions
       (doc/pierce.md, Results). The fault integrating_regulator
       (tests/faults/integrating_regulator.patch: the sink's diode off NS
       and 24 pF of load_caps on it) is an entry of signoff/pierce.toml that
       runs with --release only, for its cost. It is not caught: on the
       patched block neither end of the range settles and the bench fails
       without a phase margin (doc/pierce.md, Faults).
   * - S2
     - The amplitude bench holds the control node, drives XI and looks for
       zero regulator current. The held voltage fixes the sink and with it
       the core's mean current, and nothing requires the core to make up the
       crystal's loss at that amplitude. Suppose the core needs 400 nA to
       sustain the target and the other branches take 200 nA. The settled
       current is then 600 nA and misses the 500 nA limit. With the node held
       85 mV lower (one decade at 27 C) the core takes 40 nA, and the bench
       reports 240 nA and passes. amplitude_mv passes in the same way when
       the sink's range can neither sustain nor hold down that amplitude.
     - The amplitude bench also solves for the control voltage at which the
       core's large-signal negative resistance at the target amplitude
       equals Rm. It reports the amplitude and the supply current at that
       voltage, and it fails when no such voltage lies within the
       regulator's output range.
     - The netlist has no held control node, and the benches reach the block
       only at its ports. The amplitude bench solves -R(Im) = Rm with the
       regulator free, and prints the amplitude and the current from VDD at
       that point (supply_na at all 45 conditions, doc/pierce.md, Results).
       It fails when -R stays above or below Rm over the whole range.
   * - S3
     - The sink fixes the core's mean current I. As the amplitude grows, the
       mean of XI rises by (UT/kappa) ln I0(x), about 120 mV at x = 5. A
       weak-inversion PMOS rectifier on XI gains the factor I0(x) from the
       swing and loses the same factor to this shift, and its mean current
       or follower output then depends on I alone. With a fixed or replica
       bias on the reference rectifier, the loop regulates core current and
       the amplitude follows the crystal's loss. A bench that drives XI from
       a source with a fixed mean removes the shift, finds a crossing and
       passes.
     - The gate of the reference rectifier takes the low-pass-filtered mean
       of XI. The amplitude bench couples its sine into XI through a
       capacitor, so that XI keeps its self-bias.
     - The reference rectifier's gate is XF, the output of the second
       amplifier wired as a follower from XI onto 3 pF of cap_cmim, so it
       takes the low-pass-filtered mean of XI. The amplitude bench drives
       the motional branch's place with a current between XO and XI, so XI
       keeps its self-bias. The fault replica_reference
       (tests/faults/replica_reference.patch: the reference rectifier's gate
       on PB) has two entries in signoff/pierce.toml, on amplitude_mv and on
       loop_gain, which run with --release only, for their cost. Neither is
       caught cleanly: the amplitude stays inside its row where the bench
       solves, and the loop gain falls under 5 at one condition only
       (doc/pierce.md, Faults).

Review of the built arrays
--------------------------

The built arrays were tried with patterns that the project had never drawn
and with built GDS files changed as real faults would change them. Every such
pattern built and matched in LVS, but our own checks passed several broken
layouts, and one pattern broke the kit's Cnt.b rule. A1 to A7 are those
findings. A8 was found while the repairs were tried on random patterns, and
A9 and A10 while the tail block and the 1:4 mirror were built. Each row names
the test that fails on the checker or tiler as it was and passes on the
repaired one.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 27 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - A1
     - high
     - The centroid checker compared only centroids. DABBAD/DABBAD drawn
       for DABBAD/DBAABD passed, although every A unit sits beside a dummy
       and no B unit does. Rows exchanged, DAABBD/DBBAAD for DABBAD/DBAABD
       and ABABABAB for AABBAABB passed too. Neither LVS nor extraction sees
       such an edge mismatch.
     - Every extracted unit, after series joining, must lie within 0.01 um
       of a pattern position, and its device must be the label that the
       pattern text puts there. The tiler's own record of what it drew is
       not trusted. A missing, extra or misplaced unit or dummy fails.
     - test_swap_keeping_centroids_fails,
       test_interdigitation_against_pairs_fails,
       test_labels_recorded_by_the_tiler_are_not_trusted and
       test_unit_position_tolerance (0.011 um fails, 0.009 um passes). The
       row_labels fault of the arrays sign-off draws the second row with the
       first row's labels, and the checker prints "mirror_n: FAIL row 2,
       column 2 holds A where the pattern has B".
   * - A2
     - high
     - A tap without contacts counted as a tie. With the ring's Cont removed,
       mirror_n still read LU.b 6.4 um and its ring passed, where the nearest
       contacted tie is 33.8 um away.
     - Only tap Activ that carries Cont to Metal1 on the rail net is a tie,
       in LU.b, LU.a and the ring check. The ring fails where any side runs
       more than 1.0 um without such a contact.
     - test_uncontacted_tap_is_no_tie, test_tap_off_the_rail_is_no_tie,
       test_ring_without_contacts_fails, test_ring_metal_off_the_rail_fails
       and test_tie_gap_limit (1.005 um fails, 0.995 um passes). mirror_n
       with its ring contacts deleted now reads LU.b 33.84 um and fails.
   * - A3
     - medium
     - A ring with one corner square deleted passed, because its two sides
       still meet at a point and merge into one polygon with a hole.
     - The loop must also be closed when shrunk by just under half its
       width, so sides that meet at a corner only are open.
     - test_ring_with_a_corner_cut_fails and test_narrowed_ring_side. The
       ring_corner fault of the arrays sign-off deletes the lower left
       corner, and the checker prints "FAIL ring on Activ: open when
       shrunk".
   * - A4
     - high
     - A PMOS well without a tap passed. A 0.3 um moat cut in the NWell just
       inside the ntap ring left the units' well with P+ and no tie, and
       LU.a still read 5.0 um.
     - LU.a is measured per NWell polygon, to ties in that same well. A well
       that holds P+ and no tie fails.
     - test_moat_leaves_a_well_without_a_tie,
       test_lu_a_counts_ties_of_the_same_well_only,
       test_every_well_is_judged (both orders) and
       test_lu_a_far_corner_of_a_rectangle (20.01 um fails, 19.99 um
       passes).
   * - A5
     - medium
     - A PMOS cell with its NWell deleted passed LU, because its P+ source and
       drain were taken for substrate ties.
     - The figures an array must give follow from its unit device (LU.b for
       nmosHV, LU.a for pmosHV), and a missing one fails. Diffusion that
       touches a gate is never a tie.
     - test_pmos_without_its_nwell_fails, test_gated_diffusion_is_no_tie and
       test_nmos_cell_must_give_lu_b.
   * - A6
     - medium
     - An array with inner tap columns and rows broke Cnt.b where they
       cross, because both strips drew their own contacts through the
       crossing, 0.04 um apart. No case had both, so only sign-off DRC on an
       unseen pattern found it.
     - A tap column leaves out its contacts where a tap row crosses it, and
       the tap row's Via1 stops at the column.
     - test_crossing_tap_strips_keep_contacts_apart (NMOS and PMOS) and the
       cases cross_nmos and cross_pmos, which the arrays sign-off checks in
       DRC and LVS.
   * - A7
     - medium
     - The space beside a wide line (M1.e, M1.f, M2.e to M5.f, TM2.bR) was
       left to the kit's deck, which runs these rules only outside its
       precheck mode and finds wide lines by a sizing opening.
     - rocksalt.checks.rules measures the space from the rule text on every
       array and prints the least margin per layer (make check-wide).
     - tests/test_wide_lines.py, with a space 0.005 um inside each limit and
       one on it, runs of 0.995 um and 1.005 um, widths either side of each
       threshold and the 10 um branch. A neighbour whose facing edge steps
       inside the limit is one run (test_stepped_neighbour). The least
       Metal1 margin of any array is 0.385 um (mirror_n, mirror_p,
       series3_pmos and both cross cases).
   * - A8
     - high
     - An inner tap column shifts every position past it. In DDDABBA the gap
       chosen for it moved half of A and all of B, so the two centroids of a
       common-centroid pattern ended 0.6 um apart, and the checker failed
       the layout.
     - An inner tap goes only into a gap that moves the same share of every
       device of a common-centroid group. The gap nearest the even spread is
       taken, more taps are added while a run between taps exceeds 40 um,
       and a pattern with no such gap is refused with an error that names
       it.
     - test_balanced_gaps_of_an_offset_pattern,
       test_inner_tap_keeps_an_offset_common_centroid,
       test_gaps_that_leave_a_long_run_fail and
       test_common_centroid_with_no_balanced_gap_fails. The signed-off cells
       are unchanged.
   * - A9
     - medium
     - In the tail block the Via3 under xtop's VSS strap was deleted, and
       LVS still matched, because both rings tie the substrate and the
       extraction joins the two VSS nets through it. The array's ring then
       reaches the block's VSS only through the substrate.
     - LU counts a tie of a block only where its contacts reach the block's
       own VSS label on Metal5 in the top cell, through Via3, Metal4 and
       Via4, and not the arrays' Metal3 labels.
     - test_ties_cut_off_from_the_block_rail (23.6 um, fail). LVS alone
       does not catch this case.
   * - A10
     - medium
     - The 1:4 mirror at 2u x 10u is 79 um wide, and DBBABBD/DBBABBD has no
       column gap that moves A and B by equal shares, so the tiler refused
       it, although the array is only two rows tall and its ring keeps
       every unit within about 6 um of a tie.
     - Where no balanced gap can hold the taps, an array that is at most
       40 um the other way is drawn without inner taps on that axis. Arrays
       that have a balanced gap keep their taps, so no signed-off cell
       changed.
     - test_short_array_with_no_balanced_gap_needs_no_column,
       test_no_column_only_when_short_the_other_way and
       test_common_centroid_with_no_balanced_gap_fails, now on three rows.
       mirror_1to4_n reads lu_b_um = 4.4 in make check-lu.

Third review
------------

After the second review the plan changed in three places: the regulator
became proportional, blocks are assembled from primitives, and the space
beside wide lines became a rule that we measure ourselves. One more review of
the whole plan followed, worked by calculation through the parts that had
changed. A feasibility simulation of the Pierce core alone (kit models, ideal
capacitors, sink and bias resistor) was run alongside it, and the figures of
the two were checked against each other before the plan was fixed. No
requirement was eased. T3 and T4 concern the arrays and blocks of step 4, and
the other five concern the Pierce oscillator of build order steps 9 and 10.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 27 28

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - T1
     - high
     - The reference filter on the mean of XI adds a pole to the amplitude
       loop, and the phase-margin model had only two. At tt and 27 C the
       loop gain is about 12. With a 10 GOhm, 2 pF filter (tau_f of 20 ms)
       the margin is 41 degrees, and 29 degrees at ff and -40 C, while the
       two-pole model reads about 92 degrees for the same loop.
     - The margin is taken from three poles, with the filter pole lowered
       by the local loop that the mean shift of XI closes around the
       regulator. tau_f stays under about 4 ms at ff and -40 C. The
       amplitude bench measures tau_f and the hold pole with a small step,
       and the overshoot of the closed-loop transient is compared with the
       computed margin.
     - The amplitude bench fits the hold pole (VSIG less XI's mean) and the
       lowered filter pole (XF) from steps of 3% in Im and takes the margin
       from the three poles and the loop gain at all 45 conditions; the
       lowered pole reads 0.24 ms to 2.7 ms. The closed-loop transient at tt,
       27 C, 3.3 V (make closed-loop) shows an envelope overshoot of 0.28%
       beside a computed margin of 96 degrees (doc/pierce.md, Comparison with
       the closed-loop transient).
   * - T2
     - high
     - With the sink off, only leakage flows in the core, and XI and XO rise
       to within 0.1 V of VDD. Both rectifiers are then cut off and the
       regulator amplifier sees only its own offset. Where that offset is
       negative, in about half the dies, it keeps the sink off. The startup
       bench steps the supply with XI near 0 V and never reaches this state.
     - A floor current of about 1 nA flows into the diode of the sink's 1:N
       mirror, so the core always carries at least about 30 nA. The new
       locked row startup_off_ms starts from XI = XO = VDD with the
       regulator's offset at -3 sigma.
     - A floor of 1 nA from pierce_pbias flows into NS, so the core carries
       at least about 32 nA. The startup_off bench (rocksalt.benches.startup
       --off) starts from XI = XO = VDD with the sink off and the regulator's
       INN 5.7 mV (3 sigma) above VREF, at all 45 conditions. The fault
       floor_removed (tests/faults/floor_removed.patch) is an entry of
       signoff/pierce.toml that CI runs, on startup_off_ms. It is not
       caught: without the floor the block still starts from the sink-off
       state, 713.9 ms at worst, since the regulator's output still feeds NS
       there; it stands in signoff/pending (doc/pierce.md, Faults).
   * - T3
     - medium
     - The plan asked for our own measurement of the space beside wide
       lines but gave it no build step and no pending row. Had it never
       been written, nothing in sign-off or in the pending list would have
       shown it.
     - The measurement is scheduled with the repair of our own checks
       before the blocks of step 4, and proof:wide_line_spacing stood in the
       locked pending list until it ran.
     - Built with the repair (A7). ``python -m rocksalt.checks.rules
       --wide`` measures every built cell and prints the least margin per
       layer. ``make check-wide`` runs it within ``make checks``, which
       ``make test`` runs in CI. tests/test_wide_lines.py covers a space
       0.005 um inside each limit and one on it for every branch from M1.e
       to TM2.bR, widths and runs either side of their thresholds, the
       least of two pairs in both orders, a figure compared with a hand
       calculation in four rotations, and missing, truncated and garbled
       files, which fail. proof:wide_line_spacing has left signoff/pending
       because the measurement runs in CI.
   * - T4
     - medium
     - The amplifier block holds three mirrors whose ports have the same
       names, and four ptap rings. A checker that reads one array per GDS
       finds the labels repeated and more than one ring, and fails a
       correct block.
     - The checker takes each array instance of a block on its own,
       clipped to that instance's ring, and applies the instance's
       transform to its pattern metadata.
     - The tail block case tail_n (the cascoded tail as two arrays, each in
       its own ring) and its test in tests/test_blocks.py, in the block
       case of build order step 4.
   * - T5
     - medium
     - C1 and C2 are 12 pF cap_cmim arrays inside the Pierce block. A Metal5
       track of the block router across one of them shorts its bottom
       plate, and Via3 reaches neither plate.
     - The router treats the Metal5 and TopMetal1 of a capacitor array as
       blockages and joins its straps with Via4 and TopVia1. The wide-line
       space is kept beside every plate, and the LEF writer puts each pin on
       the layer of its strap.
     - DRC and LVS of the pierce block in its sign-off. Not built yet, build
       order steps 10 and 11. It stands in signoff/pending under ``pierce:*``.
       The capacitor arrays already put their pins on the straps' own layers
       (TopMetal1 for top plates, Metal5 for the rest), list Metal4, Metal5
       and TopMetal1 as blockages in their metadata, and keep 1 um between
       Metal5 plates, 0.4 um over the M5.f space (make check-wide).
   * - T6
     - medium
     - At 125 C, 300 nA gives at most 5.35 uS even in deep weak inversion,
       so the start-up gm of 6 uS from R10 cannot be reached. A single
       10u x 2u core device is in moderate inversion at 300 nA and leaves a
       margin of only 5.5 at ss and 125 C.
     - The margin row keeps its limit of 5. The core has a W/L of about 50
       (for example ten 10u x 2u units), which gives a margin of 6.7 at ss
       and 125 C with the capacitors at wcs, and the plan's table of the
       oscillator gives that figure.
     - The core is pierce_core, ten 10u x 2u units. The margin row holds on
       the schematic at all 45 conditions, 6.555 at ss, 125 C, 2.2 V with the
       XI pseudo-resistor's replica at 1 nA (signoff run
       signoff/pierce.toml). It stands in signoff/pending as
       pierce:spec:margin until the layout of build order step 11 exists.
   * - T7
     - medium
     - At the settled 200 mV the core's mean source-gate voltage is only
       0.2 V to 0.5 V, so XI and XO sit that far below VDD and not 0.7 V
       below it (R7). At 125 C the core's least source-drain voltage at the
       current peak is under 0.05 V, which compresses Gm1 below the Bessel
       relation.
     - The plan gives these levels, with the regulator inputs near VDD less
       0.1 V to 0.3 V. At the hot corners the sizing takes the figures that
       the amplitude bench measures instead of the Bessel relation alone.
     - At start-up the bench reads XI 0.34 V to 0.71 V below VDD and the
       rectifier sources 0.09 V to 0.15 V (VSIG) and 0.16 V to 0.26 V (VREF)
       below VDD. The amplitude bench measures the settled amplitude, supply
       and loop gain at every condition with the block's own levels, and no
       Bessel figure enters a row (doc/pierce.md, Results).

The same simulation agreed with the plan's other figures for the oscillator.
The critical gm was 0.65 uS (0.76 uS with the capacitors at wcs), including the
core's own capacitance. The settled core current at 200 mV was 60 nA to 92 nA
over every corner. A proportional loop gain of 10 to 30 spread the amplitude
from 159 mV to 268 mV, and at a margin of 6.7 the oscillator started from
noise in about 0.5 s.

Fourth review
-------------

A fourth review of the plan worked the oscillator's benches through by
calculation, once they were to reach the block only at its ports. Its cases
U1 to U5 concern the amplitude, phase-margin and startup benches of build order
step 10, second part. The netlist of the first part already answers U4.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 27 28

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - U1
     - high
     - The large-signal resistance is steep only within about 10% of the
       solution in Im and flat outside it, so a secant from the ends of the
       regulator's range never settles.
     - A bracketing solve on log Im that fails when the bracket is not within
       1% after a fixed count of points.
     - rocksalt.benches.solve brackets on ln Im by Illinois regula falsi from
       the two ends of the range (0.30 uA and 1.30 uA, about 100 mV and 400 mV
       at XI), keeps every point inside the bracket and fails when the
       bracket is not within 1% after 10 points or when the ends give one
       sign. tests/test_bench_solve.py runs it on step-shaped figures from
       both ends, rising and falling, with a crossing just inside and just
       outside the range, and with too few points, which fail. The amplitude
       bench settles 7 to 19 points a condition at all 45 conditions, its
       two steps included.
   * - U2
     - high
     - Settling windows shorter than the lowered filter pole agree while a
       point is still far off, and long filters make the benches too slow for
       CI.
     - Windows at least as long as the lowered pole, one run per condition,
       and tau_f near 0.3 ms.
     - A point settles when two successive windows agree: R within 1% (of Rm
       where R is smaller), the amplitude within 1% and XI's mean within 1%
       of the amplitude or 1 mV. Windows start at 20 cycles (0.61 ms) and
       widen to the fitted lowered filter pole; the bench prints settled = 0
       when a point the figures use had windows shorter than that pole, and
       the row amplitude_settled holds it at 1. The solve and the steps are
       one uninterrupted transient a condition. At the plan's tau_f the
       bench measured a lowered pole near 1.5 ms and 50 to 110 core-seconds a
       condition, so the filter now runs at 12 nA on 3 pF and the XI
       pseudo-resistor's replica at 1 nA (doc/pierce.md, Circuit); the
       lowered pole reads 0.24 ms to 2.7 ms, and the windows widened past
       their 0.61 ms where it was longer. The configuration's core-minutes,
       over the 40 of its share, are in doc/pierce.md, Cost.
   * - U3
     - high
     - With the reference rectifier on a replica bias, the amplitude still
       lands inside its row, and only the loop gain shows the fault.
     - A row of our own on the loop gain, at 5 or more, with a second S3
       fault entry that must fail it.
     - The row loop_gain (at least 5) judges the slope of ln(-R) against
       ln of the amplitude between steps of +3% and -3% in Im around the
       root, at all 45 conditions. The fault replica_reference has two
       entries, on amplitude_mv and on loop_gain, which run with --release
       only; the loop gain stays at 4.84 to 42.7 under it, not at the Bessel
       slope (doc/pierce.md, Faults).
   * - U4
     - high
     - A pseudo-resistor with its gate at zero drive conducts by leakage,
       which rises by 10^4 to 10^5 from -40 C to 125 C.
     - Both bias elements follow UT/I from a replica of the block's own bias,
       and tau_f stays near 0.2 ms to 0.5 ms.
     - The XI pseudo-resistor's gate sits on a replica diode at 1 nA, so it
       is UT / 1 nA, 20 MOhm to 34 MOhm by hand. The filter is the amplifier
       as a follower at 12 nA, whose time constant follows UT/I. The row
       omega_tau_f (at least 8) judges XI's fundamental over XF's at the
       solved point, which is what the reference gate carries, at all 45
       conditions; the margin row holds at 125 C (doc/pierce.md).
   * - U5
     - medium
     - A step applied at the ports already shows the lowered filter pole, and
       a sine switched at a current zero shifts the mean of XI.
     - The fitted pole is used as it is, Im changes at a current peak, and
       the bench fails when the mean of XI moves by more than 1 mV in the
       first cycle after a change.
     - The fitted lowered pole enters the margin as it is. Im changes over
       one cycle of a raised cosine centred on a current peak, and the row
       drive_kick (at most 1 mV) judges the shift of XI's mean that the
       drive's own charge leaves at each change of 10% or less.
       tests/test_bench_driven.py shows 0.1 mV or less at a peak and 1.6 mV,
       a third of the step's, at a current zero on a linear stand-in. The
       block's own response moves XI's mean by up to 0.8 mV to 10.1 mV a
       condition in the first cycle after a change of 10% or less, which a
       1 mV gate on XI's whole move would fail; the bench prints it as
       xi_first_cycle_mv and judges the drive's part alone (doc/pierce.md,
       Benches).
