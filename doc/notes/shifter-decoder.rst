Level shifters and decoder
==========================

Each of the three address bits enters on the 1.2 V domain and is shifted to
3.3 V by its own velsel_ls. The decoder velsel_dec turns the three shifted
bits into the enables en0 to en7, of which exactly one is high (en_k when the
address equals k, a0 being the LSB). Every device after the shifters' input
inverters is sg13_hv.

Every simulated figure below comes from the schematics, netlisted by xschem,
in the ls and dec testbenches, unless it names another deck. You can rerun them with
``signoff sim signoff/velsel.toml ls dec --corner CORNER --out build/work/decoder``.
The shifter's worst case is not a locked corner. You reach it with
``--corner ss_cold --at vdd=3.465``, which keeps vdd12 at 1.08 V (the crossing
"slow, cold, shifter worst" in the Velsel architecture, section Benches and
rows).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
     - Function
   * - velsel_ls
     - in out outb vdd12 vdd33 vss
     - in is the 1.2 V bit, out follows it at 3.3 V, outb is its complement
   * - velsel_nand3
     - a b c y vdd33 vss
     - static CMOS NAND
   * - velsel_inv
     - a y vdd33 vss
     - static CMOS inverter
   * - velsel_dec
     - a0 a1 a2 en0 en1 en2 en3 en4 en5 en6 en7 vdd33 vss
     - a0 to a2 come from the shifters' out pins, en_k is high when the address equals k

velsel_ls, velsel_nand3 and velsel_inv are xschem leaf cells.
velsel_dec is a SPICE subcircuit in spice/velsel_dec.spice, which a deck
includes by that path.

Level shifter
-------------

An sg13_lv inverter (M1, M2) on vdd12 gives the complement of in. Two sg13_hv
pull-downs, M3 gated by in and M4 by the complement, pull outb or out low.
The cross-coupled sg13_hv pMOS pair (M5, M6) on vdd33 restores the other side
to the rail. Two weak cross-coupled nMOS (M7, M8) complete a latch.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (fingers)
     - Role
   * - M1
     - sg13_lv_pmos
     - 1 / 0.13 um
     - input inverter on vdd12
   * - M2
     - sg13_lv_nmos
     - 0.5 / 0.13 um
     - input inverter on vdd12
   * - M3, M4
     - sg13_hv_nmos
     - 8 / 0.45 um (4)
     - pull-downs on outb and out
   * - M5, M6
     - sg13_hv_pmos
     - 0.5 / 1 um
     - cross-coupled pull-ups
   * - M7, M8
     - sg13_hv_nmos
     - 0.3 / 3 um
     - keepers, make the cell a latch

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
-------

Both polarities of each bit come from the shifter's out. One velsel_inv gives
the complement (a_kb), and two in series give the buffered true bit (a_kt).
The decoder does not use outb, so whatever the shifters hold, each bit has
exactly one value and exactly one enable is high. The true side is buffered
too so that out sees only two inverter gates, and the two polarities are one
inverter delay apart.

Each enable is a velsel_nand3 of the three bit lines followed by a velsel_inv.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - W / L
     - Reason
   * - velsel_nand3
     - three sg13_hv_pmos in parallel
     - 1 / 0.45 um
     - drives one inverter gate (5.5 fF)
   * - velsel_nand3
     - three sg13_hv_nmos in series
     - 1.2 / 0.45 um
     - the stack is about as strong as one pMOS
   * - velsel_inv
     - sg13_hv_pmos
     - 2 / 0.45 um
     - about 2.5 times Wn for equal edges
   * - velsel_inv
     - sg13_hv_nmos
     - 0.8 / 0.45 um
     - the largest load is about 35 fF (four nand3 inputs and a bit line)

The estimated wire loads are kit cparasitic elements inside velsel_dec, so they
follow the cap corner.

.. list-table::
   :header-rows: 1

   * - Nets
     - Estimate
     - Wire
   * - a0, a1, a2
     - 10 fF each
     - shifter to decoder
   * - a0t to a2t, a0b to a2b
     - 15 fF each
     - bit line along four NAND gates
   * - en0 to en7
     - 20 fF each
     - about 100 um to the delay cell

The delay cell's own input (one small inverter, a few fF) comes with its
netlist.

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

Testbenches
-----------

The ls testbench drives one shifter from a kit sg13g2_buf_1 on its own vdd12
source. out is loaded by the decoder, whose other two bits come from shifters
held low. The figures are taken on the second pulse, from in at vdd12/2 to out
at vdd33/2.

The dec testbench drives three shifters from three sg13g2_buf_1 and steps the
address through codes 0 to 7 and back to 0, 50 ns per code. Each enable drives
a velsel_bbm, whose vbn comes from a velsel_bias fed 2 uA. errors counts the
codes whose enable pattern is not the addressed one-hot pattern 5 ns before
the step ends. tpd_ns is the worst delay from the pin edge to the last
crossing of the old and new enables. The same deck then ramps vdd33 from 0 V
over 10 us with vdd12 and the address pins at 0 V, and counts the enables
above vdd33/2 at 11.9 us (pu_enabled).

.. list-table:: Results from the schematics
   :header-rows: 1

   * - Corner
     - tpd_rise_ns
     - tpd_fall_ns
     - out_high_v
     - out_low_v
     - errors
     - tpd_ns
     - overlap_ns
     - pu_enabled
     - pu_code
   * - tt
     - 1.43
     - 0.24
     - 3.300
     - 0.000
     - 0
     - 2.30
     - 0.28
     - 1
     - 0
   * - ss_hot
     - 2.32
     - 0.49
     - 3.135
     - 0.000
     - 0
     - 3.68
     - 0.41
     - 1
     - 0
   * - ss_cold
     - 1.51
     - 0.39
     - 3.135
     - 0.000
     - 0
     - 2.42
     - 0.30
     - 1
     - 0
   * - ff_cold
     - 0.93
     - 0.14
     - 3.465
     - 0.000
     - 0
     - 1.55
     - 0.21
     - 1
     - 7
   * - ff_hot
     - 1.53
     - 0.18
     - 3.465
     - 0.000
     - 0
     - 2.46
     - 0.29
     - 1
     - 0
   * - ss_cold, vdd = 3.465 V, vdd12 = 1.08 V
     - 1.40
     - 0.41
     - 3.465
     - 0.000
     - 0
     - 2.25
     - 0.28
     - 1
     - 0

Testbench traps
---------------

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
