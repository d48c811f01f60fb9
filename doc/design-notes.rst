Design notes
============

These notes hold each block's hand calculation and the design failures met
on the way, each with its cause and fix. The figures that the calculations
are checked against name the bench and corner that made them. The figures
of the specification's rows, with their sources and runs, are in the
datasheet (doc/datasheet.rst).

The leaf schematics are drawn with wires: signal from left to right,
supplies on rails at the top and bottom, series stacks upright and the
shifter's latch crossed. When they were redrawn from the earlier label-only
drawings, each cell was netlisted before and after, and the seven netlists
were the same apart from xschem's path comment.

Switch and gate driver
----------------------

Each channel ends in a complementary transmission gate (velsel_tg) and the
inverter chain that drives its two gates (velsel_drv). The switch is sized
for distortion and Ron flatness at the slow corners, and Ron then comes out
far below its limit. The pMOS width is bounded from above by the bus
leakage at 125 C. The sizing figures were taken on the first cut, whose
switch was drawn as 20 and 60 fingers of 10 um with estimated wire loads.
The drawn switch has 3 fingers of 50 um in the nMOS and 8 in the pMOS.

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

200 / 600 um was chosen first, for 4 Ohm of margin on a 15 Ohm flatness
target. Its pMOS drain junctions, into wells at vdd33, then leak 7.05 nA into
the bus at 125 C, against 5 nA in the stretch row, and the leakage scales with
the pMOS width (see Bus leakage at 125 C). 400 um is the widest pMOS that
meets it. At 200 / 400 um the model's THD at tt fell to -69.0 dBc, against
-72 dBc in the model's stretch row, because the pair lost the 3 to 1 ratio
that keeps Ron flat over the upper half of the swing. Scaling the nMOS with
it restores the shape at a higher Ron, and THD at tt follows Ron's slope
rather than its level. On the extracted array:

.. list-table::
   :header-rows: 1

   * - Wn / Wp
     - THD, tt
     - THD, ss_cold
     - Flatness, worst
     - Leakage, 125 C
   * - 200 / 400 um
     - -69.0 dBc
     - -64.2 dBc
     - 19.5 Ohm
     - 4.69 nA
   * - 150 / 400 um
     - -74.5 dBc
     - -64.3 dBc
     - 17.9 Ohm
     - 4.68 nA

300 / 400 um gave -62.6 dBc and 22.5 Ohm at ss_cold on the schematic, and
100 / 400 um -60.3 dBc at ss_hot, so 150 / 400 um (3 and 8 fingers of 50 um)
is the drawn switch. With three nMOS fingers one nMOS drain is an outer
strip. That costs nothing at 125 C, since the nMOS drains leak only a few
picoamperes into the substrate.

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

The a-to-y figure is the 10 fF coupling estimate of the first cut. The
devices themselves give 0.02 fF at tt (the same bench with that element
taken out of the netlist), so the drawn switch must keep the a and y straps
apart. The first drawn switch (200 / 600 um) gave 63.5 fF, and the drawn
150 / 400 um switch gives 43.7 fF (model bench at tt), inside the 50 fF of the
-70 dB design target and well inside the roughly 170 fF that the -60 dB limit
allows. The eight open switches put 1.56 pF on the bus at tt, inside the 5 pF
budget.

The gate charge of the first cut's 200 / 600 um devices, from gate ramps on
bare devices at tt, is equivalent to 0.15 to 0.38 pF on gn and 0.47 to 0.99 pF on gp over the
0.2 to 3.1 V input range. With the wire estimates, the driver sees at most
0.39 pF on gn and 1.0 pF on gp. The 150 / 400 um switch scales both down
by about a third, so the driver's edges only get faster.

Gate driver
~~~~~~~~~~~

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

Design failures
~~~~~~~~~~~~~~~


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

Switch array layout
-------------------

