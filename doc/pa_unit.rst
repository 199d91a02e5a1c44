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
     - ``park`` (from ``en_d``), ``en_l`` and the ``sl`` driver (both from
       ``park``)
   * - low side
     - VSSPA to VMID
     - NOR of ``lo_l`` and ``park`` into ``gn``, the row's low-side carrier
   * - high side
     - VMID to VDRV
     - state shifter into ``en_h``, ``sh`` inverter, NAND of ``lo_h`` and
       ``en_h`` into ``gp``, the row's high-side carrier

The state logic runs between VREF and VMID rather than from VSSPA. ``sl``
carries the ripple that MP2's gate picks up from its switching drain and
source, and a gate at 0 V below it would sit a full domain away. The low VREF
level also keeps the shifter's cascodes inside 1.2 V while ``en_l`` is low.

The state shifter is not a latch. While the unit is parked, ``en_l`` is at
VREF and a cascode pair (a PMOS and an NMOS with their gates on VMID and their
bodies on their sources) pulls ``en_h`` down to about VMID + 0.3 V against a
weak pull-up (two PMOS of 0.3 µm by 4 µm in series). When ``en_l`` rises, the
pull is released and ``en_h`` goes to VDRV. Its level is therefore a function
of ``en_l`` alone. A unit whose code driver gives 0 V, and a unit without
VDDD, has ``park`` at VMID, ``en_l`` at VREF and comes up parked. A cap_cmim
from ``en_l`` moves ``en_h`` ahead of the weak pull-up, and one to VDRV
carries it up with the rails at power-up. ``en_h`` enables the NAND that
drives MP1, and its inverse is ``sh``, the CP gate.

The carrier is buffered once per row and drives the final gates of the row's
eight units. ``lo_l`` for the NORs comes three tapered inverters after
``lo_b``, the inverted carrier. The high-side carrier ``lo_h`` comes from a
latch between VMID and VDRV that ``lo_b`` and the first inverter of the low
chain flip through two cap_cmim devices, followed by three tapered inverters,
so that ``lo_h`` and ``lo_l`` stay within about 20 ps of each other. The latch
drives only the first of them: a latch that drives the last stage directly
is held short of the rail by that stage's Miller charge once eight units load
it, and then ``lo_h`` never falls below about 1.9 V at ``slow_hot`` and every
MP1 of the row stays on (found by the staircase study with 64 units). The
latch finds its phase within a few periods from any state.

The parked ``sl`` level is held by ``sl_reference``: a diode-connected PMOS
pair from VPARK with an NMOS pair to VSSPA as its bias current (0.23 mA at
tt, the VPARK current of the parked runs) and 5.4 pF of cap_cmim. VREF sits a
PMOS threshold and an overdrive below VPARK, so MP2's parked overdrive follows
the PMOS threshold, and the parked-path ratio stays between 0.89 and 1.08 at
every corner (Results). The ``sl`` driver pulls ``sl`` down to VREF and up to
VMID, and ``sl`` and ``sh`` are decoupled to VMID by small cap_cmim devices.

.. list-table:: Devices (one device line, whatever its fingers)
   :header-rows: 1

   * - Part
     - sg13_lv devices
   * - stack and clamps
     - 6
   * - code-driver slice
     - 4
   * - ``park``, ``en_l`` and ``sl`` drivers
     - 6
   * - state shifter and ``sh`` inverter
     - 6
   * - NAND and NOR final stages
     - 8
   * - ``pa_unit``
     - 30
   * - share of ``pa_row`` (18 devices for 8 units)
     - 2.25
   * - share of ``sl_reference`` (4 devices for 64 units)
     - 0.06
   * - a unit with its shares
     - 32.31

``python -m embgrid.netlist cells`` prints the count, and
``test_unit_device_budget`` holds it to the budget of 36.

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
   * - NOR (``nor_*``)
     - NMOS parallel pair on the substrate at VSSPA, PMOS series pair above

