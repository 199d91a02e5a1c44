Design review
=============

These tables tie every failing case that a review of the power-unit array
found to the fix that the design carries and to the test or run that must show
the fix works. A case is closed when that test or run exists and passes. Use
the last column to see what still has to be built before a case can close.
Nothing in the tables has been run unless that column says it exists.

The first and second reviews read the plan (*embgrid architecture*) against
the specification table. The third measured the landed central cell by second
simulations and read the revised plan (*Design review of the power-unit array
plan*, Review of the central cell and the revised plan).

First review
------------

The nine findings of *Design review of the power-unit array plan* are
summarized here. Their fixes are part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A parked unit held ``out``, ``midp`` and ``midn`` at VMID. MP1 and MN1
       then sat at exactly 1.2 V drain to source and the parked cascode gates
       at 1.2 V plus the top-plate ripple, so the row passed only through
       rounding and solver tolerance.
     - high
     - A parked unit holds ``out`` at VPARK (VMID + 0.15 V) through MP2 and CP,
       with MN2 off and ``midn`` clamped to VMID. Every pair that carries ripple
       keeps 0.15 V of margin. Stress is printed to 0.1 mV from runs at reltol
       1e-4 or finer, and ``stress_dynamic_vrms`` reports the pairs with AC
       content.
     - Not built yet. The ``pa`` bench at codes 64, 63, 32 and 0 and the stress
       measure test in which 1.20006 V fails are still to be written.
   * - 2
     - When EN moved, the low-side state net switched tens of picoseconds
       before the shifted high-side net, and a cascode saw 2.4 V gate to drain
       in the gap. Stress was judged in steady windows only.
     - high
     - The carrier is gated off before the state nets move and released after
       they settle, and the state and enable paths are matched. Stress is the
       largest rms over every one-period window through steady states and
       transitions.
     - Open. The unit bench (``benches/pa_unit``) runs an enable and a
       disable at every corner with the sliding stress measure. It misses the
       limit at tt and ``fast_cold`` (figures on the *Power unit* page, rows
       ``pa_unit:bench:*`` in ``signoff/pending``). The ``pa`` transitions
       come with the ``pa`` bench.
   * - 3
     - The simulation budget allowed far too little time per ``amam`` run for
       an array of about 2,000 devices, and Magic's netlist keeps one
       transistor per finger, which triples the count.
     - high
     - The staircase starts settled at code 8 with two settle periods and one
       measured period per code (at most 72 ns, largest step at least 10 ps).
       ``pa`` runs at most 15 ns and Monte Carlo uses three samples. The
       benches run on the project's KLayout extraction with fingers kept as
       ng. Seconds per simulated ns are measured once the extracted array
       exists.
     - Not built yet. The short against long staircase and 10 ps against
       1 ps comparisons need the ``amam`` bench, and the CI time of each run
       is recorded once the benches exist.
   * - 4
     - With the high-side drivers on VDDPA, the MP1 gate charge was counted as
       drain power and the drain efficiency fell well short of the plan.
     - high
     - The high-side drivers and shifters get their own rail VDRV. Drain
       efficiency counts VDDPA alone, and the total over every supply is
       reported beside it. The sizing module builds the budget from kit
       charges and simulated Ron, with driver chains tapered at a fan-out of
       about 4.
     - ``test_budget_against_resistive_load`` in ``tests/test_sizing.py``
       holds the sizing budget to a resistive-load hand calculation.
       ``eff_drain_pct`` and ``eff_total_pct`` are not built yet because the
       ``pa`` bench does not exist.
   * - 5
     - With EN high and LO stopped, ``out`` rests at a rail and the off
       cascode exceeds 1.2 V at fast_cold. At power-up with VMID late, the
       high-side devices hold 2.4 V.
     - high
     - Units are parked before LO stops, and VDRV, VMID and VPARK come from
       the VDDPA regulator and track it. A carrier-loss detector that parks
       the units by itself is not built and stays listed.
     - Not built yet. The ``pa`` case that parks every unit and then stops LO,
       and the power-up ramp outside CI, are still to come.
   * - 6
     - The ``double_unit_cap`` fault named no unit. A doubled unit on EN[0] to
       EN[7] or on EN[63] escapes both AM-AM rows.
     - medium
     - The patch doubles the unit on EN[31], which the step row catches. The
       escapes follow from the specification's code range and are stated in
       the datasheet.
     - Not built yet. The fault and the AM-AM measure tests on synthetic
       curves for units 0, 31 and 63 come with the ``amam`` bench.
   * - 7
     - The formula (2/π)(n/N)·VDD gives the array's open-circuit voltage, but
       it was compared with the top plate, which carries the reactive drop of
       the loop.
     - medium
     - ``formula_ratio`` compares the mean of the 64 bottom-plate fundamentals
       with the formula, per code, after the Ron drop that the sizing module
       predicts. The AM-AM fit is made at the RF output.
     - Not built yet. ``formula_ratio`` at three codes against the sizing
       module needs the ``amam`` bench.
   * - 8
     - The supply mesh was sized for about half the real average current and
       for no edge peak, and a capacitance-only extraction has no wire
       resistance to show it.
     - medium
     - VDDPA and VSSPA are sized for 80 mA average and 0.4 A peak under the
       kit's current-density rules, and VMID for 16 mA each way.
     - Not run yet. The ``rc`` extraction outside CI, with the drop at full
       code, needs the 64-unit array.
   * - 9
     - Magic treats any p-region over nBuLay as isolated, so a tub with an
       open or missing NWell ring passes signoff's DRC and LVS.
     - high
     - The layout check fails on an open or missing NWell ring around any
       nBuLay tub. The project also runs the kit's KLayout LVS, which needs
       the closed ring, with an M-prefixed copy of the schematic.
     - The layout check and its cases with an open ring and with no ring are
       not written yet. The kit's KLayout LVS runs on every cell in ``make``
       (``embgrid/views.py``) and matches. ``tests/test_open_tub_ring.py``
       opens the NWell ring of the MN2 tub in a copy of ``pa_stack``
       (``tests/cases/open_tub_ring/plant.py``), and the kit's LVS fails on the
       copy with ``midn`` joined to VSSPA while it matches the clean cell.

