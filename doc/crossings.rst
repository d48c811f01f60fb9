.. Made by ``python3 tools/crossings.py --out build/crossings --record doc/crossings.rst`` at commit 65c720e67d1f; rerun it rather than editing this file.

Crossings
=========

The locked corners hold both supplies at the same end of their range, so no locked corner reaches
the three combinations below. Each is run here outside CI with the shortest bench of every block that
it bears on. Mismatch cases draw 20 samples with seed 0, as the sampled rows of signoff run do.
Every figure is shown with the limit that it is held to, failures too. You can rerun the cases and
this page with ``make crossings``, which keeps each case in its own folder under build/crossings/.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd33
     - vdd12
     - Temperature
     - Reached as
   * - Slow, cold, shifter worst
     - ss, res and cap wcs
     - 3.465 V
     - 1.08 V
     - -40 C
     - ss_cold with vdd33 moved to 3.465 V (its vdd12 is already 1.08 V)
   * - Fast, hot, low supply
     - ff, res and cap bcs
     - 3.135 V
     - 1.08 V
     - 125 C
     - ff_hot with vdd33 moved to 3.135 V, and vdd12 to 1.08 V in the gap and leakage benches only, because signoff refuses a condition that a deck does not use
   * - Passives against transistors
     - ss with res and cap bcs, ff with res and cap wcs
     - 3.3 V
     - 1.2 V
     - 27 C
     - ss_passive_fast and ff_passive_slow, which only signoff sim reads (the bipolar models follow the MOS process)

vdd12 feeds only the shifters' input inverters and the address buffers, so the delay cell,
driver and switch benches have no 1.2 V domain and run at the corner's own vdd12.

Slow, cold, shifter worst
-------------------------

Commands, each from the project's root::

   signoff sim signoff/velsel.toml ls --corner ss_cold --at vdd=3.465 --samples 0 --out build/crossings/slow-cold-ss_cold-ls -j 2
   signoff sim signoff/velsel.toml lsen --corner ss_cold --at vdd=3.465 --samples 0 --out build/crossings/slow-cold-ss_cold-lsen -j 2
   signoff sim signoff/velsel.toml dec --corner ss_cold --at vdd=3.465 --samples 0 --out build/crossings/slow-cold-ss_cold-dec -j 2
   signoff sim signoff/velsel.toml bbmcell --corner ss_cold --at vdd=3.465 --samples 0 --out build/crossings/slow-cold-ss_cold-bbmcell -j 2
   signoff sim signoff/velsel.toml dec --corner ss_cold --at vdd=3.465 --samples 20 --seed 0 --out build/crossings/slow-cold-ss_cold-dec-20samples -j 2