Every body tap sits left of its device, and every port is a Metal3 column on
the right of the primitive that runs over its full height. Blocks whose wells
are on different nets are placed 3.5 µm apart, which clears the nBuLay and
NWell spacing rules (NBL.c, NBL.d, NW.b1).

.. list-table:: Floorplan, left to right
   :header-rows: 1

   * - Column
     - Contents, bottom to top
   * - first block column
     - code-driver slice (two inverters in a VSSD tub ringed on VDDD), state
       shifter, pull-up pair
   * - second block column
     - ``park``, ``en_l`` and ``sl`` inverters (VREF tubs ringed on VMID),
       ``sh`` inverter (VMID tub ringed on VDRV)
   * - routing channel
     - seven free columns, then one Metal3 column per net
   * - gate column
     - NOR into ``gn``, NAND into ``gp``
   * - stack
     - ``pa_stack``, with its unit capacitor over the PMOS wells

The four driver capacitors (Ckick, Csl, Csh and Chold) are stacked over the
two block columns. Each bottom plate is strapped on Metal5 and each top plate
on TopMetal1 straight to its net's column in the channel. Each block port
reaches its net's column through a Metal4 hook at a height that no other hook
or strap uses. The stack's gate lines ``gn``, ``gp`` and ``sh`` leave the stack
on Metal2 at its left edge and rise on Metal3 to their hooks.

The unit is stepped in the array at a pitch of 89.0 µm by 65.5 µm, which its
prBoundary marks, so the 8 × 8 array is 712 µm by 524 µm. The pitch leaves
room for the array's wiring:

* Eight channel columns (VDDD, VSSD, VREF, VMID, VDRV, VSSPA, ``lo_l`` and
  ``lo_h``) run the full height of the unit, so the eight units of an array
  column abut into one strap each. An array column is one ``pa_row``.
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
NAND and NOR final gates of the seven other units of a row, in the switching
state, so that ``lo_h`` and ``lo_l`` carry a full row's load. Rails are ideal sources.
The load is one sixty-fourth of the array's network: every impedance of the
matching network of ``embgrid.sizing.design_network()`` times 64, with the
inductor losses of Q = 10. You run every case with::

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
     - edge times at ``out``, rail currents, mean ``sl``
   * - ``parked8``, ``parked32``, ``parked63``
     - EN low, the top plate driven with the array's fundamental at that code
       (``embgrid.benches.top_swing``), 4 ns, and the code 0 operating point
     - ``sl`` level, parked-path resistance and its ratio to the switching
       path, ``out`` and ``midn`` extremes, ``midn`` ripple
   * - ``window_early``, ``window_late``
     - EN rises after 6 periods and falls 8 periods later, each time at the LO
       fall and 34 ps after it
     - sequence delays of the enable and the disable
   * - ``powerup_vddd_late``, ``powerup_no_vddd``
     - the PA rails ramp together over 200 ns, VDDD 5 ns after them or never,
       EN low
     - ``out``, ``sl`` and ``sh`` at the end

The parked-path resistance is Re(V/I) of the fundamentals of ``out`` and of the
current into the top plate. Its ratio is taken to the switching-path
resistance of ``embgrid.sizing.unit_ron``, the figure that the AM-AM model
uses. The sequence delay runs from the middle of the EN edge to the later of
``sl`` and ``sh`` crossing half of their swing.

``python -m embgrid.measure.unit check build/pa_unit`` holds every run to its
limits: ``stress_vrms`` at most 1.2 V, ``stress_dynamic_vrms`` at most
1.15 V, the parked ratio inside the window of the *Sizing* page, VPARK minus
``sl`` at the operating point at most 1.05 V, every MP2 and CN pair at the
operating point at most 1.1 V, the disable sequence within
``sizing.SEQUENCE_DELAY_S`` (200 ps), ``en_h`` within 0.05 V of VDRV over the
last period before the disable, and a power-up that ends parked. Each
miss must be listed in ``signoff/pending`` under
``pa_unit:bench:CORNER:FIGURE`` with every missing case and its figure, and a
row whose figure is met fails the check. The check also compares the run with
the committed table ``benches/pa_unit/results.txt``, which
``make -C benches/pa_unit results`` writes.