Second review
-------------

The second review read the plan and the specification for failures in
sequencing, bias and power-up. Nothing in it was simulated. Each of its four
cases was checked here against the plan as written, and all four hold. The
rules are given in full on the *Power unit* page (Sequencing and power-up).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Rule adopted
     - Test or run
   * - 1
     - The plan allows EN to change at any time while LO is low. If EN falls
       at 200 ps of a 208 ps low phase in a step from code 64 to 63, and the
       state nets settle 60 ps after the carrier is gated off, ``out`` stays
       low for 260 ps with about 1.6 V on MP2 drain to source (MN2 suffers
       the same when ``out`` is high). Hand calculation:
       1.6 V · √(260 ps / 417 ps) = 1.26 V, above the 1.2 V limit.
     - high
     - EN changes no later than a stated time before LO rises, derived from
       the sequence delay and the 1.2 V limit. The bound is given on the
       *Power unit* page (EN window).
     - Open. The unit's disable takes 300 to 762 ps over the corners on the
       schematic and 316 to 882 ps on the merged extraction (unit bench),
       which leaves no EN time by this rule (``scope:review:en_window``). The
       code register changes EN at the LO rise (*Power unit* page, Ports), and
       the unit bench runs EN at the LO rise and 34 ps after it.
   * - 2
     - No port supplies the parked ``sl`` level of about 0.45 V. If a
       diode-connected device sets it, the gate-only node keeps falling
       through subthreshold conduction. Below 0.15 V, MP2 has more than 1.2 V
       from gate to source, drain and body, which sit at VPARK (1.35 V), in
       every parked unit. A
       15 ns ``pa`` run entering park from a switching code does not show
       this.
     - high
     - The parked level is held by a defined DC bias current or a
       low-impedance reference.
     - ``sl_reference`` (a diode-connected PMOS pair with a bias current)
       holds the parked ``sl``. The stress measure counts the code 0
       operating point of every parked run, and the unit bench reports the
       level per corner (*Power unit* page).
   * - 3
     - The plan calls for on-chip decoupling of VPARK but never sizes, places
       or budgets it, and the benches drive VPARK from an ideal source. Hand
       calculation at code 32: each half of the array is 2.2 pF (30 Ω at
       2.4 GHz) and 1 nH of feed is 15 Ω, so the parked branch falls to 15 Ω
       and the open-circuit output is 15/45 of full scale, about 21 LSB
       instead of 32.
     - high
     - The decoupling is sized in the sizing module from the AM-AM limit with
       a stated feed impedance, and placed in the schematic and the
       floorplan.
     - ``embgrid.sizing.vpark_decap`` sizes the decoupling for a 1 nH feed
       (figures on the *Sizing* page,
       ``test_vpark_decap_is_smallest_within_limit``). The study deck
       ``benches/study/vpark_feed.sp``, run once with ngspice, agrees with the
       module's phasor model (figures and command on the *Sizing* page), and
       ``test_study_deck_matches_module`` holds the deck's values to the
       module. The capacitor is not in the
       schematic or the floorplan yet, and ``amam`` and ``pa`` with the feed
       impedance in series with VPARK are not built yet.
   * - 4
     - Nothing orders VDDD against the PA rails. With the PA rails up and
       VDDD at 0 V, the static ``sh`` shifter has no valid input and the
       other chains settle by their polarity. A unit can come up unparked
       without a carrier, or with CP and MP1 both on, which shorts VDDPA to
       VPARK. The planned ramp names only the PA rails.
     - high
     - Every code-driver output at 0 V means parked, and the ``sh`` shifter
       has a DC default to its parked level.
     - The unit bench runs a 200 ns power-up ramp with VDDD late and once
       with VDDD never applied, at every corner. The unit comes up parked in
       both. The stress misses of these runs are listed in
       ``signoff/pending``.