.. list-table::
   :header-rows: 1

   * - Block
     - Run
     - Figure
     - Value, or lowest to highest
     - Sigma
     - Limit
     - Result
   * - ls (level shifter)
     - ss_cold, nominal
     - tpd_rise_ns
     - 1.0486
     -
     - none
     - recorded
   * - ls (level shifter)
     - ss_cold, nominal
     - tpd_fall_ns
     - 0.33639
     -
     - none
     - recorded
   * - ls (level shifter)
     - ss_cold, nominal
     - out_high_v
     - 3.465
     -
     - within 10% of vdd33 (3.119 to 3.811)
     - met
   * - ls (level shifter)
     - ss_cold, nominal
     - out_low_v
     - 2.0986e-12
     -
     - 0 V within 10% of vdd33 (-0.347 to 0.347)
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - hold_out_rel
     - 0.21535 to 0.216
     -
     - at most 0.25
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - hold_out_max_v
     - 0.13021 to 0.18868
     -
     - at most 0.3
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - release_vdd12_v
     - 0.83728
     -
     - at most 1
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - tpd_rise_ns
     - 0.74456
     -
     - at most 2
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - tpd_fall_ns
     - 0.50057
     -
     - at most 2
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - hold_out_rel
     - 0.0039399 to 0.21974
     -
     - at most 0.25
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - hold_out_max_v
     - 0.041567 to 0.13365
     -
     - at most 0.3
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - release_vdd12_v
     - 0.76517
     -
     - at most 1
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - tpd_rise_ns
     - 1.0326
     -
     - at most 2
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - tpd_fall_ns
     - 0.65712
     -
     - at most 2
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - hold_out_rel
     - 0.21535 to 0.216
     -
     - at most 0.25
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - hold_out_max_v
     - 0.13021 to 0.18868
     -
     - at most 0.3
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - release_vdd12_v
     - 0.83728
     -
     - at most 1
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - tpd_rise_ns
     - 0.74456
     -
     - at most 2
     - met
   * - lsen (enable shifter)
     - ss_cold, nominal
     - tpd_fall_ns
     - 0.50057
     -
     - at most 2
     - met
   * - dec (shifters and decoder)
     - ss_cold, nominal
     - errors
     - 0
     -
     - 0
     - met
   * - dec (shifters and decoder)
     - ss_cold, nominal
     - tpd_ns
     - 1.5807
     -
     - none
     - recorded
   * - dec (shifters and decoder)
     - ss_cold, nominal
     - overlap_ns
     - 0.111
     -
     - none
     - recorded
   * - dec (shifters and decoder)
     - ss_cold, nominal
     - pu_enabled
     - 0
     -
     - at most 1
     - met
   * - dec (shifters and decoder)
     - ss_cold, nominal
     - pu_code
     - 7
     -
     - none
     - recorded
   * - bbmcell (delay cell)
     - ss_cold, nominal
     - t_close_ns
     - 46.874
     -
     - 30 to 60
     - met
   * - bbmcell (delay cell)
     - ss_cold, nominal
     - t_open_ns
     - 0.68301
     -
     - none
     - recorded
   * - bbmcell (delay cell)
     - ss_cold, nominal
     - t_reclose_ns
     - 46.816
     -
     - none
     - recorded
   * - bbmcell (delay cell)
     - ss_cold, nominal
     - glitch_v
     - 5.8137e-05
     -
     - below 0.3
     - met
   * - bbmcell (delay cell)
     - ss_cold, nominal
     - iq_ua
     - 0.00011127
     -
     - none
     - recorded
   * - dec (shifters and decoder)
     - ss_cold, 20 samples
     - errors
     - 0
     - 0
     - 0
     - met
   * - dec (shifters and decoder)
     - ss_cold, 20 samples
     - tpd_ns
     - 1.5545 to 1.6018
     - 0.0124
     - none
     - recorded
   * - dec (shifters and decoder)
     - ss_cold, 20 samples
     - overlap_ns
     - 0.1053 to 0.1266
     - 0.00526
     - none
     - recorded
   * - dec (shifters and decoder)
     - ss_cold, 20 samples
     - pu_enabled
     - 0
     - 0
     - at most 1
     - met
   * - dec (shifters and decoder)
     - ss_cold, 20 samples
     - pu_code
     - 7
     - 0
     - none
     - recorded

Fast, hot, low supply
---------------------

Commands, each from the project's root::

   signoff sim signoff/velsel.toml bbmcell --corner ff_hot --at vdd=3.135 --samples 20 --seed 0 --out build/crossings/fast-hot-ff_hot-bbmcell-20samples -j 2
   signoff sim signoff/velsel.toml bbm --corner ff_hot --at vdd=3.135 --at vdd12=1.08 --samples 20 --seed 0 --out build/crossings/fast-hot-ff_hot-bbm-20samples -j 2
   signoff sim signoff/velsel.toml drv --corner ff_hot --at vdd=3.135 --samples 0 --out build/crossings/fast-hot-ff_hot-drv -j 2
   signoff sim signoff/velsel.toml tg --corner ff_hot --at vdd=3.135 --samples 0 --out build/crossings/fast-hot-ff_hot-tg -j 2
   signoff sim signoff/velsel.toml leak --corner ff_hot --at vdd=3.135 --at vdd12=1.08 --at temp=125 --samples 0 --out build/crossings/fast-hot-ff_hot-leak -j 2

