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
the two plots below from the results. The run recorded here took 9 minutes 40 seconds on this
machine, of which the 135 model runs took 460 seconds and the transistor pair about 30 seconds.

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
     - Lowest x stays above 0.50 V down to
   * - 0
     - 19.95 us (0.226% FS)
     - 25.12 us (0.159% FS)
     - 21.8 us
     - 0.224
     - 0.257
     - 158.5 us
   * - +0.5
     - 79.43 us (0.374% FS)
     - 100 us (0.177% FS)
     - 97.3 us
     - 1.99
     - 0.228
     - 398.1 us
   * - -0.5
     - none down to 10 us (0.064% FS at 10 us)
     - none
     - none
     - 0.043
     - 0.318
     - 100 us

On the model the second pulse loses charge below about 22 us at 0 nA and below about 97 us at
+0.5 nA. At -0.5 nA the pair removes up to 1.5 nA and no spacing down to 10 us loses charge.
The loss grows steadily as the spacing shrinks at every leakage. A lone pulse is 506.9 mV high
on the model at every leakage, within 0.01%.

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
     - 506.93
     - 505.79
     - 0.224
     - 0.257

The calibration fails. At the spacing where the model's second pulse just loses charge, the
transistors lose a fifth of it. The model's ``x`` falls 0.24 V further than the transistors'
before it clips. The cause is the model's lower limit of ``x``. The model bench takes
``x_low`` as the lowest ``x`` of its OTA swing sweep (``ota_swing``, ``x`` free), 0.211 V, which
the OTA reaches only with ``in`` 50 mV above its rest point. In the same sweep ``x`` is already
at 0.515 V with ``in`` 5 mV above rest, so below about 0.5 V the OTA's gain collapses and the
loop loses its hold on ``in``. The model's pile-up records are therefore optimistic, and review
finding M4 stays open until the model carries that part of the swing.

The last column of the table above reads the model's records with the transistors' floor. It
gives the shortest spacing at which the model's ``x`` stays above the 0.50 V that the
transistor run reached. On that reading the second pulse would lose charge below about 130 to
160 us at 0 nA, 320 to 400 us at +0.5 nA and 80 to 100 us at -0.5 nA. This is an estimate from
the model and one transistor point, not a transistor result.

Poisson trains
--------------

.. list-table::
   :header-rows: 1

   * - Leakage (nA)
     - Rate ceiling (kcps)
     - Lowest x at the ceiling (V)
     - First losing rate (kcps)
     - Judged pulses that lose charge there
     - (1 nA - leakage) / 0.3 pC (kcps)
     - Lowest x stays above 0.50 V up to (kcps)
   * - 0
     - 1.00
     - 0.425
     - 1.19
     - 1 of 993, worst 0.26% FS
     - 3.33
     - 0.84
   * - +0.5
     - 0.50
     - 0.386
     - 0.59
     - 1 of 997, worst 0.86% FS
     - 1.67
     - 0.42
   * - -0.5
     - 1.68
     - 0.354
     - 2.00
     - 2 of 989, worst 2.7% FS
     - 5.0
     - 1.41

The rate ceilings on the model are 1.0 kcps at 0 nA, 0.50 kcps at +0.5 nA and 1.68 kcps at
-0.5 nA, a third or less of the architecture's estimate that the mean signal current must stay
below 1 nA less the leakage (1.7 kcps at +0.5 nA for 0.3 pC). That estimate is the rate at
which ``x`` runs away for good, because the pair can no longer keep up on average. Poisson
trains bring bunches of pulses long before that, and a bunch that takes ``x`` to the bottom of
its range loses charge. The first losses come at about 0.36 of the estimate at 0 and +0.5 nA
and 0.40 at -0.5 nA. The ceiling depends on the length of the train, because a longer train
holds rarer bunches, so a train of more than 1000 pulses would give a lower ceiling. With the
transistors' floor of 0.50 V in place of the model's, the ceilings would fall to about 0.84,
0.42 and 1.41 kcps, again an estimate.

From 3.4 kcps at 0 nA, 1.7 kcps at +0.5 nA and 5.7 kcps at -0.5 nA, close to the estimates,
nine in ten judged pulses or more lose charge, most of them whole (50% FS, all of their 0.3 pC). The model's ``x`` then falls to 9 mV, below its
own ``x_low`` of 0.21 V, because the clamp that holds ``x`` (1 mS) is weaker than the OTA's
pull-down of about 200 uA. This does not change which pulses lose charge, but the model's
recovery from such a burst is not to be trusted.

.. image:: rate_tt.png

Both plots are from ``make pileup`` at commit 33e8b7a, on the model with parameters from the
model bench on the extracted core at tt. The transistor point is from the pileup_pair bench on
the extracted core at tt.