Results
~~~~~~~

These figures come from ``make -C benches/pa_unit results`` with ngspice-45
on the schematic (``benches/pa_unit/results.txt``). Stress figures are in V,
rms over one period.

.. list-table:: tt (2.4 V, 27 °C)
   :header-rows: 1

   * - Case
     - stress
     - stress with AC
     - Other figures
   * - switching
     - 1.2107
     - 1.2106
     - ``out`` 50.6 ps rise, 42.0 ps fall, VDDPA 0.95 mA, VDRV 1.90 mA, VMID -0.01 mA, VPARK 0.23 mA, mean ``sl`` 1.183 V
   * - parked8
     - 1.2024
     - 1.2024
     - 82.9 Ω, ratio 0.896, ``sl`` 0.331 V
   * - parked32
     - 1.2023
     - 1.2023
     - 84.3 Ω, ratio 0.910
   * - parked63
     - 1.2022
     - 1.2022
     - 89.0 Ω, ratio 0.961, ``out`` 1.09 to 1.54 V, ``midn`` down to 1.179 V
   * - window, EN at the LO fall
     - 1.2353
     - 1.2353
     - disable 221 ps, enable 354 ps
   * - window, EN 34 ps later
     - 1.2103
     - 1.2103
     - disable 223 ps, enable 353 ps
   * - power-up, VDDD late
     - 1.2096
     - 1.2096
     - ends with ``sh`` 2.400 V, ``out`` 1.350 V
   * - power-up, no VDDD
     - 1.2002
     - 1.2002
     - ends with ``sh`` 2.400 V, ``out`` 1.350 V

.. list-table:: slow_hot (2.28 V, 85 °C)
   :header-rows: 1

   * - Case
     - stress
     - stress with AC
     - Other figures
   * - switching
     - 1.1491
     - 1.1490
     - ``out`` 104.1 ps rise, 60.4 ps fall, VDDPA 0.71 mA, VDRV 1.70 mA, VMID -0.10 mA, VPARK 0.16 mA, mean ``sl`` 1.121 V
   * - parked8
     - 1.1606
     - 1.1426
     - 109.3 Ω, ratio 0.907, ``sl`` 0.302 V
   * - parked32
     - 1.1606
     - 1.1424
     - 112.7 Ω, ratio 0.935
   * - parked63
     - 1.1606
     - 1.1421
     - 130.0 Ω, ratio 1.079, ``out`` 0.88 to 1.53 V, ``midn`` down to 1.103 V
   * - window, EN at the LO fall
     - 1.2210
     - 1.2210
     - disable 334 ps, enable 474 ps
   * - window, EN 34 ps later
     - 1.2417
     - 1.2417
     - disable 333 ps, enable 474 ps
   * - power-up, VDDD late
     - 1.2264
     - 1.1634
     - ends with ``sh`` 2.280 V, ``out`` 1.290 V
   * - power-up, no VDDD
     - 1.2264
     - 1.1404
     - ends with ``sh`` 2.280 V, ``out`` 1.290 V

.. list-table:: fast_cold (2.4 V, −40 °C)
   :header-rows: 1

   * - Case
     - stress
     - stress with AC
     - Other figures
   * - switching
     - 1.2000
     - 1.1954
     - ``out`` 31.1 ps rise, 36.1 ps fall, VDDPA 1.07 mA, VDRV 1.99 mA, VMID -0.02 mA, VPARK 0.28 mA, mean ``sl`` 1.181 V
   * - parked8
     - 1.2024
     - 1.2024
     - 66.7 Ω, ratio 0.892, ``sl`` 0.362 V
   * - parked32
     - 1.2024
     - 1.2024
     - 67.4 Ω, ratio 0.902
   * - parked63
     - 1.2023
     - 1.2023
     - 69.4 Ω, ratio 0.929, ``out`` 1.17 to 1.49 V, ``midn`` down to 1.186 V
   * - window, EN at the LO fall
     - 1.5098
     - 1.5098
     - disable 174 ps, enable 316 ps
   * - window, EN 34 ps later
     - 1.4413
     - 1.4413
     - disable 176 ps, enable 315 ps
   * - power-up, VDDD late
     - 1.2079
     - 1.2079
     - ends with ``sh`` 2.399 V, ``out`` 1.350 V
   * - power-up, no VDDD
     - 1.2002
     - 1.2002
     - ends with ``sh`` 2.400 V, ``out`` 1.350 V