.. list-table::
   :header-rows: 1

   * - Block
     - Run
     - Figure
     - Value, or lowest to highest
     - Sigma
     - Limit
     - Result
   * - bbmcell (delay cell)
     - ff_hot, nominal
     - t_close_ns
     - 36.231
     -
     - 30 to 60
     - met
   * - bbmcell (delay cell)
     - ff_hot, nominal
     - t_open_ns
     - 0.74433
     -
     - none
     - recorded
   * - bbmcell (delay cell)
     - ff_hot, nominal
     - t_reclose_ns
     - 36.203
     -
     - none
     - recorded
   * - bbmcell (delay cell)
     - ff_hot, nominal
     - glitch_v
     - 0.00010435
     -
     - below 0.3
     - met
   * - bbmcell (delay cell)
     - ff_hot, nominal
     - iq_ua
     - 0.010581
     -
     - none
     - recorded
   * - bbmcell (delay cell)
     - ff_hot, 20 samples
     - t_close_ns
     - 34.912 to 37.283
     - 0.615
     - 30 to 60
     - met
   * - bbmcell (delay cell)
     - ff_hot, 20 samples
     - t_open_ns
     - 0.73243 to 0.75714
     - 0.00673
     - none
     - recorded
   * - bbmcell (delay cell)
     - ff_hot, 20 samples
     - t_reclose_ns
     - 34.886 to 37.254
     - 0.614
     - none
     - recorded
   * - bbmcell (delay cell)
     - ff_hot, 20 samples
     - glitch_v
     - 9.9174e-05 to 0.00011134
     - 2.72e-06
     - below 0.3
     - met
   * - bbmcell (delay cell)
     - ff_hot, 20 samples
     - iq_ua
     - 0.010407 to 0.011142
     - 0.000219
     - none
     - recorded
   * - bbm (whole circuit, gap)
     - ff_hot, nominal
     - gap_ns
     - 33.707
     -
     - at least 20
     - met
   * - bbm (whole circuit, gap)
     - ff_hot, 20 samples
     - gap_ns
     - 32.28 to 34.81
     - 0.671
     - at least 20
     - met
   * - drv (gate driver)
     - ff_hot, nominal
     - t_open_ns
     - 3.5156
     -
     - below t_close_ns, and at most 5
     - missed
   * - drv (gate driver)
     - ff_hot, nominal
     - t_close_ns
     - 1.0978
     -
     - at most 5
     - met
   * - drv (gate driver)
     - ff_hot, nominal
     - skew_ns
     - 1.4789
     -
     - none
     - recorded
   * - tg (switch)
     - ff_hot, nominal
     - ron_max_ohm
     - 15.964
     -
     - at most 150
     - met
   * - tg (switch)
     - ff_hot, nominal
     - ron_flat_ohm
     - 3.2344
     -
     - at most 40
     - met
   * - tg (switch)
     - ff_hot, nominal
     - ron_mid_ohm
     - 13.716
     -
     - none
     - recorded
   * - tg (switch)
     - ff_hot, nominal
     - ron_end_ohm
     - 13.161
     -
     - none
     - recorded
   * - tg (switch)
     - ff_hot, nominal
     - hd2_slope_ohm_per_v
     - -0.41266
     -
     - none
     - recorded
   * - tg (switch)
     - ff_hot, nominal
     - c_off_ff
     - 0.069195
     -
     - none
     - recorded
   * - tg (switch)
     - ff_hot, nominal
     - c_drain_ff
     - 183.08
     -
     - none
     - recorded
   * - tg (switch)
     - ff_hot, nominal
     - thd_dbc
     - -77.704
     -
     - at most -60
     - met
   * - tg (switch)
     - ff_hot, nominal
     - hd2_dbc
     - -81.311
     -
     - none
     - recorded
   * - tg (switch)
     - ff_hot, nominal
     - hd3_dbc
     - -83.918
     -
     - none
     - recorded
   * - leak (whole circuit, leakage at 125 C)
     - ff_hot, nominal
     - leak_na
     - 0.76691
     -
     - at most 5
     - met
   * - leak (whole circuit, leakage at 125 C)
     - ff_hot, nominal
     - off_leak_na
     - 130.62 to 159.02
     -
     - at most 100
     - missed
   * - leak (whole circuit, leakage at 125 C)
     - ff_hot, nominal
     - error_mv
     - 0.11762 to 0.14417
     -
     - at most 0.29
     - met

Passives against transistors
----------------------------

Commands, each from the project's root::

   signoff sim benches/crossings.toml bbmcell --corner ss_passive_fast --samples 0 --out build/crossings/passives-ss_passive_fast-bbmcell -j 2
   signoff sim benches/crossings.toml bbmcell --corner ff_passive_slow --samples 0 --out build/crossings/passives-ff_passive_slow-bbmcell -j 2
   signoff sim benches/crossings.toml tg --corner ss_passive_fast --samples 0 --out build/crossings/passives-ss_passive_fast-tg -j 2
   signoff sim benches/crossings.toml tg --corner ff_passive_slow --samples 0 --out build/crossings/passives-ff_passive_slow-tg -j 2

