Bias and break-before-make delay
================================

A 2 uA reference current sunk into pin ibias sets the gate voltage vbn in
velsel_bias. vbn runs to eight velsel_bbm cells, one per channel. Each of them
passes the rising edge of its enable (en) to end only after a delay t_close,
and passes the falling edge at once, so the channel being left opens before
the new one closes. The same delay swallows decoder glitches shorter than
t_close.

Every figure below comes from the schematics (build/velsel_bias.spice and
build/velsel_bbm.spice) in the bbmcell testbench, run with
``signoff sim signoff/velsel.toml bbmcell --corner CORNER`` and the ``--at``
options named beside each result.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Direction
     - Function
   * - velsel_bias
     - ibias
     - in
     - 2 uA reference sunk into the IP, sits about 4 mV above vbn
   * - velsel_bias
     - vbn
     - out
     - mirror gate voltage for the eight delay cells, 0.78 to 0.96 V
   * - velsel_bbm
     - en
     - in
     - enable from the decoder, high selects the channel
   * - velsel_bbm
     - vbn
     - in
     - mirror gate voltage from velsel_bias
   * - velsel_bbm
     - end
     - out
     - delayed enable to velsel_drv, rises t_close after en, falls with en
   * - both
     - vdd33, vss
     - supply
     - 3.3 V supply and ground

Bias cell
---------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L
     - Terminals (D G S B)
     - Purpose
   * - M1
     - sg13_hv_nmos
     - 2u / 4u
     - vbn vbn vss vss
     - diode that turns 2 uA into vbn
   * - M2
     - sg13_hv_nmos
     - 1u / 0.45u
     - ibias vdd33 vbn vss
     - link from the pin to vbn
   * - M3
     - sg13_hv_nmos
     - 10u / 10u
     - vss vbn vss vss
     - gate capacitor, about 0.45 pF
   * - C1
     - cparasitic
     - 50 fF
     - vbn vss
     - estimated vbn wire along the eight delay cells

The diode has the same size as every mirror leg, so each leg carries 2 uA.
Its W * L of 8 um2 holds the current mismatch near 3.5% (1 sigma), the figure
that the Velsel architecture (section Break-before-make) budgets for. With
W / L = 0.5 the diode settles at vbn = 0.883 V at tt, 0.78 V at ff_hot and
0.96 V at ss_cold.

M2 joins ibias to vbn with its gate at vdd33. It carries the 2 uA with a drop
of 3 to 4 mV. You need an element here because xschem cannot give two port
names to one net (see Design problems below). Because the link opens while
vdd33 is down, nothing but the reference current can raise vbn.

When a leg starts, its drain steps from vss to about 2.5 V and couples
charge into vbn through the leg's gate-drain capacitance. The eight legs alone
give about 0.35 pF on vbn (by hand), and the step then reaches 19 mV (ff_hot,
vdd = 3.135 V). M3 brings it down to 6 to 7 mV at every corner and lengthens
t_close by about 1.5%. The settling time constant of vbn is about 40 ns with
M3 (by hand), which only sets how soon after power-up ibias has taken control.

Delay cell
----------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L
     - Terminals
     - Purpose
   * - M1
     - sg13_hv_pmos
     - 2u / 0.45u
     - x en vdd33 vdd33
     - precharge, resets x when en falls
   * - M2
     - sg13_hv_nmos
     - 1u / 0.45u
     - x en tail vss
     - switch, joins x to the leg while en is high
   * - M3
     - sg13_hv_nmos
     - 2u / 4u
     - tail vbn vss vss
     - mirror leg, 2 uA
   * - C1
     - cap_cmim
     - 4.5u x 4.5u
     - x vss
     - timing capacitor, 31 fF at tt
   * - C2
     - cparasitic
     - 3 fF
     - x vss
     - estimated wire on x
   * - M4, M5
     - sg13_hv_pmos
     - 1u / 0.45u
     - vdd33 to s, gates at x
     - Schmitt trigger, pMOS stack
   * - M6
     - sg13_hv_pmos
     - 0.5u / 0.45u
     - vss sp, gate s
     - Schmitt trigger, pMOS feedback
   * - M7, M8
     - sg13_hv_nmos
     - 0.5u / 0.45u
     - s to vss, gates at x
     - Schmitt trigger, nMOS stack
   * - M9
     - sg13_hv_nmos
     - 0.5u / 0.45u
     - vdd33 sn, gate s
     - Schmitt trigger, nMOS feedback
   * - M10, M11
     - pMOS, nMOS
     - 2u, 0.8u / 0.45u
     - s to sb
     - first buffer inverter
   * - M12, M13
     - pMOS, nMOS
     - 4u, 1.6u / 0.45u
     - sb to end
     - second buffer inverter, drives velsel_drv

While en is low, M1 holds x at vdd33 and M2 is off. When en rises, M1 turns
off and M2 connects x to the leg, which discharges x at the mirrored 2 uA.
The Schmitt trigger output s rises when x falls below its lower threshold
V_L, and two inverters give end. When en falls, M1 pulls x back to vdd33 in
1 to 2 ns, and end falls. No device conducts statically with en held in
either state. With en high, x sits at vss, so the leg has no drain voltage.
With en low, M2 is off.

The capacitance follows from the target of about 40 ns at tt:

* The Schmitt trigger switches at V_L of about 1.2 V, so x swings
  dV = 3.3 - 1.2 = 2.1 V.