The parked ratio stays inside 0.859 to 1.148 at every corner and swing (0.892
to 1.079), and every MP2 and CN pair at the code 0 operating point stays at or
below 1.02 V. At ``slow_hot`` with the code 63 swing a parked ``out`` swings
from 0.88 to 1.53 V and MN2 pulls ``midn`` down to 1.10 V, 40 mV below VMID,
with 28 mV rms of ripple. The row in the bench drives the final gates of seven
more units beside the unit under test, so its VDRV current is that of a full
row, and the rail currents of the parked cases are those of the row's carrier
buffers and of the reference.

The stress limit is met at ``slow_hot`` in the steady cases and missed
elsewhere. Most misses are static pairs across a full domain at exactly 1.2 V
that carry 10 to 40 mV of coupled ripple, which puts them above 1.2 V rms:
``en_h`` against VMID while switching, ``gn`` against VMID in the parked state.
In the window runs MN1 is released before ``sh`` has fallen, and MP2 holds
VPARK against a low ``out`` for a few periods (1.51 V at ``fast_cold``). At
power-up ``en_h`` lags the 200 ns VDRV ramp behind its weak pull-up. Each miss
is listed in ``signoff/pending`` with its figures.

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
     - 2.4 GHz carrier, 50 % duty
   * - EN
     - 0 to VDDD
     - high to switch, low to park
   * - RF
     -
     - top plate of the unit capacitor, joined to the other units in the array

You must change EN only while LO is low, and you must keep LO running while EN
is high. Park every unit before you stop LO, because a unit whose carrier stops
with ``out`` at a rail holds its cascode above 1.2 V at fast_cold.

Sequencing and power-up
-----------------------

Four rules govern how a unit changes state, where its parked levels come from
and how it comes up. The unit bench checks the first, second and fourth on
the schematic unit. The VPARK decoupling waits for the array.

EN window
~~~~~~~~~

A unit that is being parked keeps its last switching level until its state nets
have settled. Take the LO fall as time zero, the EN change at :math:`t_{EN}`,
and the sequence delay :math:`t_{seq}` from carrier gating to settled ``sl``
and ``sh``. One cascode then carries :math:`V_{hold}` from drain to source
until :math:`t_{EN} + t_{seq}` (MP2 when ``out`` is low, MN2 when it is high),
about 1.6 V at 2.4 V. Its one-period rms stays within the 1.2 V stress limit
only if

.. math::

   t_{EN} + t_{seq} \le T \left( \frac{1.2\ \mathrm{V}}{V_{hold}} \right)^2

With T = 417 ps and 1.6 V, the bound is 234 ps, which is 26 ps after LO rises
(hand calculation). EN must therefore change at least :math:`t_{seq}` less
26 ps before LO rises.

The unit bench measures :math:`t_{seq}` of the disable as 226 ps at tt,
333 ps at ``slow_hot`` and 183 ps at ``fast_cold``. At the worst corner the
rule asks EN to change 307 ps before LO rises, which is earlier than the LO
fall, so **no EN time within the LO-low half meets the rule yet**. The state
path (slice, ``park``, ``en_l``, shifter, ``sh``) must become faster before a
window can be stated (``scope:review:en_window`` in ``signoff/pending``).
Until then the unit bench runs EN at the LO fall and 34 ps after it, the
window that a 200 ps sequence delay would give (``sizing.SEQUENCE_DELAY_S``).
Both runs meet the stress limit at ``slow_hot`` and miss it at tt and
``fast_cold`` (Results above), because the cascodes hold a level while the
parked path takes over, rather than through the hold that this rule assumes.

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
     - 0.331 V
     - 1.019 V
   * - slow_hot
     - 1.29 V
     - 0.302 V
     - 0.988 V
   * - fast_cold
     - 1.35 V
     - 0.362 V
     - 0.988 V