.. list-table::
   :header-rows: 1

   * - Block
     - Run
     - Figure
     - Value, or lowest to highest
     - Sigma
     - Limit
     - Result
   * - bbmcell (delay cell)
     - ss_passive_fast, nominal
     - t_close_ns
     - 38.151
     -
     - 30 to 60
     - met
   * - bbmcell (delay cell)
     - ss_passive_fast, nominal
     - t_open_ns
     - 0.75344
     -
     - none
     - recorded
   * - bbmcell (delay cell)
     - ss_passive_fast, nominal
     - t_reclose_ns
     - 38.09
     -
     - none
     - recorded
   * - bbmcell (delay cell)
     - ss_passive_fast, nominal
     - glitch_v
     - 9.4889e-05
     -
     - below 0.3
     - met
   * - bbmcell (delay cell)
     - ss_passive_fast, nominal
     - iq_ua
     - 0.00013259
     -
     - none
     - recorded
   * - bbmcell (delay cell)
     - ff_passive_slow, nominal
     - t_close_ns
     - 44.51
     -
     - 30 to 60
     - met
   * - bbmcell (delay cell)
     - ff_passive_slow, nominal
     - t_open_ns
     - 0.6142
     -
     - none
     - recorded
   * - bbmcell (delay cell)
     - ff_passive_slow, nominal
     - t_reclose_ns
     - 44.468
     -
     - none
     - recorded
   * - bbmcell (delay cell)
     - ff_passive_slow, nominal
     - glitch_v
     - 7.1082e-05
     -
     - below 0.3
     - met
   * - bbmcell (delay cell)
     - ff_passive_slow, nominal
     - iq_ua
     - 0.00030108
     -
     - none
     - recorded
   * - tg (switch)
     - ss_passive_fast, nominal
     - ron_max_ohm
     - 19.348
     -
     - at most 150
     - met
   * - tg (switch)
     - ss_passive_fast, nominal
     - ron_flat_ohm
     - 9.0814
     -
     - at most 40
     - met
   * - tg (switch)
     - ss_passive_fast, nominal
     - ron_mid_ohm
     - 13.172
     -
     - none
     - recorded
   * - tg (switch)
     - ss_passive_fast, nominal
     - ron_end_ohm
     - 17.186
     -
     - none
     - recorded
   * - tg (switch)
     - ss_passive_fast, nominal
     - hd2_slope_ohm_per_v
     - 4.0037
     -
     - none
     - recorded
   * - tg (switch)
     - ss_passive_fast, nominal
     - c_off_ff
     - 0.085703
     -
     - none
     - recorded
   * - tg (switch)
     - ss_passive_fast, nominal
     - c_drain_ff
     - 185.66
     -
     - none
     - recorded
   * - tg (switch)
     - ss_passive_fast, nominal
     - thd_dbc
     - -69.054
     -
     - at most -60
     - met
   * - tg (switch)
     - ss_passive_fast, nominal
     - hd2_dbc
     - -69.979
     -
     - none
     - recorded
   * - tg (switch)
     - ss_passive_fast, nominal
     - hd3_dbc
     - -84.896
     -
     - none
     - recorded
   * - tg (switch)
     - ff_passive_slow, nominal
     - ron_max_ohm
     - 12.815
     -
     - at most 150
     - met
   * - tg (switch)
     - ff_passive_slow, nominal
     - ron_flat_ohm
     - 3.8304
     -
     - at most 40
     - met
   * - tg (switch)
     - ff_passive_slow, nominal
     - ron_mid_ohm
     - 9.9363
     -
     - none
     - recorded
   * - tg (switch)
     - ff_passive_slow, nominal
     - ron_end_ohm
     - 11.021
     -
     - none
     - recorded
   * - tg (switch)
     - ff_passive_slow, nominal
     - hd2_slope_ohm_per_v
     - 1.5641
     -
     - none
     - recorded
   * - tg (switch)
     - ff_passive_slow, nominal
     - c_off_ff
     - 0.053572
     -
     - none
     - recorded
   * - tg (switch)
     - ff_passive_slow, nominal
     - c_drain_ff
     - 180.39
     -
     - none
     - recorded
   * - tg (switch)
     - ff_passive_slow, nominal
     - thd_dbc
     - -74.985
     -
     - at most -60
     - met
   * - tg (switch)
     - ff_passive_slow, nominal
     - hd2_dbc
     - -75.323
     -
     - none
     - recorded
   * - tg (switch)
     - ff_passive_slow, nominal
     - hd3_dbc
     - -113.25
     -
     - none
     - recorded

Misses
------

These figures missed their limit or gave no value:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Block
     - Run
     - Figure
   * - Fast, hot, low supply
     - drv (gate driver)
     - ff_hot, nominal
     - t_open_ns
   * - Fast, hot, low supply
     - leak (whole circuit, leakage at 125 C)
     - ff_hot, nominal
     - off_leak_na