Review of the central cell
--------------------------

The third review simulated the extracted ``pa_stack`` at the three corners, an
ideal-switch array of 64 units with the network, and 64 extracted stacks for
simulation cost, and then read the revised plan. Cases R1 to R6 come from the
measurements and R7 to R11 from the reading. The figures in the failing-case
column are the review's own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Magic's netlist keeps one transistor per finger. 64 extracted stacks
       ran at 16.1 s per simulated ns with 2,112 transistors and at 3.6 s with
       the fingers merged (384). With every fault re-run at three corners, the
       old ``amam`` length would take about two hours on two cores.
     - high
     - The benches run on the project's finger-merged KLayout extraction,
       given to ``signoff`` as ``extracted =``. ``amam`` takes one period a
       code (at most 36 ns) and ``pa`` at most 10 ns.
     - Not built yet. The finger merge and the speed of ``pa_unit`` and of 64
       copies on both netlists come with the unit layout
       (``scope:klayout_views``).
   * - R2
     - The parked path is not an AC ground. At ``slow_hot`` with a code 63
       swing, a parked ``out`` swings from 0.54 to 1.54 V and MN2 pulls
       ``midn`` below VMID, which the 2 µm CN cannot hold.
     - high
     - The AM-AM limit is split into 0.4 LSB for the VPARK feed, 0.3 LSB for
       the parked path and 0.3 LSB for the rest. The parked path is sized at
       ``slow_hot`` and the code 63 swing, ``sl`` follows the PMOS threshold,
       and the unit bench holds the parked-to-switching resistance ratio.
     - ``sizing.park_ratio_window()`` gives 0.859 to 1.148 at ``slow_hot``
       for 0.3 LSB (``test_park_ratio_window_costs_its_share``), and the unit
       bench holds the ratio inside it at every corner and swing (*Power unit*
       page). The VPARK feed is sized for 0.4 LSB.
   * - R3
     - MP2 is overstressed once the parked ``sl`` falls to 0.14 V at tt or
       0.08 V at ``slow_hot``.
     - high
     - A DC-held reference sets ``sl``, and every MP2 and CN pair stays at
       least 0.1 V inside 1.2 V.
     - The unit bench reports ``sl`` at the code 0 operating point per
       corner (0.30 to 0.36 V) and holds every MP2 and CN pair there to
       1.1 V.
   * - R4
     - A parked MN1 holds exactly 1.2000 V at tt and ``fast_cold``, and fails
       once the ripple on ``midn`` exceeds about 11 mV rms.
     - medium
     - Accepted as a static pair at its nominal supply. The unit bench reports
       the ``midn`` ripple.
     - The parked cases of the unit bench report the ``midn`` level. The
       parked MN1 itself stays within 1.2 V, but other static pairs do not
       (rows ``pa_unit:bench:*``).
   * - R5
     - The VPARK decoupling was planned as one MIM square, larger than MIM.g
       allows for one device.
     - medium
     - The decoupling is a bank of at least nine devices, spread along the
       columns.
     - ``test_vpark_decap_is_drawn_as_devices_within_mim_g`` and
       ``test_mim_device_just_past_mim_g_is_refused`` in
       ``tests/test_sizing.py``. The DRC of the array comes with the array.
   * - R6
     - The loss budget counted the parked branch's conduction twice at
       back-off, 19.3 % at code 32 and tt against 19.8 % by simulation.
     - low
     - The double count is removed (figures on the *Sizing* page).
     - ``test_parked_path_loss_is_inside_charge_sharing`` in
       ``tests/test_sizing.py``.
   * - R7
     - The revised budget still gave 99 minutes of CI on two cores and about
       60 on four, before the patched layouts are re-extracted.
     - high
     - One period a code, ``pa`` at 10 ns, fault extraction counted. CI must
       end within 45 minutes on 8 cores and 60 on 4, and the two-core figure
       is measured and listed while it exceeds 60 minutes.
     - Not measured yet. CI is timed at each change of a bench or of the
       array once the benches exist.
   * - R8
     - A unit of 28 devices cannot meet the state table, the power-up default
       and the fan-out. A device-by-device count gives at least 34.
     - high
     - The budget is 36 devices a unit, held in a test.
     - ``test_unit_device_budget`` holds ``pa_unit`` to 31.3 devices with
       its shares.
   * - R9
     - A parked path at twice the switching path costs 0.7 to 1.4 LSB, and
       with its growth with the swing at ``slow_hot`` the AM-AM row likely
       fails there.
     - high
     - As R2.
     - Not built yet. A short staircase on 64 copies of the extracted unit at
       tt and ``slow_hot`` runs before the array is drawn.
   * - R10
     - A constant lag correction of the staircase fails its own 0.02 LSB
       consistency check at ``slow_hot``, because the lag follows the local
       step.
     - medium
     - The per-period envelope response is identified in the run and
       deconvolved, and each corrected reading is held to its dwell.
     - Not built yet. The separate run with ten-period dwells comes with the
       ``amam`` bench.
   * - R11
     - CI time and the ``slow_hot`` AM-AM were first to be measured after the
       array layout, though either can change the unit.
     - medium
     - CI time is estimated on the schematic unit and measured on 64 copies of
       the extracted unit before the array is drawn.
     - The CI time is estimated from 64 schematic units
       (``benches/study/array64.sp``, *Power unit* page). The ``slow_hot``
       staircase waits for the extracted unit, as R9.

