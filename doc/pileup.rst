Pile-up and rate
================

A pulse leaves its charge on C_F, and ``x`` stays that far below its rest point until the reset
pair has removed the charge. The pair removes at most 1 nA from ``in``, less the detector's
leakage, so a full-scale pulse takes about 0.6 ms to clear at 0 nA. A second pulse that comes
before then drives ``x`` further down. When ``x`` reaches the bottom of the OTA's range, the
loop no longer holds ``in`` and part of the second pulse is lost. We record where this begins
on the Verilog-A model, for two full-scale pulses at shrinking spacing and for Poisson trains
at rising mean rate, and we calibrate the model against one transistor run of two pulses.
All runs are at tt (3.3 V, 27 C) and outside CI.

Running
-------

From the project's root::

    make pileup

The target first makes a fresh model bench run,
``signoff sim signoff/channel.toml model --corner tt --samples 0 --out build/records/model_tt``,
whose ``parameters.json`` holds every parameter of ``awake_channel`` fitted to block simulations
of the extracted core and the other blocks' schematics. It then runs the transistor pair,
``signoff sim signoff/records/records.toml pileup_pair --corner tt --samples 0 --out build/records/pileup_pair``.
``bench/pileup.py`` runs the model with those parameters, two ngspice processes at a time, and
writes ``build/records/pileup/results.json`` and ``summary.txt``. ``doc/pileup_curves.py`` draws
the two plots below from the results. The run recorded here took about 11 minutes on this machine while
other runs shared it, of which the 135 model runs took 534 seconds.

Definitions
-----------

.. list-table::
   :header-rows: 1

   * - Term
     - Definition
   * - Height
     - The mean of ``out`` over the microsecond before the charge, minus the lowest ``out``
       in the microsecond after it. Out peaks about 0.14 us after the charge.
   * - Full scale
     - The height of a lone 0.6 pC pulse at the same leakage.
   * - Loss
     - The height of a lone pulse of the same charge and leakage, minus the pulse's height,
       in % of full scale.
   * - Loses charge
     - The loss is more than 0.2% of full scale, the INL limit.
   * - Judged pulse
     - A pulse of a train that comes at least 10 us after the one before, with no other
       charge in the microsecond after it. Out decays with about 1 us, so 10 us later the
       tail of the pulse before is below 0.01% of full scale and does not count as loss.
   * - Onset spacing
     - The largest spacing of the grid at which the second pulse loses charge. We also give
       where the loss crosses 0.2% FS, interpolated in log spacing.
   * - Rate ceiling
     - The highest rate of the grid below the lowest rate at which any judged pulse loses
       charge. A higher rate at which a train happens to lose nothing does not count.

The definitions and the measurements are in ``measure/pileup.py``, with tests in
``tests/test_pileup.py``.

Runs
----

The model runs use ``bench/model/train.spice``, the channel model with the detector's 10 pF
and one PWL current source that carries every charge as the detector's trapezoid. The leakage
is the model's ``leakage`` parameter, and each run starts from its own operating point. The
source has a corner of zero current every 10 ns for 300 ns after each charge. Ngspice shortens
its step at each corner, which holds it at 1 to 2 ns through every peak, and lets it grow to
50 us between charges.

The pairs are two 0.6 pC charges at 21 spacings from 1 ms to 10 us on a log grid, and at the
calibration spacing of 20 us, at 0, +0.5 and -0.5 nA. The trains are 1000 charges of 0.3 pC at
21 mean rates from 0.25 to 8 kcps, a factor of 2^(1/4) apart, at the same three leakages. Their
gaps are one set of exponential draws from numpy's generator with seed 1, divided by the rate,
so every train is the same train stretched in time.

The transistor run, ``bench/pileup_pair.spice``, drives two 0.6 pC charges 20 us apart into the
whole channel with the extracted core, from one operating point with the channel's
``.nodeset``, the detector of ``bench/fixture.spice`` and 5 pF at ``out``. One transient runs
through both pulses at steps of at most 2 ns, as the overload bench does. The first pulse is the
lone one, because nothing comes before it. The post script ``bench/pileup_pair.py`` prints the
second pulse's loss against it and the lowest ``x``.

Two full-scale pulses
---------------------

