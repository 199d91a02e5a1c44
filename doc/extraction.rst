Extraction views
================

Beside the Magic extraction that ``signoff`` runs, every cell has two KLayout
views. The kit's KLayout LVS deck compares the layout with the schematic and
writes a device netlist in which the fingers of a transistor are combined into
one device. klayout-pex extracts the coupling capacitance of the same layout
with its 2.5D engine, which needs nothing outside PyPI. Both are run by
``embgrid/views.py``.

Running the views
-----------------

klayout-pex installs on Python 3.12 only, so it lives in its own virtual
environment under ``build/pex-venv``. You create it once with::

    scripts/pex-venv.sh

The script looks for a 3.12 interpreter on PATH and under pyenv, or takes the
one that you name in ``PEX_PYTHON``, and stops with an error when there is
none. To compare the layout ``build/gds/pa_stack.gds`` with
``cells/pa_stack.spice``, and to extract its capacitance, you run::

    .venv/bin/python -m embgrid.views pa_stack --pex

``make pex`` runs both steps on ``pa_unit``, and ``make`` and ``make test``
create the environment first. Without ``--pex`` only the LVS runs, which
``make`` does for every cell. The command exits non-zero when the
netlists do not match or when a tool cannot run. Everything is written under
``build/views/pa_stack/``.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``pa_stack.deck.spice``
     - schematic in the form that the deck reads
   * - ``pa_stack.gds``
     - layout copy that the deck reads
   * - ``lvs/pa_stack.log``, ``lvs/pa_stack.lvsdb``
     - the deck's log and LVS database
   * - ``lvs/pa_stack_extracted.cir``
     - the deck's device netlist
   * - ``pex/pa_stack.gds``
     - flat layout copy that klayout-pex reads
   * - ``pex/pa_stack__pa_stack/pa_stack_k25d_pex_netlist.spice``
     - the klayout-pex netlist

To count the devices and add up the capacitance of any SPICE netlist, you
run::

    .venv/bin/python -m embgrid.views --summary NETLIST ...

A device is an M, D or Q element, an instance of a kit subcircuit, or a C or
R element that names a model (such as ``cap_cmim``). The capacitance is the
sum of every C element that has a value. Instances of the file's own
subcircuits are expanded from the top circuit.

Schematic for the deck
----------------------

The project's schematics instantiate the kit devices as subcircuits
(``XMP1 midp gp VDDPA VDDPA sg13_lv_pmos w=40u l=0.13u ng=8``), while the
deck's reader maps only M elements to its MOS class and C elements to its MIM
class. The copy therefore turns every kit MOS into an M element and every
``cap_cmim`` into a C element that keeps its model name
(``CC1 top bottom cap_cmim w=6.73u l=6.73u``). A ``cap_cmim`` left as X, or a
MOS left as X, makes the deck report a mismatch. The deck takes W times m as
the width and ignores ng, which is correct because the kit PCells take w as
the total width. Instances of the project's own subcircuits stay X, and a
subcircuit that the file does not define is read from ``cells/NAME.spice``.
A line that cannot be converted (a MOS without four nets, a size that is not a
number, a finger count that is not whole, an unknown subcircuit) stops the
run.

Workarounds
-----------

The deck extracts a tap PCell as a ``ptap1`` or ``ntap1`` device when the
PCell's ``sub!`` or ``well`` label sits on TEXT (63/0). The schematics have no
tap devices, because Magic and ``signoff`` treat taps as wires. These labels
are removed from the copy of the layout that the deck and klayout-pex read.

``run_lvs.py`` exits with 0 when the netlists do not match. The verdict is
therefore read from the deck's own log, which must hold exactly one of
"Congratulations! Netlists match." and "ERROR : Netlists don't match", and
from the cross-reference in the LVS database, and both must report a match.
A missing log or database, a crash, a time-out or a log with neither line is
a failure. The run folder is emptied before every run, so a report from an
earlier run is never read.

