Design notes
============

These notes give each block's hand calculation and the design failures met
on the way, each with its cause and fix. Figures name the bench and run that
made them. The rows of the specification, with their sources and runs, are
in the README and the datasheet.

Switch
------

Each channel is a complementary transmission gate (velsel_tg): an sg13_hv
nMOS of 150 um with its bulk at vss and an sg13_hv pMOS of 400 um in a well
of its own (nw). The 10 kOhm load returns to vss, so about 149 uA of DC flows
through the switch, and the curvature of Ron acts on that level. With
Ron = R0 + r1 x + r2 x^2,

   HD2 = k A (r1 + k Vdc r2) / (2 Rt) and HD3 = k^2 A^2 r2 / (4 Rt),

with k = 0.90, Rt = 11.1 kOhm, Vdc = 1.65 V and A = 1 V, so r1 + 1.49 r2 of
at most 12 Ohm/V holds HD2 near -66 dBc. Distortion and flatness size the
switch at the slow corners, and Ron comes out far below its limit. The pMOS
width is bounded from above by the bus leakage at 125 C (its drain junctions
leak into the well), and 400 um is the widest that meets 5 nA. The nMOS was
then taken from 200 to 150 um to restore the ratio that keeps Ron flat over
the upper half of the swing (THD at tt from -69.0 to -74.5 dBc on the
extracted array).

With the pMOS in the common vdd33 well, both devices saw about 1.5 V between
source and body near mid-range, which raised their thresholds where they
share the current (-64.3 dBc at ss_cold). Two small pMOS now set the well:

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Connection
     - Reason
   * - Well follower
     - 1 / 0.40 um
     - in nw, input to nw, gate gp
     - nw follows the input while the channel is closed, so the pMOS has no
       body effect; small, so its crowbar with the tie moves little charge
   * - Well tie
     - 4 / 0.40 um
     - in the driver's vdd33 well, vdd33 to nw by its drain alone, gate gn
     - holds nw at vdd33 while the channel is open, so the bus sees the same
       junctions as before; wide enough to hold the opening kick (below)

No P+ diffusion at a fixed potential may sit in nw: a tie drawn inside nw
forward-biases its vdd33 source whenever nw follows a lower input. Below
about 1 V the follower is off and nw keeps its last level, where the nMOS
carries the current. The worst THD became -70.9 dBc (ss_cold), flatness
9.95 Ohm and the bus leakage at 125 C 3.85 nA, on the extracted array.

The eight open switches put 1.56 pF on the bus at tt, inside the 5 pF
budget, and each couples about 44 fF from an open input to out (model bench
at tt), which gives about -72 dB of crosstalk at 1 MHz.

Gate driver
-----------

velsel_drv drives gp through three stages and gn through two, both from
end, every device sg13_hv at L = 0.45 um. The closing edge (gp falling
through a 5 um nMOS, gn rising through 8 um) sets the slower edge, which
the delay cell follows anyway. The gp pull-up is 4 um. A faster one kicks
the switch's well above vdd33 at the opening edge, because once gp passes
the well's level the pMOS surface accumulates and about 0.7 pF couples into
nw. The driver draws no current between edges.

Level shifters
--------------

velsel_ls: an sg13_lv inverter on vdd12 gives the bit's complement, two
sg13_hv pull-downs (8 / 0.45 um) pull outb or out low, a weak cross-coupled
pMOS pair (0.5 / 1 um) restores the other side, and two long nMOS keepers
(0.3 / 3 um) make it a latch. At ss, -40 C, vdd12 = 1.08 V and
vdd33 = 3.465 V the pull-down gets about 32 uA per micron against 42 uA from
the pMOS, so 8 um gives six times the current needed, and the cell still
flipped with 1.5 um. out rises through the weak pMOS in about 1.4 ns at tt.
With vdd12 absent both pull-downs are off, and the keepers resolve the latch
to full rails before vdd33 reaches about 1 V. Its state is not designed in,
which is safe because the decoder takes both polarities of each bit from out
alone, so it always decodes exactly one code.

Enable shifter
--------------

