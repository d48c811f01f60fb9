Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who
were given only the requirements and the plan. They worked concrete cases by hand from the
kit's model cards, and nothing was simulated at that stage. A second reading of the plan
later added case S1. Each case below states the failing case, its severity, the fix that
went into the design, and the test or run that covers it now. A run named "not built yet"
does not exist; its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - The THD budget left out the DC level. About 149 uA flows through the switch into
       the 10 kOhm load, so HD2 is k A (r1 + 1.49 r2) / (2 Rt). A switch sized for a
       110 Ohm peak gives about -51 dBc at ss_cold.
     - The switch is sized for r1 + 1.49 r2 of at most 12 Ohm/V over 0.65 to 2.65 V at
       ss_cold and ss_hot, not for Ron.
     - thd row at every corner in CI (worst -70.9 dBc at ss_cold, extracted macro, CI run of commit 4aa471c). The tg
       block bench (Ron sweep and 20 kHz THD on one switch) was run by hand at every corner
       while the switch was sized; no CI row uses it. The model's test of Ron = 100 + 22 x^2
       (see R10).
   * - R2
     - serious
     - Flatness cannot meet 40 Ohm with a 110 Ohm peak, since at ss_cold the nMOS cuts off
       near 1.9 V while both ends keep about 2 V of overdrive.
     - Ron and flatness follow from the THD sizing. The drawn 150 / 400 um switch is the
       widest pMOS that keeps the bus leakage under 5 nA at 125 C.
     - ron rows at every corner in CI (23.3 Ohm at ss_hot and flatness 9.95 Ohm at ss_cold,
       extracted macro, CI run of commit 4aa471c). The tg block bench
       prints the mid-rail and end Ron, and was run by hand.
   * - R3
     - serious
     - A gap judged by source current reads near zero on a correct circuit, because the bus
       slewing through an off switch and the input's recovery after charge injection keep
       a source current flowing for several nanoseconds.
     - The gap is judged by channel conductance. The bbm bench tabulates velsel_tg's
       conductance against its gate voltages at the bench's input levels and maps both
       switches' gate waveforms through that table. A switch is open below 1% of its
       on-conductance.
     - bbm row at every corner in CI, in both orders for a three-bit and a one-bit
       transition. tests/test_bbm_gap.py adds 50 fF from out to the new input in a copy
       and checks that the gap does not move. The planted fault (array wired to the
       undelayed enables) gives a negative gap.
   * - R4
     - serious
     - At the fast, hot, low-supply crossing the gap loses its margin if the mirror legs
       are small, because the locked mismatch row runs only at tt.
     - t_close of 30 to 60 ns at every corner and crossing, and mirror legs of at least
       8 um2 each.
     - bbmcell row (t_close window) at every corner in CI, and the row bbm_close_fast_low
       at that crossing with 20 mismatch samples (34.9 to 37.3 ns, CI run of commit 4aa471c). The crossings record
       (``make crossings``, doc/crossings.rst) adds the whole-circuit gap there with 20
       samples (32.3 to 34.8 ns, ``make crossings`` on commit 65c720e).
   * - R5
     - serious
     - With vdd33 late and inputs live, every pMOS switch conducts, because its gate and
       well sit at 0 V, and the sources are joined through the bus.
     - Operating rule: vdd33 comes up before vdd12 and before any input exceeds 0.3 V, and
       goes down after them. A well rail at the higher of vdd33 and the inputs is left for
       a later power-off isolation mode.
     - powerup bench in CI. It runs the allowed order (gated by the powerup_channels row)
       and then vdd33 last (printed only, as late_channels_max and late_cross_ua).
   * - R6
     - moderate
     - The capacitance and settling budgets did not follow the switch size that THD needs.
     - Bus capacitance of 5 pF, input capacitance of 1.5 pF, driver delay of 5 ns and a
       settling target of 170 ns.
     - settle row at every corner in CI, with the extracted array in the whole circuit.
   * - R7
     - moderate
     - A 2.4 to 1 spread of t_close let the fast corners fall to 25 ns.
     - t_close is C dV / I at a fixed 2 uA, which spreads about 1.2 to 1.
     - bbmcell row (t_close from 30 to 60 ns) and bbm row at every corner in CI.
   * - R8
     - moderate
     - The shifter's worst case, vdd12 of 1.08 V against vdd33 of 3.465 V at ss and -40 C,
       is reached by no locked corner.
     - The shifter is sized for that crossing.
     - ls and dec block benches at that crossing in the crossings record (``make
       crossings``, doc/crossings.rst), dec also over 20 mismatch samples: 0 decode errors
       and at most one enable after power-up in every run.
   * - S1
     - serious
     - With vdd33 up and vdd12 absent, both pull-downs of each shifter are off, so out and
       outb both float high. A decoder fed from both polarities then enables all eight
       channels and joins the sources.
     - Weak cross-coupled sg13_hv nMOS make each shifter a latch that resolves to full
       rails, and the decoder derives both polarities of each bit from the shifter's single
       output through 3.3 V inverters. Exactly one enable is then high whatever state the
       shifters hold.
     - powerup bench in CI (vdd12 is absent from 0 to 16 us and again from 27 us while
       vdd33 is up), gated by the powerup_channels row at every corner. The dec block
       bench prints pu_enabled, which is 0 at every corner now that the enable is held off
       until vdd12 first comes up (run by hand on the schematic leaves).

