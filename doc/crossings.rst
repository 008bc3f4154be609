Crossing corners
================

The five sign-off corners move supply, temperature and passives together with the
transistors. The slow corners run at 3.0 V with resistors and capacitors high, the fast ones
at 3.6 V with them low. The specification's ranges (3.0 to 3.6 V, 0 to 70 C) allow other
combinations, and the passives of a wafer need not follow its transistors. We therefore run
every bench once at five crossings that the sign-off corners leave out. The runs are outside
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

The corners are in ``signoff/crossings/crossings.toml``, which includes the locked limits and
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

The run recorded here took 3 minutes 18 seconds on this machine.

Results
-------

The figures are from the schematic (transistor netlists with junction areas and estimated
wire loads, no layout extracted), by ``make crossings`` at commit b7c2d17. Each figure that a
row of the specification judges is marked met or missed against that row's limit. The lowest
point of ``x`` at full scale has no row and shows the OTA's headroom.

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
     - 270.9 met
     - 0.902 met
     - 0.106 met
     - 0.0170 met
     - 67.9 met
     - 0.073 met
     - 1.058
     - 419.5 met
     - 71.6 met
     - 10.23 met
   * - ss_hot_caps_low
     - 266.3 met
     - 0.886 met
     - 0.128 met
     - 0.0163 met
     - 76.3 met
     - 0.083 met
     - 1.034
     - 460.6 missed
     - 72.3 met
     - 10.03 met
   * - ff_hot_3v0_caps_low
     - 263.2 met
     - 0.875 met
     - 0.132 met
     - 0.0186 met
     - 79.7 met
     - 0.068 met
     - 0.990
     - 461.0 missed
     - 72.1 met
     - 12.73 met
   * - ff_hot_3v0_caps_high
     - 223.1 met
     - 0.742 met
     - 0.081 met
     - 0.0217 met
     - 82.5 met
     - 0.055 met
     - 1.065
     - 413.5 met
     - 72.5 met
     - 21.81 met
   * - ff_cold_caps_high
     - 227.0 met
     - 0.757 met
     - 0.024 met
     - 0.0185 met
     - 69.8 met
     - 0.048 met
     - 1.687
     - 376.4 met
     - 71.3 met
     - 15.92 met

Every row holds at every crossing except the ENC at the two hot corners with the resistors
low, 460.6 e- at ss_hot_caps_low and 461.0 e- at ff_hot_3v0_caps_low against at most 450 e-.
R0 at its low value and 70 C is the largest share there (391.9 and 388.9 e-), as at the
ff_hot sign-off corner. With the core's units at full shot noise the noise bench's estimate
(``enc_full_shot_e``) rises to 485.7 and 487.4 e- at these two corners, and to 451.4 e- at
ss_cold_caps_low.

The charge gain spans 0.742 to 0.902 V/pC over the crossings. It is lowest with the passives
high at ff_hot_3v0_caps_high, 2.7% above the row's lower limit.

``signoff sim`` judges every row at the corner it is given, the rows stated at the typical
corner alone included. The power row therefore reads 1.319 mW at ff_cold_caps_high (3.6 V)
against 1.3 mW, which the specification asks for at the typical corner only.