velsel_lsen is velsel_ls with a hold that reads vdd12. While vdd12 is absent,
node h follows vdd33: M11 clamps out to vss and M12, in series with the
latch's pull-up, cuts out's pull-up, so the enable reads disabled. Once vdd12
is up, M10 pulls h low and the latch follows its input. h's pull-up M9 runs
through M13, whose gate is h's complement, so the hold draws no static
current once vdd12 is up. M16, an nMOS used as a capacitor from out to vss,
counters the lean that the decoder inverter's gate gives out before any
device conducts. The decoder's enable inverter reads out low while out stays
under 0.38 x vdd33 (DC sweep at tt, ss and ff, -40 and 125 C), and the row
lsen_hold bounds it at 0.25 x vdd33 over vdd33 ramps of 1 us and 1 ms. The
hold lets go between 0.63 and 0.85 V of vdd12. It covers power-up: if vdd12
drops while vdd33 stays up, h comes back only through leakage.

Decoder
-------

One velsel_inv gives each bit's complement and two in series its buffered
true value, so the two polarities are one inverter apart. Each slice's nand3
taps the rails of its code, and a nor2 of its output and the enable's
complement (enb, one inverter from the enable shifter) drives the delay
cell, so a falling en opens every channel through the same path as an
address change. The nor2's nMOS are 0.8 um, as in the inverter it replaced,
and its two 2 um pMOS load the nand3 with the inverter's 2.8 um of gate.
enb arrives about 1 ns ahead of the address bits, and decoder glitches
(about 2 ns during multi-bit steps, 0.4 ns of overlap at most) are filtered
by the delay cell.

Bias and delay cell
-------------------

velsel_bias is a diode-connected nMOS (2 / 4 um) fed by ibias through an
nMOS link whose gate is vdd33, so nothing but the reference raises vbn. Its
W L of 8 um2, like every mirror leg's, holds the current mismatch near 3.5%.
A 10 / 10 um MOS capacitor on vbn keeps the kick of a starting leg at 6 to
7 mV.

In velsel_bbm a rising en lets the leg discharge the node x at 2 uA, and a
Schmitt trigger and two inverters give end once x falls through its lower
threshold of about 1.2 V: t_close = C dV / I with about 42 fF on x (a 4.5 um
MIM square and the devices) and dV of about 2.1 V, 41 ns at tt. A falling en
precharges x within 1 to 2 ns. t_close spreads 1.3 to 1 over the corners and
crossings, and its lowest sample is 34.9 ns at ff, 125 C and
vdd33 = 3.135 V. Without ibias vbn stays at a few millivolts and no switch
closes. x starts at 0 V while vdd33 ramps, so until the precharge pMOS M1
has charged it past the trigger every cell drives end high and every
channel conducts for a moment, whatever en and the address.

Layout
------

layout/velsel_array.py draws eight identical 23.7 um slices, each a driver
in a vdd33 well and a switch in its own well, with the bus on Metal3 and
Metal4 across the fingers and each input on one straight Metal2 line. The
switch has 3 nMOS and 8 pMOS fingers of 50 um, drains inside, because every
finger is one simulated device after extraction. The wells sit 2.3 um apart,
set by the nBuLay that the kit's ntap1 draws (NBL.c), and layout/rules.py
measures that spacing because the kit's deck sees both wells as one net.
layout/resistance.py counts the drawn metal from each input through its
switch to out (3.03 Ohm for in7), which extraction, being capacitance only,
never simulates.

layout/velsel_macro.py reads the array, the delay band, the decoder band and
the shifter band, each drawn by its own script, so channel k's decoder gate,
delay cell, driver and switch sit in one column. vbn runs between vss lines
with a dummy leg at each end, a ptap row separates the logic from the
drivers, and Metal3 straps at both ends join the bands' rails. The shifter
outputs reach the decoder on Metal4 over the shifters and Metal3 down the
left edge. The macro is 234.0 x 127.3 um (29,788 um2).

Model
-----

model/velsel_model.py is fitted at each corner from runs in the model bench:
the DC sweep of velsel_tg for Ron(V, T) (an nMOS and a pMOS triode
conductance with temperature terms, fitted by least squares), small-signal
runs of the extracted array for the capacitances, and the opening edge of
one switch after a 1 us hold. It finds the switch's DC point (1.499 V at tt)
by solving the source, switch and load divider, solves the divider in time
over one period and takes the THD bench's DFT. For Ron = 100 + 22 x^2 Ohm it
gives -57.48 dBc with x from the DC point and -59.52 dBc with x from 1.65 V.
Settling is one pole to 0.01% in 9.21 time constants. The bench's own
transistor THD runs at reltol 1e-5, and at tt 1e-6 moved it by 0.001 dB.

