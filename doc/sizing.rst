Sizing
======

The power unit and the array are sized in ``embgrid/sizing.py``. The layout
generators and the netlist writer take the device sizes from ``stack()`` and
the capacitor from ``unit_capacitor()``, so a change there reaches every view.
Figures that come from the specification (corners, supplies, the ``pout`` and
efficiency minimums, the ``amam_dev`` limit) are read from
``signoff/pa_array.limits.toml`` on every call. A missing, garbled or
wrong-kit file raises ``SpecError``.

Every figure in this guide, except those of the simulation decks named
below, is printed by::

    .venv/bin/python -m embgrid.sizing report

The model is linear and works on the fundamental at 2.4 GHz. The ``pa`` and
``amam`` benches judge the block, and the figures here are what you should
expect from them.

Load and array capacitance
--------------------------

A class-D output has a fundamental of (2/π)(n/N)·VDD, so at full code it
delivers P = V²/(2·Ropt). Ropt is chosen for the ``pout`` minimum (15 dBm) plus
a 5 dB margin at the lowest supply of the specification (2.28 V at
``slow_hot``). That asks for 10.53 Ω, which is rounded down to 10 Ω because a
lower load only adds power. The margin covers the network loss (1.9 dB), the
switch drop (1.2 dB at tt) and what a linear budget leaves out.

The array capacitance is set by its loaded Q against Ropt, Q = 1/(ω·C·Ropt).
A Q of 1.5 gives 4.421 pF. A higher Q lengthens L1, whose loss is a tenth of
its reactance, and raises the charge-sharing loss at back-off. A lower Q lets
more of the third harmonic into the network.

The unit capacitor is a square cap_cmim. The kit model adds a perimeter term of
40 aF/µm to the 1.5 fF/µm² of the area, so the side is solved with both and
rounded to the nearest 10 nm.

.. list-table::
   :header-rows: 1

   * - Value
     - Figure
   * - Ropt
     - 10 Ω
   * - unit capacitor
     - 6.73 µm × 6.73 µm, 69.02 fF
   * - array (64 units)
     - 4.417 pF, 15.01 Ω at 2.4 GHz
   * - bottom plate to substrate (Metal5, kit extraction table)
     - 1.06 fF per unit

Matching network
----------------

The network is series L1, shunt C2 and series L3 into 50 Ω. It belongs to the
bench, not to the block. Every inductor carries a series resistance of ωL/10 at
the carrier, and the capacitors are ideal. L3 is taken as the 1 nH output bond
wire, and L1 and C2 are solved so that the joined bottom plates see exactly
Ropt through the array capacitance, losses included.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - L1
     - 2.199 nH
   * - C2
     - 3.566 pF
   * - L3
     - 1.000 nH
   * - input impedance at 2.4 GHz
     - 10.0000 Ω
   * - power into 50 Ω over power into L1
     - 0.649 (−1.88 dB)

Devices
-------

Every finger is a multiple of 10 nm between 0.3 µm and 10 µm, because the kit
PCells draw broken devices outside that range. ``Device`` raises
``ValueError`` for any other finger. The layout places each device in one
row, so fingers are kept at 5 µm or less. All gates are 0.13 µm long.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (µm)
     - ng
     - Finger (µm)
   * - MP1, MP2
     - sg13_lv_pmos
     - 40
     - 8
     - 5.0
   * - MN2, MN1
     - sg13_lv_nmos
     - 16
     - 4
     - 4.0
   * - CP
     - sg13_lv_nmos
     - 36
     - 8
     - 4.5
   * - CN
     - sg13_lv_pmos
     - 2
     - 1
     - 2.0

The on-resistances below come from a DC operating point with the kit PSP
models at a 50 mV drop, with every gate at its on level. You make and run the
deck of one corner with::

    .venv/bin/python -m embgrid.sizing deck ron --corner tt > build/sizing/ron_tt.sp
    ngspice -b build/sizing/ron_tt.sp

.. list-table:: Stack on-resistance per unit (Ω)
   :header-rows: 1

   * - Corner
     - MN2 + MN1
     - MP1 + MP2
     - Parked path (MP2 at 0.45 V, CP)
     - Array at full code
   * - tt
     - 81.5
     - 103.6
     - 93.2
     - 1.45
   * - slow_hot
     - 103.9
     - 137.1
     - 131.9
     - 1.88
   * - fast_cold
     - 72.7
     - 76.8
     - 72.0
     - 1.17

