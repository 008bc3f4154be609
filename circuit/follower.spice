* follower: source follower in an isolated p-well
.subckt follower node0 out vdd vss vbf

* follower device
* 2000 um2 of gate, because its 1/f noise reaches the input through n R0; at 1000 um2 it
* was the largest single share after R0 and the pairs. The body is tied to the source in its own p-well: with the
* body on vss the kit's body effect (k1 = 0.883) costs a quarter of the gain and bends it by
* 3% over the swing, while here the gain is near 0.998 and flat.
xfollow vdd node0 out out sky130_fd_pr__nfet_g5v0d10v5 w=800 l=2.5 nf=16 ad=116 as=130.5 pd=804.6 ps=905.2

* p-well to deep n-well
* well outline about 50 x 72 um around the sixteen fingers and their tap ring; it loads out
* with about 2.7 pF. rs_int is raised because the kit's 1 nOhm series resistance loses tens
* of uA to round-off at this area.
xwell out vdd sky130_fd_pr__diode_pw2nd_05v5 area=3600 perim=240 rs_int=1

* sink
* 100 uA into 5 pF and the well is 13 V/us, above the steepest full-scale edge at ff with caps low.
* Long and strongly inverted, so that its current noise, which out sees through the
* follower's 1/g_m, stays small; 25 times the reference diode.
xsink out vbf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 nf=8 ad=23.2 as=27.84 pd=171.6 ps=205.92

.ends follower