The opening charge pushed into a held bus is

   Q = s (Qp - Qn) + Qov + Qwell

with each device's channel charge W L Cox times its overdrive (the nMOS with
its body slope kn), the overlaps integrated over the bias that the gate
sweeps, and the well's junction integrated over its swing from the larger of
the input and its held level to vdd33. s = 1/2. The model agrees with the
transistors within 3.2% at 0.2 and 3.1 V and 21 fC at 1.65 V.

Logic and flow
--------------

rtl/velsel_decode.sv matches each address bit against each channel's code
and gates the result by en. The flow script runs the stock flow with
CORNERS = slow fast on a 95 um die, the smallest that takes the platform's
power straps, and times the routed block one corner at a time with a 5%
derate. rtl/velsel_model.sv models the whole mux with real values and a
logic output active, so that velsel_resolver can pass the active one of
several muxes to one net.

Velsel16d
---------

velsel16d reuses every leaf and the drawn array four times. Its decoder
predecodes a1 a0 and a3 a2 into four lines each. Each line is a nor2 of the
polarities opposite to its code's bits, and a nand3 of one line from each
set and the enable rail, followed by an inverter, drives one delay cell. The
enable reaches its rail through two inverters, so velsel_lsen drives one
inverter input as in Velsel. Each end line drives the drivers of both
switches of its pair, so the gap and the timing records come from the same
delay cell on both buses.

The top level and the decoder are schematic, with the kit's cparasitic on
the long lines, and the arrays are extracted. A plain deck that
instantiates velsel16d gets the array's schematic from signoff, because the
deck does not instantiate velsel_array itself, so every whole-circuit deck
runs through benches/velsel16d/deck.py, which includes the extracted cells
ahead of the rig. Routing and the en-low levels are judged by two DC sweeps
over the 16 codes, since a transient through the codes took 408 s at tt and
the gap and settling benches already step the address.

Both sides of a pair are the same extracted array with the same stimulus,
so the whole circuit's pair difference reads only the top level's wiring.
The mismatch between a pair's switches is sampled on two drawn arrays
alone, 20 samples at 11 s each.

The differential THD cancels HD2 but not HD3, which is -76 dBc at ss_hot
and -74 dBc at ss_cold, so the plan's -80 dBc budget is not reached at the
slow corners. The -60 dBc limit holds with 14 dB to spare.

CI time
-------

The extracted macro carries about 500 transistors, 8 MIM capacitors and
about 1,000 wiring capacitors. Of the whole-circuit configuration's
simulation time, the 25 bbm runs and the skew runs take most, and their
steps are 200 ns because every transition has settled long before.
velsel16d simulates about 1,300 devices, so its configuration keeps only
what differs from Velsel, and its crosstalk, skew, power-up and mismatch
runs are make targets. signoff starts a configuration's benches in the
order of its rows, so velsel16d's longest rows come first. ``.ci/run`` on a clean
clone of commit c05748f took 43 minutes on 8 cores. Starting the longest
benches first, settling on one address change and a 50 mV Ron step brought
it to 40 minutes (commit b669f96), of which velsel16d took 13. With its
rows ordered, velsel16d alone took 11.4 minutes (commit 2ea0ad3).

Design failures
---------------

Switch sized for Ron, not flatness
   The first 200 / 600 um switch met THD but leaked 7.05 nA into the bus at
   125 C. Narrowing the drain geometry changed nothing, because the kit's
   model already assumes minimal drains. The pMOS went to 400 um and the
   nMOS to 150 um, three recorded attempts.

Driver sized for 2 pF
   The first driver was sized for the budget's 2 pF, while the switch
   presents about 1.4 pF. Its last stages were scaled down.

Strap coupling across the open switch
   Source and drain straps both on Metal1 and Metal2 gave 152 fF from an
   open input to out, about -61 dB of crosstalk. The sources now stay on
   Metal1 (63.5 fF, later 44 fF with the narrower switch).

Metal path read low
   The first path count left out the cut layers, so the worst path read
   2.16 Ohm. Every cut layer is now a step of its own.

Rule script refused as a bench
   signoff refuses a command bench that never reads its netlist. The rule
   script and the metal count take ``--netlist`` and fail unless every port
   of that netlist is labelled in the GDS.

Well spacing not seen by the kit's deck
   The two wells of a slice are joined through the tie's diffusion, so the
   kit's deck took them for one net and passed a 1.7 um gap. layout/rules.py
   treats every NWell and its nBuLay as a net of its own.

