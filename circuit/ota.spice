* ota: folded cascode with one PMOS input device
.subckt ota in x vdd vss vbp vcp vcn vbn

* input device
* near weak inversion, 2.9 to 3.3 mS at 160 uA, 1500 um2 of gate against 1/f, 1.9 pF
* The drain junction is sized for 16 fingers, because it loads the folding node.
xinput fold in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1500 l=1 nf=16 ad=435 as=435 pd=1509.3 ps=1696.8

* folding sink
* 200 uA, long and strongly inverted (V_DSAT near 0.42 V), so that its current noise
* stays below the input device's; the fold node sits near 0.69 V above it
xsink fold vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=10 nf=6 ad=43.5 as=43.5 pd=153.5 ps=203.5

* folding cascode
* 40 uA in weak inversion, narrow for little capacitance on fold
xcascode_n x vcn fold vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=2 ad=11.6 as=11.6 pd=41.2 ps=81.2

* load source and cascode
* 40 uA, long channel, saturation voltage near 0.19 V
xsource source vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=4 ad=29 as=29 pd=102.3 ps=152.3
* 40 uA near weak inversion for headroom at x
xcascode_p x vcp source vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=82.3 ps=122.3

.ends ota
