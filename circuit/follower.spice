* follower: source follower in an isolated p-well
.subckt follower node0 out vdd vss vbf

* follower device
* 1000 um2 of gate for low 1/f. The body is tied to the source in its own p-well: with the
* body on vss the kit's body effect (k1 = 0.883) costs a quarter of the gain and bends it by
* 3% over the swing, while here the gain is near 0.98 and flat.
xfollow vdd node0 out out sky130_fd_pr__nfet_g5v0d10v5 w=400 l=2.5 nf=8 ad=58 as=72.5 pd=402.3 ps=502.9

* p-well to deep n-well
* well outline about 36 x 56 um around the eight fingers and their tap ring; it loads out
* with about 1.5 pF. rs_int is raised because the kit's 1 nOhm series resistance loses tens
* of uA to round-off at this area.
xwell out vdd sky130_fd_pr__diode_pw2nd_05v5 area=2000 perim=184 rs_int=1

* sink
* split-length stack, 25 units of the reference stack for 100 uA
* 100 uA into 5 pF and the well is 15 V/us, the slope of a full-scale edge at ff with caps low.
xcascode out vbf split vss sky130_fd_pr__nfet_g5v0d10v5 w=75 l=1 nf=25 ad=10.875 as=11.96 pd=82.25 ps=90.48
xsink split vbf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=75 l=4 nf=25 ad=10.875 as=11.96 pd=82.25 ps=90.48

.ends follower
