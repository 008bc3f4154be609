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

The enc row misses at ff_hot, where R0 is at its low corner and 70 C. Each attempt is kept
here with its figure and run.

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

The row stays pending at 457.8 e-. R0 at 87 kOhm and 70 C with the two pairs gives 426.5 e-
at ff_hot before any other source, so the OTA, the follower, the vload buffer and the bias
lines would have to add up to no more than 144 e-, where they give 166 e- now. The power row
leaves about 26 uA at tt for a larger input device current.
