# Velsel

Velsel is an 8-to-1 analog monitor multiplexer for an optical-link transceiver on IHP SG13G2. It routes laser-bias, photodiode and supply-monitor voltages from 0.2 to 3.1 V to the housekeeping ADC. A plain transmission-gate mux briefly joins two sources when the address changes, because the new switch closes before the old one has opened. Velsel uses break-before-make gate timing instead: the switch being left opens at once, and the new one closes only after a delay set by a 2 uA bias current, so two delicate sources are never shorted. Nothing is trimmed. The datasheet, doc/datasheet.rst, is the guide for integrating it.

## Block diagram

```
a0..a2 (1.2 V) --> velsel_ls x3 ---> velsel_dec (3.3 V) --> en0..en7 --> velsel_bbm x8 --> end0..end7
en (1.2 V) -----> velsel_lsen ------^                                   ^
ibias (2 uA) --> velsel_bias ---------------- vbn ------------------------+

end0..end7 --> velsel_drv x8 --> gn, gp --> velsel_tg x8 --> out (one shared bus)
                                            in0..in7 ---^
```

The address is shifted to 3.3 V before it is decoded. Each shifter latches to full rails even while vdd12 is absent, and the decoder derives both polarities of each bit from the shifter's one output, so exactly one enable is high whatever state the shifters hold. Each velsel_bbm delays only the rising edge of its enable, by a current-starved stage mirrored from vbn.

The enable pin en has a shifter of its own, velsel_lsen. The vdd12 hold acts while vdd33 comes up without vdd12: it holds the shifter's output low ("disabled") until vdd12 first comes up, whatever state its latch would lean to. Once vdd12 has been up, the enable shifter keeps its last state while vdd12 is absent, and an addressed channel stays closed until vdd33 goes down, so drive en low before you take vdd12 down with vdd33 up. In each channel's decoder column a nor2 of the channel's nand3 output and the enable's complement takes the place of the output inverter. A falling en therefore opens every channel through the same path as an address change, and a rising en closes the addressed channel after its closing delay, so two multiplexers on one bus keep break-before-make between them when one is disabled as the other is enabled.

| Port | Type | Range | Function |
|---|---|---|---|
| in0 to in7 | analog | 0.2 to 3.1 V | monitor inputs |
| out | analog | 0.2 to 3.1 V | common bus to the ADC |
| a0, a1, a2 | digital in | 1.2 V CMOS | binary address, a0 is the LSB; channel k is on when the address equals k and en is high |
| en | digital in | 1.2 V CMOS | high enables; with en low every switch is open, whatever the address |
| ibias | analog in | vss + Vgs | 2 uA reference current into the pin, from a source tied to vdd33 |
| vdd33 | supply | 3.135 to 3.465 V | switches, decoder, delays, drivers, shifter outputs |
| vdd12 | supply | 1.08 to 1.32 V | shifter input inverters; holds the enable off until vdd12 first comes up |
| vss | ground | 0 V | substrate and both domains |

vdd33 must come up before vdd12 and before any input or out rises above 0.3 V, and must go down after them. With vdd33 absent, every pMOS switch conducts from an input above about 0.6 V, and a source that drives out (such as a second multiplexer on the same ADC input) reaches every input the same way.

## Results

Every figure below comes from one run: `signoff run` on signoff/velsel.toml, signoff/velsel16d.toml, signoff/velsel_array.toml and signoff/velsel_macro.toml (signoff 1.6c) in `make check` (.ci/run) on a clean clone of commit b669f96, 2026-12-26 05:33 to 06:13 UTC, 39 minutes 58 seconds on 8 cores. Every configuration ends in SIGNOFF PASS. Every block is drawn into one macro (layout/velsel_macro.py around the switch array of layout/velsel_array.py), and every whole-circuit bench simulates the whole macro extracted with capacitance, with only the kit's buffers that drive the address and enable pins as SPICE netlists. Such figures say "extracted macro". The block benches (tg, bbmcell, lsen) keep their schematic leaves, and the model is fitted from the extracted array alone. Worst is over the five locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) unless the row names fewer. `signoff run` leaves every row at every corner in build/signoff/NAME/spec/table.md.