The array figure is the mean of the two stacks divided by 64. CP is sized so
that the parked path matches that mean. With the network loaded on RF, a
parked path that differs from the switching path changes the array's source
admittance with the code and bends the AM-AM curve. An 8 µm CP gave a
170.6 Ω parked path at tt and a predicted fitted deviation of 1.37 LSB, which
is more than the whole ``amam_dev`` limit. These two figures come from the
tt Ron deck with the CP line set to ``w=8u ng=2`` and from
``sizing.loaded_deviation("tt", park_ohm=170.61)``. At 36 µm the prediction is
0.01 LSB at tt and 0.19 LSB at ``slow_hot``. CN holds ``midn`` at VMID in the
parked state and is 16 µm in four fingers, because its conductance follows
the ripple of ``sl`` and a narrower CN let that rectify the ripple of ``midn``
into an offset (*Power unit* page, Drivers).

The parked path is not a fixed resistor. Its resistance grows with the swing on
the top plate, most at ``slow_hot``. The AM-AM limit gives it 0.3 LSB, so
``sizing.park_ratio_window()`` finds the parked-to-switching resistance ratios
that cost exactly 0.3 LSB of fitted deviation at ``slow_hot`` with an ideal
VPARK: **0.859 to 1.148**. The unit bench measures the parked path's
resistance at the code 8, 32 and 63 swings at every corner and holds its ratio
to ``unit_ron`` inside this window (*Power unit* page).

Loss budget
-----------

The budget takes the fundamental phasors of the loaded array and adds the edge
losses of the switching units. Its charges per unit and cycle come from a
transient of one unit with ``out`` unloaded (12 periods at 2.4 GHz, 30 ps
edges), made with ``deck switching`` in the same way as the Ron deck.

.. list-table:: Charge per unit and cycle (fC)
   :header-rows: 1

   * - Corner
     - From VDDPA (out, midp, midn, clamp junctions)
     - MP1 gate
     - MN1 gate
   * - tt
     - 178.5
     - 72.8
     - 32.5
   * - slow_hot
     - 162.0
     - 64.6
     - 29.0
   * - fast_cold
     - 184.8
     - 77.1
     - 34.4

Drain power is the fundamental power into the network and the conduction loss
of the switching units, plus the charge-sharing loss n(N−n)/N²·C·VDD²·f, the
stack charge times VDDPA and the bottom-plate charge. The parked units carry
the current of the charge sharing, so their conduction loss is part of that
term and is not added again. The report prints it beside the charge-sharing
figure for reference. The gate charges are counted in the total efficiency
only, at 1.2 V each and with a factor of 5/3 for the FO4 driver chains.
Level shifters and code drivers are not counted. Each corner uses its own
capacitor corner, with the network left tuned to the typical capacitor.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Pout (dBm)
     - Drain efficiency (%)
     - Total efficiency (%)
   * - tt
     - 64
     - 17.62
     - 34.3
     - 28.7
   * - tt
     - 32
     - 11.60
     - 19.6
     - 16.1
   * - slow_hot
     - 64
     - 16.79
     - 32.9
     - 27.7
   * - slow_hot
     - 32
     - 10.72
     - 18.1
     - 14.9
   * - fast_cold
     - 64
     - 17.74
     - 34.7
     - 28.9
   * - fast_cold
     - 32
     - 11.73
     - 20.3
     - 16.4

At full code and tt, VDDPA supplies 168.7 mW. Of this, 89.1 mW enters the
network, 12.9 mW is lost in the switches and 65.8 mW goes into the stack
charges, which are the largest loss. At code 32, VDDPA supplies 73.7 mW, and
charge sharing takes 15.3 mW of it. Of that, 2.3 mW falls in the parked paths
at the fundamental.

The study deck ``benches/study/backoff_loss.sp`` checks the budget with a
second simulation. It lumps the switching units and the parked units of an
ideal-switch array into two groups, each behind its unit resistance divided by
the group size, drives the network from sources that switch in 1 ps, and adds
the stack and bottom-plate charges in its control block. You run it with::

    ngspice -b benches/study/backoff_loss.sp

.. list-table:: Budget against the study deck (ngspice-45, 9 s)
   :header-rows: 1

   * - Corner
     - Code
     - Pout, budget (dBm)
     - Pout, deck (dBm)
     - Drain efficiency, budget (%)
     - Drain efficiency, deck (%)
   * - tt
     - 64
     - 17.62
     - 17.62
     - 34.3
     - 34.24
   * - tt
     - 32
     - 11.60
     - 11.60
     - 19.6
     - 19.68
   * - slow_hot
     - 64
     - 16.79
     - 16.79
     - 32.9
     - 32.91
   * - slow_hot
     - 32
     - 10.72
     - 10.72
     - 18.1
     - 18.07

