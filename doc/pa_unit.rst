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

Every driver is an inverter chain tapered at a fan-out of about 4, built
inside one domain so that each device sees the voltage of that domain only.

.. list-table::
   :header-rows: 1

   * - Domain
     - Rails
     - Contents
   * - low side
     - VSSPA to VMID
     - MN1 driver, ``sl`` driver
   * - high side
     - VMID to VDRV
     - MP1 driver, ``sh`` driver, level shifters
   * - digital
     - VSSD to VDDD
     - code-driver slice, which gates LO with EN and orders the state changes

The low side takes digital levels directly. The high side is reached through
level shifters from 0 to 1.2 V into VMID to VDRV. The carrier path to MP1 may
be capacitively coupled (a MIM unit into a latch), but every high-side gate
must have a DC-defined level in every state and at power-up. The ``sh`` path
therefore uses a static shifter with stacked devices, because a unit that
comes up with CP on while it switches shorts VPARK.

A state change is the main hazard of the unit. A state net that moves ahead of
the others puts up to 2.4 V on a device for tens of picoseconds. The code-driver
slice gates the carrier off before ``sl`` and ``sh`` move and releases it after
they settle, and the paths of ``sl``, ``sh`` and the MN1 enable are matched.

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
and how it comes up. They apply to parts that are not built yet, namely the
drivers, the code-driver slice, the VPARK decoupling and the benches.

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
26 ps before LO rises. With a sequence delay of 60 ps, for example, EN must
change at least 34 ps before the LO rise. :math:`t_{seq}` and
:math:`V_{hold}` are taken from the unit bench at its worst corner, and the
resulting limit is stated with the interface rules above. The ``pa``
transitions run with EN at both ends of the allowed window, once at the LO fall
and once at the latest allowed time.

Parked gate level
~~~~~~~~~~~~~~~~~

No port supplies the parked ``sl`` level of about 0.45 V, and the ``sl`` driver
runs from VSSPA to VMID. The level must be held by a defined DC bias current or
by a low-impedance reference. A diode-connected device that only charges a
gate node is not allowed. ``sl`` drives gates alone, so nothing holds such a
level, and subthreshold conduction keeps pulling it down by some 60 to 100 mV
per decade of time. Below 0.15 V, MP2 has more than 1.2 V from gate to source,
drain and body, which all sit at VPARK (1.35 V), in every parked unit.

A ``pa`` run of 15 ns cannot show this decay. The DC operating point at code 0
is therefore added to the stress measure at every corner.

VPARK decoupling
~~~~~~~~~~~~~~~~

Every parked unit returns the AC current of its capacitor through VPARK, about
40 mA peak at code 32 (*embgrid architecture*, Supplies and ports). An
impedance in the VPARK feed sits in series with the parked half of the array
and pulls the open-circuit output away from n/N. The
on-chip VPARK decoupling must be sized from the specification's AM-AM limit for
a stated feed impedance, drawn in the schematic and given its area in the
floorplan. ``embgrid.sizing.vpark_decap`` sizes it for a 1 nH feed and splits
it into cap_cmim devices within the kit's largest MIM area. Its value, device
count and area are on the *Sizing* page (VPARK decoupling). The area is close
to that of the 64 units, so it is reserved before the array layout is drawn.
Note that a capacitor that resonates with the feed inductance near the carrier
makes the error larger, not smaller.

The ``amam`` and ``pa`` benches drive VPARK through the same stated feed
impedance instead of an ideal source.

Power-up without VDDD
~~~~~~~~~~~~~~~~~~~~~

VDRV, VMID and VPARK track VDDPA at power-up, but nothing orders VDDD against
them. Every code-driver output at 0 V must therefore mean parked. With VDDD at
0 V, MN1 is off, the MP1 gate rests at VDRV, the ``sl`` driver gives the parked
level, and a DC default in the ``sh`` shifter brings CP on. Without that default, a static shifter whose
complementary inputs are both low has no valid input. A unit could then come up
unparked without a carrier, which overstresses its cascode, or with CP and MP1
both on, which shorts VDDPA to VPARK.

The power-up ramp outside CI runs with VDDD rising after the PA rails, and once
with VDDD never applied.

Status
------

``pa_unit`` is not built yet. Of its parts only the central cell ``pa_stack``
exists. The drivers, level shifters, code-driver slice and VPARK decoupling,
the unit bench, the ``pa`` and ``amam`` benches, the stress measure and the
power-up ramp do not exist, so none of the runs named on this page has been
made. The VPARK decoupling value exists only as a sizing figure and a study
deck (``benches/study/vpark_feed.sp``).
