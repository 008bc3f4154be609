* ota: folded cascode with one PMOS input device
.subckt ota in x vdd vss vbp vcp vcn vbn

* input device
* 226 uA at tt, near weak inversion: 4.2 mS at tt, 3.7 mS at ss_hot, 1500 um2 of gate against 1/f.
* At L = 0.5 rather than 1 um the same gate area gives 11% more g_m and 0.4 pF less gate
* capacitance on in, both of which speed up the charge loop; its 1/f is 11% higher.
xinput input_drain in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3000 l=0.5 nf=32 ad=870 as=870 pd=3018.6 ps=3206.1

* input cascode
* Holds the input drain about 0.5 V below vdd. In the first cut the input device's 0.3 pF of
* gate-drain overlap saw the fold node, which moves four times as much as in, and made
* 1.5 pF on in. Here the overlap sees input_drain, which moves about as much as in.
* Its g_m matches the input device's; its gate shares vcp with the load cascode.
xcascode_in fold vcp input_drain vdd sky130_fd_pr__pfet_g5v0d10v5 w=1500 l=0.5 nf=16 ad=435 as=435 pd=1509.3 ps=1696.8

* folding sink
* 238 uA at tt, a moderately inverted device over a 1.9 kOhm poly resistor that drops 0.46 V.
* The resistor's 4kT/R is below the channel noise of a long sink in the same headroom (the
* kit gives a long strongly inverted sink about 1.4 times 4kT g_m), and with g_m R near 4 it
* divides the device's 1/f by about 28. 3000 um2 of gate keeps that 1/f small.
xsink fold vbn sink_source vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=5 nf=12 ad=174 as=174 pd=607 ps=707
xsink_degeneration sink_source vss vss sky130_fd_pr__res_high_po w=5 l=28.18

* folding cascode
* 12 uA in weak inversion. Its g_m and the capacitance on fold set the loop's second pole,
* which leaves the charge loop 70 to 75 deg of margin; narrow for little capacitance on x.
xcascode_n x vcn fold vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 nf=2 ad=17.4 as=17.4 pd=61.16 ps=121.2

* load source and cascode
* 12 uA, long channel, saturation voltage near 0.17 V
xsource source vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=37.5 l=2 ad=10.88 as=10.88 pd=75.58 ps=75.58
* small, for little capacitance on x
xcascode_p x vcp source vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends ota