The run's time, by step and configuration (velsel16d's CI is held to about 12 minutes and CI as a whole to 40):

| Step | Time |
|---|---|
| Setup, netlists, GDS and LEF | 0.4 min |
| Tests (pytest, 357 tests) | 1.9 min |
| signoff/velsel.toml, rows and 4 faults | 21.7 min (1,027 s and 275 s) |
| signoff/velsel16d.toml, rows and 1 fault | 13.2 min (672 s and 120 s) |
| signoff/velsel_array.toml | 0.5 min |
| signoff/velsel_macro.toml | 2.2 min |

velsel16d's configuration took 13.2 minutes, over its budget of about 12, and CI took 39 minutes 58 seconds, within 40. signoff starts a configuration's benches in the order of its rows, and velsel16d's rows have since been ordered to start the gap, THD and Ron benches first, which leaves the short benches to fill the cores at the end. `signoff run signoff/velsel16d.toml -j 8` alone on a clean clone of commit 2ea0ad3, with that order, took 11.4 minutes (556 s for the rows and 127 s for the fault), 2026-12-26 06:15 to 06:26 UTC, with every figure equal to that of the CI run. The figures of every velsel row equal those of the runs of commits 4aa471c and c05748f row for row.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Function, each addressed input routed at tt (mux.sel_errors) | 0 | 0 | tt | extracted macro | met |
| Function at every corner (mux.sel_errors) | 0 | 0 | all | extracted macro | met |
| THD, 20 kHz, 2 Vpp at 1.65 V | at most -60 dBc | -70.9 dBc | ss_cold | extracted macro | met |
| Ron, 0.2 to 3.1 V | at most 150 Ohm | 23.3 Ohm, 26.4 Ohm with the drawn metal | ss_hot | extracted macro, plus layout/resistance.py | met |
| Ron flatness, 0.2 to 3.1 V | at most 40 Ohm | 9.95 Ohm | ss_cold | extracted macro | met |
| **Break-before-make gap** | at least 20 ns | 38.2 ns | ff_hot | extracted macro | met |
| Break-before-make gap, 20 mismatch samples | at least 20 ns | 37.7 ns | tt, sample 14 | extracted macro | met |
| Worst-pair crosstalk at 1 MHz | at most -60 dB | -71.9 dB | ss_hot | extracted macro | met |
| Settling to 0.01%, from the address edge | at most 200 ns | 112.3 ns | ss_hot | extracted macro | met |
| Quiescent current, both supplies, codes 5 and 0 | at most 30 uA | 2.0 uA | tt | extracted macro | met |
| Model THD against the transistors | within 3 dB | 0.05 dB | ff_hot | model against extracted macro | met |
| Logic bench failures, reset test | 0, 0 | 0, 0 | | RTL in Icarus | met |
| Flow violations, setup and hold slack | 0, at least 0 ns | 0, 7.03 ns, 0.63 ns | slow (setup), fast (hold) | stock OpenROAD flow | met |
| THD from the model at tt (stretch) | at most -72 dBc | -72.2 dBc | tt | model | met |
| Output-bus leakage at 125 C (stretch) | at most 5 nA | 4.07 nA | ff_cold and ff_hot at 125 C | extracted macro | met |
| Model THD at every corner (own row) | at most -60 dBc | -70.9 dBc | ss_cold | model | met |
| Channels conducting at once after vdd33 is up, allowed power-up (own row) | at most 1 | 1 | all | extracted macro | met |
| Channels conducting at once, address bits 15 ns apart (own row) | at most 1 | 1 | all | extracted macro | met |
| Gap with the address bits 15 ns apart (own row) | at least 20 ns | 51.4 ns | ss_hot | extracted macro | met |
| Closing delay of one delay cell (own row) | 30 to 60 ns | 39.9 to 42.5 ns | ff_hot, ss_cold | schematic | met |
| Closing delay at ff, 125 C, vdd33 3.135 V, 20 samples (own row) | 30 to 60 ns | 34.9 to 37.3 ns | ff_hot at 3.135 V | schematic | met |
| Current from vdd33 into a closed switch, 0.2 to 3.1 V (own row) | at most 1000 pA | 725 pA | ff_hot | schematic switch | met |
| Forward bias of any junction on a switch's well during address changes (own row) | at most 0.3 V | 0.258 V | ff_cold | extracted macro | met |
| Model's opening charge at 0.2 and 3.1 V against the transistors (own row) | within 25% | 3.2% | ss_hot | model against extracted array | met |
| Model's opening charge at 1.65 V against the transistors (own row) | within 0.1 pC | 0.021 pC | ff_hot | model against extracted array | met |
| Codes at which a channel conducts with en low (own row) | 0 | 0 | all | extracted macro | met |
| Opening delay from en falling, tOFF(EN) (own row) | at most 20 ns | 5.8 ns | ss_hot | extracted macro | met |
| tON(EN) less tOFF(EN), the gap between two muxes on one bus (own row) | at least 20 ns | 39.9 ns | ff_hot | extracted macro | met |
| Channels conducting at once while en and the address change together (own row) | at most 1 | 1 | all | extracted macro | met |
| Channels conducting after vdd33 is up, power-up with en low and a source on out at 0.2 V and 3.1 V (own row) | 0 | 0 | all | extracted macro | met |
| Leakage into out with en low at 125 C, 3.1 V across every open switch, both ways (own row) | at most 100 nA | 34.7 nA | ff_cold and ff_hot at 125 C | extracted macro | met |
| Static error on out from the open channels' leakage at 125 C, both ways (own row) | at most 0.29 mV | 0.032 mV | ff_cold and ff_hot at 125 C | extracted macro | met |
| Codes at which a channel conducts with ibias open, 10 us after each change (own row) | 0 | 0 | all | extracted macro | met |
| Largest conductance reached by a 10 ns address glitch (own row) | below 1% of on | 0.0009% | ff_hot | extracted macro | met |
| SystemVerilog model's bench failures, reset test (own rows) | 0, 0 | 0, 0 | | model in Icarus | met |
| Enable shifter's out over vdd33 while vdd33 ramps with vdd12 absent, 1 us and 1 ms, -40 and 125 C (own row) | at most 0.25 | 0.220 | ss_hot, 125 C | schematic | met |
| Enable shifter's highest out during those ramps (own row) | at most 0.3 V | 0.188 V | ss_hot, -40 C | schematic | met |
| vdd12 at which the held enable shifter lets go (own row) | at most 1.0 V | 0.817 V | ss_cold | schematic | met |
| Enable shifter's rising and falling delay (own rows) | at most 2 ns each | 1.08 ns, 0.59 ns | ss_hot | schematic | met |