Second round: layout, model, logic and faults
---------------------------------------------

Before the array was drawn, the plan for the remaining work was read by one more reviewer
with no part in it, against the first cut's measured figures. The cases were worked by hand
and by a scripted solve of the source, switch and load divider. A later review of the first
cut added the address-skew case A1.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R9
     - serious
     - Magic extracts every finger as its own device. Switches of 20 and 60 fingers would
       grow the whole circuit from 321 to about 990 devices and push CI past 30 minutes.
     - The drawn switch has 3 nMOS and 8 pMOS fingers of 50 um, with the pMOS drains
       inside, so the extracted array has 216 devices. The THD record is a 1 us lead and one
       whole period, and the 250 us record is the make target ``thd-long``.
     - At tt on the schematic, the short and the long record give the same THD within
       0.01 dB (-77.73 dBc, ``make thd-long``). The CI time with the extracted macro is in
       the design notes.
   * - R10
     - serious
     - The switch sits near 1.50 V, not 1.65 V, because the DC through the load drops across
       the source, and the model's known answer for Ron = 100 + 22 x^2 depends on where x is
       measured from.
     - The model solves the divider for the switch's own DC point (1.499 V at tt),
       tabulates Ron against the switch's terminal voltage and takes the THD bench's DFT.
     - tests/test_model.py: -57.48 dBc with x from the DC point and -59.52 dBc with x from
       1.65 V, each held within 0.3 dB; a factor of 2 in r2 or a swapped r1 falls outside.
       model_agree in CI at every corner.
   * - R11
     - serious
     - A circuit slip moves the model and the transistors together, so the agreement row
       alone catches nothing.
     - A row of the project's own (model_thd) holds the model's THD to -60 dBc at every
       corner, and the model fault is a slip in what the model is fitted from.
     - The faults check in CI: the pMOS switch of velsel_tg entered as 40 um instead of
       400 um (build ``make netlists``) moves the model's THD past -60 dBc and fails
       model_thd.
   * - R12
     - serious
     - A fault patched into a file that is built into another (a layout script, an .sch) is
       never seen, because signoff builds nothing in the copy.
     - Every such fault has a build that remakes the view in the copy.
     - The layout fault (ntap ring tied to vss) has ``build = "make gds"``. The copy's GDS
       was checked to change, and LVS catches the fault in CI. The model fault, a patch to
       xschem/velsel_tg.sch, has ``build = "make netlists"``, and its copy's netlist was
       checked to carry the 40 um pMOS.
   * - R13
     - moderate
     - The model bench's transistor THD at the header's reltol of 1e-4 is too coarse for the
       harmonics it must match at tt.
     - The model bench runs its transistor THD at reltol 1e-5.
     - At tt, reltol 1e-6 moved the transistor THD by 0.001 dB (-68.988 against -68.989 dBc,
       with the 200 / 400 um switch), recorded in the design notes.
   * - R14
     - moderate
     - Extraction is capacitance only, so the bus and input-line resistance is never
       simulated and the datasheet would understate Ron.
     - The layout script writes each channel's path, and layout/resistance.py measures the
       drawn metal from the input pin through the switch to the out pin on the GDS.
     - The metal_path row of the array's configuration in CI (at most 5 Ohm; 3.03 Ohm for
       in7, CI run of commit 4aa471c), with known-answer tests of the square count on small generated layouts.
   * - A1
     - serious
     - The transceiver's address bits can arrive several nanoseconds apart. A change from 3
       to 4 then passes through codes such as 0 or 7, and a middle code held long enough
       could close a third switch.
     - None needed: the closing delay (at least 37 ns over every corner, crossing and
       sample) filters a middle code held for up to 15 ns, and the gap grows by the skew.
     - The skew bench at every corner in CI, with rows of the project's own: at most one
       channel conducting at once, and a gap of at least 20 ns (51.4 ns worst, at ss_hot,
       extracted macro, CI run of commit 4aa471c).

