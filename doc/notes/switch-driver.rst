Switch and gate driver
======================

Each Velsel channel ends in a complementary transmission gate (velsel_tg) and
the inverter chain that drives its two gates (velsel_drv). The switch is sized
for distortion and Ron flatness at the slow corners, and Ron then comes out
far below its limit. The driver takes one enable (end) and gives both gate
phases from it, with the opening edge the faster of the two.

Every figure below comes from the schematics (build/velsel_tg.spice and
build/velsel_drv.spice) unless a paragraph says it comes from a sizing sweep
of bare devices.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Direction
     - Function
   * - velsel_tg
     - a
     - in
     - channel input, 0.2 to 3.1 V through about 1 kOhm
   * - velsel_tg
     - y
     - out
     - output bus, shared by eight switches
   * - velsel_tg
     - gn, gp
     - in
     - nMOS and pMOS gates; the switch is closed with gn high and gp low
   * - velsel_drv
     - end
     - in
     - enable after the break-before-make delay, high closes the switch
   * - velsel_drv
     - gn, gp
     - out
     - gn follows end, gp is its complement
   * - both
     - vdd33, vss
     - supply
     - 3.3 V supply (also the pMOS well) and ground (also the substrate)

Switch
------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L
     - Fingers
     - Terminals
   * - M1
     - sg13_hv_nmos
     - 200 um / 0.45 um
     - 20 of 10 um
     - drain y, source a, bulk vss
   * - M2
     - sg13_hv_pmos
     - 600 um / 0.40 um
     - 60 of 10 um
     - drain y, source a, bulk vdd33

Both devices use the minimum length of their type. With an even finger count
the kit models the drain as the inner diffusions, so the drains are placed on
the bus, where junction capacitance is multiplied by eight.

The schematic carries estimated wire loads as cparasitic elements, which
follow the cap corner and must be removed once the switch is drawn: 30 fF on
a (its share of the input line and the source straps), 30 fF on y (its share
of the bus and the drain straps), 10 fF on gn and 20 fF on gp (gate straps
along 20 and 60 fingers), and 10 fF from a to y for the coupling between
interleaved source and drain fingers.

Sizing for distortion
~~~~~~~~~~~~~~~~~~~~~

The 10 kOhm load returns to vss, so about 149 uA of DC flows through the
switch and the curvature of Ron acts on that level. With
Ron = R0 + r1 x + r2 x^2 around 1.65 V, the harmonics are

   HD2 = k A (r1 + k Vdc r2) / (2 Rt) and HD3 = k^2 A^2 r2 / (4 Rt),

with k = 0.90, Rt = 11.1 kOhm, Vdc = 1.65 V and A = 1 V. A 12 Ohm/V limit on
r1 + 1.49 r2 holds HD2 near -66 dBc.

The conductance per micron of width of each device alone, from a DC sweep of
bare devices, shows where the pair is weakest:

.. list-table::
   :header-rows: 1

   * - Channel voltage
     - nMOS, ss_cold
     - pMOS, ss_cold
     - nMOS, ss_hot
     - pMOS, ss_hot
   * - 0.2 V
     - 794 uS/um
     - 0
     - 446 uS/um
     - 0
   * - 1.65 V
     - 202 uS/um
     - 46 uS/um
     - 123 uS/um
     - 41 uS/um
   * - 1.9 V
     - 64 uS/um
     - 79 uS/um
     - 53 uS/um
     - 64 uS/um
   * - 3.1 V
     - 0
     - 171 uS/um
     - 0
     - 132 uS/um

The pMOS, whose well sits at vdd33, does not conduct below about 1.3 V, and
the nMOS cuts off near 2.0 V at ss_cold. Ron therefore peaks near 1.9 V,
inside the 0.65 to 2.65 V swing of the THD test. Because flatness is most of
the peak, a 15 Ohm flatness target needs a peak near 20 Ohm, that is
G(1.9 V) = 64 Wn + 79 Wp of at least 50 mS at ss_cold. The W ratio then sets
the sign and size of r1. With Wp = 3 Wn, G = 301 Wn uS, which needs
Wn of at least 166 um. Wn was rounded up to 200 um, which predicts a
16.6 Ohm peak (the bench gives 16.9 Ohm at ss_cold), 6.3 Ohm at 0.2 V and
9.7 Ohm at 3.1 V.

The ratio was chosen from a sizing sweep of the bare pair with ideal gate
levels, the 1 kOhm source and the 10 kOhm load, taking THD from the static
transfer curve. The schematic's bench agrees with it within 0.2 dB at
ss_cold and ss_hot.

