Velsel16d timing records
========================

Velsel16d selects each differential pair with one end line, which drives the gate drivers of both
switches of the pair, one in an outp array and one in an outn array. Its break-before-make timing
therefore comes from the same decoder gate and delay cell on both buses. The testbenches below follow
velsel's gap, skew and power-up testbenches on velsel16d's rig. Every run simulates the four
velsel_array cells extracted by Magic with capacitance, and the shifters, the decoder, the delay cells
and the bias on their schematics with estimated wire loads on the long lines. A switch counts as
conducting above 1% of its on-conductance, read from its gate voltages through a table of one switch
at the corner's vdd33.

Each inn source sits at the other end of the range from its inp source. Both halves are the same
cells on the same end lines, so outn sees every transition with the inputs of outp swapped, and one
run covers what velsel's testbenches cover with two runs.

Only the gap runs in CI (row gap16, every corner). Skew, power-up and the gap's mismatch samples are
make targets outside CI, and their results are recorded here whether they pass or fail. Each
simulation runs on one thread, two at a time (``-j 2``).

Gap on both buses
-----------------

The address steps through 7, 8, 15, 0 and back to 7, 150 ns per code. The changes 7 to 8 and 15 to
0 change all four bits and cross from one array of each bus to the other, while 8 to 15 and 0 to 7
change three bits within one array. Channels 0 and 8 have inp at 0.2 V and channels 7 and 15 have
inp at 3.1 V, so every change swings between the two ends of the range. The gap is the time from the
old switch opening to the new one closing, and each figure is the smallest of the four changes on
that bus. The row requires at least 20 ns on both buses at every corner.

Command ``signoff sim signoff/velsel16d.toml bbm --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
--samples 0 -j 2 --out build/velsel16d-gap`` at commit ec3fc02.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gap on outp (ns)
     - Gap on outn (ns)
     - Well forward bias (V)
     - Run time (s)
     - Status
   * - tt
     - 40.739
     - 40.528
     - 0.2423
     - 155
     - met
   * - ss_hot
     - 40.395
     - 40.099
     - 0.2133
     - 156
     - met
   * - ss_cold
     - 41.752
     - 41.515
     - 0.2423
     - 232
     - met
   * - ff_cold
     - 40.484
     - 40.322
     - 0.2626
     - 213
     - met
   * - ff_hot
     - 39.268
     - 39.055
     - 0.2396
     - 120
     - met

In every run the smallest gap on each bus is at a change from an input at 3.1 V to one at 0.2 V. The
run time is that of each corner's simulation on one thread, with a second simulation beside it. The
five corners took 882 CPU seconds, 8 minutes at two at once. Run alone, tt took 140 CPU seconds and
ss_cold, the slowest corner, 217.

The wells' forward bias (well_forward_v) is printed for information, and no velsel16d row holds it.
At every corner the largest is the opening edge's kick of channel 15's well on outp above vdd33. It
stays below the 0.3 V that velsel's own row allows.

Gap with mismatch
-----------------

Command ``make velsel16d-gap-mismatch``, which runs ``signoff sim signoff/velsel16d.toml bbm --corner
tt --samples 20 -j 2 --out build/velsel16d-gap-mismatch`` at commit ec3fc02. The 20 samples use seeds
1 to 20 at tt. The run also repeats the nominal tt case.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Nominal
     - Smallest of 20
     - Largest of 20
     - Sigma
     - Status
   * - Gap on outp (ns)
     - at least 20
     - 40.739
     - 38.975 (sample 11)
     - 41.720
     - 0.792
     - met
   * - Gap on outn (ns)
     - at least 20
     - 40.528
     - 37.881 (sample 11)
     - 41.421
     - 0.957
     - met
   * - Well forward bias (V)
     - none
     - 0.2423
     - 0.2422
     - 0.2444
     - 0.0007
     -

The smallest gap is on outn at the change from 8 to 15, with inn8 at 3.1 V and inn15 at 0.2 V.
The whole run took 2,998 CPU seconds for 21 simulations, 26 minutes at two at once.