Wells 2.3 um apart, not 1.8 um
   The nBuLay that ntap1 draws needs 3.2 um at different potentials (NBL.c),
   so the slice grew from 89.5 to 99.4 um in height.

Tie inside the switch's well
   A tie drawn inside nw forward-biased its vdd33 source and clamped nw near
   2.2 V, driving about 94 uA into a 0.2 V input. The tie sits in the
   driver's well and meets nw by its drain alone.

The well's opening kick
   With a 30 um gp pull-up the well of a channel opening from 3.1 V rose
   0.36 to 0.48 V above vdd33 (CI run of commit 8608338), forward-biasing
   the tie's drain, and the well's row compared nw only with its input and
   the bus. The row now counts every junction on nw. A 10 um pull-up gave
   0.371 V, with a 4 um tie 0.306 V, and 6 um with the 4 um tie 0.244 V on
   the schematic but 0.315 V at ff_cold on the extracted macro. 4 um with the
   4 um tie gives 0.258 V. It costs 1.1 ns of gap, doubles the tie's off
   current into a closed input (363 to 725 pA at ff_hot), adds 0.22 nA to
   the bus leakage at 125 C (3.85 to 4.07 nA), and at the fast, hot,
   low-supply crossing the driver now opens after its closing edge (3.52
   against 1.10 ns), a miss listed in signoff/pending.

Two port names on one net
   xschem gives a net one name, so the bias cell labelled ibias and vbn on
   one node and left ibias unconnected. A link device joins the two ports.

Silicided link broke the operating point
   A small rsil link converged with vbn near -1e18 V in one mismatch sample.
   An nMOS link replaced it.

Slow end edge
   end taken straight from the Schmitt trigger rose in 2.6 ns after a foot
   of about 7 ns. Two inverters now give 0.13 ns edges.

Wire estimate out of the delay cell
   Drawing the delay band took the 3 fF estimate on x out of the schematic,
   which shortened t_close by 7% (lowest sample 37.4 to 34.9 ns), still
   inside 30 to 60 ns.

Keepers missing from the shifter
   Without keepers, out stopped at 1.1 to 1.4 V with vdd12 absent, near the
   decoder's threshold. The keepers make the cell a latch.

Shifter power-up deck
   A ramp run while the address kept switching took eight minutes and
   stalled, and a ``.csparam`` named vdd33 was shadowed by the node vector.
   The deck holds the sources with ``alter`` and names the parameter
   supply.

Enable shifter glitch at the 1 us ramp
   The first hold (a weak pMOS on vdd12 charging h, and M11) let out follow
   vdd33 to 1.1 to 1.25 V on the 1 us ramp, because the latch flips at about
   1 V of vdd33 before h is charged, and it drew 0.5 uA. h now follows vdd33
   through M12's gate, out's pull-up is cut, and M13 removes the static
   path.

nor2 first cut
   Two 4 um pMOS slowed the opening edge by 70 ps. 2 um restores it, and the
   enable's complement sits on the supply side so that y can be drawn on the
   enable's stub. The RTL's outputs were renamed select, because the new
   input en clashed with them in the constraints.

Codes passed while the address bits skew
   The mux measurement judged sub-nanosecond codes passed during a
   three-bit change. Only codes held for 100 ns are judged.

Displacement current counted as conduction
   The power-up bench counted displacement current through open switches
   as conduction, first on the schematic and again with the drawn array's
   coupling. The allowed order is judged by channel conductance after
   vdd33 is up.

Power-up claimed beyond the bench
   The documents said that at most one channel conducts through the whole
   allowed power-up, but the power-up bench judges only after vdd33 is up,
   and during the ramp every channel conducts (see Bias and delay cell).
   They also gave the vdd12 hold as acting whenever vdd12 is absent. The
   circuit is unchanged: the documents now say what it does, and ask for
   the inputs and out at one level until vdd33 is up and en low before
   vdd12 goes down.

Settling's operating point
   At ff_cold reltol = 1e-6 failed the settling deck's operating point, and
   1e-5 holds the error near 30 uV. With the enable, the deck's operating
   point failed at ss_cold on the extracted macro, because channel 3 starts
   closed onto 0.2 V with its well held only by femtoampere leakage. A
   nodeset of 0.8 V on that well, the level a closing leaves, carries it.

