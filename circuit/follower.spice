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
* 100 uA into 5 pF and the well is 13 V/us, above the steepest full-scale edge at ff with caps
* low (node0 falls at up to 12.2 V/us at ff_cold).
* A moderately inverted device over a 6 kOhm poly resistor that drops 0.62 V at tt. out sees
* the sink's current noise through the follower's 1/g_m. The resistor's 4kT/R is well below
* the channel noise of a long sink, and g_m R near 8 divides the device's 1/f by about 80.
* 50 times its reference, whose resistor is 50 times this one.
xsink out vbf sink_source vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=4 nf=8 ad=116 as=116 pd=404.6 ps=504.6
xsink_degeneration sink_source vss vss sky130_fd_pr__res_high_po w=2 l=35.67

.ends follower
