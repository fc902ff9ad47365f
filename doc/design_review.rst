Design review
=============

The first round of review, of the plan before any design work, found R1 to R9,
and a further reading of the plan and the specification found D1 and D2. The
second round, the review of the groups, checks and router (steps 2 and 3),
found G1 to G4. The third round, the review of the bias block at schematic
level (step 4), found B1 to B4, and the fourth, of the bias block as built and
the layout plan (steps 4 and 5), found C1 to C4. This table keeps each finding, what was done
about it and the test or run that covers it. A test that belongs to a later
step of the plan is named with that step, and the pending list carries it
until it exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ngspice drops the card's TC of res_xhigh_po, whose body is an expression.
       One 0.69 x 150 um resistor passes 4.22676, 4.22672 and 4.22700 uA at -40,
       27 and 125 C in the combined library, so every sign-off run sees a flat
       resistor while silicon falls by about 0.25 %/K.
     - critical
     - The locked tempco row stays. Our binding row ``tempco_card`` holds the
       same 15 % with every res_xhigh_po body scaled by the card's TC, and the
       core is centred between both.
     - ``tests/test_resistor_tc.py`` compares one resistor with the card's
       TC at the three temperatures. It fails while ngspice drops the TC and is
       listed as a miss. Our run of it read 2.11338, 2.11336 and 2.11350 uA at
       1 V, half the figures of the failing case, which fit 2 V or two
       resistors. The flatness is the same. The chosen core's resistor is
       res_high_po, and a second case there holds a 0.69 x 150 um
       res_high_po to its card's TC within 0.5 % at -40 and 125 C, which it
       meets. ``tempco_card`` comes with the block (steps 4 and 5).
   * - R2
     - A core that never starts passed the start-up rows, because t90 was taken
       against the same run's final value, which was its own leakage.
     - critical
     - The locked rows measure against a running-state operating point at the
       same corner, temperature and VDD, print 50 for a channel that is not up
       50 us after the ramp, and print nothing below 1 uA. Benches set
       ``rshunt``.
     - ``tests/test_bias_startup.py`` tests the t90 post script
       (``levrik/bias/t90.py``): a flat 1 pA trace reads 50, a crossing at
       25 us reads 25, a trace above 90 % at the ramp's end reads 0, and a
       missing or garbled file fails. The block with no start-up,
       ``tests/cases/bias_blocks/no_startup.spice``, reads 50 on both ramps
       and from the stuck state at tt, 27 C, 3.0 V, and 1.9e-6 as
       ``min_ratio``. Both start-up fault entries come with the layout in
       step 5.
   * - R3
     - The cascode bias makes a second zero-current state. A start-up that
       senses the core's gate voltage left the core at 30 pA at fs, -40 C, 3.0 V
       with the 1 us ramp.
     - critical
     - The start-up senses core current and pulls the cascode gates to their
       running side while it injects, sized at fs, -40 C, 3.0 V, 1 us ramp.
     - ``startup_stuck`` from the stored stuck state by ``.ic`` and the
       startup bench run at every corner, sf and fs among them, at -40, 27 and
       125 C and 3.0 and 5.5 V, on both ramps. On the schematic the worst
       figures are 11.13 us (ss, 125 C, 3.0 V, 1 us ramp), 0 us on the 1 ms
       ramp, and 4.09 us from the stuck state (sf, -40 C, 3.0 V). A start-up
       that senses the mirror's gate voltage, kept as
       ``tests/cases/bias_blocks/gate_sensing.spice``, reads 50 from the stuck
       state at fs, -40 C, 3.0 V.
   * - R4
     - With the kit's threshold coefficients the mismatch budget did not close.
       A distribution hung on the core's PMOS gate gave 2.34 % in 40 samples.
     - major
     - The distribution has its own PMOS diode at about 0.35 V overdrive, about
       200 um2 per output and 100 um2 per slice mirror device (0.84 % in all).
     - Step 4: ``python -m levrik.bias.mismatch``, our two-device Monte Carlo
       with 200 pairs a case, measured 8.215 and 12.685 mV um at 100 um2, each
       within its 95 % interval of the kit's 8.2 and 12.0. The hand sizing
       gives 0.729 % with them. The sizing that fits the groups into the
       plan's area (commit e029531) gives 0.769 %, and the mc row read 0.688 %
       on its schematic. The mc bench with 40 samples comes with the
       block's schematic.
   * - R5
     - The device cells could not pass LVS alone. Their bulk was a bare well or
       substrate that no metal reached.
     - major
     - Every primitive draws its own bulk tap strip labelled B on met1, with the
       dummies strapped to it. Groups leave it out and use their ring.
     - ``signoff run signoff/library.toml``, LVS clean for every cell.
   * - R6
     - The supply budget left out the start-up circuit. A long-L PMOS pull-up
       drew 7.9 uA at fs, -40 C and 5.5 V.
     - minor
     - The start-up draws under 0.5 uA once the core runs, at 5.5 V and any
       corner.
     - Step 4: the idd row at 5.5 V over all corners and temperatures, with the
       start-up branch current printed beside it.
   * - R7
     - The 5 V PMOS at L = 2 um changes bin, and at ss its output conductance
       broke the supply row (+12.2 % from 3.0 to 5.5 V).
     - minor
     - PMOS lengths stay at 3 um or more. The hand code computes the supply
       figure at all five corners, and crossings run at sf and fs.
     - The hand analysis gives the core's change from 3.0 to 5.5 V at the
       five corners, +0.63 % at most, with every PMOS at 4 um or more, and the
       supply row holds at 0.55 % on the schematic at every corner.
       ``tests/test_pmos_output.py`` runs a core mirror leg at 4 and 2 um over
       the five corners, and the supply command on the block and on a copy
       with the core's mirror at 2 um. Only ss at 2 um breaks the row (22.96 %
       at -40 C), and the cause is substrate current at the PMOS cascode's
       drain, not the mirror device's output conductance. With the mirror
       drawn in 2.5 um fingers (commit e029531) the 2 um copy still breaks it,
       at 2.48 %. The crossings run
       (``make crossings``) holds every row at sf and fs cold and hot.
   * - R8
     - The placement checker found devices by drain net only, so a resistor
       array had none and a swap of its units went unseen.
     - minor
     - Resistor bodies are units, units in series are joined, and a group with
       no device is an error.
     - Step 2: ``tests/test_placement.py`` with the cases in
       ``tests/cases/placement``. ``resistor_abba`` (an ABBA pair with its end
       dummies) passes, ``resistor_abba_swapped`` is rejected by 1.62 um in x,
       ``resistor_aabb`` and ``resistor_bbaa`` give offsets of opposite sign,
       and ``error_empty_cell`` and ``error_no_device`` are errors.
   * - R9
     - CI time counted a third of the start-up runs, about 25 minutes on two
       cores before DRC, LVS and fault builds.
     - minor
     - Limit the time step only after each ramp, rebuild only what a fault's
       patch touches, step dcsweep at 0.25 V above 3.0 V, print each bench's
       time.
     - Covered. The clean-clone CI run of commit 9e86107, on two cores with
       an empty home folder, took 21 min 15 s with the extracted block and
       its six faults, of which the bias spec check took 455 s and its faults
       400 s. Each fault's build remakes only what its patch touches, and
       ``.ci/run`` prints each bench's time.
   * - D1
     - No row looks at the four bias voltages or at the 2 uA value. A slice
       whose VBPC is 0.4 V high at 3.0 V and -40 C starves the amplifier while
       every current row passes, and a block sinking 1.2 uA passes too.
     - major
     - Rows of our own: ``sink_nominal`` (1.8 to 2.2 uA at tt, 27 C), and
       ``replica_headroom`` and ``replica_current`` on a stated folded-cascode
       replica driven by each channel's four pins. The bias block design notes
       state which amplifier device each pin drives.
     - Step 4: the sink and replica benches, over corners, -40 to 125 C and
       3.0 and 5.5 V. Listed as pending until then.
   * - D2
     - The planned dcsweep bench had only sweeps and the running state. Each
       sweep step starts from the last solution, so a second stable state at
       5.5 V and -40 C would never be visited, and ``startup_stuck`` had no
       temperature or supply list.
     - major
     - dcsweep also solves operating points from the zero-current state at each
       VDD from 3.0 to 5.5 V and takes them into ``min_ratio``.
       ``startup_stuck`` runs at -40, 27 and 125 C and 3.0 and 5.5 V.
     - The dcsweep bench solves each zero-current point in time from the
       stored state (design review C1), and ``startup_stuck`` runs at -40, 27
       and 125 C and 3.0 and 5.5 V. Both hold on the schematic.
   * - G1
     - A slice's NMOS mirror sits in its own p-tap ring on VSS inside the
       slice's p-tap ring on VSS. With the mirror's ring dropped, the ring check
       as planned would find the slice ring closed and contacted around the
       mirror and pass, and LVS sees both rings as the substrate.
     - major
     - Rings are matched to drawn loops one to one. Each ring takes the
       innermost loop of its kind that holds its devices, no two rings claim
       one loop, and a cell with fewer loops of a kind than its floorplan file
       names fails.
     - Step 2: ``tests/test_rings.py`` with the cases in
       ``tests/cases/rings``. ``nested_group_dropped`` and
       ``nested_group_dropped_outer_first`` (the inner ring dropped, with the
       rings in either order in the floorplan file) and ``nested_outer_dropped``
       fail with the dropped ring reported missing, while ``nested`` and
       ``nested_outer_first`` pass.
   * - G2
     - The ring generator labels its own met1 VSS inside a slice. With the vias
       from slice 2's VSS strap to its ring left out, the check would find a
       closed, contacted loop labelled VSS and pass, and LVS would match
       because Magic joins every p-tap to the substrate. The ring then reaches
       VSS only through 4.4 kOhm/sq p-well and collects nothing.
     - major
     - In a block, nets are named only by the top cell's pin labels, and a
       ring's met1 must reach its pin through metal and vias, never through
       tap or well.
     - Covered. Our own fault ``ring_strap_cut`` in the block leaves out the
       via stack between slice 2's NMOS ring and the VSS route, and the ring
       check fails it ("ring slice2_nmos: on net (none), not VSS"), while LVS
       still matches.
       The ring check of step 2 already fails the ring as on the wrong net in
       the cases ``strap_cut``, ``own_label_strap_cut``,
       ``nested_own_label_strap_cut`` and ``label_on_tap_island`` of
       ``tests/cases/rings``.
   * - G3
     - The placement checker as planned could not name the devices of stacked
       or cascoded groups. A gate over the model's 20 um drawn as two gates in
       series leaves unlabelled middle nodes, so each lower gate becomes a
       device of its own. In a cascoded mirror the mirror drains reach
       unlabelled cascode sources, and comparing the cascode row with the
       mirror row rejects a correct group by a row pitch. A resistor array's
       end dummies, both ends on the bulk, become two devices five unit
       pitches apart.
     - major
     - Devices are keyed by their nets, labelled or not. Gates in series on one
       gate net through an unlabelled node are one device, dummies of both
       kinds are left out, and centroids are compared within each matched set
       of the floorplan file. The generators refuse gates over 20 um until a
       stack is needed.
     - Step 2: ``tests/test_placement.py`` with the cases in
       ``tests/cases/placement``. ``cascode_abcddcba`` and ``resistor_abba``
       pass, ``cascode_row_swapped`` and ``cascode_mirror_row_swapped`` are
       rejected by 12.87 um in the swapped row alone, and ``stack_abba`` and
       ``stack_split`` join two gates in series into one device. The device
       generators refuse a gate longer than 20 um, and ``tests/test_mos.py``
       checks l = 20.005 um (refused) next to 20 um (accepted) for both
       polarities.
   * - G4
     - Equal route length does not give equal source drop. An ABBA mirror with
       two fingers a unit has five source columns, and the two end ones feed
       one finger while the inner ones feed two. With equal branches of
       resistance R the column drops are Ri, 2Ri, 2Ri, 2Ri and Ri, so A's
       fingers see 1.5Ri on average and B's 2Ri. With R near 40 ohm and
       50 uA a finger that is 1 mV, or 0.5 to 1 % of current, and PMOS
       contacts make it about three times worse. A narrow padded branch of the
       same length also has twice the squares of a wide one.
     - major in the library, minor in the block
     - The router gives each end column twice the branch resistance of an
       inner one, and paths are matched in squares per layer and in vias and
       contacts. The route check holds the mean source drop of every matched
       device (path resistance times the fingers its column feeds) equal
       within 1 %.
     - Step 3: ``tests/test_routes.py`` with the cases in
       ``tests/cases/routes``. ``narrow_branch`` is rejected by 1.81 squares
       on met2, ``end_columns_inner_branch`` by a mean source drop 32.3 %
       apart, and ``end_column_inner_branch_left`` by two mcon cuts. The
       library's mirror and pair cells pass the route check, and
       ``tests/test_route_report.py`` compares their end and inner source
       paths with Magic's extraction of nfet_mirror_abba.
   * - B1
     - The zero-current checks as planned pass a block that sticks. A start-up
       that senses the core's gate voltage sticks at fs, -40 C and 3.0 V with
       the core gate at 1.045 V and the cascode gate at 2.61 V (R3). Sweeping
       up from 0 V and back, that start-up injects at low VDD and the sweep
       follows the running branch, so ``min_ratio`` reads near 1. An ``.ic``
       that puts the core gate at 0 V lets it inject and pass
       ``startup_stuck``, and with ``uic`` on an extracted netlist only the
       named piece of each cascode-gate net starts high.
     - critical
     - The stuck state is solved once on a copy of the block's schematic with
       the injector removed, and kept in ``tests/cases``. ``startup_stuck``
       starts from it by ``.ic`` without ``uic``, and dcsweep uses it as the
       ``.nodeset`` of its zero-current operating points at every VDD from
       3.0 to 5.5 V in 0.25 V steps.
     - Covered, with the stuck state solved as C2 has it.
       ``tests/cases/bias_stuck/states.toml`` holds it at every VDD from 3.0 to
       5.5 V in 0.25 V steps. ``startup_stuck`` starts from it by ``.ic``
       without ``uic``, and dcsweep runs a 200 us transient from it at each of
       those supplies. The gate-sensing start-up of R3,
       ``tests/cases/bias_blocks/gate_sensing.spice``, reads 50 in
       ``startup_stuck`` and 1.9e-6 as ``min_ratio`` at fs and -40 C.
   * - B2
     - A slice takes VBNC from a diode fed by its local VBP leg, and that
       leg's NMOS sink is cascoded by VBNC itself. With VBNC at 0 V at
       power-up every leg of the slice is off, the input node rises toward VDD
       and the sink stays at leakage. The start-up senses only the core's
       current, sees the core running and stops.
     - major
     - Every leg that sets a cascode gate, in the slices and in the
       distribution alike, is fed from a copy with no cascode, which conducts
       hard in the stuck state. The stored stuck state holds every cascode
       gate of the block on its blocking side.
     - The block schematic feeds every cascode-gate leg from a copy with no
       cascode. ``schematic.check`` refuses a sizing that does not, and
       ``tests/test_bias_schematic.py`` shows ``slice1_pn`` refused once it is
       fed through a cascode of its own. The start-up benches judge three
       slice cases failing in ``tests/test_bias_startup.py``. The case fed
       through a cascode has no running state in its first channel, so every
       start-up and zero-current figure goes unprinted and the rows stay
       unmeasured. The review's own case, VBNC's diode fed by a PMOS copy on
       VBP, reads 50 in ``startup_stuck`` and 7.5e-5 as ``min_ratio`` in the
       slice it is drawn in, slice 1 or slice 3, and the other channels start.
       ``schematic.check`` passes that case, since the copy's source is on
       VDD, and its test is listed as a known miss.
   * - B3
     - Under a layout fault only nets labelled in the top cell can be probed,
       and the top cell labels only pins. The start-up bench's running-state
       reference uses nodesets on the core's inner nets, so under the patch
       it either errors, which is no catch, or falls to the zero state and
       prints no t90. The expected 50 never appears. Were the opened device a
       PMOS injector, ``rshunt`` would pull its gate to 0 V and it would
       inject all the time, so the faulty block would pass both rows.
     - major
     - The core's gate and cascode-gate nets are labelled in the top cell,
       ``signoff extract`` must show the names surviving the patch, and the
       benches a layout fault runs read only those names. The opened gate is
       the start-up's NMOS injector or its NMOS enable, so 0 V on it means no
       injection.
     - Covered. The block labels every net in its top cell, the probe nets
       among them (``dist_a0`` on the distribution group's own track), and
       ``tests/test_bias_layout.py`` shows every pin and probe net surviving
       ``signoff extract``. The benches read only those names, the pins and
       their own sources. The ``startup_gate_open`` fault opens the NMOS
       injector's gate in the layout, and both start-up rows fail on it at
       -40 C and 3.0 V. At 27 C and 3.0 V the extracted block still starts on
       its cascode pull-downs (29.56 us and 0), so the test of that point on
       the layout fails and is listed on the pending list, and its twin at
       -40 C reads 50 for both ramps.
   * - B4
     - A step 4 deck would read the core and distribution branch currents and
       M2's gm as ``@m...[id]`` and ``[gm]`` on schematic devices. Extraction
       renumbers the devices, so at step 5 the supply and hand rows void at
       every corner, and CI fails because both were met on the schematic.
     - moderate
     - Supply and hand are command benches. They find devices in the netlist
       by their terminal nets and sum over units and fingers, or take the core
       current from the voltage across the labelled resistor.
     - Covered. ``supply`` and ``hand`` are commands of
       ``python -m levrik.bias.benches`` that find M2 and the distribution
       diode by their terminal nets and sum over what they find.
       ``tests/test_bias_commands.py`` runs both on the schematic and on a
       copy written as Magic's extraction writes it, with the devices
       renumbered in a shuffled order, half the transistors turned round,
       the inner nets renamed, every terminal on a pin or probe net moved
       onto a piece of its own, and dummies added. The figures agree within
       0.01 points.

   * - C1
     - The zero-current check could not fail. A copy of the block with its
       leak stack cut off ``startup_en`` stays at 3.6 pA in every sink after a
       1 us ramp, yet its DC sweeps follow the running branch, and operating
       points from a ``.nodeset`` of the stuck state converge to the running
       state, so ``min_ratio`` read 1.00.
     - major
     - Each zero-current point is solved in time, as a 200 us transient from
       the stored stuck state by ``.ic`` without ``uic``, read at its end. The
       DC sweeps stay.
     - The dcsweep command (``python -m levrik.bias.benches dcsweep``) runs
       those transients at every VDD from 3.0 to 5.5 V in 0.25 V steps beside
       the sweeps up and down. On ``tests/cases/bias_blocks/no_startup.spice``
       at tt and 27 C the sweeps still read 1.00 and the transients
       1.9e-6, so ``min_ratio`` fails. The block itself reads 0.9996 at
       worst.
   * - C2
     - The stored stuck state, solved with only the injector removed, was not
       blocking. The enable stayed high, the cascode pull-downs conducted, and
       ``core_pc`` and ``dist_pc`` sat at 0.198 and 0.094 V at tt, 27 C and
       3.0 V.
     - major
     - The stuck state is solved with ``startup_en`` held at VSS, at each VDD
       that a bench starts from.
     - ``python -m levrik.bias.stuck`` solves it on a copy of the schematic
       whose enable a 0 V source holds at VSS, by a 1 ms ramp and 300 us more
       at tt and 27 C. ``tests/test_bias_startup.py`` holds every stored
       state with ``core_pc``, ``dist_pc`` and each VBPC within 0.6 V of VDD,
       ``core_nc``, ``core_nh`` and each VBNC under 0.6 V and every sink under
       1 nA, and solves the 3.0 V state again to compare it within 20 mV. The
       stored sinks sit at 3.6 pA.
   * - C3
     - With ngspice's trapezoidal method the sink alternated between 1.665 and
       2.282 uA from step to step at ss, -40 C, 3.0 V, so every other sample
       lay under 90 % and t90 read 50 on a running block.
     - major
     - Every start-up, stuck and fault deck sets ``method=gear``.
     - ``benches/startup_settings.spice``, which the startup deck and the
       stuck-state and zero-current commands include, sets gear and
       ``rshunt``, and a test checks it. The t90 post script also reads a
       trace through a 1, 2, 1 average of neighbouring samples, and a test
       with a trace alternating by 15 % around 95 % of its running state reads
       the time it settled. The startup deck run once with the trapezoidal
       method at ss, -40 C, 3.0 V alternated between 95.1 and 104.9 % of the
       running state and read 8.14 us, against 8.23 us with gear (the bias
       block design notes, Start-up).
   * - C4
     - With only the injector's gate at 0 V the cascode pull-downs still start
       the core at 5.5 V, so the gate-open fault reads 8.7 us there.
     - minor
     - The fault stays the injector's gate. Its test runs at 3.0 V and 27 C.
     - Covered. ``tests/cases/bias_blocks/injector_open.spice`` prints 50
       for both ramps at tt, 27 C and 3.0 V in ``tests/test_bias_startup.py``,
       and 8.71 us and 0 at 5.5 V, as the review found. The two ``[[fault]]``
       entries, ``startup_gate_open_fast`` and ``_slow``, fail their rows on the
       layout at -40 C and 3.0 V. On the layout the pull-downs also start the
       block at 27 C and 3.0 V, which the listed miss of
       ``tests/test_bias_layout.py`` records.
   * - S1
     - A SINK pin on a PMOS diode from VDD fails the supply row at hot, fast
       corners.
     - minor
     - The notes ask for a fixed pin voltage.
     - The bias block design notes, Sink value.

The same reviewer measured two figures that the plan records with the third
round. ngspice does apply the TC of res_high_po, and 100 um of 0.69 um reads
46.28 and 50.53 kOhm at -40 and 125 C, or +0.514e-3/K. A stacked core with
M1a's body on its source at 2.53 V, under a PMOS low-voltage cascode, is tight
but works with ideal cascode bias at fs, -40 C and 3.0 V. These are the
reviewer's figures, not runs of ours.
