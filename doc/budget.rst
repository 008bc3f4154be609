Error and noise budgets
=======================

The budgets of the plan are set beside what the channel gives at the typical corner
(tt, 3.3 V, 27 C) in ``signoff run signoff/channel.toml`` at commit afa7eab, with the drawn core
extracted and the other blocks as schematics. The benches measure each row's
total. Where a share cannot be separated by a bench, the table says so.

Nonlinearity and tail
---------------------

.. list-table::
   :header-rows: 1

   * - Source
     - INL budget (% FS)
     - Tail budget (% FS)
     - Extracted core at tt
   * - Follower gain over the swing, and its slew
     - 0.08
     - 0.02
     - gain 0.9964 at rest, 0.9982 at full scale, worth about 0.01% FS of INL
   * - OTA gain over the swing of x
     - 0.03
     - 0.01
     - on the model, 0.001% FS from the finite gain and 0.058% FS from the input device's curve
   * - Peak factor with amplitude
     - 0.04
     - 0.01
     - peak factors 0.987 to 1.003, not separated from the OTA's line
   * - Scaling mismatch of pairs and nC_F
     - 0.01
     - 0.03
     - tail 0.022% FS, worst of ten mismatch samples; see the mismatch records below
   * - Leakage of 0.5 nA
     - 0.01
     - 0.01
     - gain shift 0.045%
   * - R0 return, R0 and C0 nonlinearity
     - 0.02
     - 0.02
     - not separated
   * - Total
     - 0.19
     - 0.10
     - INL 0.098%, tail 0.011%

The INL is 0.098% FS at tt and at most 0.144% FS at the five sign-off corners (ff_hot). It
reaches 0.184% FS at the crossing corner ss_hot_res_high_caps_low, where C_F is low and the
OTA's input device slews on the largest pulses, so the peak factor moves with amplitude. The
follower's line is well under its budget.

Shares measured on the model
----------------------------

The benches give each row's total, and the model splits it. ``make budget`` makes a fresh
model bench run at tt, so that the model's parameters come from the extracted core's and the
leaves' block simulations, and then runs the linearity bench's nine charges on the model once
for each variant below. Each variant takes one source out, or puts one in, and the change of
INL and tail against the nominal model is that source's share. The INL is taken over the eight
charges from 0.075 pC as on transistors, and the tail with the same fit.

.. list-table::
   :header-rows: 1

   * - Variant
     - Change
     - Gain (V/pC)
     - INL (% FS)
     - INL share
     - Tail (% FS)
     - Tail share
   * - Nominal model
     - as fitted at tt
     - 0.8419
     - 0.135
     -
     - 0.0007
     -
   * - Buffer made ideal
     - follower without bend or slew limit
     - 0.8403
     - 0.153
     - -0.018
     - 0.0007
     - 0.0000
   * - OTA gain made 1000 times larger
     - output conductance a thousandth
     - 0.8438
     - 0.134
     - +0.001
     - 0.0009
     - -0.0002
   * - OTA input made linear
     - input device square-law with the same g_m
     - 0.8468
     - 0.077
     - +0.058
     - 0.0007
     - 0.0000
   * - Leakage +0.5 nA
     - detector leakage into in
     - 0.8419
     - 0.134
     - 0.000
     - 0.0008
     - +0.0001
   * - Leakage -0.5 nA
     - detector leakage out of in
     - 0.8419
     - 0.136
     - +0.001
     - 0.0010
     - +0.0003
   * - Scaling error +7.5%
     - scaled pair three standard deviations strong
     - 0.8419
     - 0.135
     - 0.000
     - 0.0156
     - +0.0149
   * - Scaling error -7.5%
     - scaled pair three standard deviations weak
     - 0.8419
     - 0.134
     - 0.000
     - 0.0152
     - +0.0145

A share is the nominal figure less the variant's where the variant takes a source out, and the
variant's less the nominal where it puts one in. Most of the model's INL comes from the OTA's
input device, whose current bends over as the largest pulses cut it by about 40% while x
slews (0.058% FS of 0.135). The follower's bend and slew limit work against that curve and take
0.018% FS off it. The OTA's finite gain and the leakage each move the INL by 0.001% FS or less.
The tail belongs to the scaling error: three standard deviations of the scaled pair's current
ratio, as the mismatch records below measured it, leave 0.015% FS, and the rest moves it by
0.0003% FS or less.