At code 32 and tt the deck loses 17.7 mW in its two resistors, against
18.0 mW of charge sharing and switching-unit conduction in the budget. Adding
the parked conduction again, as the budget did before, gives 19.0 % at tt and
17.2 % at ``slow_hot``. The deck's sources must switch much faster than the
6 to 10 ps loop that the two groups form at code 32. With 30 ps ramps they
take back part of the charge-sharing energy, and the code-32 efficiency reads
about 2.5 points high. A CMOS switch charges its node from a fixed VDDPA and
gets no such energy back.

``formula_ratio(code, corner)`` gives the mean bottom-plate fundamental over
(2/π)(n/N)·VDD after the predicted Ron drop, for comparison with the ``amam``
bench. It is 0.874 at codes 64 and 32 at tt, 0.844 and 0.838 at
``slow_hot``, and 0.898 and 0.899 at ``fast_cold``.

VPARK decoupling
----------------

A parked unit holds its bottom plate at VPARK, so the parked half of the array
returns its AC current through the VPARK feed. At code 32 each half is
2.21 pF, or 30.0 Ω at 2.4 GHz. With 1 nH (15.1 Ω) in the feed and no
decoupling, the parked branch falls to about 15 Ω and the open-circuit output
becomes 15/45 of full scale instead of 1/2, about 21 LSB instead of 32.

For an open RF node, the output at code n is V·Zp/(Zs + Zp), where Zs is the
switching half and Zp the parked half in series with the feed. The feed is the
wire in parallel with the on-chip decap. Keeping the code-32 error at exactly
1 LSB needs a feed reactance of 2·Xhalf/31 = 1.94 Ω, which is 34.2 pF if the
wire is ignored. The wire's admittance subtracts from the decap's, so with
1 nH the figure is 38.6 pF. Code 32 is also not the worst code. The error
grows as n(N−n)² and peaks near code 21, 18 % above code 32, and a gain fit
over codes 8 to 63 removes only part of it.

The decap is therefore sized on the ``amam_dev`` figure itself, the largest
deviation from the gain line through the origin over codes 8 to 63. The VPARK
feed is given 0.4 LSB of the 1 LSB limit, the parked path 0.3 LSB (see
below), and the rest is left for capacitor mismatch, the switches and the
devices. The open-circuit model alone would need 86 pF for 0.4 LSB with
1 nH. The 64-unit staircase of the merged unit measured a feed share of
0.446 LSB at tt and 0.460 LSB at ``slow_hot`` with those 86 pF (staircase
results of the merged netlist at 24 periods a code, before the duty mend),
12 to 16 % above the model, because the loaded array and the switch
resistances are not in it. ``design_vpark_decap()`` therefore returns the
smallest decap in 1 pF steps that meets 0.8 of the share
(``VPARK_MODEL_FRACTION``), 0.32 LSB with 1 nH, which is **107 pF**. 106 pF
gives more than 0.32 LSB. The static-code runs of 64 merged units on the
*Extraction* page measure the share that these 107 pF leave.

.. list-table:: Open-circuit output with 1 nH in the VPARK feed
   :header-rows: 1

   * - Decap
     - Code 32 (LSB)
     - Largest error, codes 8 to 63 (LSB)
     - Fitted deviation (LSB)
   * - none
     - 21.27
     - 12.33
     - 10.93
   * - 35 pF
     - 33.11
     - 1.33
     - 1.04
   * - 86 pF
     - 32.43
     - 0.51
     - 0.40
   * - 107 pF
     - 32.34
     - 0.40
     - 0.32

With the network loaded on RF and the corner resistances, the fitted deviation
with the 107 pF decap is 0.30 LSB at tt, 0.24 LSB at ``slow_hot`` and 0.27 LSB
at ``fast_cold`` (``loaded_deviation()``).

The study deck ``benches/study/vpark_feed.sp`` checks the formula with the
shortest simulation that shows it. It drives lumped halves of the array from
an ideal 0 to 2.4 V square wave into an open RF node (1 MΩ to ground for DC),
with an ideal VPARK source behind 1 nH. A 1 Ω resistor in each feed damps the
start-up ringing, and the formula is evaluated with the same 1 Ω. The
fundamentals come from a DFT over the last four of 96 periods. You run it
with::

    ngspice -b benches/study/vpark_feed.sp

.. list-table:: Study deck against the formula (1 Ω in the feed)
   :header-rows: 1

   * - Case
     - Formula (LSB)
     - ngspice (LSB)
   * - code 32, no decap
     - 21.3127
     - 21.3096
   * - code 32, 35 pF
     - 33.1137
     - 33.1145
   * - code 32, 107 pF
     - 32.3407
     - 32.3414
   * - code 21, 107 pF
     - 21.4042
     - 21.4047