klayout-pex 0.6.12 writes the devices of a hierarchical layout per cell but its
coupling capacitors in the top cell with the inner cells' net names, which
leaves those capacitors on floating nodes. It is therefore given a flat copy
of the layout in which only the top cell's labels name nets. Its inner nets
come out as ``$N``. klayout-pex is run with ``--blackbox true`` so that the
MIM stays a ``cap_cmim`` device. Without it the MIM becomes an ideal
capacitor of the extracted plate value. klayout-pex also runs its own LVS,
which does not combine fingers and so logs a mismatch for every device with
ng above 1. That log is not used.

Results for pa_stack
--------------------

The three extractions of ``build/gds/pa_stack.gds`` (as written by
``make gds``) are compared below. The device and capacitance figures come
from ``.venv/bin/python -m embgrid.views --summary`` on each netlist, and all
three were taken from the same layout. The times are wall-clock times of one
run on an 8-core machine (for the views, the time that the command prints for
each tool). The figures change whenever the layout does, so you should run
the three commands again before you rely on them.

.. list-table::
   :header-rows: 1

   * - Extraction
     - Command
     - Devices
     - C elements
     - Total C
     - Time
   * - Magic
     - ``signoff extract signoff/pa_array.toml pa_stack``
     - 34 (16 sg13_lv_nmos, 17 sg13_lv_pmos, 1 cap_cmim)
     - 45
     - 71.350 fF
     - 1.6 s
   * - kit LVS deck
     - ``.venv/bin/python -m embgrid.views pa_stack``
     - 7 (3 sg13_lv_nmos, 3 sg13_lv_pmos, 1 cap_cmim)
     - 0
     - 0
     - 7.0 s
   * - klayout-pex 2.5D
     - ``.venv/bin/python -m embgrid.views pa_stack --pex``
     - 34 (16 sg13_lv_nmos, 17 sg13_lv_pmos, 1 cap_cmim)
     - 49
     - 52.024 fF
     - 11.4 s

The deck reports a match. Its netlist holds one device for each transistor
of the schematic, with the fingers combined into the total width. It holds no
parasitic capacitance. Magic and klayout-pex both keep one transistor per
finger. klayout-pex finds 73 % of Magic's total capacitance. Neither total
includes the MIM plate capacitance, because both netlists keep the MIM as a
``cap_cmim`` device.

Results for pa_unit
-------------------

