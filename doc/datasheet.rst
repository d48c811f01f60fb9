Velsel datasheet
================

Velsel is an 8-to-1 analog monitor multiplexer for an optical-link
transceiver on IHP SG13G2. It routes laser-bias, photodiode and
supply-monitor voltages from 0.2 to 3.1 V to the housekeeping ADC through
one shared output. When the address changes, the switch being left opens at
once and the new one closes only after a delay set by a 2 uA bias current, so
two sources are never joined, even for a moment. Nothing is trimmed, and
every figure in this datasheet is untrimmed.

.. image:: velsel.png
   :width: 100%

The figure shows the drawn macro (234.0 x 127.3 um): the switch array with its
gate drivers at the top, the delay band and the decoder band below it, and
the level shifters at the left end.

Block diagram
-------------

::

   a0..a2 (1.2 V) --> velsel_ls x3 ---> velsel_dec (3.3 V) --> en0..en7 --> velsel_bbm x8 --> end0..end7
   en (1.2 V) -----> velsel_lsen ------^                                   ^
   ibias (2 uA) --> velsel_bias ---------------- vbn ---------------------+

   end0..end7 --> velsel_drv x8 --> gn, gp --> velsel_tg x8 --> out (one shared bus)
                                               in0..in7 ---^

The address is shifted to 3.3 V and decoded into one enable per channel. Each
velsel_bbm passes the falling edge of its enable at once and delays the
rising edge by a current-starved stage mirrored from vbn. Each velsel_drv
drives the two gates of its complementary transmission gate (velsel_tg). The
pMOS of each transmission gate sits in a well of its own, which a small tie
holds at vdd33 while the channel is open and a small follower pulls to the
input while it is closed, so the pMOS conducts without body effect and Ron
stays flat. The level shifters latch to full rails even while vdd12 is absent, and the
decoder takes both polarities of each bit from one shifter output, so exactly
one address code is decoded whatever state the shifters hold.