.. list-table::
   :header-rows: 1

   * - Wn / Wp
     - THD, ss_cold
     - Flatness, ss_cold
     - THD, ss_hot
     - Flatness, ss_hot
   * - 200 / 400 um
     - -64.9 dBc
     - 18.5 Ohm
     - -67.7 dBc
     - 18.4 Ohm
   * - 200 / 500 um
     - -67.5 dBc
     - 13.8 Ohm
     - -68.9 dBc
     - 12.9 Ohm
   * - 200 / 600 um
     - -68.8 dBc
     - 10.6 Ohm
     - -68.2 dBc
     - 9.5 Ohm
   * - 250 / 600 um
     - -69.0 dBc
     - 11.6 Ohm
     - -70.8 dBc
     - 11.1 Ohm
   * - 150 / 600 um
     - -66.8 dBc
     - 9.2 Ohm
     - -64.3 dBc
     - 12.9 Ohm

200 / 500 um would meet every target, but its flatness sits within 1.3 Ohm
of 15 Ohm. 200 / 600 um gives 4 Ohm of flatness margin for about 14% more
drain capacitance, and a wider nMOS buys little at ss_cold.

Capacitance
~~~~~~~~~~~

From an open switch in the tg bench, at 1 MHz with a and y at 1.65 V and the
gates held by their own driver:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot, ss_cold
     - ff_cold, ff_hot
   * - a to y (c_off_ff)
     - 10.0 fF
     - 11.0 fF
     - 9.0 fF
   * - y to ground, a held (c_drain_ff)
     - 290 fF
     - 302 fF, 298 fF
     - 280 fF, 283 fF

The a-to-y figure is the 10 fF coupling estimate. The devices themselves
give 0.02 fF at tt (the same bench with that element taken out of the
netlist), so the drawn switch must keep the a and y straps apart to stay
inside the 50 fF that crosstalk allows. Eight switches put about 2.4 pF on
the bus at the slow corners, inside the 5 pF budget.

The gate charge of the two devices, from gate ramps on bare devices at tt,
is equivalent to 0.15 to 0.38 pF on gn and 0.47 to 0.99 pF on gp over the
0.2 to 3.1 V input range. With the wire estimates, the driver sees at most
0.39 pF on gn and 1.0 pF on gp.

Gate driver
-----------

.. list-table::
   :header-rows: 1

   * - Stage
     - Input to output
     - nMOS W
     - pMOS W
   * - 1
     - end to gp_stage1
     - 1 um
     - 2.5 um
   * - 2
     - gp_stage1 to gp_stage2
     - 2.5 um
     - 6 um
   * - 3
     - gp_stage2 to gp
     - 5 um
     - 30 um (6 fingers)
   * - 1
     - end to gn_stage1
     - 1 um
     - 2.5 um
   * - 2
     - gn_stage1 to gn
     - 4 um
     - 8 um (2 fingers)

Every driver device is sg13_hv at L = 0.45 um. The gp branch has three
stages and the gn branch two, both from end, so neither gate is derived from
the other. The two light first stages put 7 um of gate width, about 13 fF,
on end. The chain is static CMOS and draws no current between edges.

The opening edge (gn falling, gp rising) is set by the 4 um pull-down on gn
and the 30 um pull-up on gp, and the closing edge by the 8 um pull-up and
the 5 um pull-down. At tt the 30 um pMOS with 3.1 V of drive gives about
190 Ohm, so gp rises with a time constant near 0.19 ns into 1 pF and reaches
90% after about 0.45 ns. The 4 um nMOS gives about 370 Ohm into 0.39 pF. The
closing devices give 0.29 ns and 0.28 ns time constants, so closing is the
slower edge with margin. Adding about 0.2 ns for each of the two earlier
stages predicts about 0.85 ns to open at tt (the bench gives 0.88 ns).

The driver is faster than its 5 ns budget. A slower chain would only save a
few microns of gate width, against 800 um in the switch, while a faster one
shortens settling and leaves the break-before-make gap almost unchanged,
since the opening edge stays ahead of the closing one.

Benches
-------

The tg bench closes one switch through its own driver, with end held high,
and hangs seven open switches on the same bus, each with its input at
1.65 V through 1 kOhm and its gates held off by its own driver. The bus is
loaded by 10 kOhm and 5 pF. The bench first sweeps the source from 0.2 to
3.1 V and takes Ron from the voltage across the switch and the current in a
series 0 V source. It then measures an open switch at 1 MHz, and finally
runs a 20 kHz, 2 Vpp sine at 1.65 V for five periods with a 20 ns maximum
step. The post script takes THD from the last four periods. A tg run takes
about 20 s.

