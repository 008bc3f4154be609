Crossing corners
================

The five sign-off corners move supply, temperature and passives together with the
transistors. The slow corners run at 3.0 V with resistors and capacitors high, the fast ones
at 3.6 V with them low. The specification's ranges (3.0 to 3.6 V, 0 to 70 C) allow other
combinations, and the passives of a wafer need not follow its transistors. We therefore run
every bench once at seven crossings that the sign-off corners leave out. The runs are outside
CI and judge each figure against the same rows as the sign-off.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
     - Case
   * - ss_cold_caps_low
     - ss
     - 3.0
     - 0
     - low
     - slow and cold, with the passives against the transistors
   * - ss_hot_caps_low
     - ss
     - 3.0
     - 70
     - low
     - slow and hot, with the passives against the transistors
   * - ff_hot_3v0_caps_low
     - ff
     - 3.0
     - 70
     - low
     - fast and hot at the low supply
   * - ff_hot_3v0_caps_high
     - ff
     - 3.0
     - 70
     - high
     - fast and hot at the low supply, with the passives against the transistors
   * - ff_cold_caps_high
     - ff
     - 3.6
     - 0
     - high
     - fast and cold, with the passives against the transistors
   * - ss_hot_res_high_caps_low
     - ss
     - 3.0
     - 70
     - resistors high, capacitors low
     - slow and hot, with the capacitors against the resistors
   * - ff_hot_3v0_res_high_caps_low
     - ff
     - 3.0
     - 70
     - resistors high, capacitors low
     - fast and hot at the low supply, with the capacitors against the resistors

Poly resistors and MIM capacitors come from separate process steps, so the last two corners set
them apart. The first of them is also a corner of ``signoff/channel.toml``, where every row is
judged in CI, because it leaves ``x`` the least room. The corners are in
``signoff/crossings/crossings.toml``, which includes the locked limits and
lists the same cells and benches as ``signoff/channel.toml``. It sits below ``signoff/`` so
that ``make test`` does not run it.

Running
-------

From the project's root::

    make crossings

This runs the function, linearity, leakage, stability, startup and noise benches at each
crossing corner, two at a time, each as
``signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER --samples 0 --out build/crossings/BENCH_CORNER``.
It then writes every printed figure and every row's verdict into
``build/crossings/summary.txt`` and fails if a run left a figure of the table below missing.
A missed row does not fail the target, because the table records it. The table is made from
the summary by::

    .venv/bin/python bench/crossings.py table build/crossings/summary.txt

The run recorded here took 7 minutes 16 seconds on this machine.

Results
-------

The figures are from the drawn core, extracted with its capacitance, and the schematics of the
other blocks (transistor netlists with junction areas and the estimated wire loads between
blocks), by ``make crossings`` at commit afa7eab. Each figure that a row of the specification
judges is marked met or missed against that row's limit. The lowest point of ``x`` at full
scale has no row and shows the OTA's headroom.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pulse at 0.3 pC (mV)
     - Gain (V/pC)
     - INL (% FS)
     - Tail (% FS)
     - Rise (ns)
     - Leakage shift (%)
     - Lowest x (V)
     - ENC (e- rms)
     - Phase margin (deg)
     - Settling (ms)
   * - ss_cold_caps_low
     - 280.6 met
     - 0.929 met
     - 0.142 met
     - 0.0100 met
     - 60.2 met
     - 0.075 met
     - 1.021
     - 406.2 met
     - 69.3 met
     - 12.47 met
   * - ss_hot_caps_low
     - 273.2 met
     - 0.905 met
     - 0.128 met
     - 0.0147 met
     - 70.2 met
     - 0.075 met
     - 1.021
     - 446.3 met
     - 70.0 met
     - 12.20 met
   * - ff_hot_3v0_caps_low
     - 272.5 met
     - 0.902 met
     - 0.114 met
     - 0.0134 met
     - 68.0 met
     - 0.061 met
     - 1.022
     - 445.5 met
     - 69.8 met
     - 12.53 met
   * - ff_hot_3v0_caps_high
     - 233.7 met
     - 0.774 met
     - 0.096 met
     - 0.0133 met
     - 64.4 met
     - 0.028 met
     - 1.303
     - 395.0 met
     - 71.0 met
     - 12.76 met
   * - ff_cold_caps_high
     - 237.1 met
     - 0.786 met
     - 0.068 met
     - 0.0102 met
     - 53.1 met
     - 0.096 met
     - 1.775
     - 361.3 met
     - 69.9 met
     - 16.18 met
   * - ss_hot_res_high_caps_low
     - 286.6 met
     - 0.947 met
     - 0.184 met
     - 0.0143 met
     - 68.8 met
     - 0.121 met
     - 1.021
     - 395.1 met
     - 69.5 met
     - 12.15 met
   * - ff_hot_3v0_res_high_caps_low
     - 285.6 met
     - 0.945 met
     - 0.158 met
     - 0.0125 met
     - 66.8 met
     - 0.103 met
     - 1.023
     - 395.1 met
     - 69.4 met
     - 12.48 met

Every row holds at every crossing. The INL is largest at 3.0 V with the capacitors low, where
``x`` swings furthest and the OTA slews on the largest pulses (0.184% FS at
ss_hot_res_high_caps_low). The charge gain spans 0.774 to 0.947 V/pC. The ENC is largest at the
hot corners with the resistors low, 446.3 e- at ss_hot_caps_low, and with the core's units at
full shot noise the noise bench's estimate (``enc_full_shot_e``) reaches 471.7 e- at
ff_hot_3v0_caps_low.

``signoff sim`` judges every row at the corner it is given, the rows stated at the typical
corner alone included. The power row therefore reads 1.403 mW at ff_cold_caps_high (3.6 V)
against 1.3 mW, which the specification asks for at the typical corner only.

An earlier run on the first cut's circuit, with the same benches on the schematic, missed the
INL by far at 3.0 V with the capacitors low (1.63% FS at ss, 0 C), and a run on the first
version of the supply-shared ``ref`` missed it with the resistors high and the capacitors low
(0.448% FS at ss, 70 C). The design failure notes give the cause and the fix of each.

Run with the fast reset and the 41 uA load branch
-------------------------------------------------

The table above is from the circuits of afa7eab. ``make crossings`` was run again at commit
48824b5, whose circuits add the OTA's 41 uA load branch and the fast reset, with the core
extracted as before. The table could not be made from that summary, because four stability
runs gave no figure. The figures, from ``build/crossings/summary.txt`` of that run:

- INL is at most 0.141% FS (ff_hot_3v0_res_high_caps_low), the charge gain spans 0.760 to
  0.926 V/pC, the leakage gain shift is at most 0.094%, and start-up takes at most 24.9 ms.
  ``x`` falls no lower than 1.027 V at full scale.
- The enc row is missed at two crossings: 451.2 e- at ss_hot_caps_low and 450.2 e- at
  ff_hot_3v0_caps_low, against 450. It reads 363.4 to 409.7 e- at the other five. The 41 uA
  load branch raised the ENC at the hot corners with the resistors low by about 4 to 5 e-.
- The stability bench's operating point fell back to a transient one at ss_hot_caps_low,
  ff_hot_3v0_caps_low, ff_hot_3v0_caps_high and ff_hot_3v0_res_high_caps_low, so stability is
  not shown there. The stability deck wires the blocks itself and does not use the benches'
  whole rest-point nodesets. It reads 69.3 to 69.9 deg at the other three crossings.
- The power row, which the specification states at tt alone, reads 1.417 mW at
  ff_cold_caps_high (3.6 V).

Both misses stand in ``signoff/pending`` until they are mended.

