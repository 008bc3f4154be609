Crossing corners
================

The five sign-off corners move supply, temperature and passives together with the
transistors. The slow corners run at 3.0 V with resistors and capacitors high, the fast ones
at 3.6 V with them low. The specification's ranges (3.0 to 3.6 V, 0 to 70 C) allow other
combinations, and the passives of a wafer need not follow its transistors. We therefore run
every bench once at eleven crossings that the sign-off corners leave out. The runs are outside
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
   * - ss_hot_res_low_caps_high
     - ss
     - 3.0
     - 70
     - resistors low, capacitors high
     - slow and hot, with the resistors against the capacitors the other way
   * - ff_hot_res_low_caps_high
     - ff
     - 3.6
     - 70
     - resistors low, capacitors high
     - fast and hot, the lowest charge gain
   * - ss_cold_res_high_caps_low
     - ss
     - 3.0
     - 0
     - resistors high, capacitors low
     - slow and cold, with the capacitors against the resistors
   * - ff_cold_res_high_caps_low
     - ff
     - 3.6
     - 0
     - resistors high, capacitors low
     - fast and cold, the highest charge gain

Poly resistors and MIM capacitors come from separate process steps, so the last six corners set
them apart. ss_hot_res_high_caps_low is also a corner of ``signoff/channel.toml``, because it
leaves ``x`` the least room, and so is ss_hot_caps_low, the crossing with the least ENC margin.
Every row is judged at both in CI. The corners are in ``signoff/crossings/crossings.toml``,
which includes the locked limits and lists the same cells and benches as
``signoff/channel.toml`` with the project's own rows other_sign, other_sign_leakage and
fast_reset_slope. It sits below ``signoff/`` so that ``make test`` does not run it.

Running
-------

From the project's root::

    make crossings

This runs the startup, linearity, fast_reset, leakage, other_sign, stability, noise and
function benches at each crossing corner, three at a time, each as
``signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER --samples 0 --out build/crossings/BENCH_CORNER``.
It then writes every printed figure and every row's verdict into
``build/crossings/summary.txt`` and fails if a run left a figure of the tables below missing.
A missed row does not fail the target, because the table records it. The tables are made from
the summary by::

    .venv/bin/python bench/crossings.py table build/crossings/summary.txt
    .venv/bin/python bench/crossings.py shares build/crossings/summary.txt

The run recorded here took 14 minutes 9 seconds on three of this machine's eight cores, while
a CI run on two cores and ``make input_drop`` and a schematic run on three others shared the
machine. The supply bench is not among the crossing benches; the noise bench prints
``enc_supplies_e`` there, at most 449.8 e- (ss_hot_caps_low).

Results
-------