``make merged`` runs the three extractions of ``build/gds/pa_unit.gds`` and the
merge. The figures below come from
``.venv/bin/python -m embgrid.views --summary`` on each netlist, for the
layout of the latch shifter with the split NOR (39 transistors and three
``cap_cmim``). The times are wall-clock times of one run on the 8-core
machine while four to eight simulations ran on other cores, as each command prints them (Magic's and the
merge's from ``time``).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Command
     - Devices
     - C elements
     - Total C
     - Time
   * - Magic
     - ``signoff extract signoff/pa_array.toml pa_unit -D pa_unit_extracted=``
     - 166 (66 sg13_lv_nmos, 97 sg13_lv_pmos, 3 cap_cmim)
     - 245
     - 670.313 fF
     - 5.3 s
   * - kit LVS deck
     - ``.venv/bin/python -m embgrid.views pa_unit``
     - 42 (19 sg13_lv_nmos, 20 sg13_lv_pmos, 3 cap_cmim)
     - 0
     - 0
     - 11.0 s
   * - klayout-pex 2.5D
     - ``.venv/bin/python -m embgrid.views pa_unit --pex``
     - 166
     - 276
     - 476.694 fF
     - 70.6 s
   * - merged
     - ``.venv/bin/python -m embgrid.extract pa_unit``
     - 42
     - 254
     - 476.694 fF
     - 1.1 s

The merged netlist holds 71.1 % of Magic's capacitance. The deck's run is
given a flat copy of the layout with the top cell's labels only, because in a
hierarchical run the deck exports the p-well of the MN2 tub (``midn``) as an
extra pin of ``cascode_stack`` once ``pa_stack`` sits inside another cell, and
then reports a pin mismatch. The flat copy matches. With ``extracted =`` set,
``signoff extract`` writes the project's netlist, so Magic's own is taken with
the variable ``pa_unit_extracted`` emptied on the command line.

The unit bench was run on the three netlists of ``pa_unit`` in the switching
case at tt (one unit with its row, whose carriers also drive seven more units'
final gates, into the network with the other 63 units' share, 6 ns, reltol
1e-4, one thread). Each deck was written by
``python -m embgrid.benches tt switching`` (with ``--unit NETLIST --folder RUN``
for the two extractions), run by ``ngspice -b deck.sp`` pinned to one core of
the 8-core machine, one after another, while four other simulations ran, and
measured by ``python -m embgrid.measure.unit RUN tt
switching``. The run time is the wall-clock time of ngspice.

.. list-table:: Unit bench, switching at tt
   :header-rows: 1

   * - Netlist
     - ``out`` fundamental
     - VDDPA current
     - ``out`` rise, fall
     - Largest stress
     - Run time
   * - schematic
     - 1.2577 V
     - 0.9444 mA
     - 38.7 ps, 42.5 ps
     - 1.2000 V
     - 11.0 s
   * - Magic
     - 1.2143 V
     - 0.9070 mA
     - 48.2 ps, 55.0 ps
     - 1.2000 V
     - 22.6 s
   * - merged
     - 1.2627 V (+4.0 % on Magic)
     - 0.8844 mA (−2.5 %)
     - 36.9 ps, 39.9 ps
     - 1.2000 V
     - 10.5 s

Every netlist meets the stress limit in this case, with a rail-to-rail pair of
the state logic at exactly 1.2 V as the largest. The merged fundamental is
4.0 % above Magic's and the VDDPA current 2.5 % below it: the merged netlist
has 71 % of Magic's wiring capacitance, and its transistors carry the kit's
multi-finger fringe (cfrw divided by ng) where Magic's per-finger devices
carry it once per finger, so ``out`` switches faster (37 ps rise against
48 ps on Magic's netlist) and the stack loses less to its own charge. The
same fringe effect gives the 9.2 % on ``pa_stack`` alone (Check by
simulation, above), where the stack's own devices are all of the charge.

The unit bench runs on the merged netlist at every corner in ``make`` (the
second bench run of the top-level Makefile, into ``build/pa_unit_merged``). Its
figures are in ``benches/pa_unit/results_merged.txt``, and its misses stand in
``signoff/pending`` under ``pa_unit:merged``. After the duty mend (the layout of
117.5 µm by 65.5 µm, whose merged netlist holds 42 devices and 535.3 fF, 70.0 %
of Magic's 764.2 fF, from ``make merged``), every switching and parked case
meets the stress row and the 1.15 V dynamic limit at every corner. The duty of
``out`` is 48.8 % at tt, 54.2 % at ``slow_hot`` and 47.8 % at ``fast_cold``,
and MP1 and MN1 overlap by 1.3 % of the period at ``slow_hot`` and keep 2.9 to
3.2 % of dead time at tt and ``fast_cold``. The other misses are the
schematic's, with a longer disable (526 to 527 ps at tt, 1001 to 1004 ps at
``slow_hot`` and 386 to 388 ps at ``fast_cold``, against 479, 881 and 361 ps
on the schematic), larger window and power-up stresses at tt (2.06 to 2.07 V
and 1.2398 V), and a hold that misses by 141 to 146 ps at tt and 234 to
244 ps at ``slow_hot`` and is met at ``fast_cold``. The figures above this
paragraph are of the layout before the duty mend.

Speed
-----

Simulation cost grows with the transistor count, so the benches of the array
rest on the merge. ``python -m embgrid.study speed --unit NETLIST --copies 1
64`` writes a flat deck of one unit or of 64 units (with the schematic
``pa_row`` of each row of eight and one schematic ``sl_reference``, the network
and the 1 nH VPARK feed with its decoupling), runs 10 ns of switching at tt on
one thread with a 5 ps maximum step, and schedules the runs of one CI from
that speed (nine ``amam`` runs of 36 ns and six ``pa`` runs of 10 ns, as the
plan counts them). The figures below come from one run of each for the unit
with the latch shifter, on the 8-core machine while four to seven other
simulations ran, so they are upper bounds for an idle machine. The merged
rows are of the layout with the split NOR. The Magic rows are of the layout
before that change (666.016 fF of wiring), which has the same devices.
These runs had the four-device ``sl_reference``. Its flipped follower adds ten
devices to a 64-unit deck (2,654 in all), 0.4 % more, which has not been timed.

.. list-table:: Speed of the unit netlists (``python -m embgrid.study speed``)
   :header-rows: 1

   * - Unit netlist
     - Copies
     - sg13_lv devices in the deck
     - Wiring C of one unit
     - CPU s per simulated ns
     - VDDPA current
   * - Magic (``--unit build/extracted/pa_unit.spice``)
     - 1
     - 185
     - 666.016 fF
     - 1.898
     - 0.853 mA
   * - merged (``--unit build/merged/pa_unit.spice``)
     - 1
     - 61
     - 476.694 fF
     - 0.702
     - 0.849 mA
   * - Magic
     - 64
     - 10,580
     - 666.016 fF
     - 150.64
     - 54.6 mA
   * - merged
     - 64
     - 2,644
     - 476.694 fF
     - 39.16
     - 53.7 mA

The merged netlist runs 2.7 times as fast as Magic's for one unit and 3.8
times as fast for 64 units. Per device and simulated ns the two cost about the
same in the 64-unit decks (14.8 ms merged, 14.2 ms Magic), so the gain is the
4 to 1 in device count that the finger merge gives.

.. list-table:: Simulation time of one CI from the 64-unit runs
   :header-rows: 1

   * - Cores
     - Magic
     - merged
     - CI limit
   * - 8
     - 180.8 min
     - 47.0 min
     - 45 min
   * - 4
     - 271.1 min
     - 70.5 min
     - 60 min
   * - 2
     - 487.1 min
     - 126.6 min
     - 60 min

DRC, LVS and the extractions come on top. On the merged netlist the CI is
over its limit on 8 cores by 2.0 minutes and over it on 4 and 2 cores, which
``ci:eight_cores``, ``ci:four_cores`` and ``ci:two_cores`` in
``signoff/pending`` state. The unit before the latch shifter (29 transistors,
2,068 devices in 64 merged units) ran at 30.6 s per ns and fitted on 8 and 4
cores. The 64 merged units now run at 39.2 s per ns, over the plan's 21 to
25 s for the extracted array, with 2,644 devices against the plan's 2,300.
Each device costs 14.8 ms per ns here, against the 9.3 ms that the review
measured on extracted stacks alone, from which the plan's budget was scaled.
What in the unit makes its devices dearer (the drivers' small fast nodes, the
parasitic capacitors or the reference and row circuits) has not been
separated.

After the duty mend the same command on the merged netlist of the new layout
(42 devices and 535.3 fF, 2,654
devices in 64 units) ran at **25.75 CPU s per simulated ns** (292 s wall for
10 ns, 9.7 ms per device and ns, 51.3 mA from VDDPA), while seven to nine
other simulations shared the 8-core machine. One CI then needs 165
CPU-minutes of simulation: 30.9 minutes on 8 cores (limit 45), 46.4 minutes
on 4 cores (limit 60) and 83.3 minutes on 2 cores (limit 60), with DRC, LVS
and the extractions on top. Why the figure fell from 39.2 s per ns has not
been separated: the machine's load differed between the two runs, and the
carrier now switches in 20 to 57 ps where it took 51 to 125 ps (Power unit
page, Drivers).
``ci:four_cores`` and ``ci:two_cores`` stay in ``signoff/pending``.

AM-AM of 64 merged units at static codes
----------------------------------------

``python -m embgrid.study static --unit build/merged/pa_unit.spice --corner
slow_hot tt fast_cold`` runs 64 copies of the merged unit with their eight
rows, one reference, the network and the VPARK feed (1 nH and 1 Ω with the
107 pF decap of the *Sizing* page, scaled to the capacitor corner), once for
each of the codes 8, 16, 24, 32, 40, 48, 56, 63 and 64, with EN at DC from
t = 0, for 24 carrier periods, and once more for codes 8 to 63 with VPARK
from an ideal source. It takes the fundamental at the load in every period,
the phase of the last period's fundamental, VREF, and the mean power of every
supply over the last period, and fits the gain through the origin over codes
8 to 63. Its figures are in ``benches/study/static_results_merged.txt``. Every
code of every run settled: the last two periods differ by 0.016 LSB at most
(``slow_hot``). The 51 runs took 24.4 to 34.5 CPU s per simulated ns each,
four at a time beside four staircase runs on the 8-core machine.

.. list-table:: 64 merged units at static codes, after the duty mend
   :header-rows: 1

   * - Figure
     - tt
     - ``slow_hot``
     - ``fast_cold``
   * - fitted deviation, codes 8 to 63, VPARK feed (limit 1 LSB)
     - 0.391 LSB
     - 0.436 LSB
     - 0.375 LSB
   * - feed share (its share 0.4 LSB)
     - 0.364 LSB
     - 0.389 LSB
     - 0.303 LSB
   * - ideal VPARK: parked path and the rest (their 0.3 and 0.3 LSB)
     - 0.116 LSB
     - 0.154 LSB
     - 0.140 LSB
   * - Pout at code 64 (limit 15 dBm)
     - 17.21 dBm
     - 15.97 dBm
     - 17.48 dBm
   * - drain efficiency at code 64 (limit 25 %)
     - 40.4 %
     - 41.9 %
     - 38.4 %
   * - total efficiency at code 64, every supply
     - 23.2 %
     - 22.2 %
     - 22.9 %
   * - VDDPA, VDRV, VMID power at code 64
     - 130.2, 93.4, 2.6 mW
     - 94.3, 81.6, 2.1 mW
     - 146.0, 96.3, 2.5 mW
   * - load phase from code 8 to 63 (reported only)
     - 19.7°
     - 37.9°
     - 11.0°

The deviation is inside the 1 LSB limit at every corner, and the feed's share
inside its 0.4 LSB. The feed share is the fitted deviation of n times the
ratio of the levels with the feed and with an ideal VPARK. The runs do not
split the parked path from the rest: the ideal-VPARK deviation holds both, and
is inside their 0.6 LSB together. The sizing model puts the parked path's part
at 0.012 LSB at tt and 0.193 LSB at ``slow_hot`` (``loaded_deviation`` with an
ideal VPARK, *Sizing* page); ``scope:study:amam_split`` in ``signoff/pending``
stands for the simulated split.

VDRV draws 82 to 96 mW at code 64, 66 to 87 % of what VDDPA draws. It feeds
the high-side chains of the row carriers, whose final stages grew to 144 µm
in the duty mend, and the units' NAND gates into MP1; how the power splits
between them has not been measured, and the results file gives the supply
powers at code 64 only. The specification holds no total-efficiency limit,
so the figure is reported only.

The sizing model (``design_budget`` in ``embgrid.sizing``) gives 17.62 dBm,
168.7 mW from VDDPA and 34.3 % drain efficiency at code 64 and tt. The
simulated Pout is 0.41 dB below it (0.83 dB at ``slow_hot``, 0.25 dB at
``fast_cold``), and the simulated VDDPA power 0.77 times the model's (0.65 and
0.85). A factor of 2 in power would read 3 dB. Which of the model's loss
terms (``python -m embgrid.sizing report`` lists them) makes its VDDPA power
higher has not been separated.

The staircase of the *Power unit* page (AM-AM before the array) and these
static runs agree at every code that both run: within 0.011 LSB at tt, and
within 0.097 LSB at ``slow_hot``, where the staircase's code 63 reads lowest
because the last ``en_h`` of a later code reaches VDRV only about 2.5 ns
after its EN and the level still creeps by about 0.01 LSB a period at the end
of the code. The staircase has no ``fast_cold`` run.

Use for the benches
-------------------

``signoff`` accepts the project's own netlist through ``extracted =`` when it
matches the schematic and holds at least half of Magic's capacitance. Neither
KLayout view serves the benches alone. The klayout-pex netlist keeps one
transistor per finger, as Magic's does, and the deck's netlist has one device
per transistor but no capacitance. ``embgrid.extract`` (below) therefore
merges the klayout-pex fingers into one device each and writes the schematic's
port order and names. ``signoff/pa_array.toml`` gives its netlist of
``pa_unit`` to ``signoff`` as ``extracted = "build/merged/pa_unit.spice"``,
which ``make merged`` writes, and ``signoff`` accepts it (in
``signoff run signoff/pa_array.toml`` on the latch-shifter layout with the
split NOR, ``lvs`` matches 42 devices and 12 ports of ``pa_unit``, and
``pex`` reports its 476.7 fF).

Merged netlist for the benches
------------------------------

``embgrid/extract.py`` turns the klayout-pex netlist of a cell into the
netlist that the benches simulate. The fingers of every transistor are merged
into one device with ng, every net and device takes its schematic name, and
the ports come in the schematic's order. Once the views and Magic's extraction
have been run, you write the merged netlist of ``pa_stack`` with::

    .venv/bin/python -m embgrid.extract pa_stack

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Contents
   * - ``--pex``
     - the netlist under ``build/views/CELL/pex/``
     - klayout-pex netlist, flat, one device per finger
   * - ``--schematic``
     - ``cells/CELL.spice``
     - schematic, with subcircuits that it does not define read from the
       same folder
   * - ``--magic``
     - ``build/magic/CELL.spice``
     - Magic's netlist, a copy of what ``signoff extract signoff/pa_array.toml
       CELL -D pa_unit_extracted=`` writes
   * - ``--out``
     - ``build/merged/CELL.spice``
     - merged netlist

Two MOS fingers are merged when they have the same model, the same l, the
same gate and bulk nets and the same pair of drain and source nets in either
order, because klayout-pex writes adjacent fingers with drain and source
exchanged. The merged device has the sum of the fingers' ng (1 where a finger
has none) and their total width. The junction area and perimeter of every
finger are added up on the net where they lie and written as the merged
device's as, ad, ps and pd, so that each diffusion net keeps its total.
Fingers that differ in any net, in l or in model stay separate devices. Every
``cap_cmim`` is kept as it is. The name, orientation and order of the written
devices follow from the netlist's content alone, so the output does not change
when klayout-pex lists the fingers in another order or writes a finger the
other way round.