MP2's parked gate-to-drain stays below 1.05 V and 0.17 V or more above the
level at which the review found MP2 overstressed.

VPARK decoupling
~~~~~~~~~~~~~~~~

Every parked unit returns the AC current of its capacitor through VPARK, about
40 mA peak at code 32 (*embgrid architecture*, Supplies and ports). An
impedance in the VPARK feed sits in series with the parked half of the array
and pulls the open-circuit output away from n/N. ``embgrid.sizing.vpark_decap``
sizes the on-chip decoupling for a 1 nH feed and 0.4 LSB of ``amam_dev`` and
splits it into cap_cmim devices within the kit's largest MIM area. Its value,
device count and area are on the *Sizing* page (VPARK decoupling). The area is
close to that of the 64 units, so it is reserved before the array layout is
drawn. Note that a capacitor that resonates with the feed inductance near the
carrier makes the error larger, not smaller.

The ``amam`` and ``pa`` benches drive VPARK through the same stated feed
impedance instead of an ideal source.

Power-up without VDDD
~~~~~~~~~~~~~~~~~~~~~

VDRV, VMID and VPARK track VDDPA at power-up, but nothing orders VDDD against
them. Every code-driver output at 0 V means parked: with ``en_d`` at 0 V,
``park`` is at VMID, ``en_l`` at VREF, and the shifter pulls ``en_h`` low, so
MP1 is off, MN1 is off, ``sl`` is at VREF and CP is on. The unit bench ramps
the PA rails over 200 ns with VDDD 5 ns after them and once with VDDD never
applied, and the unit ends parked at every corner in both. The stress during
these ramps is listed with the other misses. A regulator ramps in microseconds,
so the bench's ramp is the harder case for the weak pull-up of ``en_h``.

Cost of the array
-----------------

The study deck ``benches/study/array64.sp``, written by
``python -m embgrid.study deck``, holds 64 schematic units, their eight rows and
one reference (2,004 sg13_lv devices), with the network on RF and the VPARK
decoupling behind a 1 nH feed. Every unit switches (code 64). You time it with
``python -m embgrid.study run``, which runs 10 ns at tt on one thread with a
5 ps maximum step and schedules the runs of one CI from that speed.

.. list-table:: Cost of 64 schematic units (``python -m embgrid.study run``, ngspice-45, 8-core machine otherwise idle)
   :header-rows: 1

   * - Figure
     - Value
   * - simulation speed
     - 28.3 s per simulated ns, 14.1 ms per device and ns
   * - one CI (9 ``amam`` runs of 36 ns, 6 ``pa`` runs of 10 ns)
     - 384 simulated ns, 181 CPU-minutes
   * - simulation time on 8 cores
     - 33.9 minutes (limit 45)
   * - on 4 cores
     - 50.9 minutes (limit 60)
   * - on 2 cores
     - 91.4 minutes (limit 60)

DRC, LVS and the extractions (about 10 minutes on 8 cores) come on top. The
schematic unit costs more per device than the extracted stacks of the review
(9.3 ms), so the figures are measured again on the extracted unit. The
two-core figure is over its limit and stands in ``signoff/pending`` as
``ci:two_cores``.

AM-AM before the array
----------------------

``python -m embgrid.study staircase --unit build/merged/pa_unit.spice --corner
tt slow_hot`` runs 64 copies of the finger-merged unit with their eight rows,
one reference, the network and the 1 nH VPARK feed with its decoupling (and
once more with VPARK from an ideal source) through the codes 8, 16, 24, 32,
40, 48, 56 and 63, eight periods for the first code and six for each later
one, every EN edge at a LO fall. It takes the fundamental at the load in every
period, fits the gain through the origin over the last period of each code,
and splits the deviation into the feed's share and the rest. Its figures are
in ``benches/study/staircase_results_merged.txt``.

