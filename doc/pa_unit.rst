Power unit
==========

``pa_unit`` is one of the 64 cells of ``pa_array``. It places the central cell
``pa_stack`` (the stacked class-D switch, its two clamps and one ``cap_cmim``
unit capacitor) together with its inverter drivers, its level shifters and its
slice of the code-driver row. When its EN bit is high, the unit switches the
bottom plate of its capacitor between VSSPA and VDDPA at the carrier. When EN
is low, the unit is parked and holds the bottom plate at VPARK.

Stack and clamps
----------------

Four sg13_lv devices are stacked between VDDPA and VSSPA. MP1 has its source
at VDDPA and MN1 at VSSPA, and the cascodes MP2 and MN2 sit between them. The
cascode drains form ``out``, which drives the bottom plate (Metal5) of the unit
capacitor. ``midp`` joins MP1 and MP2, and ``midn`` joins MN2 and MN1. Two
clamps serve the parked state. CP is an NMOS from VPARK to ``midp``, and CN is
a PMOS from VMID to ``midn``.

The bodies are tied so that no junction sees more than 1.2 V.

.. list-table::
   :header-rows: 1

   * - Device
     - Body
     - Well
   * - MP1
     - VDDPA
     - shared NWell
   * - MP2
     - ``midp``
     - own NWell in every unit
   * - MN2
     - ``midn``
     - isolated p-well (nBuLay under a closed NWell ring) in every unit
   * - MN1
     - VSSPA
     - p-substrate
   * - CP
     - VPARK
     - isolated p-well, which the CP devices of a column may share
   * - CN
     - VMID
     - NWell

States
------

In the switching state, MP1 and MN1 follow the carrier, both cascode gates are
at VMID and both clamps are off. In the parked state, MP1 and MN1 are off and
net ``sl`` pulls the MP2 and CN gates down to about 0.45 V, roughly one
threshold above VSSPA. MP2 then joins ``out`` to ``midp``, and CP holds both at
VPARK. MN2 stays off with its gate at VMID, and CN holds ``midn`` at VMID. The
AC current of a parked capacitor therefore flows through the P side into
VPARK.

.. list-table:: Gate levels
   :header-rows: 1

   * - State
     - MP1
     - MP2 and CN (``sl``)
     - MN2
     - MN1
     - CP (``sh``)
   * - switching, ``out`` high
     - VMID
     - VMID
     - VMID
     - 0 V
     - VMID
   * - switching, ``out`` low
     - VDRV
     - VMID
     - VMID
     - VMID
     - VMID
   * - parked
     - VDRV
     - about 0.45 V
     - VMID
     - 0 V
     - VDRV

At 2.4 V with ideal edges, a switching cascode carries about 1.6 V from drain
to source for half of each period, which is about 1.13 V rms. Its gate-to-drain
rms stays under 1.2 V only because the edges have a finite rise time, so any
overshoot of ``out`` above VDDPA or below VSSPA raises it directly. In a parked
unit, the MP2 gate sits about 0.9 V below its drain, CP sees 1.05 V and CN
0.75 V. MN1 of a parked unit holds 1.2 V across one full domain, as every
static driver does at its nominal supply.

State logic
-----------

The state of a unit is carried by six nets in three domains. ``park`` and
``sl`` run between VREF and VMID, ``gate_off`` and ``en_l`` between VSSPA and
VMID, and ``sh`` and ``en_h`` between VMID and VDRV. Every one of them is
driven by an inverter of its own in both states, and no capacitor other than
the decoupling of ``sl`` and ``sh`` to VMID touches a state net.

.. list-table:: State nets
   :header-rows: 1

   * - Net
     - Switching
     - Parked
     - Driven from
     - Drives
   * - ``park``
     - VREF
     - VMID
     - ``en_d``
     - the ``sl`` inverter, the NOR's series PMOS into ``gn``
   * - ``sl``
     - VMID
     - VREF
     - ``park``
     - MP2 and CN
   * - ``gate_off``
     - 0 V
     - VMID
     - ``en_d``
     - the shifter's switching pull-down, ``en_l``, the NOR's pull-down into
       ``gn``
   * - ``en_l``
     - VMID
     - 0 V
     - ``gate_off``
     - the shifter's parking pull-down
   * - ``sh``
     - VMID
     - VDRV
     - the shifter node ``shift_on``
     - CP, ``en_h``
   * - ``en_h``
     - VDRV
     - VMID
     - ``sh``
     - the NAND into ``gp``

``sl`` and ``park`` stay on the VREF level, because ``sl`` carries about
85 mV rms of ripple from MP2's switching drain and source, and a gate at 0 V
under it would put a pair at 1.2 V with that ripple. The NOR into ``gn`` has
its park input split. Its series PMOS takes ``park``, so that the PMOS does not
hold a full domain over the series node, whose ripple would then carry that
pair over the limit (48 mV rms and 1.1797 V of dynamic stress at tt when the
PMOS took ``gate_off``). Its pull-down takes ``gate_off``, whose low level is
VSSPA. With the pull-down on ``park``, VREF rose with the code in 64-unit
staircase runs, to 0.52 V at code 63, turned that pull-down on and held the
high level of ``gn`` at 0.63 V (AM-AM before the array).

The state shifter is a latch of two small inverters between VMID and VDRV on
the nodes ``shift_on`` and ``shift_off``. A cascode pair (a PMOS with its gate
on VMID from the latch node and an NMOS with its gate on VMID to the low-side
net) pulls ``shift_on`` down from ``en_l`` while the unit is parked and
``shift_off`` down from ``gate_off`` while it switches. The two pull-downs end
on VSSPA, not on VREF. VREF comes from a reference that sinks only its bias
current, and a pull-down into it gives the latch a second state in which VREF
rises and the latch stays unwritten (``latch_vref`` in
``benches/study/shifter_results.txt``). Exactly one pull-down is on in each
state, so the latch follows the low-side state, also without VDDD, because
``en_d`` at 0 V means parked. Each latch node is held in both states by its
inverter, one device to VDRV and the other to VMID, and each cascode's inner
node is held by its PMOS in one state and by its NMOS in the other.