The enable pin en has a shifter of its own, velsel_lsen. A small vdd33 gate
inside it reads vdd12. The vdd12 hold acts while vdd33 comes up without
vdd12: it holds the shifter's output low (disabled) until vdd12 first comes
up, whatever state its latch would lean to. Once vdd12 has been up, the
enable shifter keeps its last state while vdd12 is absent, and an addressed
channel stays closed until vdd33 goes down, so drive en low before you take
vdd12 down with vdd33 up.
In each channel's decoder column a nor2 of the channel's nand3 output and the
enable's complement drives the delay cell. A falling en opens every channel
through the same path as an address change, and a rising en closes the
addressed channel after its closing delay.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Range
     - Function
   * - in0 to in7
     - analog
     - 0.2 to 3.1 V
     - monitor inputs
   * - out
     - analog
     - 0.2 to 3.1 V
     - shared output to the ADC
   * - a0, a1, a2
     - digital input
     - 1.2 V CMOS
     - binary address, a0 is the LSB; channel k is on when the address equals k and en is high
   * - en
     - digital input
     - 1.2 V CMOS
     - high enables; with en low every channel is open, whatever the address
   * - ibias
     - analog input
     - vss + Vgs (0.78 to 0.96 V)
     - 2 uA reference current flowing into the pin, from a source tied to vdd33
   * - vdd33
     - supply
     - 3.135 to 3.465 V
     - switches, decoder, delay cells, drivers, shifter outputs
   * - vdd12
     - supply
     - 1.08 to 1.32 V
     - shifter input inverters; holds the enable off until vdd12 first comes up
   * - vss
     - ground
     - 0 V
     - substrate and both domains

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd33
     - 3.135 to 3.465 V
   * - Supply vdd12
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - Input signal
     - 0.2 to 3.1 V, from a source of about 1 kOhm
   * - Load on out
     - 10 kOhm in parallel with 5 pF (the ADC's input), returned to vss
   * - Reference current
     - 2 uA into ibias, from a source tied to vdd33

Every figure below was taken at these conditions, at the five corners
listed under Electrical characteristics.

Power-up and power-down
~~~~~~~~~~~~~~~~~~~~~~~

vdd33 must come up before vdd12 and before any input or out rises above
0.3 V, and must go down after them. With vdd33 absent, the gates of the pMOS
switches sit at 0 V, and every pMOS switch conducts from an input above about
0.6 V. A source that drives out, such as a second multiplexer on the same
ADC input, then reaches every input the same way, so out counts as an input
in this rule.
While vdd33 ramps from 0 V, every channel conducts for a moment, whatever en
and the address, until the delay cells' capacitors have charged. Inputs and
out held at different levels up to 0.3 V drive current into each other then,
so hold them at one level until vdd33 is up. Once vdd33 is up, at most one
channel conducts in the allowed order, and none with en held low (the
power-up testbench), even with a second 1 kOhm source on out at 0.2 V or
3.1 V and the inputs up before vdd12, because the enable's shifter stays
disabled until vdd12 first comes up. In the forbidden order, vdd33 last
with the inputs live, all eight channels conduct and up to 1.21 mA flows
between two sources (ff_cold).

Once vdd33 is up, without the reference current the delay cells never close
a switch, so every channel stays open until ibias is applied. The testbench
with ibias open steps the address and finds no channel conducting within
10 us of each change at any corner.

Using Velsel
------------

Change the address with all three bits together where you can. The old
switch opens a few nanoseconds after the address edge (the shifter, decoder
and driver delays), the new one closes 30 to 60 ns after that, and the
output then settles to 0.01% of a full-range step within 200 ns of the
edge. Bits that arrive up to 15 ns apart are
tolerated: a code passed on the way lasts shorter than the closing delay, so
its switch never closes, and the gap grows by the skew.

.. list-table:: Truth table
   :header-rows: 1

   * - en
     - a2 a1 a0
     - Channel closed
   * - 0
     - any
     - none
   * - 1
     - 0 0 0 to 1 1 1
     - in0 to in7, the one whose number the address gives

Drive en low to share the ADC's input with a second multiplexer. A falling
en opens the selected channel within tOFF(EN), and a rising en closes the
addressed channel after tON(EN), which includes the closing delay. When you
disable one Velsel and enable another on the same bus with one edge, the
difference tON(EN) - tOFF(EN) is the gap during which neither conducts. The
figures below come from the enable testbench (benches/enable.py, extracted
macro, CI run of commit 4aa471c), each channel judged open below 1% of its
on-conductance, with the inputs at 0.2 V and 3.1 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Worst
     - Limit (own row)
   * - tOFF(EN), en falling to the channel open
     - 3.4 ns
     - 5.8 ns (ss_hot)
     - at most 20 ns
   * - tON(EN), en rising to the channel closed
     - 44.4 ns
     - 43.1 to 45.8 ns over the corners
     - none
   * - tON(EN) - tOFF(EN)
     - 41.1 ns
     - 39.9 ns (ff_hot)
     - at least 20 ns

With en low every channel is open, but each open switch still leaks where a
voltage lies across it. At 125 C with every input at 3.1 V and out held at
0.2 V, or the reverse, at most 34.7 nA flows into out (ff process, leak
testbench, same run; limit 100 nA), which makes 35 uV in the other
multiplexer's 1 kOhm source. At the fast, hot crossing with vdd33 at
3.135 V the open pMOS conducts below threshold and the figure rises to
159 nA (doc/crossings.rst), above the 100 nA that holds at the locked
corners. While enabled, the open channels' leakage flows through
the selected source: with the selected input at 0.2 V and the others at
3.1 V, or the reverse, the static error on out stays within 0.032 mV at
125 C (limit 0.29 mV, the 0.01% band of a full-range step).

An address glitch shorter than the closing delay never closes the channel it
passes through: a 10 ns glitch raises that channel's conductance to at most
0.001% of its on-conductance. The enable and the address may change
together, in either order, and at most one channel conducts at any time.

Feed ibias with 2 uA flowing into the pin, from a current source tied to
vdd33 that keeps its output current with the pin at about 0.9 V. The
reference is sunk to vss by the diode-connected nMOS inside velsel_bias.
The output has no buffer, so the ADC's input sets the load, and the
source impedance of each input adds to the switch's Ron.

Electrical characteristics
--------------------------

The results table of README.md gives every row of the specification and
every row of the project's own with its limit, its worst value and where it
occurred, from the CI run of commit b669f96 (``make check`` on a clean
clone), whose figures equal those of commit 4aa471c row for row. For the value at each corner, run ``signoff run`` on a
configuration. It leaves the full table in build/signoff/NAME/spec/table.md,
where NAME is velsel, velsel16d, velsel_array or velsel_macro. The corners are tt
(27 C, 3.3 V and 1.2 V), ss_hot and ss_cold (slow process, 125 C and -40 C,
3.135 V and 1.08 V, slow passives), and ff_cold and ff_hot (fast process,
-40 C and 125 C, 3.465 V and 1.32 V, fast passives).

Capacitances
------------

Each capacitance is the imaginary part of the admittance at the pin at
1 MHz, from an AC run of the extracted macro with every input and out at
1.65 V (``make caps``, benches/caps.sp, commit 2fc5b69). The largest values
over the five corners occur at ss_hot, with the slow capacitor corner.

.. list-table::
   :header-rows: 1

   * - Capacitance
     - Condition
     - tt
     - ss_hot
   * - Input of an off channel, CS(OFF)
     - another channel selected, out held at 1.65 V
     - 0.20 pF
     - 0.21 pF
   * - out, every channel off, CD(OFF)
     - en low, inputs held through their 1 kOhm sources
     - 1.56 pF
     - 1.62 pF
   * - out, one channel on, CD(ON)
     - channel 2 selected, its input left open
     - 2.34 pF
     - 2.35 pF

The ADC sees CD(OFF) of each disabled Velsel that shares its input, and
CD(ON) of the enabled one.

On-resistance
-------------

Ron is the drop across the selected switch over its current, with every
input swept together from 0.2 to 3.1 V, and flatness is the spread of Ron
over that range. Extraction is capacitance only, so the simulated Ron leaves
out the resistance of the drawn metal. layout/resistance.py counts it on the
GDS from each input pin through its switch to the out pin. The worst path
is in7, at the far end of the bus, and the worst Ron with that metal added is
given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Worst simulated Ron
     - 23.3 Ohm (in0, ss_hot)
     - extracted macro, the CI run above
   * - Worst drawn metal from an input pin to out
     - 3.03 Ohm (in7)
     - layout/resistance.py on the GDS, the CI run above
   * - Ron with the drawn metal, upper bound
     - 26.4 Ohm
     - the sum of the two
   * - Ron at tt, channel in0
     - 15.6 Ohm, 18.6 Ohm with the metal of in7
     - the same

The sum is an upper bound, because the worst Ron and the longest metal path
are in different channels. The metal count uses the kit's typical sheet and
via resistance, so it does not follow the corners.

.. image:: ron_corners.png

The plot shows the channel with the highest Ron at each corner, from
``make curves`` (doc/curves.rst names the run). Ron against temperature is
given under Distortion, from the model.

Distortion
----------

The THD row is taken at 20 kHz and 2 Vpp around 1.65 V on one channel,
from a 1 kOhm source into 10 kOhm and 5 pF. The switch's Ron changes over
the swing, and the 149 uA that flows into the load turns that change into
harmonics, mostly HD2 and HD3. The slow corners are worst. Longer records come
from the model, which agrees with the transistors within a small fraction of a
decibel at every corner (row model_agree).

.. image:: model_thd_amplitude.png

From the model at tt (``make model-records CORNER=tt``, fitted by one run of
the model bench at commit 264b39c; doc/model-records.rst tabulates every
point and names the run):

.. list-table::
   :header-rows: 1

   * - Signal
     - THD
   * - 1 Vpp at 20 kHz
     - -73.9 dBc
   * - 2 Vpp at 20 kHz
     - -72.2 dBc
   * - 2.8 Vpp (0.25 to 3.05 V) at 20 kHz
     - -74.9 dBc
   * - 2 Vpp at 100 kHz
     - -72.2 dBc
   * - 2 Vpp at 500 kHz
     - -71.6 dBc
   * - 2 Vpp at 1 MHz
     - -70.1 dBc

Above a few hundred kHz the bus capacitance, which changes with voltage as the
pMOS switch turns on, adds its own distortion, which reaches -67 dBc at 2 MHz. The model is compared with the transistors at
20 kHz and 2 Vpp only, so the other points are the model's alone.

Ron rises with temperature, as the carriers' mobility falls. From -40 to
125 C the model's fitted equation at tt gives 7.5 to 13.2 Ohm at 0.2 V and
12.7 to 16.8 Ohm at 2 V, near the peak.

Break-before-make gap
---------------------

The gap is the time from the old switch opening to the new one closing, judged
by channel conductance on the extracted macro. It is set by the closing delay
of velsel_bbm, which is a capacitor charged by the mirrored 2 uA, so it
moves little with temperature.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Slow process, ss_hot supplies
     - Fast process, ff_hot supplies
   * - -40 C
     - 42.2 ns
     - 40.8 ns
   * - 0 C
     - 41.8 ns
     - 40.4 ns
   * - 27 C
     - 41.5 ns
     - 40.2 ns
   * - 85 C
     - 41.0 ns
     - 39.7 ns
   * - 125 C
     - 40.6 ns
     - 39.3 ns

These figures are from the extracted macro, with mismatch left out, made by
``make gap-temp`` on commit 8608338; doc/gap-temperature.rst names each run.
The limit is at least 20 ns. Mismatch moves the gap by up to about 2.1 ns at
tt (the 20-sample row of the CI run above, 37.7 to 41.2 ns against 39.8 ns
without mismatch).

.. image:: gap_temperature.png

Settling
--------

Settling is timed from the address edge to the last time the output leaves a
band of 0.01% of the 2.9 V step (0.29 mV), for a step from 0.2 V on one
channel to 3.1 V on another and back. The closing delay takes about 42 ns of
it, and the rest is the switch and source resistance against the bus and load
capacitance, about 7 ns per time constant.

.. image:: settle_tt.png

Crosstalk, charge injection and leakage
---------------------------------------

Crosstalk is coupled from an open input to the output through the drawn
switch's source and drain straps and its channel capacitance, and is measured
at 1 MHz. Leakage into the output at 125 C comes from the open pMOS switches'
drain junctions into their wells, which sit at vdd33, which is why the pMOS is
no wider than 400 um. The closed channel's well follows its input, so its own
drain junction leaks nothing onto the bus.

Charge injection
~~~~~~~~~~~~~~~~

When a switch opens, its channel charge, its gate swings and the rise of its
pMOS well from the input back to vdd33 push charge onto the output. With the
output held at the input level, the charge runs from about -0.17 pC at 0.2 V,
where the nMOS carries it alone, through zero near 0.9 V, to about +0.57 pC
at 3.1 V (tt, extracted array, ``make model-records CORNER=tt`` on commit
264b39c). The figure shows the transistors and the model, and
doc/model-records.rst lists the points.

.. image:: model_charge_level.png

At every corner the model bench of the CI run above gives, transistors
against the model (model/velsel_model.py), channel 5 of the extracted array
opened after a 1 us hold:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2 V
     - 1.65 V
     - 3.1 V
   * - tt
     - -0.167 / -0.166 pC
     - 0.227 / 0.243 pC
     - 0.567 / 0.574 pC
   * - ss_hot
     - -0.111 / -0.109 pC
     - 0.254 / 0.248 pC
     - 0.534 / 0.517 pC
   * - ss_cold
     - -0.136 / -0.133 pC
     - 0.227 / 0.226 pC
     - 0.516 / 0.505 pC
   * - ff_cold
     - -0.223 / -0.224 pC
     - 0.205 / 0.217 pC
     - 0.607 / 0.614 pC
   * - ff_hot
     - -0.199 / -0.198 pC
     - 0.233 / 0.254 pC
     - 0.627 / 0.639 pC

Below about 1 V the well keeps the level that it had when the channel
closed, and it leaks toward the input over time, so the charge at a low
input depends on how long the channel was held closed. After a 100 us hold at
0.2 V and 125 C it is -0.09 pC (ss_hot) and -0.19 pC (ff_hot), against -0.11
and -0.20 pC after 1 us (doc/hold-record.rst, extracted array).

The well costs charge in two places. On a floating output (5 pF, every input
at 1.65 V, no load resistor) one opening edge leaves a step of +41 to +51 mV
over the corners, where the switch without a well of its own left -5.8 to
+2.9 mV (CI run of commit 45eb77d), because its nMOS and pMOS charges
nearly cancelled. In use the
10 kOhm load discharges that step with a 50 ns time constant, and the next
switch closes onto it, so it costs no settling margin (110.0 ns worst on the
extracted macro, against 111.9 ns before the well). When a channel closes onto a 0.2 V input, the follower
returns the well's charge into that input: 0.17 to 0.32 pC over the corners
(tg bench, schematic switch), against 0.20 to 0.27 pC without the well.

The leakage row (leak_hot) is taken with every input and the output at 3.1 V. At
125 C it is 3.85 nA at the fast corners and 0.43 nA at the slow corners.

Area and layout
---------------

The whole macro measures 234.0 x 127.3 um, 29,788 um2, from the LVS check of
the drawn macro (signoff/velsel_macro.toml in the CI run above). The switch
array with its eight gate drivers takes 193.6 x 99.4 um (19,244 um2) of it.
Each channel's decoder gate, delay cell, driver and switch sit in one column
23.7 um wide.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
   * - a0, a1, a2, vdd12, ibias
     - left
     - Metal2
   * - in0 to in7
     - top
     - Metal2
   * - out
     - right
     - Metal3 and Metal4
   * - vdd33, vss
     - one Metal3 pin each, at the bottom right corner (the LEF's ports)
     - Metal3

No logic line crosses an input or the output bus, and vbn runs between two
vss lines under the delay cells. Each switch's pMOS well is drawn apart from
the driver's vdd33 well, 2.3 um away.

Decoder logic
-------------

rtl/velsel_decode.sv is the decoder's synthesisable model, with the address
width as a parameter (3 for Velsel, 4 for a 16-channel version). A
self-checking Icarus testbench checks every code and every change between two
codes at widths 3 and 4, and a reset test counts unknown outputs from time
zero. flow/velsel_flow.py takes it through the kit's stock OpenROAD flow on
ihp-sg13g2 with the slow and fast libraries, a 20 ns virtual clock for the
housekeeping registers that drive the address, and a 5% derate, and times the
routed block one corner at a time. The kit's KLayout deck flags 15 global
density and coverage rules once each on the bare 95 um block. They judge a
whole chip, whose fill is done at the top level, so they are printed but not
counted as violations. Every other rule of the deck is counted.

Stability and start-up
----------------------

Velsel has no feedback amplifier and no self-biased block, so no stability or
start-up row applies. The output is a passive switch network, and the only
bias, velsel_bias, is a diode-connected mirror driven by the external 2 uA
reference, which sets its operating point directly and has no second stable
state. Without the reference every switch stays open (see Power-up and
power-down).

Velsel16d
---------

velsel16d is the 16-channel differential version. It selects one of 16
differential inputs by a 4-bit address and routes its two sides to two
buses, outp and outn. It is built from Velsel's leaves and four copies of
Velsel's drawn switch array: channels 0 to 7 and 8 to 15 of each bus. The
4-to-16 decoder predecodes a1 a0 and a3 a2 into four lines each, and one
nand3 per channel takes a line of each set and the enable. Each channel's
delay cell drives the gate drivers of both switches of its pair, so the two
sides of a pair open and close together, and break-before-make holds on both
buses with Velsel's timing.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Range
     - Function
   * - inp0 to inp15, inn0 to inn15
     - analog
     - 0.2 to 3.1 V
     - the two sides of each differential input
   * - outp, outn
     - analog
     - 0.2 to 3.1 V
     - the two buses, each loaded by 10 kOhm in parallel with 5 pF
   * - a0 to a3
     - digital in
     - 1.2 V CMOS
     - binary address, a0 is the LSB; pair k is on when the address equals k and en is high
   * - en
     - digital in
     - 1.2 V CMOS
     - high enables; with en low every switch of both buses is open
   * - ibias, vdd33, vdd12, vss
     - as Velsel
     -
     -

The supplies, the reference, the power-up order and the enable behave as in
Velsel. Each bus carries 16 switches, so its leakage at 125 C is about twice
Velsel's. The top level and the decoder are simulated as schematic with
estimated wire loads on the long lines of a 380 um row, and the four arrays
extracted. velsel16d is not drawn into a macro of its own yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - Differential THD, 20 kHz, each side 2 Vpp at 1.65 V in antiphase
     - at most -60 dBc
     - -74.0 dBc
     - ss_cold
   * - Ron of each side, 0.2 to 3.1 V
     - at most 150 Ohm
     - 23.4 Ohm
     - ss_hot
   * - Ron flatness of each side
     - at most 40 Ohm
     - 10.0 Ohm
     - ss_cold
   * - Ron difference within a pair, 20 mismatch samples
     - at most 1 Ohm
     - 0.186 Ohm
     - tt
   * - Break-before-make gap, both buses
     - at least 20 ns
     - 39.1 ns
     - ff_hot
   * - Settling of both buses to 0.01%
     - at most 200 ns
     - 123.4 ns
     - ss_hot
   * - Leakage of each bus at 125 C
     - at most 10 nA
     - 8.23 nA
     - ff, 125 C
   * - Quiescent current
     - at most 30 uA
     - 2.0 uA
     - tt

The figures come from the CI run of commit b669f96 (see the README),
with the arrays extracted.

Crosstalk, skew, power-up and the gap with mismatch are recorded outside
CI, in doc/velsel16d-xtalk.rst and doc/velsel16d-timing.rst: the worst
differential crosstalk at 1 MHz is -71.9 dB (ss_hot), the gap with 20
mismatch samples at tt is at least 37.9 ns, at most one pair conducts while
the address bits and en arrive up to 15 ns apart (gap at least 52.3 ns), and
after vdd33 is up at most one pair conducts in the allowed power-up, none
with en low.

The differential THD cancels each side's HD2 but keeps its HD3, which sets
the figure at the slow corners. Each side's own THD is that of Velsel's
switch.

Open items
----------

signoff/pending lists every item that is not met, with its reason, and CI
prints it.

The CI run of commit b669f96 met every row of the specification, the rows
of the project's own and both stretch rows, and caught all seven planted
faults. signoff/pending holds the gate driver's miss at the fast, hot
crossing, velsel16d's macro, which is not drawn yet, and the differential
THD budget that velsel16d misses at the slow corners. These points are written down rather than
judged:

* signoff words the status of every whole-circuit row "on the schematic",
  because the kit's address buffers in the testbench are SPICE netlists,
  although the testbenches simulate the extracted macro.
* The flow's violation count leaves out the 15 chip-level density and
  coverage rules of the kit's KLayout deck (see Decoder logic).
* The kit's DRC deck joins each switch's well and the driver's vdd33 well
  through the well tie's diffusion, so it never applies NW.b1 or NBL.c
  between them. layout/rules.py measures both on the drawn GDS.
* Extraction is capacitance only, so the metal resistance is added to Ron by
  hand (see On-resistance) and is never simulated.
