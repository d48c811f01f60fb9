# Velsel

Velsel is an 8-to-1 analog monitor multiplexer for an optical-link transceiver on IHP SG13G2. It routes laser-bias, photodiode and supply-monitor voltages from 0.2 to 3.1 V to the housekeeping ADC. A plain transmission-gate mux briefly joins two sources when the address changes, because the new switch closes before the old one has opened. Velsel uses break-before-make gate timing instead: the switch being left opens at once, and the new one closes only after a delay set by a 2 uA bias current, so two delicate sources are never shorted. Nothing is trimmed.

## Block diagram

```
a0..a2 (1.2 V) --> velsel_ls x3 --> velsel_dec (3.3 V) --> en0..en7 --> velsel_bbm x8 --> end0..end7
                                                                          ^
ibias (2 uA) --> velsel_bias ---------------- vbn ------------------------+

end0..end7 --> velsel_drv x8 --> gn, gp --> velsel_tg x8 --> out (one shared bus)
                                            in0..in7 ---^
```

The address is shifted to 3.3 V before it is decoded. Each shifter latches to full rails even while vdd12 is absent, and the decoder derives both polarities of each bit from the shifter's one output, so exactly one enable is high whatever state the shifters hold. Each velsel_bbm delays only the rising edge of its enable, by a current-starved stage mirrored from vbn.

| Port | Type | Range | Function |
|---|---|---|---|
| in0 to in7 | analog | 0.2 to 3.1 V | monitor inputs |
| out | analog | 0.2 to 3.1 V | common bus to the ADC |
| a0, a1, a2 | digital in | 1.2 V CMOS | binary address, a0 is the LSB; channel k is on when the address equals k |
| ibias | analog in | vss + Vgs | 2 uA reference current sunk into the IP |
| vdd33 | supply | 3.135 to 3.465 V | switches, decoder, delays, drivers, shifter outputs |
| vdd12 | supply | 1.08 to 1.32 V | shifter input inverters |
| vss | ground | 0 V | substrate and both domains |

vdd33 must come up before vdd12 and before any input rises above 0.3 V, and must go down after them. With vdd33 absent, every pMOS switch conducts from an input above about 0.6 V.

## Results

RESULTS

## Running it

Both commands install what they need (Debian packages and the Python packages in requirements.txt) on a fresh machine with the tools below, then build the netlists.

```
make demo     # the whole circuit stepping through its eight addresses at tt; plot in build/demo/mux.png
make check    # what CI runs: netlists, the tests, signoff/pending, and signoff run on each configuration
```

doc/mux_tt.png is a copy of the demo's plot, made by tools/plot_mux.py.

![Output stepping through the addresses at tt](doc/mux_tt.png)

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK in $PDK_ROOT (ihp-sg13g2) | device models, kit symbols and standard cells |
| xschem | leaf-cell schematics, netlisted headless by the Makefile |
| ngspice 45 with the kit's OSDI models | every simulation |
| signoff | the project's sign-off; only SIGNOFF PASS on its last line is signed off |
| Python 3 with numpy, pytest and matplotlib | measurements, tests and plots |
| GNU make, patch | the build, and the planted faults |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: velsel_tg, velsel_drv, velsel_ls, velsel_nand3, velsel_inv, velsel_bias, velsel_bbm |
| spice/ | the decoder, the switch array and the top cell velsel |
| benches/ | ngspice testbenches, the shared rig, and the measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements, the gap test case and the planted fault |
| doc/ | design notes and the design review |
