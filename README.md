# awake-charge

awake-charge is one channel of a charge-sensitive preamplifier for segmented germanium detectors, built on the SkyWater SKY130 5 V devices at a 3.3 V supply. It has no feedback resistor. A differential pair biased at a few nA resets the 0.5 pF feedback capacitor, and a copy of that pair scaled by n = 10 returns ten times the feedback current into R0 and C0 (non-linear pole-zero cancellation, after Pullia and Capra, "Design of a Resistorless ASIC Preamplifier for HPGe Detectors with Non-Linear Pole/Zero Cancellation and Controlled Fast-Reset Feature", Section III). The output is a clean 1 us exponential whatever the pair's g_m does over the swing.

```
                      C_F 0.5 pF
                  +------||-------+
                  |               |
 detector --- in -+--[ ota ]------+---- x ----+-----||------ node0 --[ follower ]-- out -- 5 pF ADC
 10 pF, leakage   |                           |   nC_F 5 pF  |
                  +--[ core: reset pair ]     +--[ core: scaled pair ]-+-- R0 100 kOhm -- vload
                     T1 gate ref, drain in       T3 gate ref, drain node0 +-- C0 5 pF
                     T2 gate x, drain vdd        T4 gate x, drain vdd
                     2 nA tail, 1 nA source      20 nA tail, 10 nA source
 ibias 1 uA --[ bias ]-- nA and uA gate lines, ref, vload (low-noise buffer)
```

Positive charge (current into `in`) makes `x` fall by Q/C_F, and `node0` and `out` fall by about 0.82 V/pC at the typical corner.

## Blocks

Each block is one hand-written SPICE subcircuit in `circuit/`, and `channel.spice` only wires them and holds the estimated wire loads of `in`, `x` and `node0`.

| Cell | Ports | Contents | Design current |
|---|---|---|---|
| `ota` | in x vdd vss vbp vcp vcn vbn | folded cascode, one PMOS input device (1500/1 um), NMOS folding cascode and long sink, cascoded PMOS load | 200 uA |
| `core` | in x ref node0 vdd vss nsink ncasc psrc pcasc drain_cascode | T1 to T4, tails, sources, C_F and nC_F, every unit its own instance (W = 5 um, L = 5 um, drain cascodes L = 1 um) | 33 nA |
| `load` | node0 vload vss | R0 (res_high_po, 100 kOhm) and C0 (cap_mim_m3_1, 5 pF) | none |
| `follower` | node0 out vdd vss vbf | NMOS follower (2000 um² of gate) in an isolated p-well with its body on its source, long 100 uA sink | 100 uA |
| `bias` | ibias vdd vss vbp vcp vcn vbn vbf nsink ncasc psrc pcasc ref vload vload_sense | master mirror, nA chain, OTA and follower lines behind pseudo-resistor filters, `ref`, flipped-voltage-follower `vload` buffer | 60 uA |

The bias cell has one port more than the plan's block table. `vload_sense` is the vload buffer's sense input, joined to `vload` at R0 in the channel. This Kelvin connection lets the stability bench open the buffer's loop between the two nets.

## Results

All figures are from `signoff run signoff/channel.toml` on the schematic (transistor netlists with junction areas and estimated wire loads, no layout extracted), at the typical corner (tt, 3.3 V, 27 C) unless a row says otherwise.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| function_typical, pulse height for 0.3 pC | 216.75 to 293.25 mV | 247.7 mV | function |
| power | at most 1.3 mW | 1.213 mW | function |
| charge_gain | 0.7225 to 0.9775 V/pC | 0.824 V/pC | linearity |
| inl | at most 0.2% FS | 0.098% FS | linearity |
| tail | at most 0.1% FS | 0.0069% FS | linearity |
| tail_mismatch, worst of 10 samples | at most 0.1% FS | 0.020% FS | linearity |
| rise_time | at most 250 ns | 72.7 ns | linearity |
| leakage_gain_shift | at most 1% | 0.100% | leakage |
| leakage_gain_shift_mismatch, worst of 10 samples | at most 1% | 0.141% | leakage |
| enc | at most 450 e- rms | 406.4 e- rms | noise |
| stability, worst loop | at least 60 deg | 71.7 deg | stability |
| startup | at most 50 ms | 16.5 ms | startup |

![Pulses at out and INL residuals at tt](doc/linearity_tt.png)

The plot comes from the linearity bench of the same run (`make plots` makes it again from a fresh run).

Every row but `enc` also holds at the four other corners of the sign-off (ss_cold and ss_hot at 3.0 V, ff_cold and ff_hot at 3.6 V), in the same run. Over the five corners the charge gain spans 0.749 (ss_hot) to 0.902 V/pC (ff_cold), the INL reaches 0.172% FS (ss_hot) and the tail 0.040% FS (ss_cold). The `enc` row misses at ff_hot with 457.8 e- and stands in `signoff/pending`, together with every part not built yet: the drawn core, the Verilog-A model and its rows, the layout fault, the second circuit fault, the datasheet and the controlled fast reset.

## Setting up and testing

On a fresh machine, from the project's root:

```
make venv
make test
```

`make venv` puts numpy, scipy, pytest and matplotlib into `.venv`. `make test` runs the measurement tests (pytest), then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. `make` alone runs the function and linearity benches at tt and prints their figures. CI runs `.ci/run`, which installs what is missing and calls `make test`.

The project needs these tools on the PATH: `signoff` (the sign-off command), `ngspice`, `make` and `python3` with `venv`, with the SKY130 kit (sky130A) under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Wall times on this machine:

| Run | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| one linearity run at tt (`signoff sim signoff/channel.toml linearity --corner tt --samples 0`) | 41 s | 42 s |
| the whole CI (`.ci/run` in a clean clone with an empty HOME) | 246 s | 688 s |

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | `channel.spice` and one file per block |
| `bench/` | one ngspice deck per bench with its post script, the detector and reference fixture |
| `measure/` | Python measurements: pulse fit, charge gain and INL, ENC weighting, loop gain, settling |
| `layout/` | `core.tcl`, the Magic script that draws the matched core (`make layout`) |
| `signoff/` | `channel.toml`, `core.toml` (the drawn core), the locked limits files, `pending` |
| `tests/` | pytest of `measure/` and the post scripts, `cases/`, `faults/` (deliberate test bugs as patches) |
| `doc/` | design review table, error budget, design failure notes, the core's layout (`core_layout.rst`) |
