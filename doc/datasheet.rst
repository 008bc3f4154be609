awake-charge channel
====================

awake-charge is one channel of a charge-sensitive preamplifier for a segment of a germanium
detector, on the SKY130 5 V devices at a 3.3 V supply. It integrates the detector's charge on a
0.5 pF feedback capacitor C_F, which a differential pair biased at 2 nA resets instead of a
resistor, and it gives at ``out`` a falling step that decays with one time constant of about
1 us. A copy of the reset pair scaled by n = 10 returns ten times the feedback current into R0
and C0, so that the slow and non-linear recovery of the feedback node cancels and only the
R0·C0 decay is left (non-linear pole-zero cancellation, after Pullia and Capra, "Design of a
Resistorless ASIC Preamplifier for HPGe Detectors with Non-Linear Pole/Zero Cancellation and
Controlled Fast-Reset Feature", Section III). The shaper downstream sets its pole-zero
correction to that decay.

Every figure below names the run that made it and whether it comes from the extracted core
(the drawn core extracted with its capacitance, the other blocks as transistor netlists with
junction areas and wire loads), the schematic, or the Verilog-A model.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Connects to
     - At rest, tt
   * - ``in``
     - input
     - the detector segment, DC-coupled; positive charge flows into ``in``
     - 2.389 V
   * - ``out``
     - output
     - the ADC or shaper input, up to 5 pF
     - 1.928 V; falls by the charge times the charge gain
   * - ``ibias``
     - input
     - a 1 uA reference current from a source on ``vdd``, flowing into the pin
     - the bias master, two stacked NMOS diodes above ``vss``
   * - ``vdd``
     - supply
     - 3.0 to 3.6 V
     - 1.265 mW with the reference
   * - ``vss``
     - ground
     - substrate and ground
     -

The channel holds its own ``ref``, cascode lines and the ``vload`` reference inside; none is
brought out. ``in`` must see no resistive load: the reset pair's 1 nA is its only DC path.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 3.0 to 3.6 V
   * - Temperature
     - 0 to 70 C
   * - Detector capacitance
     - 10 pF (the benches' detector model)
   * - Detector leakage
     - -0.5 to +0.5 nA
   * - Charge, linear range
     - 0 to 0.6 pC (full scale)
   * - Load at ``out``
     - 5 pF
   * - Mean signal current, rate times mean charge
     - below 1 nA less the leakage (see Pile-up and rate)

The corners of the sign-off are tt (3.3 V, 27 C), ss_cold and ss_hot (3.0 V, 0 and 70 C,
resistors and capacitors high), ff_cold and ff_hot (3.6 V, 0 and 70 C, resistors and
capacitors low), and the crossing ss_hot_res_high_caps_low (3.0 V, 70 C, resistors high and
capacitors low), where ``x`` has the least room.

Main figures at tt
------------------

From ``signoff run signoff/channel.toml``, extracted core, tt (3.3 V, 27 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Charge gain, 0.075 to 0.6 pC
     - 0.853 V/pC
   * - Full scale at ``out``, 0.6 pC
     - 0.513 V
   * - Pulse height for 0.3 pC
     - 257.7 mV
   * - Integral nonlinearity
     - 0.098% FS
   * - Tail error against one exponential
     - 0.011% FS
   * - Rise, 10% to 90%
     - 59.6 ns
   * - Decay constant at ``out``
     - 1.079 us
   * - Gain shift under 0.5 nA of leakage
     - 0.045%
   * - ENC at 1 us, from .noise
     - 394.5 e- rms
   * - ENC at 1 us, core at full shot noise
     - 426.9 e- rms
   * - Power, with the 1 uA reference
     - 1.265 mW
   * - Phase margin, worst loop
     - 69.9 deg
   * - Start-up from a supply ramp
     - 14.2 ms

Every row at every corner
-------------------------

The extracted rows come from ``signoff run signoff/channel.toml`` and the schematic rows
from ``signoff sim signoff/channel.toml function linearity leakage noise stability startup
model --schematic --samples 0``, both at commit 3339d16 (``make datasheet``). The model rows come from the model bench
of ``make sweep`` at the same commit: the Verilog-A model with its parameters from the
extracted core's and the leaves' block simulations at each corner, driven with the same
charges as the transistors. Rows that the model does not give are left empty, and a
mismatch row runs only at tt. The crossing column is ss_hot_res_high_caps_low.

.. include:: datasheet_rows.rst

The schematic misses gain, function and INL at the crossing corner. Its MIM units are drawn
at 477 fF and only the plate fringe that extraction adds brings them to 0.5 pF, so its gain
reads about 2.4% high. The rows are judged on the extracted core.

Pulse shape and decay
---------------------

.. image:: pulses_tt.png

The pulses at ``out`` for the nine charges of the linearity bench, extracted core, tt (``make
curves``). The rise from 10% to 90% is 56 to 69 ns over the corners.

The decay constant at ``out``, which the pole-zero setting downstream must follow, moves with
R0 and C0 over the corners from 0.82 us to 1.39 us (function bench, extracted core, same run as
the rows):

.. include:: datasheet_corners.rst

The same table gives the rise, the full scale, the lowest point of ``x`` on a full-scale
pulse, the ENC three ways and the model's gain error at each corner.

Linearity on the model
----------------------

.. image:: sweep_residuals.png

The 64-step sweep on the model at each corner and the eight transistor charges at tt, each
against its own least-squares line (``make sweep``). Both bow the same way, and the model's
bow is deeper by up to about 0.09% FS. Below 0.075 pC the model's small pulses fall short of
its line by up to 0.3% FS, a range that the transistor benches do not sample.

``make sweep`` prints this record (model bench at each corner, model from the extracted core's
block simulations):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model INL, 64 steps (% FS)
     - Model INL, 8 charges (% FS)
     - Transistor INL, 8 charges (% FS)
     - Model gain (V/pC)
     - Gain error, 0.15 to 0.45 pC (%)
   * - tt
     - 0.302
     - 0.135
     - 0.098
     - 0.8419
     - 1.36
   * - ss_cold
     - 0.265
     - 0.114
     - 0.072
     - 0.7785
     - 0.87
   * - ss_hot
     - 0.278
     - 0.126
     - 0.097
     - 0.7682
     - 0.97
   * - ff_cold
     - 0.329
     - 0.149
     - 0.084
     - 0.9159
     - 1.83
   * - ff_hot
     - 0.334
     - 0.158
     - 0.144
     - 0.8932
     - 2.00
   * - ss_hot_res_high_caps_low
     - 0.308
     - 0.183
     - 0.184
     - 0.9360
     - 1.26

The stretch row inl_model_stretch asks for 0.05% FS at tt on the model's 64 steps, and the
model reads 0.302% FS: it is printed and gates nothing. Over the eight charges the model reads
INL 0.01% to 0.07% FS above the transistors at five corners and the same as them at the
crossing corner, where x comes nearest to the bottom of its swing.

Noise
-----

.. image:: noise_tt.png

.. image:: enc_shaping_tt.png

The input noise spectrum with each block's share, and the ENC against the shaping time of
the pole-zero corrected CR-RC^4 (``make curves``, noise bench, extracted core, tt). At 1 us
the ENC is 394.5 e- rms at tt and 445.5 e- rms at ff_hot, the enc row's figure from .noise.
The kit's .noise gives a weak-inversion unit only part of its shot noise, so the noise bench
also counts every pair, tail and source unit of the core at 2qI: 426.9 e- at tt and 472.2 e-
at ff_hot. With 0.5 nA of leakage shot noise added, the .noise figure is 408.4 e- at tt.
Positive leakage raises the ENC, because T1 then carries the leakage as well; that figure
leaves it out. The table of the corners above gives all three at every corner. R0 makes most
of the noise (340.6 e- at tt), then the core's pairs, tails and sources (164.9 e-), the OTA's
input device (76.5 e-) and the follower (64.4 e-). The ENC is least near 0.17 us, at 235 e-,
in noise alone: at such short shaping the 60 ns rise and the ballistic deficit, which this
curve leaves out, cost signal.

Overload recovery
-----------------

.. image:: overload_tt.png

Charges of 1.2, 2.4 and 4.8 pC, two to eight times full scale, drive ``x`` to its rail. The
reset pair then removes the charge at its limit of about 1 nA, and ``x`` is back within 10 mV
of rest after 1.27, 2.49 and 4.95 ms, within 7% of Q/1 nA (``make overload``, extracted core,
tt). ``out`` is back within 1 mV of its baseline after 8.6 us and 10.6 us for 1.2 and 2.4 pC.
While ``x`` is held at its rail the cancellation misses the current that C_F would have
carried, and the scaled pair's 10 nA in R0 holds ``out`` about 1 mV (0.2% FS) below its
baseline until ``x`` leaves the rail. After 4.8 pC that offset is 1.01 mV, so ``out`` comes
within 1 mV only after 1.02 ms. A pulse that arrives while ``x`` recovers sits on that offset
and loses the charge that ``x`` has not yet removed (next section).

Pile-up and rate
----------------

A pulse leaves its charge on C_F until the reset pair has removed it at about 1 nA less the
leakage, 0.6 ms for a full-scale pulse at 0 nA. A pulse that comes sooner finds ``x`` still
low, and once ``x`` falls below about 0.9 V the OTA loses its gain and part of the charge is
lost. The records below are on the model at tt, calibrated against one transistor run: two
full-scale pulses 20 us apart lose 19.8% FS of the second pulse on transistors and 18.2% on the
model (``make pileup``; the pile-up record has the definitions and every figure). A pulse loses
charge when it falls short of a lone pulse by more than 0.2% FS, the INL limit.

.. list-table::
   :header-rows: 1

   * - Leakage
     - A full-scale pulse after another loses charge below
     - Rate ceiling, 0.3 pC pulses, none of 1000 losing charge
     - Rate at which 1 in 100 pulses loses charge
   * - 0 nA
     - 352 us
     - 0.42 kcps
     - 0.97 kcps
   * - +0.5 nA
     - 753 us
     - below 0.25 kcps
     - 0.45 kcps
   * - -0.5 nA
     - 215 us
     - 0.71 kcps
     - 1.52 kcps

The mean signal current, rate times mean charge, must stay well below 1 nA less the leakage.
Poisson bunches make one pulse in a hundred lose charge at about 0.3 of the rate at which that
current is reached, and the first loss in a train of 1000 pulses comes at a seventh of it or
less. The ceiling of a train depends on its length, and the rate at which one pulse in a
hundred loses charge less so.

.. image:: pileup_tt.png

.. image:: rate_tt.png

Error budget
------------

The nonlinearity and tail split among scaling mismatch, the OTA's gain and input device,
leakage and the buffer as measured on the model at tt (``make budget``), beside the totals on
transistors:

.. list-table::
   :header-rows: 1

   * - Source
     - How it is taken out or put in
     - INL share (% FS)
     - Tail share (% FS)
   * - OTA input device's curve
     - input device made square-law with the same g_m
     - 0.058
     - 0.000
   * - OTA gain
     - output conductance made a thousandth
     - 0.001
     - -0.0002
   * - Buffer
     - follower's bend and slew limit removed
     - -0.018
     - 0.000
   * - Leakage, worst of +0.5 and -0.5 nA
     - detector leakage put in
     - 0.001
     - 0.0003
   * - Scaling mismatch, worst of +7.5% and -7.5%
     - scaled pair's ratio error put in, three standard deviations
     - 0.000
     - 0.015
   * - Model total
     - nominal model, eight charges
     - 0.135
     - 0.0007
   * - Transistors
     - extracted core, linearity bench
     - 0.098
     - 0.011

A negative share works against the rest: the follower's bend takes 0.018% FS off the input
device's curve. The scaling mismatch's share comes from the 100-sample mismatch record's
standard deviation of 2.5%, and the worst of 100 samples on transistors reads a tail of
0.028% FS. The model's tail is far below the transistors' because it leaves out the pairs'
tail nodes, which delay each pair's current by about 2 us.

The full budget with the noise shares and the 100-sample mismatch records is in the error and
noise budgets.

The model
---------

``model/channel.va`` is the channel for system simulation: one module ``awake_channel`` with
pins ``in``, ``out`` and ``vss``, compiled by OpenVAF (``make model``). Its parameters at a
corner come from the model bench, ``signoff sim signoff/channel.toml model --corner CORNER``,
which leaves them in ``parameters.json`` in its run folder. The model carries the OTA's input
device with its two poles and its output limit, the reset pair as the tanh of ``x`` less ``ref``
with its tail and slope factor, the scaled pair as n(1 + e) times it, C_F, nC_F, R0, C0 and each
node's capacitance, the follower's curve, slew limit and gate-source capacitance, the swing
limits of ``x`` and the detector leakage. Its charge gain agrees with the transistors' within
2.00% at every corner (row model_agreement, at most 3%). It leaves out the pairs' tail
nodes and the bias lines, so its tail error is far below the transistors'.

The drawn core
--------------

.. image:: core_layout.png

Both pairs, their tails, sources and drain cascodes and both capacitors are drawn as a common
centroid with dummies and guard rings (``make layout``). The core is 98.5 um by 219.6 um.