The schematic is flattened with Magic's names. An inner net is named by its
instance path in lower case joined with ``_`` (``xstack_midp`` in
``pa_stack``, ``xstack_xstack_midp`` in ``pa_unit``), and so is a device
(``xstack_xmp1``). KLayout's netlist comparison (``NetlistComparer``) then
pairs the merged devices with the schematic's. Ports are paired by name, and
w and l must agree within 1 %. Each extracted net and device takes the name of
its schematic partner, and drain and source are written in the schematic's
order::

    xstack_xmp1 xstack_midp gp VDDPA VDDPA sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

A finger count that differs from the schematic's is printed as a note, and the
extracted count is written. The parasitic capacitors are kept. Capacitors in
parallel between the same two nets are summed, a capacitor with both ends on
one net is dropped, and the third line of the file says how many of each there
were. The total capacitance is compared with Magic's netlist, and the run fails
when it is less than half of Magic's, which is the bar that ``signoff`` sets
for ``extracted =``. Every merged transistor carries ``pre_layout=0``, as
Magic's netlist does. The kit's model then leaves out the overlap allowance
that it adds to a schematic device, because the extraction supplies the
wiring capacitance.

The command exits non-zero and leaves no file at the output path, after
removing the output of an earlier run, in any of these cases:

* an input is missing or empty, or the klayout-pex netlist holds a line that is
  not a kit device or a capacitor, a size that is not a number, a parameter
  or a multiplier that the step does not carry, or an instance of a subcircuit
