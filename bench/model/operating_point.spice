model bench: the channel at rest
.include bench/fixture.spice
.include circuit/channel.spice

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector charge=0 start=2u
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

.include bench/nodeset.spice

.control
op
set filetype=ascii
write operating_point.raw v(in) v(xchannel.x) v(xchannel.node0) v(out) v(xchannel.ref) v(xchannel.vload)
.endc
.end
