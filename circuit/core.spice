* core: reset pair and its n = 10 copy, from unit devices
.subckt core in x ref node0 vdd vss nsink ncasc psrc pcasc drain_cascode

* Every unit is its own instance so that each draws its own mismatch; W=5 L=5 gives the
* 25 um2 of gate that keeps T1 inside its tail at 0.5 nA of leakage. All units run near 1 nA,
* deep in weak inversion, so the two pairs track in g_m whatever the swing of x.

* reset pair, T1 on ref and T2 on x
xreset_ref reset_drain ref reset_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreset_x vdd x reset_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* drain cascode of T1
* T1's and T3's drains sit at one voltage below their cascodes, whatever in and node0 do.
xreset_cascode in drain_cascode reset_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* reset tail, 2 nA
xreset_tail_cascode_1 reset_tail ncasc reset_tail_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreset_tail_sink_1 reset_tail_1 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreset_tail_cascode_2 reset_tail ncasc reset_tail_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreset_tail_sink_2 reset_tail_2 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* reset source into in, 1 nA
xreset_source reset_source_1 psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreset_source_cascode in pcasc reset_source_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* feedback capacitor C_F, 0.5 pF
* The bottom plate (second terminal) goes on x, away from in and node0. The unit is
* drawn at 0.477 pF, so that with the plate fringe that extraction adds it makes 0.5 pF.
xfeedback in x sky130_fd_pr__cap_mim_m3_1 w=15.28 l=15.28

* scaled pair, T3 on ref and T4 on x, ten units each
xscaled_ref_1 scaled_drain ref scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_ref_2 scaled_drain ref scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_ref_3 scaled_drain ref scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_ref_4 scaled_drain ref scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_ref_5 scaled_drain ref scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_ref_6 scaled_drain ref scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_ref_7 scaled_drain ref scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_ref_8 scaled_drain ref scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_ref_9 scaled_drain ref scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_ref_10 scaled_drain ref scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_x_1 vdd x scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_x_2 vdd x scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_x_3 vdd x scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_x_4 vdd x scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_x_5 vdd x scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_x_6 vdd x scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_x_7 vdd x scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_x_8 vdd x scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_x_9 vdd x scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_x_10 vdd x scaled_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* drain cascodes of T3, one a unit
xscaled_cascode_1 node0 drain_cascode scaled_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_cascode_2 node0 drain_cascode scaled_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_cascode_3 node0 drain_cascode scaled_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_cascode_4 node0 drain_cascode scaled_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_cascode_5 node0 drain_cascode scaled_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_cascode_6 node0 drain_cascode scaled_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_cascode_7 node0 drain_cascode scaled_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_cascode_8 node0 drain_cascode scaled_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_cascode_9 node0 drain_cascode scaled_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_cascode_10 node0 drain_cascode scaled_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* scaled tail, 20 nA
xscaled_tail_cascode_1 scaled_tail ncasc scaled_tail_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_1 scaled_tail_1 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_2 scaled_tail ncasc scaled_tail_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_2 scaled_tail_2 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_3 scaled_tail ncasc scaled_tail_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_3 scaled_tail_3 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_4 scaled_tail ncasc scaled_tail_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_4 scaled_tail_4 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_5 scaled_tail ncasc scaled_tail_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_5 scaled_tail_5 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_6 scaled_tail ncasc scaled_tail_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_6 scaled_tail_6 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_7 scaled_tail ncasc scaled_tail_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_7 scaled_tail_7 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_8 scaled_tail ncasc scaled_tail_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_8 scaled_tail_8 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_9 scaled_tail ncasc scaled_tail_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_9 scaled_tail_9 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_10 scaled_tail ncasc scaled_tail_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_10 scaled_tail_10 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_11 scaled_tail ncasc scaled_tail_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_11 scaled_tail_11 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_12 scaled_tail ncasc scaled_tail_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_12 scaled_tail_12 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_13 scaled_tail ncasc scaled_tail_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_13 scaled_tail_13 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_14 scaled_tail ncasc scaled_tail_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_14 scaled_tail_14 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_15 scaled_tail ncasc scaled_tail_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_15 scaled_tail_15 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_16 scaled_tail ncasc scaled_tail_16 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_16 scaled_tail_16 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_17 scaled_tail ncasc scaled_tail_17 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_17 scaled_tail_17 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_18 scaled_tail ncasc scaled_tail_18 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_18 scaled_tail_18 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_19 scaled_tail ncasc scaled_tail_19 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_19 scaled_tail_19 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_cascode_20 scaled_tail ncasc scaled_tail_20 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_tail_sink_20 scaled_tail_20 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* scaled source into node0, 10 nA
xscaled_source_1 scaled_source_1 psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_cascode_1 node0 pcasc scaled_source_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_2 scaled_source_2 psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_cascode_2 node0 pcasc scaled_source_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_3 scaled_source_3 psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_cascode_3 node0 pcasc scaled_source_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_4 scaled_source_4 psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_cascode_4 node0 pcasc scaled_source_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_5 scaled_source_5 psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_cascode_5 node0 pcasc scaled_source_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_6 scaled_source_6 psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_cascode_6 node0 pcasc scaled_source_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_7 scaled_source_7 psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_cascode_7 node0 pcasc scaled_source_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_8 scaled_source_8 psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_cascode_8 node0 pcasc scaled_source_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_9 scaled_source_9 psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_cascode_9 node0 pcasc scaled_source_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_10 scaled_source_10 psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscaled_source_cascode_10 node0 pcasc scaled_source_10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cross capacitor nC_F, ten C_F units
* Each unit is drawn like C_F, so that with its plate fringe it makes 0.5 pF.
xcross_1 node0 x sky130_fd_pr__cap_mim_m3_1 w=15.28 l=15.28
xcross_2 node0 x sky130_fd_pr__cap_mim_m3_1 w=15.28 l=15.28
xcross_3 node0 x sky130_fd_pr__cap_mim_m3_1 w=15.28 l=15.28
xcross_4 node0 x sky130_fd_pr__cap_mim_m3_1 w=15.28 l=15.28
xcross_5 node0 x sky130_fd_pr__cap_mim_m3_1 w=15.28 l=15.28
xcross_6 node0 x sky130_fd_pr__cap_mim_m3_1 w=15.28 l=15.28
xcross_7 node0 x sky130_fd_pr__cap_mim_m3_1 w=15.28 l=15.28
xcross_8 node0 x sky130_fd_pr__cap_mim_m3_1 w=15.28 l=15.28
xcross_9 node0 x sky130_fd_pr__cap_mim_m3_1 w=15.28 l=15.28
xcross_10 node0 x sky130_fd_pr__cap_mim_m3_1 w=15.28 l=15.28

.ends core