The figures are from the drawn core, extracted with its capacitance, and the schematics of the
other blocks (transistor netlists with junction areas and the estimated wire loads between
blocks), by ``make crossings`` at commit 7658f67. Each figure that a row of the specification
or of the project judges is marked met or missed against that row's limit. The lowest point of
``x`` at full scale has no row and shows the OTA's headroom. Every deck started from the
channel's whole rest point (``bench/nodeset.spice``, and ``bench/nodeset_leaves.spice`` for the
stability deck).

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
     - Other sign (%)
     - Other sign at -0.5 nA (%)
     - Time over threshold INL (%)
     - Time over threshold slope (us/pC)
   * - ss_cold_caps_low
     - 275.3 met
     - 0.915 met
     - 0.104 met
     - 0.0113 met
     - 67.1 met
     - 0.061 met
     - 1.026
     - 406.2 met
     - 73.2 met
     - 14.90 met
     - 0.60 met
     - 0.58 met
     - 0.004 met
     - 10.59 met
   * - ss_hot_caps_low
     - 267.3 met
     - 0.889 met
     - 0.114 met
     - 0.0160 met
     - 78.2 met
     - 0.046 met
     - 1.029
     - 447.9 met
     - 72.6 met
     - 20.69 met
     - 0.13 met
     - 0.46 met
     - 0.003 met
     - 10.02 met
   * - ff_hot_3v0_caps_low
     - 267.4 met
     - 0.889 met
     - 0.112 met
     - 0.0200 met
     - 76.8 met
     - 0.064 met
     - 1.031
     - 447.1 met
     - 72.4 met
     - 24.96 met
     - 0.12 met
     - 0.45 met
     - 0.002 met
     - 9.18 met
   * - ff_hot_3v0_caps_high
     - 228.1 met
     - 0.760 met
     - 0.039 met
     - 0.0238 met
     - 74.3 met
     - 0.028 met
     - 1.306
     - 396.5 met
     - 73.5 met
     - 14.10 met
     - 0.08 met
     - 0.05 met
     - 0.004 met
     - 9.18 met
   * - ff_cold_caps_high
     - 231.5 met
     - 0.773 met
     - 0.030 met
     - 0.0365 met
     - 61.8 met
     - 0.068 met
     - 1.777
     - 361.4 met
     - 74.1 met
     - 16.39 met
     - 0.31 met
     - 0.33 met
     - 0.008 met
     - 8.99 met
   * - ss_hot_res_high_caps_low
     - 278.8 met
     - 0.928 met
     - 0.118 met
     - 0.0249 met
     - 78.8 met
     - 0.130 met
     - 1.027
     - 397.2 met
     - 71.7 met
     - 17.58 met
     - 0.20 met
     - 0.66 met
     - 0.009 met
     - 10.03 met
   * - ff_hot_3v0_res_high_caps_low
     - 278.8 met
     - 0.928 met
     - 0.125 met
     - 0.0297 met
     - 76.8 met
     - 0.085 met
     - 1.028
     - 397.1 met
     - 71.4 met
     - 20.71 met
     - 0.25 met
     - 0.63 met
     - 0.008 met
     - 9.19 met
   * - ss_hot_res_low_caps_high
     - 220.5 met
     - 0.734 met
     - 0.063 met
     - 0.0138 met
     - 75.7 met
     - 0.061 met
     - 1.306
     - 446.6 met
     - 74.7 met
     - 12.49 met
     - 0.28 met
     - 0.23 met
     - 0.001 met
     - 10.02 met
   * - ff_hot_res_low_caps_high
     - 219.5 met
     - 0.733 met
     - 0.027 met
     - 0.0484 met
     - 71.9 met
     - 0.026 met
     - 1.777
     - 445.0 met
     - 74.6 met
     - 23.48 met
     - 0.15 met
     - 0.25 met
     - 0.001 met
     - 8.74 met
   * - ss_cold_res_high_caps_low
     - 284.7 met
     - 0.947 met
     - 0.123 met
     - 0.0112 met
     - 68.2 met
     - 0.019 met
     - 1.025
     - 361.1 met
     - 72.2 met
     - 13.01 met
     - 0.38 met
     - 0.44 met
     - 0.016 met
     - 10.60 met
   * - ff_cold_res_high_caps_low
     - 284.0 met
     - 0.949 met
     - 0.029 met
     - 0.0416 met
     - 63.9 met
     - 0.081 met
     - 1.497
     - 361.7 met
     - 72.1 met
     - 18.81 met
     - 0.18 met
     - 0.38 met
     - 0.007 met
     - 9.01 met

Every row holds at every crossing, stability included. The power row, which the specification
states at tt alone and ``signoff sim`` judges at every corner it is given, reads 1.425 mW at
the crossings at 3.6 V and 0 C and 1.470 mW at ff_hot_res_low_caps_high, against 1.3.

The ENC is largest at 70 C with the resistors low, where R0 is lowest and hottest: 447.9 e- at
ss_hot_caps_low, 447.1 e- at ff_hot_3v0_caps_low and 446.6 e- at ss_hot_res_low_caps_high. The
shares of the noise bench, in e- rms, with ``enc_full_shot_e`` in the last column (every pair,
tail and source unit of the core at its full shot noise):

