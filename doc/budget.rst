Error and noise budgets
=======================

The budgets of the plan are set beside what the schematic gives at the typical corner
(tt, 3.3 V, 27 C) in ``signoff run signoff/channel.toml``. The benches measure each row's
total. Where a share cannot be separated by a bench, the table says so.

Nonlinearity and tail
---------------------

.. list-table::
   :header-rows: 1

   * - Source
     - INL budget (% FS)
     - Tail budget (% FS)
     - Schematic at tt
   * - Follower gain over the swing, and its slew
     - 0.08
     - 0.02
     - gain 0.9969 at rest, 0.9984 at full scale, worth about 0.01% FS of INL
   * - OTA gain over the swing of x
     - 0.03
     - 0.01
     - not separated
   * - Peak factor with amplitude
     - 0.04
     - 0.01
     - peak factors 0.963 to 0.976, not separated from the OTA's line
   * - Scaling mismatch of pairs and nC_F
     - 0.01
     - 0.03
     - tail 0.020% FS, worst of ten mismatch samples
   * - Leakage of 0.5 nA
     - 0.01
     - 0.01
     - gain shift 0.100%
   * - R0 return, R0 and C0 nonlinearity
     - 0.02
     - 0.02
     - not separated
   * - Total
     - 0.19
     - 0.10
     - INL 0.098%, tail 0.0069%

The residuals of the eight amplitudes bow, from -0.052% FS at 0.075 pC through +0.074% at
0.375 pC to -0.098% at 0.6 pC, so the channel compresses slightly at full scale. The
follower's line is well under its budget. The total INL is 0.098% FS at tt and at most
0.172% FS at ss_hot.

Noise
-----

ENC is taken behind a pole-zero corrected CR-RC^4 of 1 us from 100 Hz up, with the detector
leakage noiseless. The bench prints each block's share, and the squares of the shares add up
to the square of the whole.

.. list-table::
   :header-rows: 1

   * - Source
     - Plan, tt (e- rms)
     - Schematic, tt
     - Plan, ff_hot
     - Schematic, ff_hot
   * - R0
     - 340
     - 340.3
     - 390
     - 388.2
   * - Reset pair and 1 nA source
     - 211
     - 159.4
     - 211
     - 168.4
   * - Scaled pair and 10 nA source
     - 67
     - 50.5
     - 67
     - 53.3
   * - Input device and folding sink
     - 100
     - 107.3
     - 110
     - 119.2
   * - Rest of the OTA
     - with the above
     - 45.2
     - with the above
     - 51.2
   * - Follower
     - at most 80, with vload and 1/f
     - 73.0
     - at most 80
     - 88.7
   * - vload buffer
     - in the line above
     - 38.6
     - in the line above
     - 43.2
   * - Rest of the bias
     - none
     - 31.7
     - none
     - 32.6
   * - Total
     - 440
     - 406.4
     - 475
     - 457.8

With the 0.5 nA of leakage shot noise added the total is 419.9 e- at tt. The pairs give less
than the plan's 4q·I, because the kit's noise model gives these weak-inversion units less
than full shot noise. The input device reaches 2.9 mS rather than 4 mS (its g_m/I_D tops out
near 18 /V in this kit), so its own share is over the plan's; the long folding sink keeps its
share below the input device's. At ff_hot R0 and the two pairs alone give 426 e-.