Both power-up rows are judged after vdd33 is up. During the vdd33 ramp itself every channel conducts at once, which fails both (see the power-up paragraph below).

All seven planted faults are caught. In signoff/velsel.toml: each delay slice's end line jogged onto its en line in the delay band's layout script, so the array follows the undelayed enables (bbm_gap, through `make gds` in the copy); the decoder's address bits reversed (logic_bench); the pMOS switch of velsel_tg entered 10 times too narrow (model_thd, through `make netlists`); and the enable shifter's vdd12 hold removed, so the enable powers up as its latch leans (lsen_hold reads 1.0 at every corner, through `make netlists`). In signoff/velsel16d.toml: two predecoded lines exchanged in velsel16d's decoder (dec16_function reads 8 at every corner). In the drawn configurations: the ntap ring of the array's driver well tied to vss (the array's LVS, through `make gds`); and two decoder slices' rail taps exchanged (the macro's LVS, through `make gds`). signoff words every whole-circuit row "on the schematic", because the kit's pin buffers in the testbench are SPICE netlists, although the testbenches simulate the extracted macro. The flow's violation count leaves out 15 global density and coverage rules of the kit's KLayout deck, which judge a whole chip and are printed by the flow script on a line of their own.

Against the CI run of commit 8608338, before the enable, every row of the specification kept its margin within 10% but one. The gap fell from 39.3 to 38.2 ns (5.5% of its margin) and settling rose from 110.0 to 112.3 ns (2.6%), because the gate driver's gp pull-up went from 30 to 4 um. The output-bus leakage at 125 C (a stretch row) rose from 3.85 to 4.07 nA, 19% of its 1.15 nA margin, because the well tie went from 2 to 4 um and its off current flows from vdd33 through the closed channel into out. The same tie doubled the current from vdd33 into a closed switch (own row) from 363 to 725 pA. Both changes keep every junction on a switch's well within 0.3 V of forward bias: the opening edge had kicked each well 0.36 to 0.48 V above vdd33, which forward-biases the tie's drain in its vdd33 well and which the old row did not count (doc/design-notes.rst gives the three attempts). The flow's hold slack moved from 0.66 to 0.63 ns with en added to the decoder.

The drawn macro alone (signoff/velsel_macro.toml, kind analog) passes the kit's DRC with no error and matches spice/velsel.spice with its levels and leaves in LVS, which is what ties the SPICE top level to the netlist that every whole-circuit bench simulates:

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| Function of the macro alone at every corner (mux.sel_errors) | 0 | 0 | extracted macro | met |
| Area of the macro | at most 40,000 um2 | 29,788 um2 (234.0 x 127.3 um) | LVS | met |
| Distance from N+ outside NWell to a substrate tie (LU.b) | at most 20 um | 8.42 um | layout/rules.py on the GDS | met |
| Wide-metal spacing violations | 0 | 0 | layout/rules.py on the GDS | met |
| Spacing between separate NWells and their nBuLay | 0 violations | 0 | layout/rules.py on the GDS | met |

![Drawn macro](doc/velsel.png)

The macro holds the switch array at the top, the delay band (eight velsel_bbm with their MIM capacitors and mirror legs, velsel_bias at the left end, vbn between vss lines) below it, the decoder band (six address rails and the enb rail, ten inverters at the left end, and in each slice a nand3 with the nor2 that gates it by the enable) at the bottom, and the four level shifters at the left end, the enable's with its vdd12 hold on top. Channel k's decoder gate, delay cell, driver and switch sit in one 23.7 um column. a0 to a2, en, vdd12 and ibias enter on the left edge, in0 to in7 on the top edge and out on the right, and vdd33 and vss are strapped at both ends of the row, with one Metal3 pin each at the bottom right corner (the LEF's ports). The enable took no area: the shifter band grew upward beside the array, and the enb rail runs over the decoder's strap row.

Each channel's pMOS switch sits in an NWell of its own, held at vdd33 by a 4 um well tie while the channel is open and pulled to the input by a 1 um well follower while it is closed, so the pMOS carries its current without body effect. In the CI run of commit 2b746e5, before the macro was drawn, and against the last run with the switches in the common vdd33 well (commit 45eb77d), worst THD went from -64.3 to -70.9 dBc, flatness from 17.9 to 9.95 Ohm, Ron from 31.2 to 23.3 Ohm and the leakage at 125 C from 4.68 to 3.85 nA. It cost margin on three figures: the model's THD at tt went from -74.5 to -72.2 dBc against its -72 dBc stretch limit, almost all of it HD2 from the slope of Ron, which at tt now rises from 10.9 to 14.0 Ohm over the swing (tg bench); settling went from 111.9 to 112.8 ns; and one opening edge now leaves a step of +41 to +51 mV on a floating output, against -5.8 to +2.9 mV, since the pMOS's channel charge no longer cancels the nMOS's. The kit's DRC deck sees each switch's well and the driver's vdd33 well as one net, joined through the tie's diffusion, so it never applies NW.b1 or NBL.c between them, and layout/rules.py measures both.

The drawn array alone (signoff/velsel_array.toml, kind analog) passes the kit's DRC with no error, matches its schematic in LVS and meets the rows of its own:

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| Ron of each channel of the array, 0.2 to 3.1 V | at most 150 Ohm | 23.3 Ohm (ss_hot) | extracted array | met |
| Ron flatness of each channel of the array | at most 40 Ohm | 9.95 Ohm (ss_cold) | extracted array | met |
| Distance from N+ outside NWell to a substrate tie (LU.b) | at most 20 um | 2.71 um | layout/rules.py on the GDS | met |
| Wide-metal spacing violations | 0 | 0 | layout/rules.py on the GDS | met |
| Spacing between separate NWells and their nBuLay (NW.b1, NBL.c, NBL.d) | 0 violations | 0 | layout/rules.py on the GDS | met |
| Drawn metal from an input pin through its switch to out | at most 5 Ohm | 3.03 Ohm (in7) | layout/resistance.py on the GDS | met |
| Area of the array with its drivers | at most 30,000 um2 | 19,244 um2 (193.6 x 99.4 um) | LVS | met |

Extraction is capacitance only, so the metal resistance is never simulated. The Ron row above adds the worst path (3.03 Ohm) to the worst simulated Ron, which overstates it, because the two occur in different channels. signoff/pending lists no unmet row of signoff after this run. It holds the gate driver's miss at the fast, hot crossing, velsel16d's macro, which is not drawn yet, and the differential THD budget that velsel16d misses at the slow corners, and CI prints it.

![Drawn switch array](doc/velsel_array.png)

While vdd33 ramps from 0 V, every channel conducts for a moment, whatever en and the address, until the delay cells' capacitors have charged. Inputs and out held at different levels up to 0.3 V drive current into each other then, so hold them at one level until vdd33 is up. Once vdd33 is up, at most one channel conducts in the allowed order, and none with en held low, judged by channel conductance in the power-up bench. In the allowed order the largest current that an input source sinks is 4.1 uA (ss_cold), averaged over 20 ns while vdd33 ramps and every input is held at 0 V. The bench also runs the sequence that the operating rule forbids, vdd33 last with the inputs live. There all eight channels conduct and up to 1.21 mA flows between two sources (late_channels_max and late_cross_ua, printed only).

The crossings that no locked corner reaches (slow and cold at the highest vdd33, fast and hot at the lowest, and the passive corners against the transistors) are recorded in doc/crossings.rst, from `make crossings` on a clean clone of commit 65c720e (the same circuits and testbenches as commit 4aa471c), 2026-12-26 00:59 to 01:35 UTC. Two figures miss there. With en low and 3.1 V across every open switch, 131 to 159 nA flows into out at ff, 125 C and vdd33 = 3.135 V, where the open pMOS conducts below threshold, against the 100 nA row that holds at the locked corners (34.7 nA worst). The gate driver opens in 3.52 ns there, after its own 1.10 ns closing edge, because of the 4 um gp pull-up; the whole-circuit gap at that crossing stays 32.3 to 34.8 ns over 20 samples, and signoff/pending lists the miss. The enable shifter holds and switches at the slow, cold crossing (hold ratio 0.216, release at 0.84 V of vdd12), and the static error stays within 0.144 mV at the fast, hot crossing.

### Release

`signoff run --release` was last run on commit 8608338, before the enable, where each configuration ended in SIGNOFF PASS. It was not run on commits 4aa471c or b669f96, and never on signoff/velsel16d.toml. `signoff lock` in the working checkout reports LOCK PASS.

## Velsel16d

Velsel16d is the 16-channel differential version: 16 channels selected in pairs by a 4-bit address and en onto two buses, outp and outn. It is built from Velsel's leaves and four copies of Velsel's drawn switch array, channels 0 to 7 and 8 to 15 on each bus. A 4-to-16 decoder predecodes a1 a0 and a3 a2 into two sets of four lines, and one nand3 per channel takes one line of each set and the enable. Each channel's delay cell drives the two drivers of its pair, one in each bus's array, so both switches of a pair open and close together.

```
a0..a3 (1.2 V) --> velsel_ls x4 ---> velsel16d_dec (3.3 V) --> en0..en15 --> velsel_bbm x16 --> end0..end15
en (1.2 V) -----> velsel_lsen ------^                                        ^
ibias (2 uA) --> velsel_bias ------------------- vbn ---------------------------+

end0..end7  --> velsel_array (inp0..inp7)  --> outp     end0..end7  --> velsel_array (inn0..inn7)  --> outn
end8..end15 --> velsel_array (inp8..inp15) --> outp     end8..end15 --> velsel_array (inn8..inn15) --> outn
```

| Port | Type | Range | Function |
|---|---|---|---|
| inp0 to inp15, inn0 to inn15 | analog | 0.2 to 3.1 V | the two sides of each differential input |
| outp, outn | analog | 0.2 to 3.1 V | the two buses, each loaded by 10 kOhm in parallel with 5 pF |
| a0 to a3 | digital in | 1.2 V CMOS | binary address, a0 is the LSB; pair k is on when the address equals k and en is high |
| en | digital in | 1.2 V CMOS | high enables; with en low every switch is open |
| ibias, vdd33, vdd12, vss | as Velsel | | |

The top level (spice/velsel16d.spice) and its decoder (spice/velsel16d_dec.spice) are schematic. They carry the kit's cparasitic on their long lines as estimated wire loads for a 380 um row, scaled from the extracted Velsel macro: 110 fF on each predecoded line and on the enable rail, 167 fF on vbn and 18 fF on each end line. The four arrays are simulated extracted. The macro of velsel16d is not drawn yet.

### Results of velsel16d

Every figure below comes from signoff/velsel16d.toml in the CI run named under Results (commit b669f96). It ends in SIGNOFF PASS. The arrays are extracted with capacitance and the top level, decoder and leaves are schematic, so these figures say "extracted arrays". Worst is over the five corners unless the row names fewer.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Both sides of the addressed pair routed at every code, DC (route.sel_errors) | 0 | 0 | all | extracted arrays | met |
| Codes at which either bus leaves 0 V by more than 10 mV with en low, DC | 0 | 0 | all | extracted arrays | met |
| Differential THD, 20 kHz, each side 2 Vpp at 1.65 V in antiphase, pair 15 | at most -60 dBc | -74.0 dBc | ss_cold | extracted arrays | met |
| Ron of each side, 0.2 to 3.1 V | at most 150 Ohm | 23.4 Ohm | ss_hot | extracted arrays | met |
| Ron flatness of each side, 0.2 to 3.1 V | at most 40 Ohm | 10.0 Ohm | ss_cold | extracted arrays | met |
| Ron difference between the two switches of a pair, whole circuit | at most 1 Ohm | 0 Ohm | all | extracted arrays | met |
| Ron difference within a pair, 20 mismatch samples on two drawn arrays | at most 1 Ohm | 0.186 Ohm | tt, sample 1 | two extracted arrays alone | met |
| Break-before-make gap, both buses | at least 20 ns | 39.1 ns | ff_hot | extracted arrays | met |
| Settling of both buses to 0.01% | at most 200 ns | 123.4 ns | ss_hot | extracted arrays | met |
| Leakage of each bus at 125 C, every input at 3.1 V | at most 10 nA | 8.23 nA | ff_cold and ff_hot at 125 C | extracted arrays | met |
| Quiescent current, both supplies, codes 5 and 0 | at most 30 uA | 2.0 uA | tt | extracted arrays | met |
| Decoder steps with a wrong output, all 16 codes, en high and low | 0 | 0 | all | schematic decoder with its delay cells | met |
| Decoder delay into its delay cells | at most 8 ns | 2.60 ns | ss_hot | schematic decoder with its delay cells | met |
| Logic bench failures and reset test, WIDTH 4 | 0, 0 | 0, 0 | | RTL in Icarus | met |
| Flow violations, setup and hold slack, WIDTH 4 | 0, at least 0 ns | 0, 6.73 ns, 0.61 ns | slow (setup), fast (hold) | stock OpenROAD flow | met |

The planted fault of velsel16d, two predecoded lines exchanged in spice/velsel16d_dec.spice, is caught by the decoder bench (dec16_function reads 8 at every corner). The differential THD meets its limit but not the plan's -80 dBc budget at the slow corners, because HD2 cancels between the sides and HD3 does not (HD3 of the difference is -76.0 dBc at ss_hot and -74.2 dBc at ss_cold in this run, and HD2 below -217 dBc at every corner). signoff/pending lists this against the budget. The pair difference of the whole circuit is 0 by construction, since both sides are the same extracted array with the same stimulus and the extraction has no resistance. The mismatch row samples it on two drawn arrays alone.

Crosstalk, skew, power-up and the gap's 20 mismatch samples are Velsel's rows on the same leaves, so for velsel16d they are make targets outside CI, recorded with their commands and commits in doc/velsel16d-xtalk.rst and doc/velsel16d-timing.rst:

| Record | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Differential crosstalk at 1 MHz, worst pair (`make xtalk16d`, commit 443eec0) | at most -60 dB | -71.92 dB | ss_hot | extracted arrays | met |
| Gap with 20 mismatch samples, both buses (`make velsel16d-gap-mismatch`, commit ec3fc02) | at least 20 ns | 37.88 ns | tt, sample 11, outn | extracted arrays | met |
| Channels at once and gap, address bits and en up to 15 ns apart (`make velsel16d-skew`, commit ec3fc02) | at most 1, at least 20 ns | 1, 52.30 ns | ff_hot | extracted arrays | met |
| Channels at once after vdd33 is up in the allowed power-up, and with en low (`make velsel16d-powerup`, commit ec3fc02) | at most 1, 0 | 1, 0 | all | extracted arrays | met |

The settling bench steps the address once, from 7 to 8, so outp rises and outn falls in the same change. In the run of commit c05748f it also stepped back from 8 to 7, and the worst figure was 123.9 ns (ss_hot) against 123.4 ns now. Its Ron sweep steps by 50 mV, twice Velsel's step: the worst Ron and flatness read 23.39 and 10.01 Ohm here, and 23.33 and 9.95 Ohm with 25 mV steps in the run of commit c05748f.

## Views

| View | File | Made by | Checked by |
|---|---|---|---|
| Schematics | xschem/*.sch (leaf cells) | hand-drawn | netlisted by `make netlists`, every bench |
| SPICE | spice/velsel.spice, velsel_dec.spice, velsel_array.spice, and build/*.spice from the leaves | `make netlists` | the macro's LVS |
| GDS | build/gds/velsel.gds | `make gds` | the kit's DRC, LVS and layout/rules.py in signoff/velsel_macro.toml |
| LEF abstract | build/lef/velsel.lef | `make lef` (Magic `lef write -hide` from the GDS) | signoff's lef check and tests/test_lef.py, which places it in OpenROAD with the kit's technology LEF |
| Extracted netlist | build/extracted/velsel.spice | `make extract` | every whole-circuit bench simulates it |
| Python model | model/velsel_model.py | fitted at each corner by the model bench; `make model-records` | the model rows in signoff/velsel.toml |
| SystemVerilog model | rtl/velsel_model.sv, rtl/velsel_resolver.sv, rtl/velsel_model_params.svh | `make rtl-params` writes the parameters from the Python model's fit at tt | the model_rtl bench in Icarus (`signoff sim signoff/velsel.toml model_rtl`) |
| Datasheet | doc/datasheet.rst | hand-written from the CI run | |

The LEF abstract is 234.0 x 127.3 um, CLASS BLOCK, with every pin on the metal of its label: a0 to a2, en, ibias and vdd12 on Metal2 at the left edge, in0 to in7 on Metal2 at the top, out on Metal3 at the right, and vdd33 and vss as one Metal3 port each at the bottom right corner. All other metal is obstruction. The SystemVerilog model routes the addressed input after the closing delay and opens at once after the opening delay, never from two inputs at once, with Ron at tt from the Python model's fit and the delays of the CI run of commit 4aa471c (tOFF(EN) 3.4 ns, tON(EN) 44.4 ns, gap 39.8 ns at tt). Its output active is low during the gap and with en low, and velsel_resolver passes the active instance's value to the ADC's net and flags two active at once, since two real outputs cannot drive one net. The model ignores an en low pulse shorter than tOFF(EN), but the circuit opens the channel on such a pulse and closes it again only after its closing delay.

## Running it

Both commands install what they need (Debian packages and the Python packages in requirements.txt) on a fresh machine with the tools below, then build the netlists and the array's GDS.

```
make demo     # the whole circuit stepping through its eight addresses at tt; plot in build/demo/mux.png
make check    # what CI runs: netlists, GDS, the tests, signoff/pending, and signoff run on each configuration
```

These targets are run by hand and are not part of CI:

```
make gds          # draw the switch array, the three bands and the macro into build/gds, and print each channel's metal resistance
make lef          # the macro's LEF abstract from its GDS, with Magic, into build/lef
make extract      # the macro extracted with its wiring capacitance into build/extracted
make layout-png   # redraw doc/velsel_array.png and doc/velsel.png from the GDS
make crossings    # each block's shortest bench at the crossings that no locked corner reaches; writes doc/crossings.rst
make thd-long     # the THD bench against the 250 us record, at CORNER (default tt)
make flow         # the decoder through the stock OpenROAD flow into build/flow, with its violations and slack
make gap-temp     # the break-before-make gap from -40 to 125 C at the slow and fast process; writes doc/gap-temperature.rst
make curves       # Ron at the five corners and the settling waveform at tt; writes doc/curves.rst and its plots
make model-records CORNER=tt   # THD against amplitude and frequency, Ron against voltage and temperature, and the opening charge against input level
make hold-record               # the well's held level and the opening charge after 1 us and 100 us holds at 0.2 V and 125 C; writes doc/hold-record.rst
make caps         # the pin capacitances of the extracted macro at every corner
make rtl-params   # refit the model at tt and rewrite the SystemVerilog model's parameters
make xtalk16d     # velsel16d's differential crosstalk at the five corners; writes doc/velsel16d-xtalk.rst
make velsel16d-skew velsel16d-powerup velsel16d-gap-mismatch   # velsel16d's timing runs, recorded in doc/velsel16d-timing.rst
```

model-records and hold-record simulate the extracted array. Give them SIM_FLAGS=--schematic to simulate the array's schematic instead. Each record names the array that it used.

doc/mux_tt.png is a copy of the demo's plot, made by tools/plot_mux.py.

![Output stepping through the addresses at tt](doc/mux_tt.png)

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK in $PDK_ROOT (ihp-sg13g2) | device models, kit symbols, standard cells and KLayout PCells |
| xschem | leaf-cell schematics, netlisted headless by the Makefile |
| KLayout, with its Python module | the layout scripts, the rule script and the metal-resistance count |
| Magic and Netgen | extraction and LVS, run by signoff; Magic also writes the LEF abstract |
| ngspice 45 with the kit's OSDI models | every simulation |
| signoff | the project's sign-off; only SIGNOFF PASS on its last line is signed off |
| Python 3 with numpy, scipy, pytest, matplotlib, pillow and klayout | the switch model, measurements, layout checks, tests and plots |
| Icarus Verilog | the self-checking testbenches and reset tests of the decoder and of the SystemVerilog model |
| OpenROAD-flow-scripts in $FLOW_HOME, with Yosys and OpenROAD | the decoder through the kit's stock flow; OpenROAD also places the LEF abstract in a test |
| GNU make, patch | the build, and the planted faults |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: velsel_tg, velsel_drv, velsel_ls, velsel_lsen, velsel_nand3, velsel_nor2, velsel_inv, velsel_bias, velsel_bbm |
| spice/ | the decoder, the switch array and the top cell velsel, which the macro's LVS compares with its layout, and velsel16d's top cell and 4-to-16 decoder |
| rtl/ | the decoder's synthesisable SystemVerilog, and the real-number model of the whole mux with its resolver and generated parameters |
| flow/ | the script, configuration and constraints that take the decoder through the stock OpenROAD flow, and the OpenROAD script that places the LEF abstract |
| model/ | the Python model of the switch: Ron(V, T), distortion, settling, crosstalk and charge injection |
| layout/ | the layout scripts of the switch array, the delay band, the decoder band, the level shifters and the macro around them, their shared drawing helpers, the rule script (LU.b, wide-metal and well spacing), the metal-resistance count and the Magic script that writes the LEF |
| benches/ | ngspice testbenches, the shared rig, the measurements, the model bench and the Icarus testbenches; velsel16d's rig, testbenches and deck runner in benches/velsel16d |
| signoff/ | the sign-off configurations (velsel.toml for the whole circuit, velsel16d.toml for the 16-channel differential version, velsel_array.toml for the drawn array, velsel_macro.toml for the drawn macro), the locked limits and the pending list |
| tests/ | tests of the measurements and layout checks, the gap test case and the planted faults |
| tools/ | plots, the layout picture, the crossings run and the datasheet's sweeps |
| doc/ | the datasheet, design notes, design review and the generated records behind the datasheet |