The model's INL over the eight charges is 0.135% FS against 0.098% FS on transistors at tt,
and its tail 0.0007% FS against 0.011% FS. The model leaves out the pairs' tail nodes, whose
capacitance delays each pair's current by about 1.9 us (the core's admittance from x to in
falls from 500 fF at 1 MHz to 482 fF below 10 kHz, which a lag of that length in the pair's
10 nS explains). The transistors' tail includes that lag, and how much of it the lag makes has
not been measured. The shares above are the model's view of the sources it carries, and the
totals on transistors stand in the first table.

Noise
-----

ENC is taken behind a pole-zero corrected CR-RC^4 of 1 us from 100 Hz up, at zero leakage.
The bench prints each block's share, and the squares of the shares add up to the square of
the whole. The extracted core's devices carry new names, so its pairs, tails, sources and
cascodes are one share.

.. list-table::
   :header-rows: 1

   * - Source
     - Plan, tt (e- rms)
     - Extracted core, tt
     - Plan, ff_hot
     - Extracted core, ff_hot
   * - R0
     - 340
     - 340.6
     - 390
     - 389.0
   * - Core: both pairs, tails, sources and cascodes
     - 222 (211 and 67)
     - 164.9
     - 222
     - 174.1
   * - Input device and folding sink
     - 100
     - 76.5
     - 110
     - 84.4
   * - Rest of the OTA
     - with the above
     - 35.4
     - with the above
     - 46.5
   * - Follower
     - at most 80, with vload and 1/f
     - 64.4
     - at most 80
     - 78.1
   * - vload buffer
     - in the line above
     - 33.3
     - in the line above
     - 36.7
   * - Rest of the bias
     - none
     - 6.7
     - none
     - 6.6
   * - Total, the enc row
     - 440
     - 394.5
     - 475
     - 445.5
   * - Total with the core at full shot noise
     - 440
     - 426.9
     - 475
     - 472.2

The kit's .noise gives a weak-inversion unit only part of its shot noise 2qI. The noise bench
measures that share for one W = L = 5 um unit of each kind at its corner (0.65 for the NMOS and
0.32 for the PMOS at tt, 0.75 and 0.33 at ff_hot) and scales the core's share by it for the last
line. The enc row is the .noise estimate, as the specification defines it, and is met at every
corner with 4.5 e- to spare at ff_hot. With the 0.5 nA of leakage shot noise added the total is
408.4 e- at tt and 457.8 e- at ff_hot. The input device reaches more g_m than in the first cut
because it is wider, shorter and carries 226 uA, and the folding sink's noise is now mostly its
degeneration resistor's.

Mismatch records
----------------

``make mismatch`` ran the linearity and leakage benches over 100 fixed-seed mismatch samples
at tt, with the drawn core extracted and the other blocks as schematics, at commit 40eed10,
whose circuit is that of afa7eab. It took 25 minutes with six runs at a time
(``make mismatch MISMATCH_JOBS=6``), and every sample ran. The worst is the greatest figure,
or for the charge gain the sample farthest from 0.85 V/pC and for the ratio error the one
farthest from zero.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Mean
     - Standard deviation
     - Worst
     - Samples
   * - Tail (% FS)
     - 0.0112
     - 0.0145
     - 0.0049
     - 0.0276
     - 100
   * - INL (% FS)
     - 0.0979
     - 0.0989
     - 0.0080
     - 0.1195
     - 100
   * - Charge gain (V/pC)
     - 0.8527
     - 0.8524
     - 0.0051
     - 0.8625
     - 100
   * - Leakage gain shift (%)
     - 0.0453
     - 0.0546
     - 0.0213
     - 0.1052
     - 100
   * - Scaled pair's current ratio error (%)
     - -0.001
     - -0.434
     - 2.494
     - -6.540
     - 100

Every sample meets every row: the worst tail is 0.028% FS against 0.1, the worst INL 0.119% FS
against 0.2, and the charge gain stays between 0.840 and 0.862 V/pC. The scaled pair's current
ratio error, which the leakage bench takes from R0's current at +0.5 nA, has a standard
deviation of 2.5%, well inside the 12% rms that the plan allowed for 25 um² units, and its worst
sample (-6.5%) leaves a pedestal of about 65 uV, 0.013% FS.