layout/velsel_array.py draws the eight drivers and switches as eight copies of
one slice at a 23.7 um pitch, with the bus on Metal3 and Metal4 across the
middle of the fingers and each input on one straight Metal2 line. The bus
does not use Metal2, because Metal2 carries the drain straps and the source
strap under it. The extracted array has 232 devices (one per finger, with
each slice's well follower and tie), against 768 for the finger counts of
the first cut.

Metal path
~~~~~~~~~~

The metal-resistance count follows the pMOS half of each switch, so it is an
upper bound. Each step of the path is measured on the GDS: the input line and
strap, the Via1 cuts into the source strips, the source strips (current
entering along the strip, so a third of their resistance), the contacts, the
drain strips and their Via1 cuts, the via stack into the bus, and the bus to
the pin. The sheet and cut resistances are the kit's typical values. The
extraction is capacitance only, so this resistance is never simulated. It
adds to the Ron of the ron bench.

Design failures
~~~~~~~~~~~~~~~

Strap coupling across the open switch
   The first drawing strapped both the source and the drain strips with
   Metal1 and Metal2 over their whole 50 um. The extracted coupling from an
   open input to out was 152 fF, almost all of it sidewall capacitance between
   the 16 interleaved source and drain straps of one slice, against about
   10 fF in the budget. At 1 MHz and about 0.9 kOhm on out, 152 fF gives
   about -61 dB of crosstalk, at the limit. The sources now stay on Metal1 up
   to the strap that overlaps the top 2 um of the fingers. The coupling fell to
   63.5 fF (about -69 dB by the same estimate), and the worst metal path rose
   from 1.6 to 2.5 Ohm.

Metal path read low
   The first path file went from the input strap straight to the Metal1
   source strips, and from the drain strips straight to the bus vias, so it
   left out the Via1 cuts between the strap and the sources, the contacts and
   the Via1 cuts along the drains. The worst path read 2.16 Ohm. Every cut
   layer on the way is now a step of its own (a via step may stand for
   identical copies in parallel, as a run may), and the worst path reads
   2.47 Ohm.

Rule script refused as a bench
   signoff refuses a command bench whose command never reads the netlist that
   it hands over, and the rule script and the metal count only read the GDS.
   Both now take ``--netlist`` and fail unless that netlist holds the cell with
   every one of its ports labelled in the GDS, which ties the measured GDS to
   the circuit that is simulated from it.

Well spacing not seen by the kit's deck
   Each switch's well (nw) and the driver's vdd33 well are joined through
   the tie's diffusion, so the kit's DRC deck takes them for one net and
   never applies NW.b1, NBL.c or NBL.d between them. A 1.7 um gap passed its
   DRC, and a 0.5 um gap was reported only under the same-net rule NW.b.
   With the tie's drain link cut in a test copy, NW.b1 fired at 1.7 um and
   NBL.c at 1.8 and 2.25 um. layout/rules.py now treats every separate NWell,
   with the nBuLay drawn around it, as a net of its own and measures both
   rules (the well_spacing row of the array's configuration).

Wells 2.3 um apart, not 1.8 um
   The kit's ntap1 PCell draws nBuLay 0.24 um around itself, and where the
   two tie rings face each other those strips sit at different potentials
   and must be 3.2 um apart (NBL.c). At 1.8 um between the wells they were
   2.72 um apart. The wells are 2.3 um apart, which gives 3.22 um, and the
   slice grew in height (89.5 to 99.4 um) at the same 23.7 um pitch.

Level shifter and decoder
-------------------------

An sg13_lv inverter on vdd12 gives the complement of the 1.2 V bit. Two
sg13_hv pull-downs, M3 gated by the bit and M4 by its complement, pull outb or
out low, the cross-coupled sg13_hv pMOS pair restores the other side to
vdd33, and two weak cross-coupled nMOS keepers complete a latch.

Pull-down ratio
~~~~~~~~~~~~~~~

The pull-down has the least drive at ss and -40 C with vdd12 at 1.08 V, while
the pMOS it fights has the most with vdd33 at 3.465 V. A DC operating point of
single devices with the kit's ss models at -40 C, drain at about 1.7 V, gives
the currents for the hand calculation.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L
     - Gate drive
     - Drain current
   * - sg13_hv_nmos
     - 1 / 0.45 um
     - Vgs = 1.08 V
     - 32 uA
   * - sg13_hv_pmos
     - 1 / 0.4 um
     - Vsg = 3.465 V
     - 208 uA

The nMOS reaches 100 nA at Vgs = 0.65 V, so its gate sits only a few hundred
millivolts above threshold.

A long, narrow pMOS (0.5/1 um) carries about 208 uA x 0.2 = 42 uA. An 8/0.45 um
pull-down carries about 8 x 32 = 260 uA, six times as much, so it can pull the
node well below the trip point of the opposite pMOS. This is a W/L ratio of
36 between the pull-down and the pMOS.

The margin was checked by rerunning the ls testbench at the crossing with
M3 and M4 narrowed (one finger). The shifter still flips at 1.5 um, with
5.1 ns of delay, and no longer flips at 1.25 um. The chosen 8 um therefore
leaves more than five times the width that the worst crossing needs.

Rising edge
~~~~~~~~~~~

out rises through M6 alone, so the weak pMOS sets the slow edge. The load on
out is about 30 fF: the 10 fF wire estimate in the decoder, two inverter inputs
of 5.5 fF each, the gates of M5 and M7, and the drain of M4. With about 35 uA
from M6 at tt, C dV / I gives about 1.4 ns to vdd33/2, which the testbench
confirms (1.43 ns). out falls through the 8 um pull-down 0.14 to 0.49 ns
after in.
A stronger pair would need a proportionally wider pull-down and more input
capacitance, and the present delay fits the logic budget of the settling time
easily.

The input inverter drives the gate of M4, 18 fF when on. M3 hangs directly on
the pin. The kit's sg13g2_buf_1 drives both without trouble at every corner.

Power-up without vdd12
~~~~~~~~~~~~~~~~~~~~~~

With vdd33 up and vdd12 absent, in and its complement are both at 0 V, so
neither pull-down conducts. Without M7 and M8 the outputs are held by leakage
alone. A deck with three shifters and the decoder, the keepers removed, was
ramped over 10 us at every corner. outb rose to vdd33 while out stopped at 1.1
to 1.4 V, depending on the corner. That level is close to
the threshold of the decoder's inverters.

M7 and M8 turn the cell into a latch, which resolves to full rails before
vdd33 reaches about 1 V. They are long and narrow (0.3/3 um), so they are weak
next to the pMOS pair, and every flip figure above was taken with them in
place.

The state the latch resolves to is not designed in. It follows the small
imbalance between out, which carries the decoder's inverter gates, and outb,
which carries none. The dec testbench reports it as pu_code, which came out as
0 at most corners and 7 at ff_cold. Either state is safe, because the decoder
uses out alone.

Decoder
~~~~~~~

Both polarities of each bit come from the shifter's out. One velsel_inv gives
the complement (a_kb), and two in series give the buffered true bit (a_kt).
The decoder does not use outb, so whatever the shifters hold, each bit has
exactly one value and exactly one enable is high. The true side is buffered
too so that out sees only two inverter gates, and the two polarities are one
inverter delay apart.


Glitches and skew
~~~~~~~~~~~~~~~~~

Because out rises more slowly than it falls, a step in which one bit rises
and another falls passes through an intermediate code. In the dec testbench at
ss_hot, en0 is high for 2.1 to 2.3 ns during the steps 1 to 2 and 3 to 4, and
en4 for 2.3 ns during 5 to 6. The delay cell filters these pulses, since they
are far shorter than t_close.

The figure overlap_ns is the longest time the old enable stays above vdd33/2
after the new one has crossed it. It is at most 0.41 ns (ss_hot) and is the
decoder skew that the break-before-make gap must absorb.

Design failures
~~~~~~~~~~~~~~~

The power-up ramp first ran as a second transient while the address sources
kept switching, which took eight minutes at tt and failed at ff_cold with
"timestep too small" inside the kit buffer. The deck now uses ``alter`` to
hold the address sources and vdd12 at 0 V before the ramp, so the ramp runs on
a quiet circuit.

A ``.csparam`` named vdd33 was shadowed by the node vector of the same name
after the first transient, so ``alter`` received a whole waveform and vdd33 sat
at its full value from the start. The latch then resolved in the operating
point, not in the ramp. The parameter is now called supply. To check that a
ramp really runs, you can write out v(vdd33) from the power-up transient.

Enable
------

The enable pin en has a shifter of its own, velsel_lsen, and the decoder
gates every channel by it in the channel's own column.

Enable shifter
~~~~~~~~~~~~~~

velsel_lsen is velsel_ls with a hold that reads vdd12. While vdd12 is absent,
node h follows vdd33 and holds out low (disabled): M11 clamps out to vss and
M12, in series with the latch's pull-up M6, cuts out's pull-up. Once vdd12 is
up, M10 pulls h low and the latch follows its input as velsel_ls does. h's
pull-up, M9 (gate on vdd12), runs through M13, whose gate is h's complement
hb, so the hold draws no static current once vdd12 is up. M16, an nMOS used as
a capacitor from out to vss, counters the lean that the decoder inverter's
gate gives out before any device conducts. The shifter's own testbench,
benches/lsen.sp, ramps vdd33 in 1 us and in 1 ms with vdd12 and the en pin's
buffer unpowered, and the decoder's enable inverter reads out low while out
stays under 0.38 x vdd33 (a DC sweep at tt, ss and ff, -40 and 125 C, every
vdd33 from 0.3 V up). The row lsen_hold bounds out at 0.25 x vdd33 from
vdd33 = 0.3 V up. On the schematic (branch commit 26566e9, every corner at
-40 and 125 C) the worst was 0.220 (ss, 125 C), the hold let go from 0.63
to 0.85 V of vdd12, and the hold added 0.5 pA at tt and 0.56 nA at ff_hot
to the cell's current.

If vdd12 drops while vdd33 stays up, h comes back only through leakage, which
takes seconds at -40 C. The hold covers power-up, not a brownout of vdd12.

Decoder gating
~~~~~~~~~~~~~~

In each slice a nor2 of the channel's nand3 output and the enable's
complement (enb, one velsel_inv from the shifter's out) takes the place of the
output inverter. Its nMOS are 0.8 um, as in the inverter, so a falling en
opens the channel as fast as an address change. Its two 2 um pMOS in series
load the nand3 with the inverter's 2.8 um of gate, and pull up at half the
inverter's strength, which the closing delay hides. enb reaches the nor2
about 1 ns ahead of the address bits (0.57 against 1.64 ns at tt, dec
testbench on the schematic, branch commit c8c4c69). When en and the address
change together that skew makes pulses of about 1 ns, which the delay cell
filters, so no extra inverters match the two paths. The RTL's outputs were
renamed select, because the new input en clashed with the old output name en
and the constraints' ``en*`` matched both.

Design failures
~~~~~~~~~~~~~~~

Settling's operating point at ss_cold
   The first CI run with the enable (commit d58ca8c) lost the settling
   bench at ss_cold: its operating point failed with "timestep too small"
   on the extracted macro. The bench starts with channel 3 closed onto
   0.2 V, where the well follower is off and the tie is off, so only
   femtoampere leakage sets that well at -40 C. A nodeset of 0.8 V on the
   well, the level that a closing onto 0.2 V leaves, carries the run, and
   settling there is 108.9 ns.

Enable shifter glitch at the 1 us ramp
   The first hold (a 0.3/20 um pMOS with its gate on vdd12 charging h, and
   M11 alone) let out follow vdd33 to 1.1 to 1.25 V on the 1 us ramp at
   every corner, because the latch flips out high at about 1 V of vdd33,
   before the weak pMOS has charged h. It also drew about 0.5 uA once vdd12
   was up. h is now tied to vdd33 by M12's gate area, out's pull-up is cut
   while h is high, and M9 runs through M13, which leaves no static path.

nor2 first cut
   Two 4 um pMOS slowed the opening edge by 70 ps at tt, because the nand3's
   load grew from 2.8 to 4.8 um of gate. The 2 um pair brings it back
   within 4 ps. The first series order (the nand3 output on the supply side)
   could not be drawn with y on the enable's stub, so the enable's
   complement is on the supply side, and LVS tells the two orders apart.

Static error hidden by the first definition
   The first static-error figure took the change of out when the open
   channels' inputs moved to the other end of the range. It hides the
   bus-side pMOS drain junctions, which leak from the wells at vdd33 into out
   whatever the inputs do, and read 0.4 uV at ff_hot against 56 uV. The
   leak testbench now holds out at the selected input's level and multiplies
   the current into out by (1 kOhm + 150 Ohm) in parallel with 10 kOhm,
   with Ron at its 150 Ohm limit, an upper bound.

Floating en pin in the power-up check
   With vdd12 absent the kit buffer that drives en has no supply, and its
   output floats to 0.36 V at ss_cold. A check that en stays below 10% of
   vdd33 failed on that. It now requires en below half of vdd12, since the
   pin's level before vdd12 rises is a testbench artefact.

Bias and break-before-make delay
--------------------------------

A 2 uA reference current sunk into ibias sets the gate voltage vbn in
velsel_bias, and vbn runs to eight velsel_bbm cells. Each passes the rising
edge of its enable to end only after t_close and the falling edge at once,
so the channel being left opens before the new one closes. The same delay
swallows decoder glitches shorter than t_close.

Bias cell
~~~~~~~~~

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
~~~~~~~~~~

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
and the high end only adds to the settling time. Once the delay band was
drawn, the 3 fF wire estimate on x came out of the schematic, and the cell
gives 41.3 ns at tt and 34.9 ns in the lowest of 20 samples at the fast,
hot, low-supply crossing, against 44.4 and 37.4 ns before (bbmcell bench,
schematic cell). The drawn slice puts about 3.8 fF of wiring on x
(``signoff extract`` of the band).

The two feedback devices set the hysteresis. With the pMOS feedback at half
the width of its stack and the nMOS feedback as wide as its stack, V_L runs from 1.13 V (ss_cold) to 1.35 V (ff_hot), and dV from
1.98 to 2.26 V over the corners and crossings. The buffer keeps the slow
rise of s (a foot of several nanoseconds before the trigger snaps) away from
end, and adds less than 0.1 ns to the opening edge.

Mismatch
~~~~~~~~

The crossings spread t_close 1.30 to 1 (38.8 to 50.5 ns). The MIM corner
alone gives 1.22 to 1, and dV gives 1.14 to 1, because V_L does not follow
vdd33 fully. The device capacitance on x, which does not follow the cap
corner, takes part of that back.

The worst nominal t_close is 38.8 ns at the fast, hot, low-supply crossing,
8.8 ns above the 30 ns limit. Its lowest sample is 37.4 ns. If you take the
budgeted 3.5% for the current and 1% for the capacitor (3.6% together), three
sigma come to 10.9%, and t_close falls to 34.6 ns there, 4.6 ns above the
limit. The same allowance takes the slow, cold, high-supply crossing to
56.0 ns, 4 ns below 60 ns.

Without ibias
~~~~~~~~~~~~~

With the reference current removed and en held high for 200 us at ff_hot,
vbn stays at 4 to 6 mV and end stays at vss (a manual run of the bench with
iref set to zero). x settles at 3.46 V, where the leakage of the off
precharge device balances that of the leg, so the switch does not close.

Design failures
~~~~~~~~~~~~~~~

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

Top level
---------

The top cell (spice/velsel.spice) shifts a0 to a2 to 3.3 V, decodes them into
en0 to en7, delays the closing edge of each enable and hands the delayed
enables to the drawn switch array.

Address skew
~~~~~~~~~~~~

A middle code held for 15 ns never closes its switch, because the closing
delay filters any enable shorter than t_close (at least 37 ns over the
corners, crossings and mismatch samples). The old switch opens at the first
bit's edge and the new one closes t_close after the last, so the gap grows
by the skew. At tt the schematic gives 1 channel at most and a smallest gap
of 56.7 ns (``signoff sim signoff/velsel.toml skew --corner tt``).

Bus leakage at 125 C
~~~~~~~~~~~~~~~~~~~~

The output-bus leakage with every input and the output at 3.1 V is the pMOS
switches' drain junctions into their wells, which sit at vdd33. A DC run of
one open velsel_tg at ff and 125 C with vdd33 at 3.465 V and every other
terminal at 3.1 V gives 0.79 nA from the pMOS drain and 4 pA from the nMOS
drain (a hand-run deck with the kit's mos_ff models). Eight switches on the
bus give 6.3 nA, most of the 7.06 nA that the leak bench measured on the
schematic, against the stretch limit of 5 nA.

The junction leakage scales with drain area, which for a given width and
even finger count does not depend on the number of fingers. The only lever
that costs no binding margin is the drawn drain geometry: drains on the
inner diffusions and the shortest drain the rules allow. The other is the
pMOS width, which trades THD and flatness margin at the slow corners for
leakage.


Attempt 1 drew the drains on the inner diffusions at the narrowest strip that
the PCell contacts. The leak bench at ff_hot moved to 125 C gives 7.05 nA
with the extracted array, against 7.06 nA on the schematic (``signoff sim
signoff/velsel.toml leak --corner ff_hot``), because the kit's schematic
model already assumes drains of about the same area.

Attempt 2 narrowed the pMOS to 500 um (10 fingers). The schematic gave
5.87 nA at ff_hot and 125 C, still missed, with -66.3 dBc and 14.7 Ohm of
flatness at ss_cold.

Attempt 3 narrowed it to 400 um (8 fingers). The leak bench gives 4.69 nA
with the extracted array, and the slow corners keep -64.2 dBc, 19.5 Ohm of
flatness and 30.5 Ohm of Ron (``signoff sim signoff/velsel.toml thd ron leak
xtalk settle --corner ss_cold,ss_hot,ff_hot`` on a copy with the redrawn
array). The nMOS then went from 200 to 150 um to restore THD at tt (see
Sizing for distortion), which leaves the leakage at 4.68 nA. The open input
couples less into the bus, so crosstalk improved to -71.8 dB, and the drawn
metal from an input to out rose to 3.04 Ohm (in7), because fewer source
strips carry the current.

The switch's well
~~~~~~~~~~~~~~~~~

With the pMOS switch in the common vdd33 well, worst THD (-64.3 dBc at
ss_cold) and the bus leakage at 125 C were both set by the pMOS width, so no
size won both. Near mid-range both devices see about 1.5 V between source
and body, which raises their thresholds exactly where they share the
current, and that peak of Ron is what distorts. Each channel's pMOS switch
now sits in a well of its own (nw) with two small pMOS devices:

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Connection
     - Reason
   * - Well follower
     - 1 / 0.40 um
     - in nw, between the input and nw, gate gp
     - pulls nw to the input while the channel is closed; small, so the
       crowbar with the tie at the opening edge moves little charge
   * - Well tie
     - 4 / 0.40 um (2 / 0.40 um before the kick below was found)
     - in the driver's vdd33 well, vdd33 to nw, gate gn
     - holds nw at vdd33 while the channel is open, so the open switch and
       the bus see the same junctions as before; lifts nw within a few
       nanoseconds of the opening edge

The tie must touch nw by its drain alone. A tie drawn inside nw puts its
vdd33 source, a P+ diffusion, in a well that follows a lower input, so the
junction forward-biases and clamps nw near 2.2 V. Below about 1 V the
follower is off and nw keeps the level that it last had, about one threshold
above the input, where the nMOS carries the current.

The tg bench (``signoff sim signoff/velsel.toml tg`` at each corner,
schematic switch, commit f1257aa) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - THD
     - Ron, max
     - Flatness
     - Current from vdd33, closed
   * - tt
     - -72.2 dBc
     - 15.6 Ohm
     - 5.9 Ohm
     - 0.40 pA
   * - ss_hot
     - -71.2 dBc
     - 23.3 Ohm
     - 8.7 Ohm
     - 39 pA
   * - ss_cold
     - -70.9 dBc
     - 18.3 Ohm
     - 10.0 Ohm
     - 0.003 pA
   * - ff_cold
     - -74.2 dBc
     - 10.7 Ohm
     - 3.8 Ohm
     - 1.6 pA
   * - ff_hot
     - -76.2 dBc
     - 14.3 Ohm
     - 2.6 Ohm
     - 363 pA

With the old switch the same bench gave -64.3 dBc, 26.3 Ohm and 17.9 Ohm at
ss_cold. The current from vdd33 at ff_hot is the tie's off current with up
to 3.1 V across it, and it flows through the follower into the input, not
onto the bus.

The well costs some charge. Closing onto an input held at 0.2 V, the
follower returns the well's charge into that input: the tg bench reads
0.24 pC at tt, 0.18 pC at ss_cold and 0.32 pC at ff_hot, against 0.23, 0.20
and 0.27 pC with the old switch (the same bench on a copy with the old
velsel_tg). The well then holds 0.54 V (ff_hot) to 0.80 V (ss_cold). On
opening, the tie lifts nw back to vdd33, and the bus-side drain junction
couples that swing onto the bus during the gap (see the model's charge).
In the bbm bench, with the address changing between 0.2 V and 3.1 V
inputs in both orders, no well junction came closer than 0.04 V to forward
bias (schematic array, ss_cold, tt and ff_hot).

On the extracted array (``signoff sim`` at commit d8252a1, one bench at one
corner each), THD at ss_cold is -70.9 dBc, the leakage at ff_hot and 125 C
3.85 nA (4.68 nA before, since the closed channel's drain junction now sits
at zero bias) and crosstalk at ss_hot -71.9 dB (-71.8 dB before).

Step control after the well devices came in
   The first CI run with the wells drawn (commit 328420f) stopped 5 of
   its 103 whole-circuit runs with "timestep too small": the mux bench at
   tt, the bbm bench at tt samples 1 and 16, and the powerup bench at tt
   and ff_cold. Each stopped where a delay cell's Schmitt trigger flips,
   with the new switch closing about 44 ns later, or with the shifters'
   1.2 V inverters unpowered. A 1 TOhm shunt on every node with 10 pS of
   gmin carried those five, but the next CI run stopped four others (mux
   and bbm at ff_cold, bbm at tt samples 7 and 15). itl4 = 100 carried
   the second set and not the first. Either reltol = 1e-5 or trtol = 1
   carried all nine on their own, each rerun from the stopped run's deck.
   The whole-circuit configuration now runs with trtol = 1, which takes
   shorter steps up to each edge, at about a third more time points than
   before.

The well's opening kick
   With the gate driver's 30 um gp pull-up, gp rose through its last volt
   in about 0.2 ns. Once gp passes the well's level, the pMOS surface
   accumulates and the whole gate capacitance (about 0.7 pF) couples into
   nw, so the well of a channel opening from a 3.1 V input rose above
   vdd33 before the 2 um tie pulled it back. That forward-biases the
   tie's drain junction in its vdd33 well, which the well's forward-bias
   figure did not see, since it compared nw only with the input and the
   bus. The bbm records of the CI run of commit 8608338 gave 0.36 V
   (ff_hot) to 0.48 V (ss_cold) above vdd33. The figure now takes the
   largest forward bias of every junction on nw, the tie's drain
   included. Three changes were tried in the bbm bench on the schematic
   at ss_cold (0.45 V as drawn before):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - nw above vdd33
        - Smallest gap
      * - gp pull-up 10 um, tie 2 um
        - 0.371 V
        - 40.67 ns (41.27 ns before)
      * - gp pull-up 10 um, tie 4 um
        - 0.306 V
        - 40.67 ns
      * - gp pull-up 6 um, tie 4 um
        - 0.244 V
        - 39.99 ns

   The third, drawn into the macro, still gave 0.315 V at ff_cold on the
   extracted macro (``signoff sim`` of the bbm bench at each corner,
   commit b44441d). A gp pull-up of 4 um with the 4 um tie is drawn now,
   and the extracted macro gives 0.258 V at ff_cold, 0.237 V at ss_cold
   and tt, 0.234 V at ff_hot and 0.208 V at ss_hot. It slows the opening
   edge, so the smallest gap (ff_hot) moves from 39.3 ns in the CI run of
   commit 8608338 to 38.2 ns, and the wider tie doubles its off current
   into a closed channel's input at ff_hot from 363 to 725 pA (tg bench,
   switch_supply_closed, at most 1000 pA). A stronger tie alone
   does not do it, because the input itself is kicked up by the pMOS's
   channel charge, and a well held hard at vdd33 then forward-biases the
   input's junction instead.

CI time with the extracted array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CI run with the extracted array (``.ci/run`` on a clean clone of
commit 1e624a8, 8 cores) took 12 minutes in all, of which the tests took
79 s. The extracted array has 256 devices, one per finger, where the first
cut's 20 and 60 fingers would have given 768, so the whole circuit counts 481
devices in simulation (321 less the array's 96, plus 256), 1.5 times the
first cut's 321. The times below are the simulation time of each bench in the
models configuration, summed over its runs, from the run folders' file times.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Total
     - Longest run
   * - bbm (five corners and 20 mismatch samples)
     - 25
     - 1729 s
     - 76 s
   * - skew
     - 5
     - 682 s
     - 147 s
   * - bbmcell (five corners and 20 samples at the fast, low-supply crossing)
     - 25
     - 339 s
     - 14 s
   * - xtalk
     - 5
     - 293 s
     - 78 s
   * - mux
     - 5
     - 268 s
     - 58 s
   * - powerup
     - 5
     - 188 s
     - 41 s
   * - thd (1 us lead and one period)
     - 5
     - 171 s
     - 37 s
   * - settle
     - 5
     - 123 s
     - 27 s
   * - ron
     - 5
     - 79 s
     - 18 s
   * - leak
     - 5
     - 33 s
     - 7 s
   * - iq
     - 1
     - 9 s
     - 9 s

The array's own configuration (DRC, LVS, extraction, its rows and the layout
fault) took under a minute. At tt on the schematic the short THD record gives
-77.73 dBc, the same as the 250 us record to 0.01 dB (``make thd-long``), which
took 105 s against 19 s.

The CI run with the model, the logic and the flow (``.ci/run`` on a clean
clone of commit 45eb77d, 8 cores) took 17 minutes. The model bench took 265 s
over its five runs (61 s the longest), the flow 59 s, and the logic bench
under a second. The faults check, which reruns the bbm, logic and model
benches with their faults, took 235 s. The extracted array has 216 devices
with the 3 and 8 fingers of the drawn switch.

Design failures
~~~~~~~~~~~~~~~

Codes passed while the address bits skew
   The first mux run reported two wrong codes at tt, 3 and 7. Its measurement
   sampled every run of one code, including the sub-nanosecond codes passed
   while the bits of a three-bit change cross their threshold one after the
   other. Only codes held for at least 100 ns are judged now, and a test
   covers the case.

Displacement current counted as conduction
   The first power-up run counted all eight channels conducting at once in
   the allowed sequence. When channel 5 closed and the bus jumped by 1.8 V,
   every open switch passed about 6 uA of displacement current, above the
   threshold. The input currents are now averaged over 20 ns before the
   threshold is applied. The late-vdd33 part of the run still shows all eight
   channels joined, as expected of that sequence.

Displacement current counted as conduction, with the drawn array
   The first CI run with the extracted array counted all eight channels
   conducting at once in the allowed order at four of the five corners, at
   the moment when channel 5 closes and the bus steps by about 1.6 V. The
   drawn switch couples 63.5 fF from each open input to out, against 10 fF
   in the first cut's estimate, so the charge pushed through every open
   switch averaged 5.05 uA over the 20 ns window, above the 5 uA threshold.
   No switch conducted. The allowed order is now judged by channel
   conductance instead of source current, which the coupling cannot move.

Operating point of the settling testbench at ff_cold
   With reltol = 1e-6 and vntol = 1e-8 the settling deck failed at ff_cold
   with "timestep too small" in the transient operating point. reltol = 1e-5
   holds the solver's error near 30 uV, well inside the 0.29 mV band, and
   gives the same settling time as 1e-6 at tt within 0.1 ns.

The gap command bench could not find the address buffers
   The gap command bench builds its own decks from the cells that signoff
   hands it. sg13g2_buf_1 was not among them, so its transient stopped with
   "unknown subckt". The kit cell is now listed in the bench's cells.

The whole macro
---------------

layout/velsel_macro.py draws the cell velsel from four blocks, each drawn by
its own script and read in as a subcell: the switch array
(layout/velsel_array.py) at the origin, the delay band
(layout/velsel_delays.py) 0.9 um below it, the decoder band
(layout/velsel_decoder.py) abutting the delay band, and the three level
shifters (layout/velsel_shifters.py) at the left end beside the array. The
bands follow the array's 23.7 um slices, so channel k's decoder gate, delay
cell, driver and switch sit in one column, joined by Metal3 lines at fixed
offsets in the slice (en at 16.0 um, end at 7.0 um). The decoder band carries
the six address rails with the nine address inverters at its left end, and
each slice's nand3 taps the rails of its code. The delay band carries vbn
between two vss lines, with velsel_bias at its left end, every mirror leg
drawn alike and a dummy leg beside the bias diode and at each end of the row.
A ptap row along the top of the delay band separates the logic from the
array's drivers. Metal3 straps at both ends of the row join the bands' vdd33
and vss rails, and the shifter outputs reach the decoder on Metal4 over the
shifters and Metal3 down the left edge.

The delay band sits 0.9 um below the array because its vss rail and the
array's vdd33 rail, both 2 um wide and 190 um long, need 0.6 um between
them. The macro measures 234.0 x 127.3 um, 29,788 um2 from the LVS check,
against 40,000 um2.

CI time with the extracted macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted macro carries 487 transistors, 8 MIM capacitors and about 1,000
wiring capacitors, and with trtol = 1 the first CI runs on it took 24.6 and
26.6 minutes on 8 cores (.ci/run on clean clones of commits 8989491 and
1e90d8b), against 18 minutes with the extracted array alone. Of the 115
simulation minutes of the whole-circuit configuration, the 25 bbm runs took
50 and the 5 skew runs 22. Every transition of both benches has settled long
before the next, so their steps were cut from 300 and 250 ns to 200 ns. The
gap at ss_cold moved from 42.13 to 42.18 ns and the skew gap not at all.

With the enable, the whole-circuit configuration gained the mux_off, noref,
enable and lsen benches and longer leak, skew and powerup runs. ``.ci/run``
on a clean clone of commit d58ca8c took 24 minutes on 8 cores, and on
commit 36a2ee8 28 minutes while a crossings run held two of the cores.

Design failures
~~~~~~~~~~~~~~~

Rail vias across the left end
   The first macro called the Via2 fill of the shifters' rails with the strap's
   two x values in place of x and y, so one call filled a 28 um by 30 um box
   with Via2 cuts. DRC gave about 5,800 Via2 errors, and LVS found ibias,
   vdd33 and vss shorted. The call now takes the strap's x values and the
   rail's y values.

Cells of the same name in four GDS files
   Each block's script names its PCell variants the same way (nmosHV,
   nmosHV$1 and so on) with different contents, and KLayout merges cells of
   the same name when several GDS files are read into one layout. The macro
   script reads each file with cell_conflict_resolution set to RenameCell.

Gap fault lost the probed nets
   With the gap fault moved into the delay band's script, the first CI run
   on the macro (commit 8989491) ran the bbm bench on a layout that LVS
   cannot match, and signoff then names only the nets labelled in the top
   cell. The bench stopped on a missing xarray_xtg3_nw at every corner, so
   the fault was not caught (a crash is no catch). The array's and the
   macro's top cells now label the probed gate and well nets as text
   without pins. LVS still matches, and the faulty copy gives a gap of
   -1.1 ns at tt.

Two values of one row at one corner
   The iq bench now prints its figures twice at tt (codes 5 and 0), which
   signoff judges value by value, but the datasheet rows tool refused a
   repeated row and corner. The CI run of commit 734f152 then failed on the
   tool's test of the gap record, which shares that reader and must still
   refuse a repeated temperature. The rows tool keeps both values and takes
   the worse as typical, and the gap record refuses the repeat on its own.

Shifter wells under thick oxide
   The first shifter cell enclosed its vdd33 ntap by 0.3 um of NWell, and
   under ThickGateOx NW.e1 asks for 0.62 um. The well and the oxide box grew
   around the tap, which widened the cell from 19.8 to 20.12 um. The kit's
   sg13_lv devices are shorter than the contact, so the input inverter's gate
   contact is drawn by hand rather than by the shared gate strap (Cnt.d).

Delay band rules
   The ptap row first ended 0.1 um inside the band's ThickGateOx (TGO.a) and
   was shortened to leave 0.4 um. Each pmosHV PCell draws its own pSD and left
   gaps under 0.31 um between neighbours (pSD.b), so one pSD box covers the
   whole pMOS row. The gate capacitor's poly neck to vbn came 0.14 um from the
   diode dummy's neck (Gat.b) and was moved 3 um along the capacitor.

Decoder band rules
   No run of the decoder band failed, but four rules set its geometry: the
   ptap's pSD keeps 0.40 um from an nMOS gate under thick oxide (pSD.j1), the
   NWell encloses the ntap by 0.62 um under thick oxide (NW.e1), the nBuLay
   that ntap1 draws keeps 1.5 um to its neighbour even on the same net
   (NBL.b), and tap strips are not abutted, since their contacts would come
   0.14 um apart (Cnt.b).

Model
-----

model/velsel_model.py is fitted at each corner from block runs in the model
bench (benches/model.py): the DC sweep of velsel_tg with its gates at the
rails for Ron, and small-signal runs of the extracted array for the bus,
input and coupling capacitances and for the terms of the opening charge. The
same bench opens the array's switch after a hold to check that charge.

The 10 kOhm load draws about 149 uA through the 1 kOhm source, so the switch
sits at 1.499 V (tt), not at 1.65 V. The model finds that point by solving
the source, switch and load divider, tabulates Ron against the voltage at
the switch, solves the divider in time over one whole period, and takes the
THD bench's own DFT. For a Ron of 100 + 22 x^2 Ohm this gives HD2 =
-57.48 dBc with x measured from the switch's DC point and -59.52 dBc with x
measured from 1.65 V, the two known answers of the test.

Settling is one pole, from Ron, the source, the load and the bus capacitance,
to 0.01% in 9.21 time constants. Crosstalk is the coupling of an open input
into the on-channel's bus impedance. Charge injection is the opening edge's
charge over the load and bus capacitance. Ron(V, T) is a parallel nMOS and
pMOS triode conductance with mobility and threshold terms in temperature,
fitted to the tg sweep at -40, 27 and 125 C by scipy's least_squares. The
pMOS is fitted to the pair's conductance less the nMOS's, because its well
then follows the input as it does in use. The worst error against the
simulated Ron is 0.86 Ohm (ss_hot, schematic array), so the THD uses the
simulated table rather than the equation.

Opening charge
~~~~~~~~~~~~~~

When a switch opens, each device's inversion charge leaves through its two
terminals, the gate swings couple through the overlaps, and the pMOS's well
rises to vdd33 and couples through its bus-side drain junction. With the bus
held at the input level V, the charge pushed into the bus is

   Q = s (Qp - Qn) + Qov + Qwell

   Qn = Cn kn max(0, Vcn - V), Qp = Cp max(0, V - Vcp)

   Qov = V Covp(Vdd) + int(V..Vdd) Covp - (Vdd - V) Covn(0) - int(0..V) Covn

   Qwell = int(V..V + Vdd - max(V, Vheld)) Cjd

Cn and Cp are W L Cox of each device, the gate's capacitance to both
terminals with the switch closed less that with it open, at 0.2 V for the
nMOS and 3.1 V for the pMOS. Vcn and Vcp are the cutoffs of the Ron fit at the
corner's temperature. The nMOS's overdrive grows by kn = 1 + Cbc / Cgc per
volt below its cutoff, where Cbc is its channel's capacitance to vss at
0.2 V. The pMOS has no such term because its well follows the input. Covn and
Covp are the bus-side overlaps and Cjd the well-to-bus junction, each
tabulated against the input level with the switch open and the well at vdd33,
so that each is integrated over the gate-to-drain or well-to-bus bias that the
edge sweeps. Where the gate passes the drain, the overlap region is inverted
and keeps its zero-bias value. s = 1/2 is the share of the channel charge
that leaves through the bus. Both terminals are held, and the kit's models
split the inversion charge evenly at zero drain-source voltage.

Vheld is the well's level when the edge starts. Above about 1 V it equals the
input. Below, the follower turns off near the pMOS's own cutoff and then
leaks the well toward the input, faster when hot (0.49 V after 1 us at tt,
0.28 V at ff_hot, 0.20 V after 100 us at 125 C, doc/hold-record.rst). The model
takes Vheld from the transistor run and falls back to Vcp without one.

The bench reaches gn5, gp5 and channel 5's well from the deck through
capacitors, each 1 F while its net is driven or held at AC ground and
1e-24 F while the net must float, and reads the vss current through a 0 V
source. At tt on the schematic array this gives Cn = 266 fF, Cp = 643 fF,
kn = 1.18, Vcn = 2.106 V and Vcp = 0.676 V. The overlaps run from 46 fF
(0.2 V) to 35 fF (3.1 V) for the nMOS and stay at 67 to 68 fF for the pMOS.
The junction runs from 43 fF at 3.1 V of reverse bias to 72 fF near zero.
At 0.2 V, with the well held at 0.49 V, the terms are -300 fC from the nMOS
channel, +69 fC from the overlaps and +145 fC from the well, so the charge is
a small difference of large terms.

The bench opens channel 5 after a 1 us hold at 0.2, 1.65 and 3.1 V with
every input and the bus held by ideal sources, and takes the charge into the
bus from the edge on, less the hold's steady leakage. Two rows of the
project's own hold the model within 25% of the transistors at 0.2 and 3.1 V
and within 100 fC at 1.65 V. From the model bench at each corner on the
schematic array (signoff sim with --schematic, commit 5ff3276):

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2 V, transistors
     - 0.2 V, model
     - Well held at
     - 1.65 V, transistors
     - 1.65 V, model
     - 3.1 V, transistors
     - 3.1 V, model
   * - tt
     - -89.0 fC
     - -87.2 fC
     - 0.490 V
     - 395.4 fC
     - 415.3 fC
     - 875.6 fC
     - 884.2 fC
   * - ss_hot
     - -41.6 fC
     - -39.2 fC
     - 0.425 V
     - 411.9 fC
     - 400.1 fC
     - 825.8 fC
     - 800.1 fC
   * - ss_cold
     - -64.7 fC
     - -61.6 fC
     - 0.643 V
     - 376.5 fC
     - 372.2 fC
     - 800.7 fC
     - 783.8 fC
   * - ff_cold
     - -134.3 fC
     - -136.1 fC
     - 0.495 V
     - 390.1 fC
     - 406.7 fC
     - 937.9 fC
     - 947.5 fC
   * - ff_hot
     - -113.9 fC
     - -111.0 fC
     - 0.283 V
     - 426.4 fC
     - 452.8 fC
     - 964.9 fC
     - 979.7 fC

The worst errors are 5.9% at the ends (ss_hot, 0.2 V) and 26 fC at 1.65 V
(ff_hot). At 1.65 V the model reads high at every fast corner, because the
Ron fit puts the nMOS cutoff about 0.1 V below the level where its channel
charge vanishes. The opening terms and the edge add 4 to 10 s to the bench at
each corner on the schematic array.

The transistor THD in the model bench runs at reltol 1e-5. At tt, reltol
1e-6 moved it by 0.001 dB (-68.988 against -68.989 dBc, with the 200 / 400 um
switch), and the two records differed in length, so the tolerance took
effect.

Design failures
~~~~~~~~~~~~~~~

Charge taken from the schematic leaf
   The first charge figure came from velsel_tg's schematic and gave 36 mV,
   against 4.9 mV on the extracted array. The schematic devices carry the
   kit's estimated pre-layout capacitances, so the charge is now taken from
   the extracted array.

Fit overflow
   The first fit looked for the cut-off voltage on the wrong side of the Ron
   peak and overflowed. It now starts on the correct side and fits the
   positive parameters through their logarithms.

Periodic solve diverged above 50 kHz
   A fixed-point loop on the capacitor current was unstable at high
   frequency. Each harmonic is now corrected through the linear bus
   admittance, which converges up to 5 MHz for the frequency record.

Bus capacitance moves with the signal
   The on-channel's node goes from 2.67 to 3.53 pF as the pMOS turns on, which
   moved THD by about 0.5 dB at tt when held constant. The model uses a
   capacitance table against voltage from 33 small-signal runs.

Loops in the ngspice control block
   A ``while`` loop with ``alter`` wrote no output, and a nested ``dc ... temp``
   sweep writes no temperature column. The bench unrolls its runs from Python
   and gives each temperature its own ``option temp`` and file.

Charge injection only roughly modelled
   The model took the charge with both switch terminals held, so it left
   out how the source impedance splits it. With the 150 / 400 um switch the
   nMOS and pMOS charges nearly cancel, and the model's step read -0.10 mV at
   tt against -3.68 mV from the transistors. The model now gives the held
   bus's charge as a function of the input level (Opening charge), and the
   floating-bus step stays a transistor figure.

pMOS fitted through the well devices
   With the well tie and follower in the switch, the pMOS-only Ron sweep had
   gn and gp both low, so both well devices conducted and vdd33 drove about
   0.18 mA into the input. The probe read it as negative conductance, the pMOS
   fit stopped at a 1.5 V cutoff with no smoothing, and the fitted Ron was
   11.5 Ohm off at tt. The pMOS is now fitted to the pair less the nMOS, with
   gn held at vdd33, which gives 0.39 Ohm.

Injection capacitors grounded the nets
   The capacitors that reach gn5, gp5 and the well were first left at 1 F
   with their sources at zero, which tied those nets to AC ground in every
   other run and moved the closed node's capacitance (tau from 6.69 to
   7.07 ns at tt). They now sit at 1e-24 F except in their own runs.

nMOS channel charge without the body effect
   With the overdrive taken as Vcn - V alone, the nMOS gate's edge read
   -406 fC at 0.2 V (tt) against -456 fC from a slow ramp of the bare
   devices. The nMOS threshold rises with its source, so its charge grows
   faster than its distance to cutoff. The slope kn = 1 + Cbc / Cgc, from the
   channel's capacitance to vss, closes the gap to about 1 fC.

Overlap taken at one bias
   The nMOS overlap measured with the gate at 0 V is 35 fF at 3.1 V, but it
   grows to 48 fF as the gate passes the drain, so the gate term was 19 fC
   short at 3.1 V. Each overlap is now integrated over the bias that the edge
   sweeps.

Held well level taken from the pMOS cutoff
   With the well taken to stop at the pMOS's cutoff, the model was 56% off at
   0.2 V at ss_hot, where the well had leaked from 0.77 V to 0.43 V within the
   1 us hold. The held level depends on the hold and the leakage, so the
   model takes it from the transistor run.

Known answers hidden by the test's tolerance
   The first known-answer tests of the charge terms passed with the gate
   term's sign reversed, because pytest.approx adds an absolute tolerance of
   1e-12, larger than femtocoulombs. The tests compare with no absolute
   tolerance, and reversing the sign, dropping the body slope or doubling a
   channel now fails them.

Long hold read one sample of leakage
   The 100 us hold runs with 500 ns steps, which left one sample in the 50 ns
   before the edge from which the steady leakage is taken. The window is now
   a fiftieth of the hold, at least 50 ns.

Decoder logic and flow
----------------------

rtl/velsel_decode.sv matches each address bit, true or complement, against
each channel's code, as the NAND3 decoder does, and synthesises to 12 cells.
The flow script (flow/velsel_flow.py) runs the stock flow with CORNERS =
slow fast and then times the routed block one corner at a time with the 5%
derate.

Design failures
~~~~~~~~~~~~~~~

Floorplan too small for the power grid
   Dies of 70 to 90 um stopped with PDN-0185, because the platform's TopMetal
   straps need a core about 54 um wide. A 95 um die routes cleanly.

Synthesis period not found
   The platform reads ABC's clock period from the SDC's text, which fails for
   a virtual clock. ABC_CLOCK_PERIOD_IN_PS is set in flow/config.mk.

Density rules on a bare block
   The kit's KLayout deck flags 15 global density and coverage rules once
   each on the 95 um block. Metal fill cleared only the two TopMetal rules.
   These rules judge a whole chip, whose fill is done at the top level, so
   the flow script leaves them out of its violation count and prints them on
   a line of their own. Every other rule of the deck is counted.

Icarus limits
   ``$isunknown`` on a bit of an unpacked array element reported every bit
   unknown, and a variable index into a packed two-dimensional array was
   refused. The reset test uses flat vectors and explicit tests against 0
   and 1. An enable left uninitialised gave 64 unknown outputs, so the test
   does catch them.

Datasheet records
-----------------

The records behind the datasheet are written by make targets (gap-temp,
curves, model-records, datasheet-rows), each naming the commit and run that
made it.

Design failures
~~~~~~~~~~~~~~~

Plots too large
   The first Ron plot came out at 57 KB. Every plot of these records is now
   written through one PNG writer that reduces it to a 64-colour palette,
   which brings each to 8 to 15 KB.

Model records counted their own files
   The model records named the checkout after writing their plots, so a clean
   checkout was reported with uncommitted paths. The checkout is now named
   before anything is written.

Planted fault lost its context
   The model fault's patch carried the nMOS line of velsel_tg.sch as context,
   so it stopped applying when the nMOS went from 200 to 150 um. It was made
   again from the new schematic, and every fault patch was checked with
   ``patch --dry-run`` on a copy.