The drv bench drives end from velsel_inv so that the edge is real, and loads
the driver with one switch on the loaded bus. It repeats the transient with
the switch input at 0.2, 1.65 and 3.1 V and prints the worst of each figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - tg.ron_max_ohm, tg.ron_flat_ohm
     - largest Ron, and largest less smallest, over 0.2 to 3.1 V
   * - tg.ron_mid_ohm, tg.ron_end_ohm
     - Ron at 1.65 V, and the larger of the two ends
   * - tg.hd2_slope_ohm_per_v
     - r1 + 1.49 r2 from Ron at 0.65, 1.65 and 2.65 V
   * - tg.c_off_ff, tg.c_drain_ff
     - capacitances of an open switch at 1 MHz (above)
   * - tg.thd_dbc, tg.hd2_dbc, tg.hd3_dbc
     - distortion of the 20 kHz sine on the bus
   * - drv.t_open_ns
     - end falling through 50% to the later of gn below 10% and gp above
       90% of vdd33
   * - drv.t_close_ns
     - end rising through 50% to the later of gn above 90% and gp below 10%
   * - drv.skew_ns
     - larger difference between the 50% crossings of gn and gp, either edge

Results
-------

The corners were run with
``signoff sim signoff/velsel.toml tg drv --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/work/switch -j 2``,
and the fast, hot, low-supply crossing with
``signoff sim signoff/velsel.toml tg drv --corner ff_hot --at vdd=3.135 --out build/work/switch -j 2``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - ff, 125 C, 3.135 V
   * - THD (dBc)
     - -63
     - -79.4
     - -68.2
     - -68.7
     - -80.3
     - -79.2
     - -73.2
   * - HD2 (dBc)
     -
     - -85.2
     - -69.2
     - -74.6
     - -81.1
     - -80.6
     - -73.8
   * - HD3 (dBc)
     -
     - -84.4
     - -75.8
     - -70.4
     - -91.9
     - -88.0
     - -86.7
   * - r1 + 1.49 r2 (Ohm/V)
     - 12
     - -2.8
     - -8.3
     - -6.0
     - 0.1
     - -2.0
     - -5.5
   * - Ron max (Ohm)
     - 30
     - 13.5
     - 20.6
     - 16.9
     - 9.1
     - 13.0
     - 14.9
   * - Ron flatness (Ohm)
     - 15
     - 6.2
     - 9.5
     - 10.6
     - 3.9
     - 4.0
     - 5.6
   * - Ron at 1.65 V (Ohm)
     -
     - 12.1
     - 20.4
     - 13.7
     - 7.6
     - 12.5
     - 14.3
   * - Ron at the ends (Ohm)
     -
     - 9.7
     - 13.8
     - 10.6
     - 7.3
     - 9.9
     - 9.7
   * - t_open (ns)
     - 5
     - 0.88
     - 1.32
     - 0.96
     - 0.68
     - 0.94
     - 1.07
   * - t_close (ns)
     - 5
     - 1.20
     - 1.72
     - 1.29
     - 0.90
     - 1.24
     - 1.34
   * - skew (ns)
     - 1
     - 0.26
     - 0.38
     - 0.28
     - 0.19
     - 0.27
     - 0.30

The opening edge also leads at each input level on its own. The closest
case is a 3.1 V input at ss_hot, with 1.32 ns to open and 1.43 ns to close,
because the pMOS gate charge is largest there.

The crossing was run without ``--at vdd12=1.08``, because signoff refuses a
condition that the deck does not use, and neither cell connects to vdd12.

Problems met
------------

The first driver was sized for the 2 pF gate load of the budget. The switch
presents about 1.4 pF, and in a sizing run of the bare chain that driver
switched in 0.6 ns. Its last stages were scaled down by two to five.

In a sizing run of an intermediate chain with a 24 um gp pull-up, the
opening edge was the slower one with a 3.1 V input at ss_hot (1.50 ns against 1.40 ns), because
the pMOS switch holds the most gate charge when its channel sits near the
top of the range. Widening the pull-up to 30 um restored the order at every
level and corner.

The first tg bench read the Ron at 3.1 V with ``meas ... at=3.1``, which
failed because the last point of the sweep lies a rounding error below
3.1 V. The bench now takes both ends of the sweep by index.

A supply-current average taken from the drv transient after the closing edge
gave up to 14 nA of either sign at tt and ff_hot, set by residual settling
and the solver tolerance rather than by the circuit. It was taken out of the
bench. The chain has no static path, and the iq bench judges quiescent
current of the whole IP.