``sh`` is an inverter of ``shift_on``, the node that the disable pulls, so it
rises as soon as the pull has taken ``shift_on`` past its threshold and does
not wait for the latch. ``en_h`` is the inverse of ``sh``, so MP1 is gated
one inverter after CP turns on and is released only after CP is off.

The carrier is gated in the final stages. ``gp`` is the NAND of ``lo_h`` and
``en_h`` and ``gn`` the NOR of ``lo_l`` and the park input, each with the
carrier input next to the output. While the unit is parked, a PMOS gated by ``en_h``
holds the NAND's series node at VDRV, because with ``en_h`` low and the
carrier stopped (at power-up, or once LO stops after parking) that node has no
other path and lags the rails by an NMOS threshold.

The code register changes EN at the LO rise, and each EN edge arrives within
34 ps of it. LO reaches ``out`` 240 ps later at tt (281 ps at ``slow_hot``,
205 ps at ``fast_cold``), so an EN change at the LO rise reaches the stack in
the half period in which ``out`` is low and MP1 is off.

Limits of the static shifter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A PMOS cascode with its gate on VMID can pull a latch node only to VMID plus a
PMOS threshold, 1.63 to 1.74 V in the study decks. There the inverter that
must flip sees 0.55 to 0.7 V of drive in a 1.2 V domain, so the latch resolves
slowly. Over the five sizings of the present form in
``benches/study/shifter_results.txt`` it takes 0.39 to 0.85 ns at tt and 0.74
to 1.6 ns at ``slow_hot``, and a latch that is made
weaker than the cascodes allow does not flip at all or holds the wrong state.
Three things follow, and the unit bench shows each of them (Results):

* On the enable, the NOR releases MN1 one stage after EN, but ``sh`` falls
  only when the latch has resolved, 0.6 to 1.8 ns later. In between, ``out``
  is driven low in one half period and follows the top plate below ground in
  the other, and MP2 carries about 1.5 V rms.
* On the disable, ``sl`` and ``sh`` reach half swing 300 to 762 ps after EN,
  and ``en_h`` reaches the NAND after the next ``lo_h`` rise, so MP1 turns on
  once more after ``sl`` has fallen.
* While the latch resolves, the PMOS of the pulling cascode holds its node at
  the floor over an inner node at 0 V, about 1.65 V from drain to source.
  Because that device ends at exactly 1.2 V, any excursion above 1.2 V fails a
  window, whatever the speed of the latch.

The attempts of ``benches/study/shifter_results.txt`` cover the shifter before
this one (a cascode against a weak pull-up with a kick capacitor), a latch
written into VREF, a latch whose nodes are ``sh`` and ``en_h`` themselves,
five sizings of the present form, latch nodes clamped by their own outputs,
and, for reference only, the present form with 50 fF kick capacitors on the
latch nodes, which the plan does not allow. None of them resolves within the
150 ps hold or keeps its cascode inside 1.2 V. A shifter that meets the
transition rows needs a pull-down that ends on a stiff level above VSSPA,
outputs that do not wait for the latch, and a low-side release that follows
``sh``, and each of these costs devices beyond the budget (Design review page,
review of the state logic).

Drivers
-------

Every device of a driver sees the voltage of one domain only. The schematic is
written by ``embgrid/netlist.py`` into ``cells/pa_unit.spice`` from the sizes
in ``embgrid.sizing.drivers()``, ``row_drivers()`` and ``reference()``, and
contains ``pa_unit``, ``pa_row`` (one row's carrier buffers, shared by eight
units) and ``sl_reference`` (the parked-level reference, shared by the array).

.. list-table::
   :header-rows: 1

   * - Domain
     - Rails
     - Contents
   * - digital
     - VSSD to VDDD
     - code-driver slice: two inverters from EN to ``en_d``
   * - low side
     - VREF to VMID
     - ``park`` (from ``en_d``) and the ``sl`` driver (from ``park``)
   * - low side
     - VSSPA to VMID
     - ``gate_off`` (from ``en_d``), ``en_l`` (from ``gate_off``), the NOR of
       ``lo_l`` and the park input into ``gn``, the row's low-side carrier
   * - high side
     - VMID to VDRV
     - the state shifter (latch and cascodes), the ``sh`` and ``en_h``
       inverters, the NAND of ``lo_h`` and ``en_h`` into ``gp``, the row's
       high-side carrier

