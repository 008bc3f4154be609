* fixture: detector model and bias reference of the benches

* detector segment
* Charge arrives as a trapezoid of current into in: 2 ns edges and a 20 ns top carry
* charge/22 ns. Positive charge and positive leakage flow into in.
.subckt detector in vss charge=0 leakage=0 start=2u
cdetector in vss 10p
ileakage vss in dc {leakage}
icharge vss in dc 0 pwl(0 0 {start} 0 {start+2n} {charge/22n} {start+22n} {charge/22n} {start+24n} 0)
.ends detector

* bias reference, 1 uA from the supply with its source impedance
.subckt reference vdd ibias
ireference vdd ibias dc 1u
rreference vdd ibias 100meg
creference vdd ibias 1p
.ends reference