* a port, device or net does not match the schematic, or a size differs by
  more than 1 %
* a parasitic capacitor ends on a net with neither a device nor a port
* the capacitance is less than half of Magic's

The message names the line, device or net.

The merge of ``pa_stack`` gives the figures below, from
``.venv/bin/python -m embgrid.extract pa_stack`` on the views and Magic
netlist of the Results for pa_stack section. The command takes about 0.5 s.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Devices
     - C elements
     - Total C
   * - klayout-pex
     - 34 (16 sg13_lv_nmos, 17 sg13_lv_pmos, 1 cap_cmim)
     - 49
     - 52.024 fF
   * - merged
     - 7 (3 sg13_lv_nmos, 3 sg13_lv_pmos, 1 cap_cmim)
     - 45
     - 52.024 fF
   * - Magic
     - 34
     - 45
     - 71.350 fF

Eight of the klayout-pex capacitors lie in parallel pairs, which are summed,
and none has both ends on one net. The merged netlist holds 72.9 % of Magic's
capacitance.

Check by simulation
~~~~~~~~~~~~~~~~~~~

The merge was checked with a second simulation. ``pa_stack`` switches at
2.4 GHz at tt (VDDPA at 2.4 V, VMID at 1.2 V, VPARK at 1.35 V, ideal gate
drives with 20 ps edges and 15 ps of dead time), and its top plate drives
50 Ω. The run lasts 5 ns, and the average VDDPA current and the top-plate
fundamental are taken over the last eight periods. The deck is
``tests/cases/extract/switching.sp``. The command::

    .venv/bin/python -m pytest -v -s tests/test_extract.py -k pa_stack