The holds are sized so that every static node of a full-domain pair stays
within 0.05 mV of its rail and under 10 mV rms of ripple (Static nodes below).
``sh`` has a 16 µm NMOS and 152 fF to VMID against CP's gate coupling from
``midp``. ``en_h`` has a 128 µm PMOS and a 24 µm NMOS against the kick of
the NAND's 64 µm ``en_h`` PMOS, which holds ``gp`` while parked against the
coupling of the 16 µm ``lo_h`` PMOS. With a 32 µm hold PMOS a parked unit
printed 1.2001 to 1.2002 V, and with a 64 µm ``en_h`` pull-up the NAND's
series NMOS carried more than 10 mV rms of AC and printed 1.1968 V against the
1.15 V dynamic limit at tt (attempts matched_chains and parked_holds of
``python -m embgrid.study duty``, ``benches/study/duty_results.txt``; finding
S13 on the Design review page). The NAND's series NMOS on ``en_h`` is 64 µm,
so that the series node stays within 10 mV rms while MP1
turns on. ``sl`` has a 16 µm NMOS and 152 fF to VMID, because CN's conductance
follows ``sl`` and rectifies the ripple of ``midn`` (a 13.6 mV ``sl`` ripple
put ``midn`` 83 µV above VMID), and CN is 16 µm for the same reason. The NOR's
pull-down on ``gate_off`` is 32 µm, so that the carrier input's 12 µm pull-down,
which switches, and the 32 µm series PMOS on ``lo_l`` change ``gn``'s hold
little: with 16 µm the parked ``gn`` sat 0.027 mV below VSSPA with 5.7 mV of
ripple and MN1 printed 1.2001 V at code 63 on the merged extraction at tt (a
run of that layout's extraction, not kept). The ``gate_off`` inverter's NMOS
is 16 µm against that 32 µm NMOS's coupling, which with 8 µm put 10.7 mV of AC
on the ``enable`` inverter (attempt nor_hold), and the ``park`` inverter's
PMOS is 16 µm against the coupling of the NOR's series PMOS.

The carrier is buffered once per row and drives the final gates of the row's
eight units. ``lo_l`` for the NORs comes three tapered inverters after
``lo_b``, the inverted carrier. The high-side carrier ``lo_h`` comes from a
latch between VMID and VDRV that ``lo_b`` and the first inverter of the low
chain flip through two 14 µm cap_cmim devices, followed by three tapered
inverters. The two chains are equal: 6 and 8 µm, then 16 and 26 µm, then 48
and 96 µm, each stage about three times the next one's load, so that the
edges of ``lo_l`` and ``lo_h`` take 20 to 57 ps at the three corners
(20 to 80 % of the swing, read from the switching runs by a probe script that is not kept) and the two carriers stay in step. The latch drives only the first stage, because a latch
that drives a large stage is held short of the rail by that stage's Miller
charge. The latch finds its phase within a few periods from any state.

The final gates set the duty of ``out``. MP1 turns off on the NAND's 16 µm
``lo_h`` PMOS and turns on through its 6 µm and 64 µm series NMOS; MN1 turns
on through the NOR's two 32 µm series PMOS and turns off on its 12 µm ``lo_l``
NMOS, so that each switch turns off faster than the other turns on. Before
this sizing the row's final stages were 36 µm for eight units, the carrier
edges took 51 to 125 ps (the same probe on the duty study's ``before`` runs),
and the NAND's 8 µm pull-up held MP1 on for 56 to 62 % of the period. The duty of ``out`` then moved from 54 % at ``fast_cold``
to 69 % at ``slow_hot``. Now it is 47.8 to 54.2 % on the merged extraction
(*Extraction views* page): the PMOS edges of both chains and of the NAND
slow more than the NMOS edges at ``slow_hot``, so the spread between the
corners stays at about six points against the four of the 48 to 52 % window.
Eight sizings are on record in ``benches/study/duty_results.txt``
(``python -m embgrid.study duty``).

The parked ``sl`` level is held by ``sl_reference``, which the array shares.
A diode-connected PMOS pair from VPARK with an NMOS pair to VSSPA as its bias
current sets the node ``ref_set`` a PMOS threshold and an overdrive below
VPARK, so MP2's parked overdrive follows the PMOS threshold, and the
parked-path ratio stays between 0.87 and 1.12 at every corner (Results). An
NMOS diode pair fed from VMID lifts ``ref_set`` to ``ref_bias``, and an equal
follower pair from ``ref_bias``, fed alike, holds VREF near ``ref_set``. VREF
has 5.4 pF of cap_cmim to VSSPA.

Every state change of a unit brings charge to VREF. An enable pulls ``park``
from VMID to VREF: 6.2 um² of gates (the ``sl`` inverter and the NOR's series
PMOS) at 10 to 14 fF/um², 62 to 87 fF over 0.87 V, 54 to 76 fC. A disable
pulls ``sl`` from VMID to VREF: the 152 fF of Csl and 7.3 um² of MP2 and CN
gates, 225 to 254 fF over 0.87 V, 196 to 221 fC before the junctions of the
``sl`` inverter (hand calculation). A copy of the tt ``window_early`` deck with a
0 V source in the unit's VREF pin (a scratch run, not committed) integrated
66 fC after the enable and 226 fC after the disable, and under 1.4 fC over
three quiet periods. Eight enables at a code step thus bring about 0.5 pC, and
eight disables about 1.8 pC. The reference before this one was the diode pair
and its sink alone, which sinks little more than its bias current. In the
64-unit staircase it let VREF climb with the code, from 0.33 V at code 8 to 0.49 V at code 63 at
tt and from 0.30 V to 0.47 V at ``slow_hot`` on the merged netlist, and at
``slow_hot`` the load level fell from code 32 on (finding S12 on the Design
review page). Now charge at VREF cuts the follower off, its drain
``ref_shunt`` rises, and a shunt pair from VREF to VSSPA sinks the charge: a
flipped follower, whose shunt current grows with the charge while it idles at
the feed current.
The reference draws about 0.14 mA from VPARK and 0.19 mA from VMID at tt
(a scratch run of the cell alone). In the staircase, whose code steps only
enable units, VREF now rises by about 30 mV at each step and is back within
10 mV of its level before the step within about six periods (AM-AM before the
array). A step that parks units brings more than three times that charge, and
the units that keep switching then fail the stress row, at tt through
``en_d`` and at ss and −40 °C through the NOR's series PMOS, whose gate sits
on VREF (runs of 64 merged units stepping from code 24 to 32 and back, made
outside this repository and not committed).

.. list-table:: Devices (one device line, whatever its fingers)
   :header-rows: 1

   * - Part
     - sg13_lv devices
   * - stack and clamps
     - 6
   * - code-driver slice
     - 4
   * - ``park``, ``sl``, ``gate_off`` and ``en_l`` drivers
     - 8
   * - state shifter (latch and two cascode pairs)
     - 8
   * - ``sh`` and ``en_h`` inverters
     - 4
   * - NAND with its series-node hold, and NOR
     - 9
   * - ``pa_unit``
     - 39
   * - share of ``pa_row`` (18 devices for 8 units)
     - 2.25
   * - share of ``sl_reference`` (14 devices for 64 units)
     - 0.22
   * - a unit with its shares
     - 41.47

``python -m embgrid.netlist cells`` prints the count. The unit is 5.47
devices over the budget of 36, which ``test_unit_device_budget`` keeps as a
listed miss (``pa_unit:device_budget`` in ``signoff/pending``).

Layout
------

``pa_unit`` is drawn by ``embgrid/primitives/unit.py`` from cells of the
library, and ``python -m embgrid.blocks build/gds`` writes it with every
primitive that it uses into ``build/gds``. Each primitive is a cell of its own
with its subcircuit in ``cells/pa_unit.spice``, and ``signoff`` runs ``drc``,
``lvs`` and ``pex`` on every one of them and on the unit.

.. list-table:: Primitives (``embgrid/primitives/driver.py``)
   :header-rows: 1

   * - Primitive
     - Drawing
   * - inverter driver (``inv_*``)
     - NMOS in an isolated tub (nBuLay under a closed NWell ring), PMOS in the
       widened top of that ring, so the ring is the PMOS well on ``vdd``
   * - cascode pair (``cascode_*``)
     - drawn as the inverter, with ``hi`` as its well and ``mid`` inner
   * - switch pair (``pair_*``)
     - two devices stacked, each with its body tap on a Metal2 line of its
       own; a PMOS pair in one NWell on ``body``, an NMOS pair on the substrate
   * - NAND (``nand_*``)
     - NMOS series pair in a tub whose ring is the PMOS pair's well
   * - held NAND (``nandh_*``)
     - one flat cell: the NMOS series devices in a tub whose ring's wide top
       is the PMOS well on ``vdd``, the two PMOS and the series-node hold
       stacked in that well, the series node on a Metal3 column of its own
   * - split NOR (``nors_*``)
     - NMOS parallel pair on the substrate at VSSPA, PMOS series pair above;
       the second input is two ports, ``bn`` on the NMOS pair and ``bp`` on
       the PMOS pair

Every body tap sits left of its device, and every port is a Metal3 column on
the right of the primitive that runs over its full height. Blocks whose wells
are on different nets are placed 3.5 µm apart, which clears the nBuLay and
NWell spacing rules (NBL.c, NBL.d, NW.b1).

.. list-table:: Floorplan, left to right
   :header-rows: 1

   * - Column
     - Contents, bottom to top
   * - first block column
     - code-driver slice (two inverters in a VSSD tub ringed on VDDD), the two
       latch inverters of the shifter
   * - second block column
     - ``park`` and ``sl`` inverters (VREF tubs ringed on VMID), ``gate_off``
       and ``en_l`` inverters (VSSPA tubs ringed on VMID)
   * - third block column
     - the shifter's two cascode pairs, ``sh`` and ``en_h`` inverters (VMID
       tubs ringed on VDRV)
   * - routing channel
     - seven free columns, then one Metal3 column per net
   * - gate column
     - NOR into ``gn``, held NAND into ``gp``
   * - stack
     - ``pa_stack``, with its unit capacitor over the PMOS wells

The two driver capacitors, Csl and Csh, are stacked over the block columns. Each bottom plate is strapped on Metal5 and each top plate
on TopMetal1 straight to its net's column in the channel. Each block port
reaches its net's column through a Metal4 hook at a height that no other hook
or strap uses. The stack's gate lines ``gn``, ``gp`` and ``sh`` leave the stack
on Metal2 at its left edge and rise on Metal3 to their hooks.

The unit is stepped in the array at a pitch of 117.5 µm by 65.5 µm, which its
prBoundary marks, so the 8 × 8 array is 940 µm by 524 µm. The 128 µm ``en_h``
PMOS widened the unit by 8 µm. The pitch leaves
room for the array's wiring:

* Eight channel columns (VDDD, VSSD, VREF, VMID, VDRV, VSSPA, ``lo_l`` and
  ``lo_h``) run the full 65.5 µm of the unit, so the eight units of an array
  column abut into one strap each (``test_through_columns_span_the_pitch``). An array column is one ``pa_row``.
* Seven free channel columns carry the EN lines of the other seven units of
  the array column past the unit.
* A 6 µm band at the top of the unit holds no block and no Metal4, for the
  horizontal VDDPA, VSSPA, VMID and VPARK straps.
* TopMetal2 is not used in the unit. It is kept for the top-plate joins to the
  RF pin and the VDDPA and VSSPA mesh.
* VDDPA and VPARK are reached on the stack's Metal3 supply track at the
  unit's right edge.

Note that the code-driver slice sits in each unit, in a VSSD tub of its own,
and not in one row outside the guard ring as the plan of the array draws it.
VSSD and VSSPA still meet nowhere in the substrate.

Unit bench
----------

``benches/pa_unit`` simulates one ``pa_unit`` with one ``pa_row`` and one
``sl_reference`` at each corner of the specification. The row also drives the
NAND and NOR final gates of the seven other units of a row, so that ``lo_h``
and ``lo_l`` carry a full row's load. These gates are switching, except in the
power-up runs, where they are parked. Rails are ideal sources. LO comes from
an ideal source with 20 ps edges at the row's LO pin, the drive of the Ports
table; the figures of these pages hold for that drive, and a slower one lowers
the output and the AM-AM margin (runs of 64 units with kit buffers driving
LO, made outside this repository and not committed). In the switching case
the load is one sixty-fourth of the array's network: every impedance of the matching network of
``embgrid.sizing.design_network()`` times 64, with the inductor losses of
Q = 10. You run every case with::

    make -C benches/pa_unit            # every run, then the check
    make -C benches/pa_unit tt-parked8 # one run

``make`` runs the bench after signoff. Each run writes its deck
(``python -m embgrid.benches CORNER CASE``), simulates it at reltol 1e-4 with
one thread, and measures it with ``python -m embgrid.measure.unit``. The
stress figure covers every sg13_lv device of the deck, the row and the
reference included.

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Stimulus
     - Figures
   * - ``switching``
     - EN high, LO at 2.4 GHz, 6 ns
     - edge times at ``out``, rail currents, mean ``sl``, static nodes
   * - ``parked8``, ``parked32``, ``parked63``
     - EN low, the top plate driven with the array's fundamental at that code
       (``embgrid.benches.top_swing``), 4 ns, and the code 0 operating point
     - ``sl`` level, parked-path resistance and its ratio to the switching
       path, ``out`` and ``midn`` extremes, ``midn`` ripple, static nodes
   * - ``window_early``, ``window_late``
     - EN rises after 6 periods and falls 8 periods later, each time at the LO
       rise and 34 ps after it, with the top plate driven by the other 63
       units of the array (``benches/pa_unit/array.cir``)
     - sequence delays, hold and release, ``en_h`` before the disable
   * - ``powerup_vddd_late``, ``powerup_no_vddd``
     - the PA rails ramp together over 200 ns, VDDD 5 ns after them or never,
       EN low
     - ``out``, ``sl`` and ``sh`` at the end

In the window runs the other 63 units are one square wave between 0 and
VDDPA, timed by the ``gp`` of one of the row's load gates, behind a sixty-third
of the switching-path resistance and 63 unit capacitors, into the full
matching network. The top plate therefore carries the array's swing and phase
at code 64 while the unit switches and at code 63 once it is parked.

The parked-path resistance is Re(V/I) of the fundamentals of ``out`` and of the
current into the top plate. Its ratio is taken to the switching-path
resistance of ``embgrid.sizing.unit_ron``, the figure that the AM-AM model
uses. The sequence delay runs from the middle of the EN edge to the later of
``sl`` and ``sh`` crossing half of their swing. The hold runs from the last
time the carrier turns MP1 or MN1 off after the disable to that later
crossing, and the release from the later crossing after the enable to the
first time the carrier turns MP1 or MN1 on.

``python -m embgrid.measure.unit check build/pa_unit`` holds every run to its
limits, each judged as printed, at 0.1 mV or 0.1 fs of a ps figure:

.. list-table:: Limits of the unit bench
   :header-rows: 1

   * - Figure
     - Cases
     - Limit
   * - ``stress_vrms``
     - every case
     - at most 1.2 V (1.20004 V passes, 1.20006 V fails)
   * - ``stress_dynamic_vrms``
     - every case
     - at most 1.15 V
   * - ``park_ratio``
     - parked
     - inside the window of the *Sizing* page
   * - ``sl_op_v``, ``mp2_cn_op_v``
     - parked
     - VPARK minus ``sl`` at most 1.05 V, MP2 and CN pairs at most 1.1 V, at
       the operating point
   * - ``sequence_disable_ps``
     - window
     - at most ``sizing.SEQUENCE_DELAY_S`` (200 ps)
   * - ``hold_ps``
     - window
     - 0 to ``sizing.PARK_HOLD_S`` (150 ps)
   * - ``release_ps``
     - window
     - at least 0
   * - ``en_h_on_v``
     - window
     - within 0.05 V of VDRV over the last period before the disable
   * - ``en_h_rise_ps``
     - window
     - from EN to ``en_h`` staying within 0.05 V of VDRV, at most one period
       (416.7 ps)
   * - ``sh_end_v``, ``out_end_v``
     - power-up
     - the unit ends parked

Each miss must be listed in ``signoff/pending`` under
``pa_unit:bench:CORNER:FIGURE`` with every missing case and its figure, and a
row whose figure is met fails the check. The check also compares the run with
the committed table ``benches/pa_unit/results.txt``, which
``make -C benches/pa_unit results`` writes and which also holds the static
nodes of every switching and parked run.

Results
~~~~~~~

These figures come from ``make -C benches/pa_unit results`` with ngspice-45
on the schematic (``benches/pa_unit/results.txt``). Stress figures are in V,
rms over one period. The merged extraction is on the *Extraction views* page.

.. list-table:: Stress, V (with AC in parentheses)
   :header-rows: 1

   * - Case
     - tt
     - ``slow_hot``
     - ``fast_cold``
   * - switching
     - 1.2000 (1.1017)
     - 1.1401 (1.0171)
     - 1.2000 (1.1192)
   * - parked8
     - 1.2000 (1.1018)
     - 1.1437 (1.1437)
     - 1.2000 (1.1194)
   * - parked32
     - 1.2000 (1.1018)
     - 1.1437 (1.1437)
     - 1.2000 (1.1194)
   * - parked63
     - 1.2000 (1.1018)
     - 1.1437 (1.1437)
     - 1.2000 (1.1194)
   * - window, EN at the LO rise
     - 2.0536
     - 1.9696
     - 1.6621
   * - window, EN 34 ps later
     - 2.0624
     - 1.9656
     - 1.8007
   * - power-up, VDDD late
     - 1.2031
     - 1.2765
     - 1.2020
   * - power-up, no VDDD
     - 1.2031
     - 1.2765
     - 1.2014

.. list-table:: Other figures
   :header-rows: 1

   * - Figure
     - tt
     - ``slow_hot``
     - ``fast_cold``
   * - ``out`` rise and fall (switching)
     - 50.4 ps, 34.0 ps
     - 64.8 ps, 56.9 ps
     - 29.4 ps, 28.2 ps
   * - ``out`` duty, MP1 and MN1 on (switching)
     - 48.8 %, 48.5 %, 49.4 %
     - 54.3 %, 53.7 %, 48.8 %
     - 47.7 %, 47.4 %, 49.9 %
   * - VDDPA, VDRV, VPARK current (switching)
     - 0.90, 3.70, 0.14 mA
     - 0.72, 3.39, 0.10 mA
     - 1.01, 3.82, 0.17 mA
   * - parked ratio at codes 8, 32 and 63
     - 0.889, 0.903, 0.951
     - 0.914, 0.945, 1.109
     - 0.869, 0.877, 0.899
   * - ``sl`` at the code 0 operating point
     - 0.322 V
     - 0.306 V
     - 0.336 V
   * - ``out`` at code 63 (parked)
     - 1.10 to 1.53 V
     - 0.86 to 1.53 V
     - 1.18 to 1.49 V
   * - ``midn`` low at code 63 (parked)
     - 1.198 V
     - 1.135 V
     - 1.198 V
   * - disable and enable delay (window, EN at the LO rise)
     - 479 ps, 1303 ps
     - 881 ps, 2333 ps
     - 361 ps, 985 ps
   * - hold and release (window, EN at the LO rise)
     - 92 ps, −913 ps
     - 13 ps, −1854 ps
     - 8 ps, −630 ps
   * - ``en_h`` over the last period before the disable
     - 2.4000 V
     - 2.2800 V
     - 2.4000 V
   * - ``en_h`` within 0.05 V of VDRV after EN
     - 1389 ps
     - 2465 ps
     - 1053 ps

The duty of ``out`` is taken at half swing, and MP1 and MN1 count as on
while ``gp`` and ``gn`` are past the middle of their domains. The duty meets
its 48 to 52 % at tt (48.8 %) and misses it at ``slow_hot`` (54.3 %) and by
0.3 points at ``fast_cold`` (47.7 %), and MP1 and MN1 overlap by 2.5 % of the
period at ``slow_hot`` while tt and ``fast_cold`` keep 2.2 to 2.7 % of dead
time (Drivers above, and the attempts in ``benches/study/duty_results.txt``).
Before the duty mend the duty was 54 to 69 % with 7 to 8 % of overlap at
every corner. The misses stand in ``signoff/pending``.

Every steady case meets the stress limit at every corner, and ``en_h``
reaches VDRV after an enable at every corner, but 1.1 to 2.5 ns after EN
rather than within one period. The window runs are worse than before the duty
mend at tt (2.05 V against 1.76 to 1.86 V): the faster carrier fires MP1 and
MN1 harder in the same out-of-order state. The window runs and the
power-up ramps miss it for the reasons of *Limits of the static shifter*
above: the latch releases ``sh`` too late on the enable, MP1 fires once more
on the disable, and the pulling cascode holds its node at the floor. At
power-up without VDDD the cascode of the parked side carries the same level
while the rails ramp (1.2772 V at ``slow_hot``). With VDDD late, the worst pair
at tt is the same cascode, 134 ns into the ramp (1.2025 V). Each
miss is listed in ``signoff/pending``.

Static nodes
~~~~~~~~~~~~

Every static node of a full-domain pair is held by an inverter or a switch in
both directions. The table gives each node's DC offset from its rail and its
rms ripple at tt from the bench (``benches/pa_unit/results.txt``). A positive
offset is above the rail.

.. list-table:: Static nodes at tt
   :header-rows: 1

   * - State
     - Node
     - Rail
     - Offset
     - Ripple
   * - switching
     - ``en_h``
     - VDRV
     - −0.006 mV
     - 3.27 mV
   * - switching
     - ``sh``
     - VMID
     - +0.010 mV
     - 4.27 mV
   * - switching
     - ``shift_on``
     - VDRV
     - −0.001 mV
     - 0.80 mV
   * - switching
     - ``shift_off``
     - VMID
     - −0.001 mV
     - 0.57 mV
   * - switching
     - ``en_l``, ``gate_off``
     - VMID, 0 V
     - +0.001 mV, +0.018 mV
     - 0.64 mV, 5.74 mV
   * - parked (code 63)
     - ``gp``
     - VDRV
     - +0.010 mV
     - 4.41 mV
   * - parked (code 63)
     - NAND series node
     - VDRV
     - −0.036 mV
     - 7.35 mV
   * - parked (code 63)
     - ``gn``
     - 0 V
     - −0.002 mV
     - 3.54 mV
   * - parked (code 63)
     - ``midn``
     - VMID
     - +0.017 mV
     - 1.75 mV
   * - parked (code 63)
     - ``sh``
     - VDRV
     - −0.001 mV
     - 0.95 mV
   * - parked (code 63)
     - ``en_h``
     - VMID
     - +0.001 mV
     - 0.44 mV
   * - parked (code 63)
     - ``shift_on``, ``shift_off``
     - VMID, VDRV
     - 0.000 mV, −0.001 mV
     - 0.21 mV, 0.02 mV

``sl`` (VMID while switching, 84 mV rms of ripple) and ``park`` (VREF while
switching) are not full-domain nodes, because every device under them has a
gate or a terminal on VREF. The largest offsets are the NAND series node's
−0.036 mV and ``midn``'s +0.017 mV at code 63, against the 0.05 mV at which a
static pair would print 1.2001 V.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Level
     - Use
   * - VDDPA
     - 2.28 to 2.40 V
     - stack supply
   * - VDRV
     - equal to VDDPA
     - high-side drivers and level shifters
   * - VMID
     - VDDPA/2
     - cascode gates and split rail of the drivers, must sink current
   * - VPARK
     - VMID + 0.15 V
     - bottom-plate level of a parked unit, carries its AC current
   * - VSSPA
     - 0 V
     - stack ground and p-substrate
   * - VDDD, VSSD
     - 1.14 to 1.20 V, 0 V
     - code-driver slice in its own isolated tub
   * - LO
     - 0 to VDDD
     - 2.4 GHz carrier, 50 % duty, with 20 ps edges at each row's LO pin,
       from a low-impedance source
   * - EN
     - 0 to VDDD
     - high to switch, low to park
   * - RF
     -
     - top plate of the unit capacitor, joined to the other units in the array

Your code register must change EN at the LO rise, and each EN edge must arrive
within 34 ps of it. You must keep LO running while EN is high. Park every unit
before you stop LO, because a unit whose carrier stops with ``out`` at a rail
holds its cascode above 1.2 V at fast_cold.

Sequencing and power-up
-----------------------

Four rules govern how a unit changes state, where its parked levels come from
and how it comes up. The unit bench checks the first, second and fourth on
the schematic unit and on the merged extraction. The VPARK decoupling waits
for the array.

EN window
~~~~~~~~~

LO reaches ``out`` late. In the switching runs ``out`` rises 216 ps after the
LO rise and falls 211 ps after the LO fall at tt (269 ps and 287 ps at
``slow_hot``, 185 ps and 175 ps at ``fast_cold``, ``out_delay_rise_ps`` and
``out_delay_fall_ps`` in ``benches/pa_unit/results.txt``). Take the LO rise as
time zero. ``out`` is then low from 3 ps to 216 ps at tt, from 79 ps to
269 ps at ``slow_hot`` and from −33 ps to 185 ps at ``fast_cold``, and MP1 is
off in that span. A disable that starts at the LO rise must therefore gate MN1
after ``out`` has fallen, take ``en_h`` to the NAND before ``lo_h`` rises
again, and engage the parked path within the 150 ps hold, all in a span of
about 190 to 215 ps. An enable must release MN1 only after ``sh`` has fallen,
and ``sh`` must have fallen before the next ``lo_h`` rise.

The unit bench runs EN at the LO rise and 34 ps after it. The static shifter
takes 361 to 881 ps for the disable and releases MN1 0.6 to 1.9 ns before
``sh`` falls on the enable, so the unit does not meet this window at any
corner (Results, and *Limits of the static shifter*). The rows stand in
``signoff/pending``.

Parked gate level
~~~~~~~~~~~~~~~~~

No port supplies the parked ``sl`` level. A diode-connected device that only
charges a gate node is not allowed, because subthreshold conduction keeps
pulling such a node down by some 60 to 100 mV per decade of time, and below
about 0.15 V MP2 has more than 1.2 V from gate to source, drain and body.
``sl_reference`` therefore holds VREF with a bias current, and the ``sl``
driver connects ``sl`` to VREF in every parked unit. The code 0 operating point
of the parked runs is part of the stress measure at every corner.

.. list-table:: Parked ``sl`` at the code 0 operating point (unit bench)
   :header-rows: 1

   * - Corner
     - VPARK
     - ``sl``
     - VPARK − ``sl``
   * - tt
     - 1.35 V
     - 0.322 V
     - 1.028 V
   * - slow_hot
     - 1.29 V
     - 0.306 V
     - 0.984 V
   * - fast_cold
     - 1.35 V
     - 0.336 V
     - 1.014 V

MP2's parked gate-to-drain stays below 1.05 V and 0.17 V or more above the
level at which the review found MP2 overstressed.

VPARK decoupling
~~~~~~~~~~~~~~~~

Every parked unit returns the AC current of its capacitor through VPARK, about
40 mA peak at code 32 (*embgrid architecture*, Supplies and ports). An
impedance in the VPARK feed sits in series with the parked half of the array
and pulls the open-circuit output away from n/N. ``embgrid.sizing.vpark_decap``
sizes the on-chip decoupling for a 1 nH feed and 0.8 of the 0.4 LSB share of
``amam_dev`` in its open-circuit model and splits it into cap_cmim devices
within the kit's largest MIM area. Its value,
device count and area are on the *Sizing* page (VPARK decoupling). The area is
close to that of the 64 units, so it is reserved before the array layout is
drawn. Note that a capacitor that resonates with the feed inductance near the
carrier makes the error larger, not smaller.

The ``amam`` and ``pa`` benches drive VPARK through the same stated feed
impedance instead of an ideal source.

Power-up without VDDD
~~~~~~~~~~~~~~~~~~~~~

VDRV, VMID and VPARK track VDDPA at power-up, but nothing orders VDDD against
them. Every code-driver output at 0 V means parked: with ``en_d`` near 0 V,
``park`` and ``gate_off`` are at VMID and ``en_l`` at 0 V, so the shifter's
parking pull-down is on and its switching pull-down off, MP1 is off, MN1 is
off, ``sl`` is at VREF and CP is on. Without VDDD, ``en_d`` is not driven. At
the three corners of the specification it floats at about 0.3 V at the end of
the ramp, which stays below the thresholds of ``park`` and ``gate_off``. The
unit bench ramps the PA rails over 200 ns with VDDD 5 ns after them and once
with VDDD never applied, and the unit ends parked at the three corners of the
specification in both. At ss and −40 °C with 2.28 V, ``en_d`` floats high
enough to half-turn ``gate_off``, the latch takes its switching state and the
unit does not end parked, so a shifter cascode carries more than 1.2 V for as
long as VDDD stays off (a run of 64 merged units, made outside this
repository and not committed). The NAND's series node is held at VDRV while
parked, so it no longer lags the rails. The row's other units are parked in
these runs too, as every EN is low at power-up. The stress during the ramps is
still over the limit, 1.2005 to 1.2795 V, because the shifter's parked-side
cascode holds its node at the floor over 0 V while the rails ramp and the
latch resolves, and, with VDDD late, because the row's high-side carrier chain
passes 1.2 V by up to 3.2 mV when LO starts.

Cost of the array
-----------------

The study deck ``benches/study/array64.sp``, written by
``python -m embgrid.study deck``, holds 64 schematic units, their eight rows and
one reference (2,654 sg13_lv devices, 2,644 with the four-device reference of
the runs below), with the network on RF and the VPARK
decoupling behind a 1 nH feed. Every unit switches (code 64). You time it with
``python -m embgrid.study run``, which runs 10 ns at tt on one thread with a
5 ps maximum step and schedules the runs of one CI from that speed.

.. list-table:: Cost of 64 schematic units (``python -m embgrid.study run``, ngspice-45, 8-core machine with three to six other simulations running)
   :header-rows: 1

   * - Figure
     - Value
   * - simulation speed
     - 36.4 s per simulated ns, 13.8 ms per device and ns
   * - one CI (9 ``amam`` runs of 36 ns, 6 ``pa`` runs of 10 ns)
     - 384 simulated ns, 233 CPU-minutes
   * - simulation time on 8 cores
     - 43.7 minutes (limit 45)
   * - on 4 cores
     - 65.5 minutes (limit 60)
   * - on 2 cores
     - 117.7 minutes (limit 60)

DRC, LVS and the extractions (about 10 minutes on 8 cores) come on top. These
figures are of the unit before the duty mend; 64 merged units after it ran at
25.75 CPU s per ns (Extraction views page, Speed). The
latch shifter raised the unit from 29 to 39 transistors, and the array's
cost with it (28.3 s per ns for the 2,004 devices of the unit before this
one). The figures of the finger-merged extraction, which the array will
simulate, are on the Extraction views page; the four-core and two-core
figures are over their limits and stand in ``signoff/pending`` as
``ci:four_cores`` and ``ci:two_cores``.

AM-AM before the array
----------------------

``python -m embgrid.study staircase --unit build/merged/pa_unit.spice --corner
tt slow_hot`` runs 64 copies of the finger-merged unit with their eight rows,
one reference, the network and the 1 nH VPARK feed with its decoupling (and
once more with VPARK from an ideal source) through the codes 8, 16, 24, 32,
40, 48, 56 and 63, 16 periods for the first code and 24 for each later one.
Each later code starts at an LO fall, and its EN edges come at the LO rise
half a period later, the phase of the port table (Ports). It takes the
fundamental at the load in every period and the mean of VREF over the last
period of each code, fits the gain through the origin over the last period of
each code, and splits the deviation into the feed's share and the rest. Its
figures are in ``benches/study/staircase_results_merged.txt``, and those of 64
schematic units (``python -m embgrid.study staircase``) in
``benches/study/staircase_results.txt``.

A code needs that long because a new unit's ``en_h`` reaches VDRV only 1.4 ns
(tt) to 2.5 ns (``slow_hot``) after EN, so the level steps about seven periods
into a code at ``slow_hot``, and VREF then returns to its level with a time
constant of about 2 ns. With six periods a code no run settled, and with 16
only the tt runs did.

.. list-table:: Staircase of 64 units, 24 periods a code, after the duty mend
   :header-rows: 1

   * - Netlist, corner
     - Fitted deviation, VPARK feed
     - Ideal VPARK
     - Feed share
     - Largest last-two-period difference
     - Level at code 63
   * - merged, tt
     - 0.385 LSB
     - 0.110 LSB
     - 0.364 LSB
     - 0.002 LSB (settled)
     - 2.26 V
   * - merged, ``slow_hot``
     - 0.427 LSB
     - 0.153 LSB
     - 0.392 LSB
     - 0.010 LSB (settled)
     - 1.96 V
   * - schematic, tt
     - 0.371 LSB
     - 0.115 LSB
     - 0.345 LSB
     - 0.002 LSB (settled)
     - 2.27 V
   * - schematic, ``slow_hot``
     - 0.439 LSB
     - 0.162 LSB
     - 0.377 LSB
     - 0.007 LSB (settled)
     - 1.97 V

Every run settles, and the level rises with every code at both corners. VREF
stays between 0.306 and 0.315 V at the end of every code at ``slow_hot`` and
between 0.322 and 0.330 V at tt (merged netlist). The feed's share is inside
its 0.4 LSB at both corners with the 107 pF decap (*Sizing* page), and the
fitted deviation is inside the 1 LSB limit. Before the duty mend, with 86 pF,
the merged runs read 0.590 LSB at tt and 2.237 LSB at ``slow_hot``, where the
duty of ``out`` climbed to 70 % and the level fell away at the high codes, and
the ``slow_hot`` runs did not settle (0.066 LSB at code 56). The AM-AM of 64
merged units at static codes, with power and efficiency at three corners, is
on the *Extraction views* page; at every code that both run, the staircase and
the static runs agree within 0.097 LSB (``slow_hot``, code 63) and within
0.011 LSB at tt.

Two faults that the study found earlier, with one unit in the unit bench not
showing them, are mended: the row's high-side latch no longer drives the last
carrier stage directly (the carriers are three tapered stages from ``lo_b``,
Drivers), and a unit enabled while the array runs now takes ``en_h`` to VDRV
(``en_h_on_v`` is met at every corner on both netlists, 2.4000 V at tt over
the last period before the disable), where the shifter before the latch held
it about 0.5 V below VDRV.

Status
------

``pa_unit`` is laid out from its primitives at the array pitch, passes
``drc``, ``lvs`` and ``pex`` in ``signoff`` and the kit's KLayout LVS, and the
benches simulate its finger-merged KLayout extraction (Extraction views page).
The unit bench runs the schematic and the extraction at every corner. Every
switching and parked case meets the stress row and the dynamic limit on both.
``en_h`` reaches VDRV after an enable at every corner on both netlists, but
only 1.1 to 2.6 ns after EN, and the window and power-up runs miss the stress
row, the disable delay, the hold and the release, because the static shifter
resolves slowly (Limits of the static shifter). Each miss is listed in
``signoff/pending`` with its figure. The unit has 39 transistors, 41.47 with
its shares, against a budget of 36 (``pa_unit:device_budget``). The duty of
``out`` meets its 48 to 52 % at tt and misses it at ``slow_hot`` (54.2 to
54.3 %) and by 0.2 to 0.3 points at ``fast_cold`` (Results). A code step that
parks units fails the stress row in the units that keep switching
(Drivers). The AM-AM staircase of 64 merged units settles at tt and
``slow_hot`` and stays inside the 1 LSB limit and the feed's 0.4 LSB share at both. ``pa_row`` and
``sl_reference`` have no layout yet, and the ``pa`` and ``amam`` benches and
the VPARK decoupling in the array do not exist yet.