Review of the power unit
------------------------

The fourth review measured the landed unit by second simulations of its own
bench runs, by variants of the parked deck and by 64 finger-merged units held
at fixed codes, and then read the revised plan (*Design review of the
power-unit array plan*, Review of the power unit). U1 to U4 and U7 concern
the unit's state logic, U5 the array, U6 the ``amam`` bench and U8 the carrier
duty.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - Static full-domain pairs failed by DC: ``en_h`` sat 10.6 mV above VDRV
       (kick capacitor on a weakly held node) and ``gn`` 2.0 mV below VSSPA
       (NOR holds of 1 µm against 4 µm).
     - high
     - No capacitor on a state net other than the decoupling of ``sl`` and
       ``sh`` to VMID. Every static node is driven by an inverter or a switch
       sized so that it stays within 0.05 mV of its rail and under 10 mV rms
       of ripple (*Power unit* page, Drivers and Static nodes).
     - The unit bench meets the stress limit in every switching and parked
       case at every corner on the schematic, and lists each node's offset
       and ripple in ``benches/pa_unit/results.txt``. The merged extraction
       is on the *Extraction views* page.
   * - U2
     - The state path took 221 to 396 ps, longer than the LO-low half, so no
       EN window existed.
     - high
     - The code register changes EN at the LO rise, which puts the change in
       the half period in which ``out`` is low at the stack, and the window
       runs put EN there and 34 ps later.
     - Open. The static shifter takes 300 to 762 ps for the disable
       (``pa_unit:bench:*:sequence_disable_ps``), and no shifter within the
       plan's rules meets the window (case S3 below).
   * - U3
     - After an enable, a weak pull-up alone released ``en_h``, which stayed
       at 1.86 to 1.92 V.
     - high
     - A static latch set through cascodes from both low-side polarities, with
       ``sh`` and ``en_h`` on inverters of their own.
     - ``en_h_on_v`` in the window runs: 2.4000 V at tt and ``fast_cold``,
       2.2800 V at ``slow_hot`` on the schematic. ``en_h`` gets there 1.0 to
       2.4 ns after EN, against one period (``en_h_rise_ps``, listed).
   * - U4
     - The inner node of a stacked shifter is set only by leakage and puts
       about 1.4 V on a cascode.
     - high
     - Each latch node is held by its inverter in both states, and each
       cascode's inner node by its PMOS or its NMOS.
     - Steady cases meet the limit. While the latch resolves, the pulling
       cascode still carries about 1.65 V (case S3).
   * - U5
     - VMID and VDRV had no decoupling, and their ripple counts against the
       static pairs.
     - high
     - Decoupling sized by the sizing module and placed with the array.
     - Sized, not placed. ``design_rail_decaps()`` gives 448 pF from VMID to
       VSSPA and 127 pF from VDRV to VMID for 10 mV rms behind 1 nH, from
       the rails' simulated current harmonics at code 64 (Sizing page,
       ``test_rail_decap_follows_the_current``). VMID's fundamental is about
       90 mA, not the 32 mA that 6.7 pC edges give. The array and the
       supply-feed run are not built.
   * - U6
     - The ``amam`` envelope response was to be identified from a disabling
       step.
     - high
     - Identify it from an enabling step, and check the disabling one.
     - Not built yet. It comes with the ``amam`` bench.
   * - U7
     - A gated ``out`` follows the top plate and can be kicked below ground
       by the other units' next edge.
     - high
     - The window runs drive the top plate with the other 63 units of the
       array, and the hold from the last carrier edge to the parked path is
       held to 150 ps.
     - Open. ``hold_ps`` is −204 to −141 ps in the late window runs on the
       schematic, and the early runs meet it at every corner (MP1 fires once
       more after the parked path has moved), and ``release_ps`` is −1.9 to
       −0.6 ns (``pa_unit:bench:*``).
   * - U8
     - The carrier duty of ``out`` climbs to 66 % at ``slow_hot``, which
       costs AM-AM and power.
     - high
     - Duty held within 50 ± 2 %.
     - Open. The unit bench holds ``out_duty_pct`` and
       ``gate_overlap_pct``. With the row's carrier chains rebuilt equal and
       tapered and the final gates resized, the duty is 48.8 % at tt, 54.3 %
       at ``slow_hot`` and 47.7 % at ``fast_cold`` on the schematic (47.8 to
       54.2 % on the merged extraction), against 54 to 69 % before; eight
       sizings are in ``benches/study/duty_results.txt``
       (``python -m embgrid.study duty``) and the misses in
       ``signoff/pending``.

