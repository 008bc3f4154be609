Design failures
===============

Each failure met while designing the channel, with its cause and fix. Figures are schematic
simulations at tt (3.3 V, 27 C) unless stated.

OTA bias lines carried the mirror chain's noise
-----------------------------------------------

The first channel, still with a stand-in follower, read 1374 e- of ENC at tt. Every OTA line was a reference branch of a few uA
mirrored from the 1 uA master, and the folding sink and the load source copy their gate lines
50 and 20 times, so the noise of every device up the chain reached the folding node as several
nV/rtHz at the input. A 500 kOhm poly resistor and 10 pF on vbn and vbp brought it to 744 e-,
but such a filter's own noise above its corner falls only as sqrt(4kT/R)/(2 pi f C). The lines
vbn, vbp, vcn and vbf now each pass through a pseudo-resistor into 10 pF. It is a long narrow
MOS at zero drain bias whose gate is set by a 1 nA diode of 100 times its W/L on the line, a
few GOhm by design, and a switch bypasses it while the start-up timer runs. With the real
follower ENC came to 432 e-.

A follower gain of 0.90 missed the charge gain
----------------------------------------------

The plan set the follower's gain near 0.90, with a body divider in an isolated p-well. The
first cut of that follower read 241 nV/rtHz at 100 Hz, mostly from its sink's reference line
mirrored 20 times and then from the device's flicker, its gain changed by 0.8% over the swing, and the body lagged out by
about 35 ns behind the 1.5 pF well. The channel ahead of the follower also gives less than
the plan assumed: 0.93 of the node gain survives the parasitics on node0, and the ballistic
deficit is 0.90, so 0.82 V/pC reaches the follower at tt. A gain of 0.90 would have put the
charge gain near 0.74 V/pC at tt and below 0.7225 V/pC at ss. The body is now tied to the
source in the isolated well: the gain is 0.997 to 0.998, flat to 0.15% over the swing, and
the charge gain is 0.749 to 0.902 V/pC over the five corners.

The p-well diode lost tens of uA to round-off
---------------------------------------------

The kit's pw2nd diode has a series resistance of 1 nOhm divided by its area. At 2000 um²
ngspice lost about 60 uA to round-off and pulled the well to 0.12 V. The instance sets
rs_int=1, after which the junction leaks its expected 6 pA.

The input device stops near 3 mS
--------------------------------

The plan asked for 4 mS from the input device at 160 uA. The kit's 5 V PMOS tops out near
18 /V of g_m/I_D however wide it is drawn: 2.9 mS at 1500/1 um, 3.2 mS at 8000/1 um. The
charge loop crosses over at 3.8 MHz with 89 deg of margin, x rose in about 90 ns in the OTA's
own test, and out rises in 74 ns, which meets the rise time row with room. The lower g_m costs series noise (see the
ENC attempts).

Leaky operating points sit more than 60 mV from ref
---------------------------------------------------

With 0.5 nA of leakage T1 carries 1.5 of its 2 nA tail, so x settles n·V_T·ln 3 away from
ref: 56 mV at tt with n near 2 for these thick-oxide devices. Under mismatch seven of ten
samples then crossed the 60 mV bound that guards the benches against a false operating
point. The leakage bench now holds its operating points without leakage to 60 mV and those
with leakage to 150 mV, past which x would have left the pair's range.

x ran out of room at 3.0 V with C_F low
---------------------------------------

At 3.0 V with the capacitors low, x swings 1.36 V at full scale. With ref taken from a PMOS
diode about 1.0 V below vdd, x fell to 0.62 V at ss, 0 C, where the folding cascode needs
x above about 0.8 V, and the INL reached 1.63% FS. The five sign-off corners never showed it,
because their slow corners carry high capacitors. ref now sits about 0.7 V below vdd. A
first version hung it from vdd on a poly string carrying a fixed 0.8 uA. That fixed the
paired corners (INL 0.106% FS at ss, 0 C, 3.0 V, res and cap low) but not res high with caps
low, where the string's 14% spread moved ref out of x's 120 mV window (INL 0.448% FS at ss,
70 C). ref, the drain cascode line and the vload reference are now shares of vdd from dividers
of like resistors, and that crossing reads 0.136% FS (``signoff sim`` of the linearity bench
at ss_hot_res_high_caps_low, schematic).

Drain cascodes added noise
--------------------------

The drain cascodes of T1 and T3 were first drawn as W = L = 5 um units like the rest of the
core. Their gate capacitance sits on T1's drain, where the cascode's noise voltage turns into a
current that rises with frequency, and the ENC rose by 3 e- (409.7 e- at tt, 460.7 e- at
ff_hot). At W = 5 um, L = 1 um the ENC is back to 405.7 and 457.2 e-, and the drains still
agree within 2 mV.

MIM units gained fringe in extraction
-------------------------------------

Magic's extraction adds about 24 fF between the plates of every 15.66 um MIM unit, above the
kit's 0.5 pF for its area. With the core extracted C_F became 0.524 pF and nC_F 5.24 pF, and
the charge gain at ss_hot fell from 0.7498 to 0.7345 V/pC (``signoff sim`` of the linearity
bench, schematic and then extracted core). The units are now drawn smaller, so that with
their fringe each makes 0.5 pF.

Planted faults stopped applying
-------------------------------