The simulation confirms the loss of
about 11 LSB at code 32 without decoupling. It also shows that 35 pF leaves
the code-32 output 1.1 LSB high rather than 1 LSB, and that a fitted deviation
of 1.04 LSB at 35 pF would use the whole AM-AM limit.

One cap_cmim may not exceed 5,625 µm² of MIM (MIM.g in the kit's DRC deck),
so ``vpark_decap()`` returns the decap as a bank of equal square devices, the
fewest that hold it. The largest device (75 µm square) holds 8.45 pF, so
107 pF needs **thirteen devices of 74.03 µm square**, 107.02 pF and 71,246 µm²
of MIM in all (86 pF took eleven devices and 57,262 µm²). ``check_mim()`` refuses a device past 5,625 µm² or with a side
below the PCell's 1.14 µm. A thin-oxide MOS capacitor from VPARK to VSSPA would hold 1.35 V, above the
1.2 V device limit, so the decap is drawn as MIM unless it is returned to a
rail within 1.2 V of VPARK.

VMID and VDRV decoupling
------------------------

The static pairs of the unit span whole domains, so the ripple between VMID
and VSSPA and between VDRV and VMID counts against the 1.2 V stress limit
(*Design review* page, U5). ``python -m embgrid.study rails --unit
build/merged/pa_unit.spice`` reads the code-64 runs of the static study of 64
merged units (*Extraction views* page) and writes the current that each rail
source gives over the last period as its harmonics
(``benches/study/rail_currents_merged.txt``). The sizing module takes the
largest of the three corners at each harmonic, which is ``fast_cold`` at
every one:

.. list-table:: Peak current harmonics at code 64 (mA, ``fast_cold``)
   :header-rows: 1

   * - Rail
     - 1st
     - 2nd
     - 3rd
     - 4th
     - 5th
     - 6th
     - 7th
   * - VMID
     - 89.89
     - 18.99
     - 78.47
     - 17.10
     - 40.39
     - 9.84
     - 13.92
   * - VDRV
     - 4.83
     - 50.75
     - 8.00
     - 23.39
     - 5.68
     - 8.25
     - 2.23

VMID carries little net current (2.1 mA on average) but a large fundamental:
the cascode gates of every unit take their share of each ``out`` edge. VDRV
carries its 40 mA mostly at twice the carrier, because the high-side drivers
switch at both edges. Each harmonic flows into the 1 nH feed in parallel with
the decap, and ``rail_ripple()`` adds their rms. The decap sits across its own
domain: VMID's to VSSPA and VDRV's to VMID, so that each holds the pairs of
its domain and no MIM device sees more than 1.2 V. ``rail_decap()`` returns
the smallest decap in 1 pF steps that holds 10 mV rms:

.. list-table:: Rail decoupling behind 1 nH (``design_rail_decaps()``)
   :header-rows: 1

   * - Rail
     - Decap
     - Ripple
     - cap_cmim devices
     - MIM area
   * - VMID, to VSSPA
     - **448 pF**
     - 9.99 mV rms
     - 54 of 74.32 µm square
     - 298,267 µm²
   * - VDRV, to VMID
     - **127 pF**
     - 9.94 mV rms
     - 16 of 72.70 µm square
     - 84,565 µm²

By hand at VMID's fundamental: 448 pF against 1 nH at 2.4 GHz is
|1/(6.756 S − 0.066 S)| = 0.1495 Ω, and 89.89 mA across it is 13.44 mV peak,
9.50 mV rms alone; the other harmonics add 3.1 mV rms in quadrature, for
9.99 mV. The review's estimate of about 190 pF came from 16 mA of net current
in edges of 6.7 pC; the simulated fundamental is more than twice what those
edges give. The model leaves out the decap's own inductance and resistance
and the straps to it, so the array must place the decap close to the columns,
as for VPARK. With the VPARK bank, the three banks hold 454,078 µm² of MIM,
92 % of the 492,560 µm² of the 64 units at their pitch, so the floorplan
reserves room beside the array for them. The banks are in neither the array
schematic nor its floorplan yet (``scope:review:rail_decap`` in
``signoff/pending``).

Limits of the model
-------------------

The phasor model has no harmonics, no time-varying Ron and no ripple on the
parked bottom plates. The Ron figures are small-signal at a 50 mV drop. At
200 mV and tt they are 93.7 Ω, 114.7 Ω and 83.6 Ω. The stack charges are taken
with ``out`` unloaded and with ideal gate edges. The parked path resistance is
not included in the VPARK sizing, which uses an ideal array and a lossless feed.