The array does not settle in these runs, so neither the fitted deviation nor
its split is measured yet. At tt the level follows the code up to code 48 and
then falls, and the last two periods of a code differ by up to 7.5 LSB. At
``slow_hot`` the levels fall from code 32 on. The fits (15.9 LSB at tt and
66.0 LSB at ``slow_hot`` with the feed) describe this fault and not the
AM-AM curve, and the feed's share (0.61 and 0.48 LSB) comes from the same
unsettled runs. The sizing module predicts 0.41 LSB for the feed on these
codes.

The study found two faults, which the unit bench with one unit did not show:

* The row's high-side latch drove the last carrier stage directly. Loaded by
  eight units, that stage's Miller charge held the latch short of the rail,
  ``lo_h`` never fell below 1.9 V at ``slow_hot`` and every MP1 of the row
  stayed on. The carriers are now three tapered stages from ``lo_b`` (Drivers),
  and the unit bench row drives the final gates of seven more units. In a deck
  of one row of eight units, ``lo_h`` then swings over its full domain at tt
  and ``slow_hot``, and MP1 and MN1 overlap for about 75 ps a period, as they
  do in the unit bench.
* A unit that is enabled while the array runs holds ``en_h`` about 0.5 V below
  VDRV for many nanoseconds. The kick from ``en_l`` lifts ``en_h`` only part of
  the way, and only the weak pull-up finishes the release, so ``gp`` does not
  reach VMID and each later code falls short (1.80 V at full code in one row
  of eight at tt, against the 2.27 V at the load of the unit bench's switching
  run). The unit
  bench now takes ``en_h`` over the last period before the disable in the
  window runs (``en_h_on_v``, at least VDRV − 0.05 V), which every corner
  misses at 1.86 to 1.91 V. A pull-up from VDRV gated by ``sh`` was tried in
  the one-row deck at four sizes. Series pairs of 0.3 µm by 0.5 µm and
  0.3 µm by 0.13 µm left ``en_h`` at 1.89 to 2.05 V six periods after the
  enable, and pairs of 0.5 µm and 1 µm by 0.13 µm held parked units out of
  their parked state (the 1 µm pair at tt and ``slow_hot``, the 0.5 µm pair at
  ``slow_hot``) and pulled VREF up to 0.66 V. The
  0.3 µm by 0.13 µm keeper, put into the schematic and run through the whole
  unit bench, raised the window runs' stress to 1.69 to 2.01 V and the disable
  delay to 346 to 442 ps, because the keeper fights the cascode pair when the
  unit parks, and ``en_h`` still reached only 2.00 to 2.18 V, so it was taken
  out again. These runs used scratch decks and a schematic change that are not
  kept in the project.

VREF also rose with the code in the first 64-unit runs (0.40 V at code 8 to
0.67 V at code 63 at tt), which the reference, simulated with one unit, has
not shown. Whether that rise outlives the ``en_h`` fault is not known yet. The
speed of the study runs is on the Extraction views page.

Status
------

``pa_unit`` is laid out from its primitives at the array pitch, passes
``drc``, ``lvs`` and ``pex`` in ``signoff`` and the kit's KLayout LVS, and the
benches simulate its finger-merged KLayout extraction (Extraction views page).
The unit bench runs the schematic and the extraction at every corner. Neither
meets the stress limit at tt and ``fast_cold`` and in the power-up ramps, and
the sequence delay leaves no EN window. Each miss is listed in
``signoff/pending``. A unit enabled while the array runs does not release its
shifter fully (``en_h_on_v``), so the AM-AM study of 64 extracted units does
not settle. ``pa_row`` and ``sl_reference`` have no layout yet, and the ``pa``
and ``amam`` benches and the VPARK decoupling in the array do not exist yet.
