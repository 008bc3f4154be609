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
     - gain 0.9977 at rest, 0.9956 at full scale, worth about 0.015% FS of INL
   * - OTA gain over the swing of x
     - 0.03
     - 0.01
     - not separated
   * - Peak factor with amplitude
     - 0.04
     - 0.01
     - peak factors 0.965 to 0.971, not separated from the OTA's line
   * - Scaling mismatch of pairs and nC_F
     - 0.01
     - 0.03
     - tail 0.017% FS, worst of ten mismatch samples
   * - Leakage of 0.5 nA
     - 0.01
     - 0.01
     - gain shift 0.111%
   * - R0 return, R0 and C0 nonlinearity
     - 0.02
     - 0.02
     - not separated
   * - Total
     - 0.19
     - 0.10
     - INL 0.126%, tail 0.0065%

The residuals of the eight amplitudes bow, from -0.076% FS at 0.075 pC through +0.097% at
0.375 pC to -0.126% at 0.6 pC, so the channel compresses slightly at full scale. The
follower's line is well under its budget. The total INL is 0.126% FS at tt and at most
0.163% FS at ff_cold.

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
     - 340.5
     - 390
     - 388.4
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
     - 161.6
     - 110
     - 178.6
   * - Rest of the OTA
     - with the above
     - 52.3
     - with the above
     - 58.7
   * - Follower
     - at most 80, with vload and 1/f
     - 105.8
     - at most 80
     - 127.2
   * - vload buffer
     - in the line above
     - 38.6
     - in the line above
     - 43.3
   * - Rest of the bias
     - none
     - 35.2
     - none
     - 36.5
   * - Total
     - 440
     - 432.0
     - 475
     - 486.6

With the 0.5 nA of leakage shot noise added the total is 444.8 e- at tt. The pairs give less
than the plan's 4q·I, because the cascoded units in weak inversion are quieter than full shot
noise at their output. The input device reaches 2.9 mS rather than 4 mS (its g_m/I_D tops out
near 18 /V in this kit), and the folding sink is its largest share, so that line is over.
