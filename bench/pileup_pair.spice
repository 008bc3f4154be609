pileup_pair: two full-scale charges 20 us apart, from one operating point
.include bench/fixture.spice
.include circuit/channel.spice

.param charge=0.6p
* where the model's second pulse first falls short by more than 0.2% FS at 0 nA
.param spacing=20u
.param second={2u+spacing}
.csparam spacing={spacing}

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd-vdd_input_drop}
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector charge={charge} start=2u
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

* second charge, the detector's trapezoid
isecond 0 in dc 0 pwl(0 0 {second} 0 {second+2n} {charge/22n} {second+22n} {charge/22n} {second+24n} 0)

.include bench/nodeset.spice
.save v(out) v(xchannel.x) v(xchannel.ref)

* one transient through both pulses at the overload bench's 2 ns steps
* The first pulse is the lone one: nothing comes before it.
.control
set filetype=ascii
op
let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
print op_x_minus_ref_mv
let spacing_us = 1e6*spacing
print spacing_us
let stop = 2u + spacing + 8u
tran 1n $&stop 0 2n
write pileup_pair v(out) v(xchannel.x)
.endc
.end