The whole macro, charge injection and the modes
-----------------------------------------------

With the specification built, the plan for what goes beyond it (every block drawn into one
macro, charge injection as a function of the input level, the enable mode and the 16-channel
differential version) was read by one reviewer with no part in it, against the built netlists,
the layout script and the sign-off configurations. Nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R15
     - serious
     - An enable shifter built like the address shifters powers up in whatever state its
       latch leans to while vdd12 is absent. An enable that reads "enabled" closes a channel
       onto a bus that another mux drives, about 1.4 mA between two sources.
     - The enable's shifter must settle to "disabled" by design without vdd12, and the
       operating rule names out beside the inputs.
     - The enable's shifter (velsel_lsen) is held disabled by vdd12 itself (see R22). The
       powerup bench with en low and a second 1 kOhm source on out at 0.2 V and at 3.1 V
       gives 0 channels closed after vdd33 is up at every corner (row powerup_disabled,
       extracted macro, CI run of commit 4aa471c). The datasheet's operating rule names out
       beside the inputs.
   * - R16
     - serious
     - Once the macro is the drawn cell of the whole-circuit configuration, a gap fault
       planted in spice/velsel.spice is no longer simulated, and the faults check would fail.
     - The gap fault is a patch to the delay band's layout script (each slice's end line
       jogged onto its en line), with ``make gds`` as its build.
     - The faults check of signoff/velsel.toml in CI names bbm_gap, with the fault in
       layout/velsel_delays.py; the macro's own LVS catches the decoder-tap fault.
   * - R17
     - serious
     - The model bench instantiates velsel_array alone, and the gap, skew and powerup benches
       probe inner nets. Without velsel_array listed the model bench stops or takes the
       schematic array, and in the flat extracted macro the probed nets carry other names.
     - velsel_array stays listed with its layout beside velsel. The command benches name
       every inner net as the netlist at hand names it (benches/bbm.py, inner), and a net
       that the netlist lacks fails the bench.
     - The model, bbm, skew and powerup benches at every corner in CI on the extracted
       macro; tests/test_probes.py (hierarchical, extracted array, flat macro, missing net).
   * - R18
     - serious
     - velsel_dec held 17 cparasitic elements and velsel_bbm and velsel_bias one each, and
       LVS of the macro refuses ideal elements.
     - Every cell inside the macro lost its wire estimates. The delay cell lost 3 of its
       42 fF, so t_close falls by about 7%.
     - The macro's LVS in signoff/velsel_macro.toml; the bbmcell rows and
       bbm_close_fast_low at every corner in CI.

The switch's well
-----------------

The plan for a pMOS switch whose well follows its input was read by one reviewer with no part
in it, by hand from the kit's model cards, and the first case was confirmed by a DC run of one
switch with its well devices at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R19
     - serious
     - A well tie drawn inside the switch's own well puts its vdd33 source, a P+ diffusion,
       in a well that follows the input. The junction forward-biases, clamps the well near
       2.2 V and drives about 94 uA from vdd33 into a 0.2 V input (tt).
     - The tie sits in the driver's vdd33 well and meets the switch's well by its drain
       alone. No P+ diffusion at a fixed potential sits in the switch's well.
     - The tg bench's DC sweep with the channel closed, held by the switch_supply_closed
       row (at most 1 nA) at every corner in CI; the iq bench with code 0 at 0.2 V; the thd
       row at every corner on the extracted array. Figures in the README.
   * - R20
     - serious
     - The opening edge lifts the well from the input, or from the level it held, back to
       vdd33, and the bus-side drain junction couples that swing onto the bus during the gap.
       A charge model of the channels and overlaps alone misses it.
     - The model's opening charge carries the well's term, the junction taken from a
       small-signal run of the drawn switch and the swing from the larger of the input and the
       well's held level. The bench opens after a fixed 1 us hold.
     - The model bench at every corner in CI, with the rows model_charge_ends (within 25% at
       0.2 and 3.1 V) and model_charge_mid (within 0.1 pC at 1.65 V); the holds of 1 us and
       100 us at 0.2 V and 125 C in doc/hold-record.rst (``make hold-record``, extracted
       array). The well_forward row holds the wells' forward bias during address changes at
       every corner.

