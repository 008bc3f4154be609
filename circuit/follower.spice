* follower: source follower in an isolated p-well, with a drain that follows its source
.subckt follower node0 out vdd vss vbf

* follower device
* 4500 um2 of gate, because its 1/f noise reaches the input through n R0. The body is tied to
* the source in its own p-well: with the body on vss the kit's body effect (k1 = 0.883) costs
* a quarter of the gain and bends it by 3% over the swing, while here the gain is near 0.998
* and flat. The gate's capacitance to source and well rides on out, so it also carries the
* device's own noise into node0; past about 8000 um2 that costs more than the area saves.
xfollow follower_drain node0 out out sky130_fd_pr__nfet_g5v0d10v5 w=1800 l=2.5 nf=36 ad=261 as=275.5 pd=1810.4 ps=1911

* drain bootstrap
* A native device on the substrate, gate on node0, holds the follower's drain about 0.2 V
* above out (0.21 to 0.40 V over the swing at ss), so the gate-drain overlap follows node0
* instead of loading it. Its body effect leaves 13% of that overlap on node0, which with its
* own overlap to vdd puts node0's capacitance 40 fF above a drain on vdd at ff_cold. Smaller
* than 100 um it adds channel noise at the drain.
xbootstrap vdd node0 follower_drain vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 nf=2 ad=14.5 as=29 pd=100.6 ps=201.2

* node0 trim
* The bootstrapped follower raised the charge gain by about 0.7% at every corner, which left
* it only 4.6% inside its upper bound at ss_hot_res_high_caps_low. This MIM takes it back, so
* that the gain stays at least 5% inside both bounds (0.760 at ss_hot to 0.927 V/pC).
xnode0_trim node0 vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ about 65 fF

* p-well to deep n-well
* well outline about 80 x 116 um around the thirty-six fingers in two rows and their tap ring.
* The deep n-well sits on the following drain, so this junction does not swing and does not
* load out. rs_int is raised because the kit's 1 nOhm series resistance loses tens of uA to
* round-off at this area.
xwell out follower_drain sky130_fd_pr__diode_pw2nd_05v5 area=9280 perim=392 rs_int=1

* deep n-well to substrate
* about 0.5 pF on the following drain, which the sink discharges through the follower
xdeep_well vss follower_drain sky130_fd_pr__model__parasitic__diode_ps2dn area=10492 perim=416

* sink
* 100 uA into out's 6.4 pF (5 pF of load, the deep n-well's share and the sink's drain) is
* 16.8 V/us at ff_cold, 1.7 times node0's steepest full-scale fall there.
* A moderately inverted device over a 6 kOhm poly resistor that drops 0.62 V at tt. out sees
* the sink's current noise through the follower's 1/g_m. The resistor's 4kT/R is well below
* the channel noise of a long sink, and g_m R near 8 divides the device's 1/f by about 80.
* 50 times its reference, whose resistor is 50 times this one.
xsink out vbf sink_source vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=4 nf=8 ad=116 as=116 pd=404.6 ps=504.6
xsink_degeneration sink_source vss vss sky130_fd_pr__res_high_po w=2 l=35.67

.ends follower