.. list-table::
   :header-rows: 1

   * - Leakage (nA)
     - Largest spacing that loses charge
     - Next larger spacing
     - Loss crosses 0.2% FS
     - Loss at 20 us (% FS)
     - Lowest x at 20 us (V)
   * - 0
     - 316.2 us
     - 398.1 us
     - 352 us
     - 18.19
     - 0.503
   * - +0.5
     - 631.0 us
     - 794.3 us
     - 753 us
     - 22.56
     - 0.481
   * - -0.5
     - 199.5 us
     - 251.2 us
     - 215 us
     - 14.06
     - 0.528

On the model the second full-scale pulse loses charge when it comes less than about 350 us
after the first at 0 nA, 750 us at +0.5 nA and 215 us at -0.5 nA. The first pulse leaves x
1.18 V below rest, and the OTA keeps its gain only down to about 0.9 V at tt, so a second pulse
finds room for less than half of full scale until the pair has taken most of the first
away. The loss grows steadily as the spacing shrinks at every leakage. A lone pulse is 506.9 mV
high on the model at every leakage, within 0.01%.

.. image:: pileup_tt.png

Calibration against transistors
-------------------------------

.. list-table::
   :header-rows: 1

   * - Two 0.6 pC pulses 20 us apart, 0 nA
     - Lone height (mV)
     - Second height (mV)
     - Loss (% FS)
     - Lowest x (V)
   * - Transistors, extracted core
     - 511.94
     - 410.41
     - 19.83
     - 0.500
   * - Model
     - 506.88
     - 414.68
     - 18.19
     - 0.503

The model loses 18.2% FS of the second pulse where the transistors lose 19.8%, and its x stops
3 mV above the transistors'. The model bench takes the bottom of x's swing from a ramp of x in
the OTA's block simulation, and the model lets the OTA's gain go as the transistors do. An
earlier model took it from the OTA's rail (0.21 V) and lost only 0.22% here; the design failure
notes keep that case.

Poisson trains
--------------

.. list-table::
   :header-rows: 1

   * - Leakage (nA)
     - Rate ceiling (kcps)
     - Lowest x at the ceiling (V)
     - First losing rate (kcps)
     - Judged pulses that lose charge there
     - Rate at which 1% of judged pulses lose charge (kcps)
     - (1 nA - leakage) / 0.3 pC (kcps)
   * - 0
     - 0.42
     - 1.019
     - 0.50
     - 1 of 997, worst 0.28% FS
     - 0.97
     - 3.33
   * - +0.5
     - below 0.25
     - 0.843 at 0.25 kcps
     - 0.25, the lowest of the grid
     - 1 of 1000, worst 0.45% FS
     - 0.45
     - 1.67
   * - -0.5
     - 0.71
     - 0.981
     - 0.84
     - 1 of 994, worst 0.38% FS
     - 1.52
     - 5.0

The rate ceilings on the model, the highest rate at which no judged pulse of the 1000 loses
charge, are 0.42 kcps at 0 nA and 0.71 kcps at -0.5 nA. At +0.5 nA one judged pulse loses
0.45% FS already at 0.25 kcps, the lowest rate of the grid, so the ceiling there lies below it:
a failing record, kept as it came. The ceilings are a seventh to a fourth of the architecture's
estimate that the mean signal current must stay below 1 nA less the leakage (1.7 kcps at
+0.5 nA for 0.3 pC). That estimate is the rate at which x runs away for good, because the pair
can no longer keep up on average. Poisson trains bring bunches of pulses long before that, and
a bunch that takes x below about 0.9 V loses charge. The ceiling depends on the length of the
train, because a longer train holds rarer bunches. The rate at which one judged pulse in a
hundred loses charge (interpolated in log rate between the grid's points) depends less on the
length: 0.97 kcps at 0 nA, 0.45 kcps at +0.5 nA and 1.52 kcps at -0.5 nA.

From 3.4 kcps at 0 nA, 1.7 kcps at +0.5 nA and 5.7 kcps at -0.5 nA, close to the estimates,
nine in ten judged pulses or more lose charge, most of them whole. The model's x then falls to
41 mV, well below the 0.5 V where the transistors stopped in the calibration run, because the
current that holds x at the bottom of its swing (0.43 mS over an 86 mV knee) is weaker than the
OTA's pull-down of about 200 uA. This does not change which pulses lose charge, but the model's
recovery from such a burst is not to be trusted.

.. image:: rate_tt.png

Both plots are from ``make pileup`` at commit 3339d16, on the model with parameters from the
model bench on the extracted core at tt. The transistor point is from the pileup_pair bench on
the extracted core at tt.