The enable, the integration views and velsel16d
-----------------------------------------------

The plan for the enable, the integration views and the 16-channel differential version was
read by one reviewer with no part in it, by hand and with small runs of single cells on the
kit's models. R27 was found in the gap bench's records of the CI run of commit 8608338.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R21
     - serious
     - With voltage across an open switch at 125 C, the pMOS drain junction into its well
       (and below 3.3 V the pMOS in weak inversion) leaks far more than the bus leakage row
       sees, where every node sits at 3.1 V. Eight open switches give up to about 60 nA at
       the locked corners and 175 nA at ff with vdd33 = 3.135 V.
     - The leakage into out with en low is held to 100 nA, 0.1 mV in the other
       multiplexer's 1 kOhm source, a third of the 0.01% band. The fast, hot, low-supply
       crossing is recorded.
     - The leak bench with en low at 125 C, inputs at 3.1 V and out at 0.2 V and the
       reverse, at every corner (row enable_off_leak, worst 34.7 nA at ff_cold and ff_hot,
       extracted macro, CI run of commit 4aa471c); the crossings record (doc/crossings.rst,
       commit 65c720e): 131 to 159 nA at ff, vdd33 = 3.135 V and 125 C, recorded as a miss of
       that row.
   * - R22
     - serious
     - A stronger keeper does not set a latch's power-up state: at -40 C the first 0.3 V of
       the vdd33 ramp decides it through node capacitance, so an enable shifter built like
       the address shifters powers up enabled.
     - velsel_lsen holds its output low from a small vdd33 gate that reads vdd12, with no
       static current once vdd12 is up.
     - benches/lsen.sp ramps vdd33 in 1 us and 1 ms with vdd12 absent at -40 and 125 C at
       every corner (row lsen_hold, out at most 0.25 x vdd33, worst 0.220 at ss_hot and
       125 C, schematic cell, CI run of commit 4aa471c); the planted fault with the hold removed reads 1.0 and
       is caught.
   * - R23
     - serious
     - Two real-valued model outputs cannot drive one net in Icarus.
     - The SystemVerilog model gets a logic output active and a resolver.
     - The model_rtl bench in Icarus (rows model_rtl_bench and model_rtl_reset), with two
       instances on one resolver handing the net over both ways and a case with both
       enabled that must raise the flag.
   * - R24
     - serious
     - velsel16d's whole set of benches would add about 28 minutes of CI on 8 cores.
     - velsel16d keeps in CI only what differs from velsel, and CI is held to 40 minutes.
     - Not built yet. The CI run of commit 4aa471c, velsel's three configurations, took 26 minutes on 8 cores.
   * - R25
     - minor
     - velsel16d's settling and leakage budgets left out the input side's capacitance and
       took the leakage at 8 nA.
     - Budgets of 140 ns and 8.3 nA.
     - Not built yet.
   * - R26
     - minor
     - In the enabled mux at 125 C the open channels' leakage flows through the selected
       source and makes a static error that no row saw.
     - A row holds it to 0.29 mV in both directions.
     - The leak bench with the selected input at 0.2 V and the others at 3.1 V, and the
       reverse, at every corner at 125 C (row leak_error, worst 0.032 mV at ff_cold and
       ff_hot, extracted macro, CI run of commit 4aa471c); 0.144 mV at the fast, hot,
       low-supply crossing (doc/crossings.rst).
   * - R27
     - minor
     - The opening edge kicks each switch's well above vdd33 through the pMOS's gate, 0.36 V
       (ff_hot) to 0.48 V (ss_cold), which forward-biases the tie's drain in its vdd33 well,
       and the well's forward-bias row did not see it.
     - The row counts every junction on the well, the tie's drain included. The tie was
       widened from 2 to 4 um and the gp pull-up narrowed from 30 to 4 um, after three
       recorded attempts (design notes).
     - bbm bench, row well_forward at every corner: worst 0.258 V at ff_cold (extracted
       macro, CI run of commit 4aa471c).
   * - R28
     - moderate
     - Read against the circuit, the documents overstated the power-up, the vdd12 hold, the
       SystemVerilog model's short en pulses and the LEF's supply pins.
     - The README, datasheet and comments say what the circuit does.
     - Words only; nothing was simulated.
