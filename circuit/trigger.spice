* trigger: Schmitt trigger on x for the fast reset
.subckt trigger x vdd vss vdd_logic comparator_p comparator_n startup reset_on reset_on_b trigger_n

* thresholds
* One divider of like poly resistors, so both levels are shares of vdd as ref is. v_trip is
* 0.25 of vdd and v_release 0.74, 0.045 of vdd below ref. At 0.755 of vdd, +0.5 nA of leakage
* and the comparator's mismatch left x resting only 17 mV above v_release at 3.0 V with caps
* low, and the release then came after x had passed its rest point. When ref moves, retune
* v_release with the top resistor alone: each 1% of its length moves v_release by about 0.0019
* of vdd.
xdivider_top vdd release_level vss sky130_fd_pr__res_high_po w=0.35 l=832 $ 0.26 of vdd, 1 uA at tt through the divider
xdivider_middle release_level trip_level vss sky130_fd_pr__res_high_po w=0.35 l=1568 $ 0.49 of vdd
xdivider_bottom trip_level vss vss sky130_fd_pr__res_high_po w=0.35 l=800 $ 0.25 of vdd
xcrelease release_level vdd sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81 $ 0.5 pF against the comparators' kick
xctrip trip_level vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81 $ 0.5 pF

* set comparator, PMOS input at v_trip
* x sits far above v_trip in normal work, so its device is off and loads x with little more
* than its overlap.
xtrip_tail trip_tail comparator_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 nA
xtrip_x trip_out x trip_tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, for little load on x
xtrip_level trip_mirror trip_level trip_tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrip_mirror trip_mirror trip_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrip_mirror_out trip_out trip_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrip_gain set_b trip_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rail to rail
xtrip_load set_b comparator_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 nA, only while x is below v_trip

* clear comparator, NMOS input at v_release
xrelease_tail release_tail comparator_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 nA
xrelease_x release_out x release_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, for little load on x
xrelease_level release_mirror release_level release_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_mirror release_mirror release_mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_mirror_out release_out release_mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_gain clear release_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rail to rail
xrelease_load clear comparator_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 nA

* set inverter
* NMOS that are fully on while idle get L = 2 um; at L = 0.5 to 1 um the kit gives such a device
* negative thermal noise, and .noise reads nan.
xset_p set set_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_n set set_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch, clear and hold dominant
* state = NOR(clear, startup, state_b) and state_b = NOR(set, state). The bias cell's start-up
* timer holds the latch idle for its first few ms, because x starts at vss on a supply ramp.
xstate_p_clear state_p1 clear vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstate_p_hold state_p2 startup state_p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstate_p_keep state state_b state_p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstate_n_clear state clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstate_n_hold state startup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstate_n_keep state state_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstate_b_p_set state_b_p1 set vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstate_b_p_keep state_b state state_b_p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstate_b_n_set state_b set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstate_b_n_keep state_b state vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs to the sink
xreset_on_b_p reset_on_b state vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_on_b_n reset_on_b state vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_on_p reset_on reset_on_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_on_n reset_on reset_on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output to the logic, active low
* A thick-oxide inverter on vdd_logic takes the vdd-domain state directly. With vdd off the
* state is at vss and trigger_n reads idle.
xlogic_p trigger_n state vdd_logic vdd_logic sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ V_SG only 1.6 V at the slow corners
xlogic_n trigger_n state vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while idle

.ends trigger