Step control with the well devices
   Whole-circuit runs stopped with "timestep too small" where a delay cell's
   Schmitt trigger flips. trtol = 1 carried every one, where a shunt on
   every node and itl4 carried only some.

Static error hidden by the first definition
   Moving the open inputs to the other end hid the bus-side junctions, which
   leak from the wells whatever the inputs do (0.4 uV against 56 uV). The
   leak bench holds out at the selected level and scales the current into
   out by the source, Ron at its limit and the load.

Floating en pin in the power-up check
   With vdd12 absent the en buffer's output floats to 0.36 V at ss_cold. The
   check requires en below half of vdd12.

Gap bench without the address buffers
   The gap command bench stopped on an unknown sg13g2_buf_1, which is now
   listed among its cells.

Rail vias across the left end
   One Via2 fill took the strap's x values for x and y and filled a 28 by
   30 um box, which shorted ibias, vdd33 and vss. The call takes the rail's
   y values.

Cells of the same name in four GDS files
   KLayout merged the blocks' PCell variants of the same name. The macro
   script reads each file with cell_conflict_resolution set to RenameCell.

Gap fault lost the probed nets
   With the gap fault in the layout, LVS cannot match and signoff names only
   the top cell's labelled nets, so the bench crashed. The probed nets are
   labelled as text in the array's and the macro's top cells.

Band rules
   The shifter's well enclosed its ntap by 0.3 um under thick oxide (NW.e1
   asks 0.62 um), the delay band's ptap row ended inside the oxide (TGO.a),
   its pMOS left pSD gaps (pSD.b) and a poly neck came 0.14 um from another
   (Gat.b). Each was redrawn.

Charge taken from the schematic leaf
   The schematic's estimated capacitances gave 36 mV of charge against
   4.9 mV extracted. The model's charge comes from the extracted array.

Model fit and solve
   The first Ron fit looked for the cutoff on the wrong side of the peak, and
   the periodic solve diverged above 50 kHz. The fit starts on the right
   side, and each harmonic is corrected through the bus admittance.

pMOS fitted through the well devices
   With both gates low both well devices conducted and the fit read
   negative conductance. The pMOS is fitted to the pair less the nMOS.

Charge model terms
   The nMOS charge without its body slope, overlaps taken at one bias and a
   well level taken from the pMOS cutoff each left the model off, by up to
   56% at 0.2 V. Each term now follows the bias it sweeps, and the held
   level comes from the transistor run.

Known answers hidden by the test's tolerance
   pytest.approx's 1e-12 absolute tolerance passed a reversed gate term in
   femtocoulombs. The tests use no absolute tolerance.

Flow floorplan and synthesis
   Dies under 95 um stopped on the power grid (PDN-0185), and ABC could not
   read a virtual clock's period, which flow/config.mk now sets. The kit's
   15 global density rules judge a whole chip, so the flow script prints
   them apart from its violation count.

Real-valued model in Icarus
   ``always @*`` runs only on an input change and misses signals read in a
   function, so the model's decode stayed x from time 0 and out ignored its
   inputs. Continuous assignments and an explicit sensitivity list fix both.

Icarus limits
   ``$isunknown`` on an unpacked array element and a variable index into a
   packed two-dimensional array failed, so the reset test uses flat vectors.

LEF pins lost or merged
   Magic's ``cellname list exists`` returns a name, not 1, so a test of it
   raised a Tcl error after which Magic exited 0, and two ports given one
   index became one pin. The LEF script catches every error and exits 1,
   and renumbers the ports from a free range first.

Planted fault lost its context
   The model fault's patch carried the nMOS line as context and stopped
   applying when the nMOS changed. Every fault patch is checked with
   ``patch --dry-run``.

Gap test case after a refactor
   Building the rig lines in one place moved the line that the gap test's
   patch adds a capacitor after, so the CI run of commit af85974 stopped in
   its tests. The patch now adds it in the rig lines.

Decoder delay measure voided its own bench
   With two predecoded lines exchanged, the decoder bench's delay measures
   found no crossing, ngspice voided the run, and the error count was never
   judged. Each delay measure now has a placeholder that is checked
   afterwards and is listed in the bench's may_fail, so a wrong decoder
   prints its error count and no delay.

Operating point lost under mismatch
   One mismatch sample of the whole circuit's Ron sweep lost its operating
   point at a code change (the a0 shifter's inb). The pair's mismatch is
   sampled on the two arrays alone, which converge at every sample.