.. list-table::
   :header-rows: 1

   * - Corner
     - R0
     - Core
     - Input device and folding sink
     - Rest of the OTA
     - Follower
     - vload buffer
     - Bias lines
     - Fast reset
     - enc
     - Full shot noise
   * - ss_cold_caps_low
     - 357.9
     - 157.7
     - 73.4
     - 45.7
     - 53.5
     - 39.9
     - 11.7
     - 0.0
     - 406.2
     - 437.2
   * - ss_hot_caps_low
     - 394.9
     - 167.1
     - 86.6
     - 60.2
     - 60.4
     - 43.9
     - 9.7
     - 0.0
     - 447.9
     - 472.7
   * - ff_hot_3v0_caps_low
     - 391.8
     - 171.9
     - 88.2
     - 60.2
     - 59.8
     - 42.3
     - 7.5
     - 0.0
     - 447.1
     - 473.3
   * - ff_hot_3v0_caps_high
     - 337.1
     - 171.8
     - 88.0
     - 51.9
     - 48.9
     - 34.3
     - 5.5
     - 0.0
     - 396.5
     - 425.7
   * - ff_cold_caps_high
     - 305.8
     - 165.9
     - 74.4
     - 38.8
     - 42.0
     - 27.1
     - 6.7
     - 0.0
     - 361.4
     - 399.1
   * - ss_hot_res_high_caps_low
     - 340.7
     - 167.0
     - 85.9
     - 52.3
     - 47.9
     - 36.4
     - 8.2
     - 0.0
     - 397.2
     - 425.0
   * - ff_hot_3v0_res_high_caps_low
     - 338.0
     - 171.9
     - 87.4
     - 52.3
     - 47.4
     - 35.0
     - 6.4
     - 0.0
     - 397.1
     - 426.3
   * - ss_hot_res_low_caps_high
     - 393.4
     - 167.0
     - 87.3
     - 59.4
     - 61.5
     - 42.8
     - 8.2
     - 0.0
     - 446.6
     - 471.5
   * - ff_hot_res_low_caps_high
     - 389.8
     - 174.0
     - 87.8
     - 56.4
     - 58.9
     - 37.4
     - 6.3
     - 0.0
     - 445.0
     - 471.8
   * - ss_cold_res_high_caps_low
     - 309.1
     - 157.7
     - 73.0
     - 40.9
     - 42.3
     - 32.6
     - 10.0
     - 0.0
     - 361.1
     - 395.6
   * - ff_cold_res_high_caps_low
     - 306.3
     - 165.9
     - 73.8
     - 39.0
     - 40.8
     - 28.2
     - 7.8
     - 0.0
     - 361.7
     - 399.5

R0 and the core, which the specification's R0, n and sink currents fix, come to 428.7 e- at
ss_hot_caps_low. The charge gain spans 0.733 V/pC (ff_hot_res_low_caps_high, 1.5% above its
bound) to 0.949 V/pC (ff_cold_res_high_caps_low, 2.9% below its bound): over every pairing of
resistors and capacitors its spread is 1.294, against the window's 1.353 (design review,
finding N1). INL is at most 0.125% FS (ff_hot_3v0_res_high_caps_low), and ``x`` falls no
lower than 1.025 V at full scale. The loops keep 71.4 to 74.7 deg.

Earlier runs
------------

A run on the first cut's circuit missed the INL by far at 3.0 V with the capacitors low
(1.63% FS at ss, 0 C), and a run on the first version of the supply-shared ``ref`` missed it
with the resistors high and the capacitors low (0.448% FS at ss, 70 C). The design failure
notes give the cause and the fix of each. The run at commit 48824b5, with the OTA's 41 uA
load branch and the fast reset, missed the enc row at ss_hot_caps_low (451.2 e-) and
ff_hot_3v0_caps_low (450.2 e-), and the stability deck's operating point fell back to a
transient one at four crossings, because that deck then started from a few nodesets only.