* C = t_close * I / dV = 40 ns * 2 uA / 2.1 V = 38 fF on x in total.
* The Schmitt gates, the precharge and switch drains and the wire estimate add
  roughly 8 to 10 fF by hand, which leaves about 30 fF for the MIM capacitor. A 4.5 um square
  gives 31 fF (1.5 fF/um2 plus the edge term).

The tt result is 44.4 ns, with V_L = 1.23 V and dV = 2.11 V, so the total
capacitance on x is 42 fF, of which 11 fF is not the MIM capacitor. The delay was left there rather than trimmed to
40 ns, because the low end of the window protects the break-before-make gap
and the high end only adds to the settling time.

The two feedback devices set the hysteresis. With the pMOS feedback at half
the width of its stack and the nMOS feedback as wide as its stack, V_L runs from 1.13 V (ss_cold) to 1.35 V (ff_hot), and dV from
1.98 to 2.26 V over the corners and crossings. The buffer keeps the slow
rise of s (a foot of several nanoseconds before the trigger snaps) away from
end, and adds less than 0.1 ns to the opening edge.

Results
-------

Each row comes from one bbmcell run on the schematics, with velsel_drv and
velsel_tg as the load on end. iq_ua is the current of vdd33 into the bias
cell, the eight delay cells, the inverter that drives en and velsel_drv, with
en held high and the 2 uA reference left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Options
     - t_close_ns
     - t_open_ns
     - glitch_v
     - iq_ua
   * - tt
     -
     - 44.38
     - 0.69
     - 0.00007
     - 0.0002
   * - ss_hot
     -
     - 44.85
     - 1.05
     - 0.00007
     - 0.0018
   * - ss_cold
     -
     - 45.71
     - 0.76
     - 0.00005
     - 0.0001
   * - ff_cold
     -
     - 43.61
     - 0.50
     - 0.00006
     - 0.0002
   * - ff_hot
     -
     - 42.72
     - 0.70
     - 0.00008
     - 0.0147
   * - ff_hot
     - ``--at vdd=3.135``
     - 38.79
     - 0.76
     - 0.00009
     - 0.0133
   * - ss_cold
     - ``--at vdd=3.465``
     - 50.45
     - 0.70
     - 0.00005
     - 0.0001

t_reclose_ns, the closing delay after en has been low for only 5 ns, is
within 0.06 ns of t_close_ns in every row, so each address change gets the
full delay. glitch_v is the highest voltage on end during a 15 ns pulse on
en. A 35 ns pulse at the fast, hot, low-supply crossing, where t_close is
38.8 ns, also leaves end below 0.2 mV (a manual run with the pulse
lengthened).

The crossings spread t_close 1.30 to 1 (38.8 to 50.5 ns). The MIM corner
alone gives 1.22 to 1, and dV gives 1.14 to 1, because V_L does not follow
vdd33 fully. The device capacitance on x, which does not follow the cap
corner, takes part of that back.

Mismatch
--------

With ``--samples 20`` (the kit's mismatch models for the MOS devices and the
MIM capacitor):

.. list-table::
   :header-rows: 1

   * - Corner
     - Options
     - t_close_ns, lowest to highest
     - Sigma
   * - tt
     -
     - 42.49 to 45.86
     - 0.88 ns (2.0%)
   * - ff_hot
     - ``--at vdd=3.135``
     - 37.38 to 39.92
     - 0.66 ns (1.7%)
   * - ss_cold
     - ``--at vdd=3.465``
     - 48.11 to 52.28
     - 1.09 ns (2.2%)

The worst nominal t_close is 38.8 ns at the fast, hot, low-supply crossing,
8.8 ns above the 30 ns limit. Its lowest sample is 37.4 ns. If you take the
budgeted 3.5% for the current and 1% for the capacitor (3.6% together), three
sigma come to 10.9%, and t_close falls to 34.6 ns there, 4.6 ns above the
limit. The same allowance takes the slow, cold, high-supply crossing to
56.0 ns, 4 ns below 60 ns.

Without ibias
-------------

With the reference current removed and en held high for 200 us at ff_hot,
vbn stays at 4 to 6 mV and end stays at vss (a manual run of the bench with
iref set to zero). x settles at 3.46 V, where the leakage of the off
precharge device balances that of the leg, so the switch does not close.

Design problems
---------------

Two port names on one net
   The first bias schematic labelled the diode node both ibias and vbn. xschem
   gives a net only one name, so the netlist left ibias unconnected. A link
   device between the two ports is needed.

Silicided link broke the operating point
   The first link was a small rsil resistor. In one of 20 mismatch samples at
   ss_cold with vdd = 3.465 V, the operating point converged with vbn near
   -1e18 V and the transient stopped at its first step. The resistor model
   also printed voltage-limit warnings in runs that passed. The nMOS link M2
   replaced it, and all 60 mismatch samples then ran cleanly.

Slow end edge
   With end taken straight from the Schmitt trigger and velsel_drv as the
   load, end rose 10% to 90% in 2.6 ns at tt, after a foot of about 7 ns
   during which it crept to 0.3 V. Wider Schmitt and feedback devices sharpened
   the edge only to 1.5 ns and lengthened t_close by 20%. The two-inverter buffer gives
   edges of 0.13 ns (rising) and 0.09 ns (falling) and costs less than 0.1 ns of
   t_open.

vdd12 at the crossings
   signoff refuses ``--at vdd12=...`` for bbmcell, because the deck has no
   1.2 V domain. The crossings were therefore run with ``--at vdd=...``
   alone, so vdd12 was left at the corner's value, which has no effect on
   these cells.
