Design review
=============

The plan was reviewed twice before design work, each time by readers who had only the
requirements and the plan and worked concrete cases through it. The table keeps each
serious and major finding with the fix that was taken and the test or run that covers it.
"Schematic" runs are ``signoff run signoff/channel.toml`` on the transistor netlists with
junction areas and estimated wire loads; nothing has been extracted yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Charge gain at ss with caps high: a follower with its body on vss gains 0.76 to 0.81,
       which takes the charge gain below 0.7225 V/pC.
     - serious
     - The follower sits in an isolated p-well. Simulation showed that the node gain with
       its parasitics (0.93) and the ballistic deficit (0.90) leave only 0.82 V/pC ahead of
       the follower at tt, so a follower gain of 0.90 would miss at ss. The body is tied to
       the source instead, for a gain of 0.997 to 0.998 that is flat over the swing.
     - charge_gain and function rows at every corner (worst 0.749 V/pC at ss_hot); the
       linearity bench prints each peak factor and the follower's gain at rest and at full
       scale.
   * - R2
     - A body-effect follower bends its gain by 3% over the swing, 0.16 to 0.22% FS of INL.
     - serious
     - Body on the source: the gain moves from 0.9969 at rest to 0.9984 at full scale.
     - inl and tail rows at every corner; follower_gain_rest and follower_gain_full_scale.
   * - R3
     - Follower slew on the falling edge at ff with caps low.
     - serious
     - 100 uA sink (13 V/us into 5 pF and the 2.7 pF well).
     - inl and rise_time at ff_cold and ff_hot (INL 0.147% FS at ff_cold). In the same
       run the steepest fall of out, at 0.6 pC, is 8.1 V/us at ff_cold.
   * - R4
     - Start-up judged on out alone passes long before the channel works.
     - serious
     - settle_ms is the latest settling of out (1 mV), x and in (10 mV).
     - startup row at every corner (worst 17.5 ms at ss_cold). Run once outside CI, with
       ``signoff sim signoff/channel.toml startup`` on a copy whose detector leaks: -0.5 nA
       gives 28.0 to 35.1 ms over the five corners (worst ss_cold), +0.5 nA gives 11.4 ms at
       tt, schematic.
   * - R5
     - ENC at ff_hot: R0 at its low corner and hot plus both pairs give about 450 e-.
     - serious
     - Each block's share is printed at every corner; attempts are recorded in the design
       failure notes.
     - enc row, 457.8 e- at ff_hot after three attempts, pending. Shares at ff_hot: R0
       388, reset pair 168, input device and folding sink 119, follower 89.
   * - R6
     - Noise of vload and the follower through n·R0.
     - serious
     - vload comes from a flipped voltage follower with an 800 um² input device behind a
       pseudo-resistor filter; the follower has 2000 um² of gate.
     - noise bench shares: vload buffer 38.6 e-, follower 73.0 e- at tt. Neither meets the
       plan's 8 nV/rtHz at low frequency: the buffer alone gave 64 nV/rtHz at 100 Hz and
       10 nV/rtHz at 1 kHz in the bias block's own test, and the follower's 1/f is above it
       too. Their ENC shares are what counts, and they are in the noise bench.
   * - M1
     - x below the folding cascode's headroom at full scale.
     - major
     - ref about 1.0 V below vdd.
     - linearity prints x_min_v (1.099 V at tt, 0.84 V at ss_cold); crossing runs not
       run yet.
   * - M2
     - A silent transient operating point gives false figures.
     - major
     - Every bench sets .nodeset on in, x, node0 and ref; its post script fails on the
       fallback or on x more than 60 mV from ref. The leakage bench holds its leaky
       operating points to 150 mV, because x moves by n·V_T·ln 3 (56 mV) by design there.
     - every bench; tests/test_bench_logs.py.
   * - M3
     - T1's margin in its tail at +0.5 nA under mismatch.
     - major
     - 25 um² units, each its own instance.
     - leakage_gain_shift_mismatch (0.141% worst of ten samples).
   * - M4
     - Pile-up of a full-scale and a half-scale pulse within 175 us.
     - major
     - The model will carry the range of x and the pair's limit.
     - not yet run (the model is pending).
   * - M5
     - CI time on two cores.
     - major
     - The nine charges of a linearity run share one ngspice process.
     - ``.ci/run`` in a clean clone took 246 s on eight cores and 688 s on two; one
       linearity run at tt takes 41 s.
   * - M6
     - Peak factor falls with amplitude.
     - major
     - The linearity bench prints every peak factor.
     - peak factors 0.963 to 0.976 at tt, inl row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - 1
     - A fast-reset trigger on out releases after about 1 us whatever the overload, because
       out recovers with its own 1 us constant while x is still pinned.
     - major
     - Not built yet. The rule is on the pending list: the trigger sits on x, its lower
       threshold beyond the full-scale swing of x and its release near ref.
     - fast_reset row of signoff/pending.
   * - 2
     - The tail rows could pass without the cancellation if the fit's baseline floated.
     - major
     - Already handled. The fit has only A and tau free, the baseline is held at the
       microsecond before the pulse, and the departure is judged to 30 us after the peak.
       With T3's drains moved to vdd the tail row reads 0.16 to 0.25% FS over the corners
       (0.200% at tt) and fails.
     - tests/test_pulse.py (pedestal case); the fault scaled_cascode_drains_open (a layout slip that leaves T3's cascode drains unconnected), tail 0.203% FS at tt.
   * - 3
     - ENC from a plain CR-RC^4 on out counts a step where the channel gives a 1 us
       exponential.
     - major
     - Already handled. The noise bench refers the output noise to the detector current
       through the simulated transfer function and weights that spectrum, which equals a
       shaper whose zero cancels the channel's pole exactly.
     - noise bench; tests/test_enc.py (coefficients 1.79 and 0.256).

Review of the drain cascodes and the supply-shared ref
------------------------------------------------------

Two changes to the architecture followed the review of the first cut (C4 and C8 below). T1's
drain and each T3 unit's drain got a cascode unit on a new gate line, ``drain_cascode``, and
``ref`` moved from a PMOS diode about 1.0 V below vdd to a poly string about 0.7 V below vdd.
A reader who had no part in either change took the specification, the plan and the change,
and worked cases at the worst corners with schematic runs (``signoff sim`` on a copy of the
configuration with 33 corners, including every process with res and cap set apart). Its
findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At 3.0 V with the resistors high and the capacitors low, x ran into the folding
       cascode again: INL 0.448% FS at ss, 70 C (x down to 0.852 V), 0.565% at ff, 70 C and
       0.200% at tt, 27 C. ref hung 0.83 uA times a poly resistance below vdd, and that drop
       moved by 14% with the resistor corner, while x's room at that corner is only about
       120 mV wide. The first cut failed there too (1.85% FS).
     - serious
     - ref, ``drain_cascode`` and the vload reference are now shares of vdd from dividers
       of like resistors, so no resistor corner moves them. At ss, 70 C, 3.0 V, res high and
       caps low the INL reads 0.136% FS with x down to 1.016 V, and the gain shift 0.099%.
     - That crossing is a sixth corner of ``signoff/channel.toml``, where every row is
       judged; ``make crossings`` also runs it at ff, 70 C, 3.0 V.
   * - D2
     - Both planted circuit faults no longer applied to the cascoded core, so the faults
       check failed before simulating anything.
     - major
     - The faults were rewritten for the drawn core (see the faults of
       ``signoff/channel.toml``).
     - faults check of ``signoff run signoff/channel.toml``.
   * - D3
     - The cascodes, drawn as W = L = 5 um units, put their gate capacitance on T1's drain,
       and their noise rises with frequency there: ENC 409.7 e- at tt and 460.7 e- at
       ff_hot against 406.4 and 457.8 before.
     - major
     - Cascodes of W = 5 um, L = 1 um, with the tap moved to keep T1's drain about 0.2 V
       above its tail: 405.7 e- at tt and 457.2 e- at ff_hot
       (``signoff sim signoff/channel.toml noise``, schematic).
     - noise bench, enc row.
   * - D4
     - Stale figures and comments in the README, the review table and the bias cell.
     - minor
     - Rewritten with this change's figures.
     - this document and the README.

Found sound in the same runs, on the change as reviewed (before the fixes of D1 and D3): the drains of T1 and T3 agree within 0.44 mV at
the five corners and 0.81 mV at the crossings (at most 0.04% of current); the cascodes keep
at least 0.21 V and T3's at least 0.30 V over 29 corners and both signs of leakage; the scaled
source keeps 0.24 V; supply ripple reaches out as before, and ref's and drain_cascode's share of
it is common to both pairs; start-up takes 8.1 to 15.8 ms over 11 corners and 19.9 to 30.3 ms
with -0.5 nA of leakage, with no latch; the worst phase margin is 71.6 deg.