Address and enable skew
-----------------------

The address alternates between 7 and 8 (all four bits, and a change of array) ten times, with the bits
arriving up to 15 ns apart in these orders: one bit at a time in both directions, three bits together
15 ns before or after the fourth, and the two bits of one predecoder together 15 ns before the other
two. The orders pass through the far codes 0 and 15 of both arrays and through codes that one
predecoder reaches alone (4 and 11). Channels 7 and 8 sit at opposite ends of the range and the other
channels at 1.65 V. A second run steps the enable and the address together, 5 and 15 ns apart in both
orders, as velsel's skew testbench does between 3 and 4. Every channel of both buses is probed.

Command ``make velsel16d-skew``, which runs ``signoff sim signoff/velsel16d.toml skew --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --out build/velsel16d-skew`` at commit ec3fc02.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channels at once, bits apart (at most 1)
     - Gap, bits apart (ns, at least 20)
     - Channels at once, en and address together (at most 1)
     - Status
   * - tt
     - 1
     - 53.968
     - 1
     - met
   * - ss_hot
     - 1
     - 52.706
     - 1
     - met
   * - ss_cold
     - 1
     - 55.034
     - 1
     - met
   * - ff_cold
     - 1
     - 54.268
     - 1
     - met
   * - ff_hot
     - 1
     - 52.301
     - 1
     - met

At every corner the smallest gap is on outp at the change from 8 to 7 with the bits arriving one at a
time from a0 to a3. The old switch opens at the first bit and the new one closes only after the last,
so every gap here is longer than the gap of the plain change (39.1 to 41.5 ns above). The five corners
took 4,677 CPU seconds, 45 minutes at two at once. You can run fewer corners with, for example,
``make velsel16d-skew CORNERS16=tt,ss_cold``, since ss_cold is the slowest.

Power-up
--------

The supplies come up and go down in the allowed order (vdd33, then the inputs, then vdd12 with code 13
and en high on the pins), and then vdd33 comes up last with the inputs live, as in velsel's power-up
testbench. The allowed order is judged by channel conductance once vdd33 has settled. vdd33 last is
judged by the input currents, averaged over 20 ns, and a channel counts above 5 uA. inp takes velsel's
eight input levels and then the same in reverse, and each inn takes its inp mirrored about 1.65 V. A
second run powers up with en low and a 1 kOhm source on each bus, once with both sources at 0.2 V and
once at 3.1 V.

Command ``make velsel16d-powerup``, which runs ``signoff sim signoff/velsel16d.toml powerup --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --out build/velsel16d-powerup`` at commit ec3fc02.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channels at once, allowed order (at most 1)
     - Largest current into an input source, allowed order (uA)
     - Channels conducting with en low (0)
     - Channels at once, vdd33 last
     - Largest current into an input source, vdd33 last (uA)
     - Status
   * - tt
     - 1
     - 4.84
     - 0
     - 16
     - 1621
     - met
   * - ss_hot
     - 1
     - 5.07
     - 0
     - 16
     - 1585
     - met
   * - ss_cold
     - 1
     - 5.02
     - 0
     - 16
     - 1636
     - met
   * - ff_cold
     - 1
     - 5.02
     - 0
     - 16
     - 1643
     - met
   * - ff_hot
     - 1
     - 4.78
     - 0
     - 16
     - 1597
     - met

Once vdd33 is up, the allowed order keeps at most one channel conducting on each bus, and no channel
conducts with en low, at every corner. With vdd33 last, all 16 channels of each bus conduct and up to
1.64 mA flows between two sources, which the operating rule forbids and no row holds. In the allowed order the
largest current into an input source is on outn at every corner, 4.8 to 5.1 uA averaged over 20 ns,
when vdd12 comes up and channel 13 closes. outn then steps to 2.7 V (inn13) and pushes charge through
the capacitance of the open switches into every other inn source alike. outp steps only to 0.6 V, and
its sources sink at most 1.2 uA. The five corners took 1,540 CPU seconds, 15 minutes at two at once.