Both channel faults were patches to the core's netlist. The cascoded core moved their lines,
and once the channel simulated the drawn core a netlist patch no longer changed what was
simulated. The faults now patch blocks that stay schematic, or the layout script with the
layout rebuilt in the copy.

ENC at ff_hot
-------------

The enc row missed at ff_hot, where R0 is at its low corner and 70 C, until attempt 5. Each
attempt is kept here with its figure and run.

Attempt 1: the first channel as described above. ``signoff run signoff/channel.toml``,
schematic: 432.0 e- at tt, 486.6 e- at ff_hot, 394.7 e- at ss_cold. At ff_hot R0 gives
388.4 e-, the input device and folding sink 178.6 e-, the reset pair 168.4 e-, the follower
127.2 e-.

Attempt 2: the folding sink lengthened from 3 to 6 um, so that its g_m and 1/f fall while the
input device's stay, with vbn's diode and vcn's diode lengthened to match; the follower's
split-length sink replaced by one long, strongly inverted device (160/8 um) and its reference
diode. ``signoff sim signoff/channel.toml noise --corner ff_hot``, schematic: 467.9 e-, with
the input device and folding sink at 134.3 e- and the follower at 114.5 e-.

Attempt 3: the folding sink lengthened to 10 um (V_DSAT 0.42 V, the fold node raised to
0.69 V by a longer vcn diode), and the follower's gate area doubled to 2000 um² (800/2.5 um),
which adds about 1.2 pF of well to out. ``signoff run signoff/channel.toml``, schematic:
406.4 e- at tt, 457.8 e- at ff_hot, 371.4 e- at ss_cold. At ff_hot R0 gives 388.2 e-, the
reset pair 168.4 e-, the input device and folding sink 119.2 e-, the follower 88.7 e-. A
follower of 4000 um² read 455.3 e- at ff_hot but took the charge gain at ss_hot to 0.742 V/pC
(``signoff sim`` of the noise and linearity benches at those corners, schematic), too close to
its 0.7225 bound to keep.

After attempt 3 the row stayed pending at 457.8 e-. Once T1's and T3's drains shared one
cascode line the reset pair gave 174.4 e- at ff_hot, so R0 and the two pairs came to 429.6 e-
and left 133.9 e- for the OTA, the follower, the vload buffer and the bias lines, which gave
166.3 e- (``signoff sim signoff/channel.toml noise --corner ff_hot --samples 0 --out
build/scratch/noise_fh0``, schematic, 460.7 e-). The device vectors of that run, split
into channel and flicker noise, showed that the long folding sink gave nearly as much as
the input device (75.6 against 92.2 e-). The kit's holistic thermal noise model gives a long
strongly inverted device about 1.4 times 4kT g_m, against about 0.5 for the input device.

Attempt 4: the input device cascoded and its current raised to about 240 uA for the charge
gain (next section), the output branch cut to 10 uA and vcp filtered. ``signoff sim
signoff/channel.toml noise --corner ff_hot --samples 0 --out build/scratch/noise_e3``,
schematic: 454.0 e-. The load source fell from 41.1 to 15.5 e- and the folding cascode from
30.6 to 4.1 e-, but the sink still gave 65.6 e-.

Attempt 5: the folding sink became a 600/5 um device over a 1.9 kOhm poly resistor, and the
follower's sink a 400/4 um device over 6 kOhm, each with its reference diode degenerated by
the same resistor ratio. The vload buffer's input device grew from 800 to 2000 um² of gate.
``signoff sim signoff/channel.toml noise --corner ff_hot --samples 0 --out
build/scratch/noise_e4``, schematic: 447.9 e-. The folding sink and its resistor now give
39.3 e-, the follower's sink 14.3 e-, the vload buffer 35.1 e-.

