* ota: folded cascode with one PMOS input device
.subckt ota in x vdd vdd_input vss vbp vcp vcn vbn

* input device
* Source and n-well on vdd_input, a supply of its own: the loop holds V_SG, so in follows the
* source, and with the source on vdd each mV of vdd drew 10.7 fC from the detector through C_F.
* 196 uA at tt, near weak inversion: 3.7 mS at tt, 3.2 mS at 3.0 V and 70 C, 1500 um2 of gate
* against 1/f. It carries the folding sink's current less the load branch's.
* At L = 0.5 rather than 1 um the same gate area gives 11% more g_m and 0.4 pF less gate
* capacitance on in, both of which speed up the charge loop; its 1/f is 11% higher.
xinput input_drain in vdd_input vdd_input sky130_fd_pr__pfet_g5v0d10v5 w=3000 l=0.5 nf=32 ad=870 as=870 pd=3018.6 ps=3206.1

* input cascode
* Holds the input drain about 0.5 V below vdd_input. In the first cut the input device's 0.3 pF of
* gate-drain overlap saw the fold node, which moves four times as much as in, and made
* 1.5 pF on in. Here the overlap sees input_drain, which moves about as much as in.
* Its g_m matches the input device's; vcp holds its gate alone. It shares the input device's
* well on vdd_input. In a well on vdd, its threshold and so input_drain moved with vdd, and
* input_drain's p+ would conduct into that well whenever vdd fell first.
xcascode_in fold vcp input_drain vdd_input sky130_fd_pr__pfet_g5v0d10v5 w=1500 l=0.5 nf=16 ad=435 as=435 pd=1509.3 ps=1696.8

* folding sink
* 238 uA at tt, a moderately inverted device over a 1.9 kOhm poly resistor that drops 0.46 V.
* The resistor's 4kT/R is below the channel noise of a long sink in the same headroom (the
* kit gives a long strongly inverted sink about 1.4 times 4kT g_m), and with g_m R near 4 it
* divides the device's 1/f by about 28. 3000 um2 of gate keeps that 1/f small.
xsink fold vbn sink_source vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=5 nf=12 ad=174 as=174 pd=607 ps=707
xsink_degeneration sink_source vss vss sky130_fd_pr__res_high_po w=5 l=28.18

* folding cascode
* 41 uA in weak inversion, the load branch's current. Its g_m and the capacitance on fold set
* the loop's second pole.
xcascode_n x vcn fold vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 nf=4 ad=34.8 as=34.8 pd=122.3 ps=242.4

* load source and cascode
* Only this branch pulls x up. A charge of the other sign drops in by up to 9 mV at 0.15 pC,
* and the input device then sends g_m times that, about 40 uA, into fold; at 12 uA the folding
* cascode cut off, fold rose by 0.28 V and x overshot. 41 uA keeps the cascode conducting.
* Both devices sit near weak inversion, and the source is held at only 0.12 to 0.15 V, the
* start of its saturation, so x can rise about 0.45 V above ref at 3.0 V (ref at 0.785 of
* vdd): 0.34 V for 0.15 pC with caps low, plus 64 mV of leakage shift at -0.5 nA. 4800 um2 of
* gate keeps the source's 1/f small.
xsource source vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1200 l=4 nf=16 ad=348 as=348 pd=1209 ps=1409
xcascode_p x load_gate source vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=4 ad=58 as=58 pd=204.6 ps=404.6

* load cascode gate
* Its own gate line, not vcp. On vcp the cascode's overlap coupled x's step into the input
* cascode's gate, which moved the input device's drain and cost 1% of charge gain.
* 4 uA from a copy of the folding sink sets a long diode 0.12 to 0.15 V above the cascode's
* V_SG, which leaves that much across the load source. At 0.2 V the cascode left saturation
* when x rose by 0.15 pC from its rest point at -0.5 nA of leakage. The diode's and the
* sink's noise reach x through the source's output resistance, which is lower so close to its
* edge. At a fixed V_SG their noise voltage falls with the line's current: 4 uA instead of 2
* takes 0.3 e- off the ENC at 3.0 V, 70 C with resistors and capacitors low. A larger filter
* capacitor does as much, but it holds x's step, coupled through the cascode's overlap, for
* microseconds and doubled the tail at full scale.
xcascode_bias_sink load_gate vbn cascode_bias_source vss sky130_fd_pr__nfet_g5v0d10v5 w=10.4 l=5 ad=3.016 as=3.016 pd=21.38 ps=21.38 $ the folding sink at 1/57, twice vbn's diode
xcascode_bias_degeneration cascode_bias_source vss vss sky130_fd_pr__res_high_po w=1 l=332 $ half vbn's resistor, 4 uA
xcascode_bias_diode load_gate load_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ strongly inverted, long against 1/f; its W/I sets the source's V_SD
xcascode_bias_filter load_gate vdd sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF, holds the gate against x's step

.ends ota