draws the layout, runs klayout-pex and the merge in a temporary folder, and
simulates five netlists one after another. It needs ``build/pex-venv``. The
per-finger netlist is given ``pre_layout=0`` on every transistor, as the merged
one has it, so that both are simulated alike.

.. list-table:: ``pa_stack`` switching (pytest run above, ngspice-45)
   :header-rows: 1

   * - Netlist
     - VDDPA current
     - Fundamental
   * - klayout-pex, one device per finger
     - 0.8603 mA
     - 73.091 mV
   * - merged
     - 0.7815 mA (−9.2 %)
     - 73.605 mV (+0.7 %)
   * - merged, split again into ng equal fingers
     - 0.8603 mA
     - 73.091 mV
   * - split again, with the MN1 width doubled
     - 0.8869 mA (+3.1 %)
     - 76.388 mV (+4.5 %)
   * - split again, with the MP1 and MN1 gate drives exchanged
     - 4.6342 mA
     - 33.452 mV

The merged netlist split again into equal fingers gives the per-finger figures
to the fourth digit, so nets, widths and junction areas survive the merge. The
merged netlist itself draws 9.2 % less supply current, because the kit's model
parameters divide the outer fringe capacitance (cfrw) of an sg13_lv device by
ng. A device with ng fingers therefore has less gate-to-diffusion capacitance
than ng single fingers of the same total width. The merged netlist simulates
like the schematic's multi-finger devices, while the per-finger netlists of
klayout-pex and Magic carry the larger fringe. A doubled width and exchanged
drives both show clearly, and the test fails when they do not.