Attempt 6, the design as it stands: the input device at 3000/0.5 um and the power trims of
the next section. ``signoff sim signoff/channel.toml noise --corner ff_hot --samples 0 --out
build/scratch/noise_g_fh``, schematic: 447.5 e-, with the input device and folding sink
86.2 e-, the rest of the OTA (mostly the sink's resistor) 36.4 e-, the follower 77.8 e- and
the vload buffer 36.6 e-. At tt the same bench gives 398.3 e- (``--corner tt --out
build/scratch/noise_g_tt``). The row is met with 2.5 e- to spare. The follower device's 1/f
(64.5 e- in that run's flicker vectors) is now the largest share we can still move, but a
larger follower adds well capacitance to out, whose sink is already near its slew limit at
ff_cold.

With the core drawn and extracted, and the fold node held as described in the last note
below, ``signoff run signoff/channel.toml`` at commit afa7eab reads 445.5 e- at ff_hot and
394.5 e- at tt, and the row is met at every corner. The margin is 4.5 e-.

Charge gain at ss_hot
---------------------

The charge gain met its bound at every corner, but at ss_hot it read 0.7488 V/pC, less than
the 5% margin that the extracted core will need. The target on the schematic is 0.775 V/pC
and 233 mV for 0.3 pC, with at most 0.9775 V/pC at ff_cold. Each attempt is kept here with
its figure and run, all on the schematic.

The shortfall had two causes. The peak at out was 0.874 of node0's extrapolated step, the
ballistic deficit of a loop that crossed over at 3.9 MHz against a 1.39 us decay. x also
settled 2% short of Q/C_F. While node0 decays, the OTA must drive nC_F's current, about
0.8 uA for 0.3 pC, so in sits I/g_m, about 0.3 mV, above its rest, and that charge is held
by the 13 to 15 pF on in rather than by C_F. A charge balance of a diagnostic transient at
300 ns gives 4.9 fC on in's capacitance and 1.1 fC across the input device's gate-drain
overlap, out of 300 fC. With x held at ground, an AC run of the stability deck showed that
the fold node moved four times as much as in, so the input device's 0.3 pF of overlap made
1.5 pF on in. Both causes fall with more g_m and less capacitance on in.

Attempt 1: a 750/1 um PMOS cascode between the input device and fold, on vcp. ``signoff sim
signoff/channel.toml linearity --corner ss_hot --samples 0 --out build/scratch/lin_e1``:
0.7523 V/pC, crossing 4.05 MHz with 86.4 deg (stability bench, ``--out
build/scratch/stab_e1``). The tail rose from 0.020 to 0.060% FS. The fold node's swing
coupled into vcp through the cascode's overlap, and the bare diode line recovered through
the first microsecond of the decay. vcp now goes through a pseudo-resistor into 10 pF like
the other lines.

Attempt 2: vcp filtered, the output branch cut from 40 to 20 uA and the folding sink widened,
so that the input device took 227 uA at ss_hot. ``--out build/scratch/lin_e2``: 0.7713 V/pC,
84.2 deg at 5.10 MHz.

Attempt 3: the output branch cut to 10 uA. ``--out build/scratch/lin_e3``: 0.7741 V/pC,
INL 0.019% FS, 82.1 deg at 5.19 MHz. The function bench at tt (``--out build/scratch/fn_e3``)
read 1.333 mW, over the 1.3 mW bound, and the sinks were noisy (ENC attempt 4).

Attempt 4: the degenerated sinks of ENC attempt 5. ``--out build/scratch/lin_e4``:
0.7767 V/pC, but INL 0.124% FS and 72.7 deg at 4.51 MHz. The sink's drain capacitance
lowered the fold pole, and at 0.6 pC the fold node fell by 0.14 V, close to the sink
device's saturation. In this and the next attempt the vcn diode was narrowed from 1 to
0.7 um, which lifts fold by about 0.1 V and keeps x at least 0.15 V above it at its lowest.

Attempt 5: the input device at 3000/0.5 um (11% more g_m and 0.4 pF less gate capacitance
at 230 uA), its cascode at 1500/0.5 um, the folding cascode at 120/1 um and 15 uA.
``--out build/scratch/lin_e6``: 0.7768 V/pC but INL 0.177% FS. The larger vload buffer
device had lowered vload and node0 by 56 mV, so the follower's gain fell to 0.991 at full
scale. Its replica now has the buffer's current density, and node0 is back at 2.37 V at
ss_hot (``--out build/scratch/lin_e7``: 0.7774 V/pC, INL 0.141% FS).

Attempt 6: power trims. The sink's reference was set for 235 uA at tt, the vbp and vcp lines
run at 1 uA, the vload buffer at 27 uA. ``--out build/scratch/lin_e8``: 0.7739 V/pC, INL
0.122% FS, 76.4 deg.

Attempt 7, the design as it stands: the folding cascode at 60/1 um and the load cascode at
20/1 um for less capacitance on x, the input device at 226 uA at tt, and the switches of the
line filters changed (next section). ``signoff sim signoff/channel.toml linearity --corner
ss_hot --samples 0 --out build/scratch/lin_g_sh``: 0.7765 V/pC, INL 0.137% FS, tail 0.013% FS. ``signoff sim
signoff/channel.toml function --corner ss_hot --samples 0 --out build/scratch/fn_g_sh``:
234.1 mV. At ff_cold (``--out build/scratch/lin_g_fc`` and ``fn_g_fc``) 0.9468 V/pC and
284.5 mV, and at tt 1.268 mW (``--out build/scratch/fn_g_tt``). The charge loop keeps 71.5
to 79.3 deg and the vload loop 68.9 to 71.1 deg over the five corners (stability bench,
``--out build/scratch/stab_g_CORNER``). Both targets at ss_hot are met. Lower margins
raised the gain further (attempt 4), but the small pulses then overshoot while the large
ones, which cut the input device's current by about 40%, do not, and the INL grows.

On the extracted core, with the MIM units drawn for 0.5 pF including their fringe, the same
``signoff run`` reads 0.7754 V/pC and 234.4 mV at ss_hot, 7.3% and 8.1% inside the lower
bounds, and 0.9473 V/pC at the crossing corner ss_hot_res_high_caps_low.

Start-up drift of the filtered lines
------------------------------------

With the follower's sink degenerated, the start-up bench at ff_hot read 32.1 ms for out
(``signoff sim signoff/channel.toml startup --corner ff_hot --samples 0 --out
build/scratch/su_e9fh``), against 0.1 ms for the first cut in a run of the same deck. The NMOS bypass switches leak a few pA from
each filtered node through their junctions. In the operating point at ff_hot this left the
vload reference 19 mV below its diode line, and after the timer every filtered line drifted
towards such an offset for tens of ms. In the first cut the vload drift and the vbf drift
moved out in opposite directions and nearly cancelled. The degenerated sink passes vbf to
out about 3.6 times more weakly, so the cancellation was lost. Every bypass switch on an
NMOS line and on the vload filter is now a PMOS in the diode line's own well. The offset of
the vload reference vanished and those of vbn, vcn and vbf fell by about 40%, and the bench
reads 14.5 ms at ff_hot and 15.0 ms at ss_cold, set by x and in (``--out
build/scratch/su_g_fh`` and ``su_g_sc``). After the timer, vcp still drops by 170 mV when
the charge loop first settles, and it is back within 9 mV 65 ms later. This moves in by
less than its 10 mV tolerance.

The fold node climbed with temperature
--------------------------------------

The narrowed vcn diode of the charge gain's attempts put the fold node at 0.80 V at ss_cold
but 0.96 V at ss_hot, because the long diode runs in strong inversion while the folding
cascode runs in weak inversion, and their V_GS drift apart with temperature. At 3.0 V with C_F
low x then had only about 20 mV of room for ref, and the INL on the extracted core read
0.246% FS at ss_hot_res_high_caps_low and 0.210% FS at ff, 70 C, 3.0 V, res high and caps low.
vcn now comes from a diode at the folding cascode's own current density standing on a poly
resistor 1.55 times vbn's degeneration resistor. The two V_GS cancel, and the fold node sits at
1.55 times the folding sink's resistor drop, which is the room the sink needs at every
temperature and resistor corner (0.61 to 0.79 V, with 0.22 to 0.27 V across the sink). The INL
at those crossings fell to 0.184% and 0.158% FS (``signoff sim`` of the linearity bench,
extracted core).


The model rang where the transistors did not
--------------------------------------------

The first model took the OTA as a linear g_m behind two fixed poles, with a tanh limit fitted
to a DC sweep, and lumped the follower's output capacitance at out. Against the transistors at
tt its gain read 14.3% high and its 64-step INL 1.7% FS (the model bench run by hand on the
probe run's header and netlist, ``build/scratch/modeltry``). The model's x fell past its final
value on a full-scale pulse and came back at the 12 uA that the OTA's load can give, while on
transistors x settled without overshoot. The fold node's pole, set by a folding cascode at
12 uA in weak inversion, moves up with that cascode's current on a large pulse, and a fixed pole
overstated the lag. The model now carries the input device as a weak-to-strong inversion
curve and moves the fold node's pole with the folding cascode's current, which brought the gain
error to 1.8%. Two further steps each removed part of what was left:

- The follower device's 4.4 pF of gate-source capacitance is bootstrapped by node0, so the
  model now places it between node0 and out instead of at out. The gain error fell to 1.2% at tt.
- A DC sweep reads the input device's g_m as 3.82 mS, against 3.21 mS from 10 kHz to 1 MHz. The
  bias lines' filters let it rise below about 10 Hz, which no pulse sees. The OTA's block
  simulation now drives in with a 10 us ramp and fits the input device with the g_m of the AC
  run held.

At full scale the model is still slower than the transistors by about 10 ns to its peak, and
its gain is 1% low there. The gain error between 0.15 and 0.45 pC over the six corners is in
the datasheet.

The model kept its gain below the OTA's swing
---------------------------------------------

The model first took the bottom of x's swing as the lowest x of a DC sweep with x free and in
50 mV above rest, 0.21 V at tt. The OTA's gain, however, collapses near 0.5 to 0.8 V, where the
folding cascode leaves saturation. A review ran 1.2 pC through both: the model's pulse read
9.8% above the transistors' at tt, and the pile-up calibration of two full-scale pulses 20 us
apart lost 0.22% of the second pulse on the model against 19.8% on transistors. The OTA's
block deck now ramps x from rest to 0.15 V with in at rest, and the model bench fits the extra
current that the OTA lets into x below its swing as a softplus of x: 0.514 V, 0.43 mS and an
86 mV knee at tt. The model then reads 0.925 V at 1.2 pC against 0.916 V on transistors, and
loses 18.2% of the second pulse at 20 us.

The fast reset's sink stack ran out of supply
---------------------------------------------

The first bias for the fast reset's sink stacked its replica as three diodes, the sink, its
cascode and one steering device, with the steering gates at the top of the stack. The
cascode and steering devices sit far above vss, so their body effect adds about 0.3 V each,
and the top of the stack reached 2.99 V at ss_cold with a 3.0 V supply. The feed lost its
saturation and the sink carried 27 nA instead of 100 nA (operating point of the channel by
hand at ss_cold, schematic). The replica is now a wide-swing mirror: the steering device's
replica sits on top of the cascode, the sink takes its gate from the cascode's drain, and the
cascode uses the core's cascode line. The steering gates then sit at 1.57 to 1.92 V, the
steering devices' sources at 0.70 to 0.83 V, at least 1.15 V below in, and the sink carries 94
to 114 nA over the six corners.

Fully on NMOS gave nan in .noise
--------------------------------

The kit gives a fully on nfet_g5v0d10v5 at zero drain bias a negative channel noise, and
.noise then reads nan for that device, which voids the noise bench. A one-device test (gate
at vdd, drain and source on 1 MOhm) read nan at W = 1 um, L = 0.5 um at tt, ss_cold, ff_hot and
ff_cold, and at L = 1 um at ff_cold; from L = 2 um it read a positive noise at every corner.
The trigger and the sink's drivers hold several nodes low while idle, so every NMOS that is
fully on in that state is drawn at L = 2 um or longer. The noise bench reads the fast reset's
share as 0.02 e- at tt.

The steering gates let go before they took hold
-----------------------------------------------

The first gate drivers of the steering pair switched both gates at once. In a hand run with
in held at a fixed level and ideal edges on reset_on and reset_on_b, steer fell from 0.78 to
0.53 V while both sides were off, the sink's gate line dipped 4 mV, and the charge that in
gave up at the set edge differed from the sink's current by 6 fC at tt.
The drivers now pull up strongly and down weakly (2/0.5 um against 1/8 um), so each side turns
on before the other turns off, the steering devices are 1/1 um, and the sink's gate line holds
2 pF. A hand run with the trigger's output inverters still reads 0.1 to 11 fC at the set edge
and 4.5 to 9.6 fC at the release over five corners. Most of it is the sink's own current
settling over some microseconds after each step of steer, not the switch's overlap (about
0.3 fF), so this run cannot show the 5 fC target either way. The charge lands at the same
point of every reset, so it moves only the offset of the time over threshold, which the
fast_reset bench reads as 0.012 pC at tt.

Charges of the other sign read high
-----------------------------------

A charge of the other sign (current out of ``in``) read 9.7% high at 0.15 pC and 2.3% high at
0.03 pC against +0.15 pC at tt, and ``x`` overshot its settled step by 9.4% at 0.15 pC
(``signoff sim signoff/channel.toml other_sign --corner tt --out build/room/os_base_tt``,
extracted core; 7.0% at ss_hot_res_high_caps_low, ``--out build/room/os_base_x``). Only the
OTA's load branch pulls ``x`` up, and it carried 12 uA. The charge arrives in 24 ns, faster
than the loop, so ``in`` falls by about 9 mV at 0.15 pC and the input device sends g_m times
that, about 40 uA, into the fold node. The folding cascode cut off, fold rose by 0.28 V, and
the loop overshot when it caught up. Each attempt is kept here; the figures come from a copy
of the other_sign deck with +0.03 and -0.3 pC added, run through a scratch configuration
(``signoff sim build/room/scratch.toml diag --corner CORNER --out build/room/diag_NAME``),
extracted core.

Attempt 1: the load branch at 24 uA, taken from the input device (the folding sink keeps
its 238 uA, so the power stays). ``diag_e1``, tt: -0.15 pC read 2.8% high. Fold still rose by
86 mV, and ``x`` came within 0.4 V of vdd, where the load's cascode left saturation.

Attempt 2: the load branch at 48 uA with the folding sink raised to keep the input device's
current. ``diag_e2``, tt: 0.26%, but at ss_hot_res_high_caps_low -0.15 pC read 2.5% low:
``x`` rose to 2.67 V, 0.33 V below vdd, where the strongly inverted cascode on vcp (V_SG
1.25 V) had left saturation.

Attempt 3: a wide-swing load. vcp raised by 0.27 V, the load cascode widened to 200/1 um so
that its V_SG fell by as much, the load source at 1200/4 um and 34 uA, and the input device at
203 uA. ``diag_e5``: 0.80% at tt and 0.35% at ss_hot_res_high_caps_low, but the charge gain
fell by 2.8% at tt and the enc row missed at ff_hot with 451.9 e- (``signoff sim
signoff/channel.toml noise --corner ff_hot --out build/room/noise_e4_fh``). The wide cascode's
overlap coupled the step of ``x`` into vcp, which the input cascode shares, so the input
device's drain moved with ``x`` and ``in`` held 40% more charge; with 100 pF on vcp instead of
10 the loss went away (``diag_e6c``). R0's share of the ENC grows as the gain falls.

Attempt 4, kept: the load cascode gets its own gate, a strongly inverted
diode fed by 1 uA from a copy of the folding sink, with 10 pF to vdd, and vcp goes back to the
input cascode alone. The load branch carries 41 uA and the input device 196 uA at tt, from
the same folding sink. ``signoff sim signoff/channel.toml other_sign --corner CORNER --out
build/room/f_os_CORNER``, extracted core: the largest gain mismatch is 0.56% at tt and 0.85%
at ff_cold (see the README for every corner), and ``x`` no longer overshoots. The enc row
reads 448.7 e- at ff_hot (``noise --corner ff_hot --out build/room/noise_e8_fh``), 1.3 e-
inside its bound; the load source's share grew from 21.6 to 36.8 e-, because a weakly
inverted device's current noise grows with its current. Power at tt is 1.267 mW
(``function --corner tt --out build/room/f_fn_tt``).

INL under mismatch at the worst crossing
----------------------------------------

Ten fixed-seed samples of the linearity bench at ss_hot_res_high_caps_low read 0.143 to
0.223% FS on the extracted core, against 0.184% nominal. The peak factor fell from 0.995 at
0.03 pC to 0.989 at full scale: on the largest pulses the folding cascode's current, 12 uA,
swung far enough to move the fold node's pole, and x came within 0.45 V of the load's edge.
The 41 uA load branch of the note above brings the nominal INL there to 0.148% FS
(``signoff sim signoff/channel.toml linearity --corner ss_hot_res_high_caps_low --out
build/room/lin_e8_x``), with ``x`` still falling no lower than 1.02 V at full scale.

The fast reset released past x's rest point under leakage
---------------------------------------------------------

With v_release at 0.755 of vdd, 0.031 of vdd below ref, x rested only 27 mV above v_release at
ss_hot_res_high_caps_low with +0.5 nA of leakage, and 17 to 44 mV over six mismatch samples.
After a 1.2 pC reset x then released above its rest point, so the sink removed more than the
overload, and the width at 1.2 pC grew by 2.8% between no leakage and +0.5 nA. v_release now
sits at 0.74 of vdd. In the same six samples x rests 63 to 81 mV above it and releases 9 to
42 mV below its rest point (a scratch deck of a 1.2 pC reset with +0.5 nA, ``signoff sim`` at
ss_hot_res_high_caps_low with ``--samples 6``, extracted core). The sixth sample's operating
point had x 617 mV above ref, a false solution that the scratch deck does not refuse, and is
left out.

The steered sink lost charge at each edge
-----------------------------------------

With in held at 2.0, 2.4 and 2.8 V and the trigger's own inverters driving the sink, the
charge taken from in fell 16.5 fC short of the sink's current times its on-time at tt (a
scratch deck of the bias cell and the sink, ``signoff sim`` at tt), against the plan's 5 fC.
The first cause was the drivers' gate charge. At 2/0.5 and 1/8 um they kicked the dump gate to
3.27 V and the gate on in below vss at the set edge, which cut the side on in off for about
50 ns. With drivers of 0.42/0.5 and 0.42/4 um the shortfall was 10.6 to 12.0 fC. The second
cause was the charge for the steering gates, drawn from the line that also set the sink's
gate: it dipped that line by 1.4 mV, and the sink gave up the charge over about 10 us. The
steering level now comes from a second copy of the replica branch. The shortfall is 2.1 to
5.0 fC at the set edge and 2.2 to 3.7 fC at the release over the six sign-off corners, the
largest at ff_cold with in at 2.0 V, below where in sits at 3.6 V.

The fast reset's linearity was the simulator's step
---------------------------------------------------

With a 50 ns largest step the release edge moved by up to a step from one charge to the next,
and tot_inl_pct read 0.034% at tt, against 0.006% at 10 ns. The deck now takes 20 ns steps,
which read 0.004% at tt with widths within 5 ns of the 10 ns run, in 46 s for the five charges
(``signoff sim`` of scratch copies of the deck at each step at tt, extracted core).


Charges of the other sign read low under leakage
------------------------------------------------

With -0.5 nA of detector leakage, which raises x's rest point by 64 mV at 3.0 V, -0.15 pC read
1.73% low against +0.15 pC at ss_hot_res_high_caps_low (``signoff sim signoff/channel.toml
other_sign --corner ss_hot_res_high_caps_low --out build/room2/os_base_x``, extracted core,
gain_mismatch_leakage_pct). x rose to 2.742 V and the load cascode's V_SD fell to 61 mV: the
diode on load_gate left 0.19 to 0.23 V across the load source over the corners, about twice
what its saturation needs. The other_sign bench now repeats its four charges at -0.5 nA, and
the other_sign_leakage row holds that figure to 1%. The runs below are ``signoff sim
signoff/channel.toml other_sign --corner CORNER --out build/room2/os_NAME_CORNER``, extracted
core.

Attempt 1: the load_gate diode at 10/10 um instead of 5/10, which leaves 0.12 to 0.15 V
across the source. ``os_d10``: 0.33% at ss_hot_res_high_caps_low, 0.91% at ff_cold. The enc row
read 449.76 e- at ff_hot (``noise --corner ff_hot --out build/room2/noise_d10_fh``), against
448.61: the source's output resistance falls so close to its edge, so the OTA's gain falls
(R0's share grows) and the gate line's noise reaches x more strongly (the diode's share went
from 8.1 to 19.5 e-). A pseudo-resistor of two 0.42/20 um PMOS between the diode and the 10 pF
cut that noise, but below the filter's corner the cascode's gate then followed x through its
overlap, which cost as much gain, and the enc row read 449.97 e- (``noise_f2_fh``).

Attempt 2: the gate line at 2 uA (the diode at 20/10 um, its sink and resistor those of vbn),
with the load cascode at 400/2 um for more output resistance. The enc row read 449.05 e-
(``noise_i2c2_fh``), but ff_cold read 1.02% (``os_i2c2``). A 100/1 um cascode instead read
0.79% at ff_cold and 0.83% at ss_hot_res_high_caps_low, where its larger V_DSsat takes room
again (``os_i2c1``).

Attempt 3, the design as it stands: the 2 uA line of attempt 2 with the 200/1 um cascode. The
source sits at 0.12 V (ss_cold) to 0.15 V (ff_hot). ``os_fin``, without and with -0.5 nA:

=========================  ==============  =================
Corner                     No leakage (%)  -0.5 nA (%)
=========================  ==============  =================
tt                         0.52            0.63
ss_cold                    0.54            0.60
ss_hot                     0.32            0.26
ff_cold                    0.80            0.91
ff_hot                     0.50            0.56
ss_hot_res_high_caps_low   0.13            0.33
=========================  ==============  =================

The enc row reads 449.43 e- at ff_hot (``noise_fin_fh``) and power at tt 1.2765 mW
(``function --corner tt --out build/room2/fn_fin_tt``). The aim of 0.6% is missed at ff_cold
and tt, where x has room (0.40 V below vdd at -0.15 pC at ff_cold): there the step of x is
faster for a charge of the other sign (1.80 against 1.72 V/pC 60 ns after a 0.15 pC charge at
ff_cold with attempt 1, ``signoff sim build/room2/scratch.toml signed_m05 --corner ff_cold
--out build/room2/sm_d10_fc``), because the input device, near weak inversion, gives more
current for a fall of in than for a rise, so less of the peak is lost to the rise. It read
0.85% at zero leakage before this change.

The stability bench fell back to a transient operating point
------------------------------------------------------------

At ss_cold_caps_low the stability bench's operating point failed and fell back to a transient
one with x 763 mV from ref, so the run was refused (``signoff sim
signoff/crossings/crossings.toml stability --corner ss_cold_caps_low``, extracted core). The
load cascode's gate line and the load source's node, added with the 41 uA load branch, had
no nodeset. The stability deck now sets load_gate at vdd - 1.25 V and the source at
vdd - 0.13 V, and converges there with 81.45 and 69.27 degrees.

Operating points fell back under mismatch
-----------------------------------------

With the fast reset in place, and more so with attempt 3 above, operating points under
mismatch fell back to transient ones: 5 of 10 samples of the leakage bench at tt, and sample 2
of the linearity bench at ss_hot_res_high_caps_low, which voided tail_mismatch,
leakage_gain_shift_mismatch and inl_mismatch_crossing. A scratch deck of three operating
points (no leakage, +0.5 and -0.5 nA) over ten samples fell back in 4 to 10 of 60 at tt and
ss_hot_res_high_caps_low whatever the options (itl1, gminsteps, gminfactor, srcsteps, abstol,
pivrel, vntol), in none without the fast sink or with the sink's in side led to vdd, and in
one to four with the OTA's 12 uA load branch. The decks started from four to six
nodesets, two of them 0.5 V off since ref became a share of vdd. The sink's 100 nA onto in,
switched by the trigger's latch, sits in the loop around the nA reset pair, and Newton passed
through states where it acted. Every deck now includes bench/nodeset.spice, the channel's
whole rest point (121 nodes outside the drawn core, each a straight line in vdd), which
``make nodeset`` writes from two runs of bench/rest_point.spice at tt, 3.0 and 3.6 V. The same
scratch deck then converged in all 120 cases at tt, ss_cold, ff_hot and
ss_hot_res_high_caps_low, and with attempt 3 the linearity bench at ss_hot_res_high_caps_low
converged in all ten samples (INL 0.108 to 0.172% FS) and the linearity and leakage benches
at tt in all ten (``signoff sim`` on a scratch copy, extracted core). The nodeset file names
the circuits' nodes, so ``make nodeset`` must follow a change to a circuit; a node that is gone
voids every bench.

ENC at the crossings
--------------------

The enc row missed inside the specification's ranges at commit 6db7eb4: 451.2 e- at
ss_hot_caps_low (ss, 3.0 V, 70 C, resistors and capacitors low), 450.2 e- at
ff_hot_3v0_caps_low, and 449.4 e- at ff_hot. R0 and the core give 429.0 e- at ss_hot_caps_low,
which the specification's R0, n and sink currents fix. The rest was the input device and
folding sink 86.6 e-, the rest of the OTA 62.1 e-, the follower 79.9 e-, the vload buffer
41.5 e- and the bias lines 10.4 e-. We aimed at 445 e- at every corner and crossing, which
leaves about 118 e- for those shares. The runs below are ``signoff sim`` of the noise bench on
copies of the project with the change named, extracted core, at ss_hot_caps_low unless stated.

Attempt 1: the follower twice as wide (1600/2.5 um), its drain and deep n-well still on vdd.
It read 448.9 e-, with the follower at 65.3 e- and 447.1 e- at ff_hot. At 1600/5 um it read
448.9 e- again, with less flicker but a lower g_m, which doubled the follower's white share and
its sink's share through 1/g_m. Not kept, because its p-well, twice as large, would load out
(review finding K2) and its overlap node0 (K5).

Attempt 2: the OTA's load branch back at 12 uA, with the input device taking the 29 uA saved
(226 uA). The rest of the OTA fell to 47.8 e- (folding cascode 60/1 um) and 43.3 e-
(120/2 um), the input device and folding sink to 83.6 e-, and the ENC to 445.6 e-. But charges
of the other sign read 11.8 to 12.3% from +0.15 pC at tt and 8.5% at ff_cold (other_sign
bench), with x overshooting 11.5 to 13%. An ideal stand-in for a class-AB load, a scratch
behavioural source that added sink current at the fold node and pushed x up, each 20 times
the folding cascode's shortfall below 8 uA, still left 1.97% at tt. The smallest charge was
the problem: 0.03 pC of the other sign read 2.0 to 2.8% high, because at 12 uA even that charge
swings the folding cascode's current by more than half. No load current keyed to the cascode
can mend that without noise of its own at rest, so the load stays at 41 uA (review findings
K1 and K4).

Attempt 3, the design as it stands: the follower at 1800/2.5 um with its drain held 0.2 to
0.4 V above out by a native device on node0 and its deep n-well on that drain, a 65 fF MIM on
node0 for the charge gain, the vload buffer's sense device at 2000/2 um with 10 pF of
compensation, and the load cascode's gate line at 4 uA. ``signoff run signoff/channel.toml``
at commit 4c9a558 reads 447.5 e- at ss_hot_caps_low, 445.8 e- at ff_hot and 394.8 e- at tt, and
``make crossings`` at most 447.5 e-. At ss_hot_caps_low the follower gives 60.5 e-, the vload
buffer 38.0 e-, the rest of the OTA 60.2 e-. The row is met with 2.5 e- to spare, 0.56% of the
limit, so the aim of 445 e- is missed.

Tried within attempt 3 and not kept:

- 40 pF instead of 10 pF on the load cascode's gate took the rest of the OTA from 62.1 to
  59.9 e-, but it holds x's step, coupled through the cascode's overlap, for microseconds, and
  the tail at full scale rose from 0.020 to 0.042% FS at ss_hot_res_high_caps_low.
- A folding cascode of 240/1 um took the rest of the OTA to 57.3 e-, but the extra capacitance
  on x raised R0's input-referred share by 0.7 e-, and the ENC stayed at 450.9 e-. At 360/1 um
  other_sign read 0.99% and other_sign_leakage 1.10% at ff_cold.
- The input device at 2000, 4000 and 5000 um wide read 447.6, 448.8 and 450.1 e-, against
  447.8 e- at 3000 um: a narrower device lowers the input capacitance as much as it loses g_m.
- The follower at 3200/2.5 um read 56.5 e- for its share, but with 0.26 pF more on node0 the
  charge gain fell to 0.7357 V/pC at ss_hot. At 6400/2.5 um its share rose to 62.5 e-.
- The vload buffer's sense device at 4000/2 um read 36.1 e-, but its loop's margin fell to
  60.3 deg at ff_cold.

Each remaining share now sits near its floor at the power it has. The follower's g_m levels off
near 1.6 mS at its 100 uA, the vload buffer's white noise is its sense device's channel noise
at 27 uA, and the input device and folding sink carry 197 and 237 uA. Power at tt reads
1.2835 mW, against the 1.287 mW that we keep as 1% of margin on the 1.3 mW row. The best
figure, 447.5 e-, stands.

The bootstrapped follower raised the tail
-----------------------------------------

With the follower's drain on the native device the tail at full scale rose from 0.020 to
0.052% FS at ff_hot, and it grows about as the square of the charge (0.017% at 0.375 pC). node0
itself departs from an exponential as much as out does, so the follower's own gain (0.9987 to
0.9993 over the swing) is not the cause. The drain follows node0 at only 0.87 and sits just
0.19 to 0.30 V above out at rest, so as node0 falls part of the follower's gate charge moves
toward its drain, a capacitance on node0 that changes over the swing. A native device of
200 and 400 um read 0.034 and 0.019% FS, but INL at ff_hot rose from 0.053 to 0.071 and
0.081% FS, and the charge gain fell 0.8% (``signoff sim signoff/channel.toml linearity
--corner ff_hot`` on copies). The 100 um device stays, and the tail row holds with half its
limit to spare.

The model's output capacitance went negative
--------------------------------------------

With the larger follower the model bench failed at every corner: the fitted c_out came out
at -1.31 pF, outside the module's range. c_out was out's capacitance with node0 held less the
gate-source capacitance seen from node0 (10.7 pF). The kit's charge model is not reciprocal,
and from out the gate-source capacitance reads about 1.3 pF less. The follower's block deck
now moves a copy's node0 and out together and takes c_out from out's current alone, 1.63 pF
at tt. model_agreement then reads 0.25 to 1.54% over the corners.

The vload buffer's wells on their sources cost noise and margin
---------------------------------------------------------------

With the wells of the vload buffer's sense device and its replica moved from vdd to their own
sources (review finding L1), the noise bench read 448.8 e- at ss_hot_caps_low against 447.5 e-
before, and the vload loop's margin fell from 70.2 to 61.7 deg at ss_hot_res_high_caps_low
(``signoff sim`` of the noise and stability benches on the schematic blocks and the extracted
core). Two causes. With its body on vdd, an AC ground, the sense device's current answered to
its source through g_m + g_mb; on its source it answers through g_m alone, so its channel noise
reaches vload about n = 1.34 times larger (the buffer's share rose from 38.0 to 52.5 e-). Its
gate-to-well capacitance, several pF in weak inversion, now ties filtered to vload instead of
vdd, so the gate follows part of the noise. And its drain junction, now to the source's well,
couples drive to vload, which cost the loop 8 deg.

Fix, from noise and stability runs at ss_hot_caps_low and ss_hot_res_high_caps_low: the
compensation capacitor from 10 to 16 pF (margin 71.7 deg at the worst corner, 73.4 at tt); the
filter capacitor from 40 to 80 pF (448.2 e-; 120 pF gave only 0.1 e- more for 20000 um2 more);
the sense device at 4000/1 um instead of 2000/2 um, deeper in weak inversion (447.9 e-; 1000/2
read 448.7, 6000/1 read 447.8 and cost 4 deg), with its replica resized to the same current
density so that vload stays where it was. The ENC stays 0.4 e- above the ENC margin's
447.5 e-. Its power cannot grow, and each further e- would need about half as much current
again in the sense device.

An operating point with vdd_input low moved in the transient
------------------------------------------------------------

With vdd_input 0.1 V below vdd at tt, the linearity bench read a tail of 0.109% FS against
0.026% with the supplies equal, and other_sign 0.90% against 0.30%. x stood 3.4 mV from its
operating point 0.5 us into every run: the operating point, started from a nodeset that put in
0.1 V too high, had stopped on a point of the nA loops that is not a rest point, and the
transient then settled it. Fix: ``make nodeset`` adds a third rest point with vdd_input 0.1 V
low, and every node that moves with that drop gets its share as a term in vdd_input_drop. With
only in's nodeset lowered by hand, x moved by 3 nV over the first microsecond; with the new
nodeset ``make input_drop`` reads a tail of 0.026% FS at tt.