Review of the state logic
-------------------------

The fifth review read the new state logic on the *Power unit* page before the
layout was drawn, ran the whole unit bench on the schematic, and ran
standalone decks of the shifter in 16 sizings. The review was made by one
engineer who had no part in the design. The figures below are the review's
own, simulated unless the row says hand calculation, and the state logic was
then changed as the fix column says (the NAND's hold, the ``sh`` stage).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - On the enable, ``park`` releases MN1 0.6 to 1.8 ns before ``sh``
       falls. ``out`` then swings down to −1.38 V, ``midn`` to −0.95 V, and
       MP2 carries 1.46 to 1.52 V rms.
     - high
     - MN1 may be released only after ``sh`` has fallen and ``sl`` has risen.
       With a static shifter the low side does not see the high-side state,
       so the shifter must resolve before the first ``lo_l`` fall after EN,
       or the NOR needs a state input that follows ``sh``.
     - Open. ``release_ps`` in the window runs (−1837 to −574 ps,
       ``pa_unit:bench:*:release_ps``).
   * - S2
     - On the disable, ``en_h`` reaches the NAND after the next ``lo_h``
       rise, so MP1 fires once more after ``sl`` has fallen, with ``out`` up
       to 3.39 V and 1.84 V rms on MP2 at ``slow_hot``.
     - high
     - ``en_h`` must fall before the next ``lo_h`` rise, about 160 to 190 ps
       after EN (read from the waveforms). Faster ``sl`` and a pull from an
       earlier net help by 54 to 74 ps each.
     - Open. ``hold_ps`` and ``sequence_disable_ps`` in the window runs.
   * - S3
     - While the latch resolves, the pulling cascode's PMOS holds its node at
       about 1.7 V over an inner node at 0 V, 1.62 to 1.65 V rms at every
       corner. It ends at exactly 1.2 V, so any excursion above 1.2 V fails a
       window, whatever the resolve time (hand calculation).
     - high
     - The pull-down must end on a stiff level above VSSPA. The shared VREF
       cannot take the pull charge of many units at a code step, so this
       needs a new stiff rail.
     - Open. The window runs and the power-up ramps; the study decks give
       the cascode stress of every attempt
       (``benches/study/shifter_results.txt``).
   * - S4
     - The unit holds 38 devices, 40.31 with its shares, against a budget of
       36.
     - high
     - Decide the budget and the CI time together with the fixes of S1 to S3.
     - Open. The unit now holds 39 devices, 41.47 with its shares
       (``test_unit_device_budget``, a listed miss, and
       ``pa_unit:device_budget``).
   * - S5
     - With the unit parked and LO stopped, the NAND's series node has no path
       and lags the rails, 1.2882 V at tt and 1.3131 V at ``fast_cold``.
     - high
     - Hold the series node while parked. A PMOS on ``en_h`` to VDRV does it
       without a new full-domain pair, because the node then sits with
       ``gp`` on VDRV.
     - Fixed. The power-up runs no longer show the NAND (1.2020 V at tt
       without VDDD, from the shifter's cascode), and the parked cases meet
       the limit.
   * - S6
     - In the switching state ``sh`` was held by a 2 µm NMOS, 23 to 26 mV rms
       of ripple.
     - medium
     - A balanced ``sh`` inverter (16 µm NMOS) and 152 fF to VMID.
     - Fixed. ``sh`` carries 4.4 mV rms at tt (Static nodes on the *Power
       unit* page).
   * - S7
     - That the latch has one DC solution depends on its sizing, and
       standalone sizings with weaker cascodes never flip or start wrong.
     - medium
     - State the ratio and check the operating point from both initial
       states at every corner.
     - Partly open. The unit's operating points are written in every bench
       run that starts parked, and the study decks show the sizings that
       fail. A check from both initial states is not written yet.
   * - S8
     - Without VDDD, ``en_d`` floats at 0.29 to 0.33 V.
     - low
     - Give ``en_d`` a pull-down without VDDD, or state the margin.
     - The margin is stated on the *Power unit* page (Power-up without VDDD);
       the unit ends parked at every corner of the specification, but not at
       ss and −40 °C with 2.28 V.
   * - S9
     - The *Power unit* page described the previous shifter in places.
     - medium
     - Rewrite the page for the new unit.
     - Done with this page.
   * - S10
     - The 1.15 V rule for pairs with AC cannot be met in a window run by a
       full-domain net that changes state, because the edge counts as AC
       (1.19996 V for a clean step, hand calculation).
     - low
     - Decide whether the rule applies to windows that hold a state change.
     - Open. The rule is applied as written, and the window misses of
       ``stress_dynamic_vrms`` are listed.
   * - S11
     - Found after the review, in the 64-unit AM-AM staircase at tt: VREF
       rises with the code (0.33 V at code 8, 0.52 V at code 63), the NOR's
       pull-down on ``park`` turns on, the high level of ``gn`` falls to
       0.63 V and the load level falls from 1.13 V at code 40 to 0.24 V at
       code 63. With VREF held at 0.3286 V by an ideal source the level rose
       with every code to 2.15 V at code 63 (a scratch copy of the staircase
       deck).
     - high
     - The NOR's input b is split: its pull-down takes ``gate_off`` (low
       level VSSPA) and its series PMOS keeps ``park``, because ``gate_off``
       on the PMOS put 1.1797 V of dynamic stress on it at tt and, with the
       inputs swapped, 1.28 V on the parked runs (schematic unit bench runs
       of those two forms, which are not kept).
     - ``test_unit_vsspa_nmos_take_no_vref_net`` (with the NOR on ``park`` as
       a planted case), the unit bench, and the staircases of
       ``benches/study/staircase_results*.txt``.
   * - S12
     - Found after S11, in the same staircases: with the NOR mended, VREF
       still rises with the code on the merged netlist, from 0.33 V at code
       8 to 0.49 V at code 63 at tt and from 0.30 V to 0.47 V at
       ``slow_hot``, where the load level peaks at 0.43 V at code 32 and
       falls. Every enable brings about 66 fC to VREF and every disable
       about 226 fC (a scratch copy of the tt ``window_early`` deck with a
       0 V source in the unit's VREF pin), which the diode-and-sink
       reference removed over several ns. With VREF held at 0.3005 V by an
       ideal source the ``slow_hot`` level rose with every code to 1.47 V
       (a scratch copy of the staircase deck).
     - high
     - ``sl_reference`` becomes a flipped follower: the diode pair and its
       sink set ``ref_set``, an NMOS diode pair lifts it to ``ref_bias``, an
       equal follower pair holds VREF, and a shunt pair driven by the
       follower's drain sinks the charge (14 devices for the array, the
       Power unit page).
     - ``test_reference_is_a_flipped_follower_on_a_diode_level``, the unit
       bench (``sl_op_v`` and the parked ratios at every corner), and the
       staircases of ``benches/study/staircase_results*.txt`` (VREF at
       every code).
   * - S13
     - Found in the duty mend of U8: the row's faster carrier (edges of 20 to
       57 ps from 144 µm final stages, Power unit page, Drivers) couples more charge into the static
       nodes of a parked unit and into the NAND. With the NAND's 32 µm hold
       PMOS a parked unit printed 1.2001 to 1.2002 V (attempt
       matched_chains); with a 64 µm hold PMOS and a 64 µm ``en_h`` pull-up
       the NAND's series NMOS carried 12.2 mV rms of AC (a bench run of that
       sizing, not kept) and printed 1.1968 V against the 1.15 V dynamic
       limit at tt (parked_holds); with a 128 µm
       pull-up, a 16 µm ``en_h`` pull-down and a 16 µm NOR pull-down on
       ``gate_off``, the parked ``en_h`` and then ``gn`` (0.027 mV below
       VSSPA, 5.7 mV of ripple) put 1.2001 V on the ``en_h`` PMOS and on MN1
       on the merged extraction at tt (runs of that layout's extraction,
       not kept); and with the 32 µm NOR pull-down the ``enable`` inverter
       carried 10.7 mV of AC from ``gate_off`` and printed 1.2000 V against
       the dynamic limit at tt and ``fast_cold`` (nor_hold). The attempts are
       schematic runs in ``benches/study/duty_results.txt``.
     - high
     - Each static node takes a hold in proportion to what the carrier now
       couples into it: a 64 µm NAND hold PMOS, a 128 µm ``en_h`` pull-up
       with a 24 µm pull-down, a 32 µm NOR pull-down on ``gate_off``, a
       16 µm ``gate_off`` pull-down and a 16 µm ``park`` pull-up (Power unit
       page, Drivers). The unit widens by 8 µm.
     - The unit bench on both netlists (every switching and parked case
       meets the stress row and the dynamic limit at every corner), and the
       attempts of ``benches/study/duty_results.txt``, where the intermediate
       sizings show the misses (schematic runs).
   * - S14
     - A code step that parks units lifts VREF, and the units that keep
       switching fail the stress row at tt and at ss, −40 °C (64-unit runs,
       not committed).
     - high
     - None yet.
     - Open: ``pa_array:spec:stress*`` in ``signoff/pending``.
