.. Made by ``make xtalk16d`` at commit 443eec052999; rerun it rather than editing this file.

Velsel16d crosstalk
===================

The differential crosstalk of velsel16d is taken at 1 MHz on the extracted arrays with the schematic top level, as an AC analysis for every selected pair against every other pair. The aggressor pair is driven with 1 V on its inp source and the same in antiphase on its inn source, every input sits at 1.65 V, and the two buses carry their 10 kOhm and 5 pF loads. The figure is (outp - outn) / 2 over the aggressor's 1 V, in dB, so it compares directly with the single-ended crosstalk of velsel. Each side's own coupling at the worst pair is listed for information. The limit is at most -60 dB, every corner.

The run was ``signoff sim signoff/velsel16d.toml xtalk --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/xtalk16d/xtalk -j 2``. You can repeat it and rewrite this page with ``make xtalk16d``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Selected pair
     - Aggressor pair
     - Differential (dB)
     - outp (dB)
     - outn (dB)
     - Result
   * - tt
     - 0
     - 1
     - -71.97
     - -71.97
     - -71.97
     - met
   * - ss_hot
     - 8
     - 9
     - -71.92
     - -71.92
     - -71.92
     - met
   * - ss_cold
     - 8
     - 9
     - -71.96
     - -71.96
     - -71.96
     - met
   * - ff_cold
     - 0
     - 1
     - -72.00
     - -72.00
     - -72.00
     - met
   * - ff_hot
     - 8
     - 9
     - -71.96
     - -71.96
     - -71.96
     - met
