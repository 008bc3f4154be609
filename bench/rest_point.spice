rest_point: every node of the channel at rest, for the benches' nodesets
.include bench/fixture.spice
.include circuit/channel.spice

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd-vdd_input_drop}
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

.nodeset v(in)={vdd-0.9} v(xchannel.x)={0.785*vdd} v(xchannel.node0)={vdd-0.52} v(xchannel.ref)={0.785*vdd}

.control
op
let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
print op_x_minus_ref_mv
print all > rest_point.txt
.endc
.end
