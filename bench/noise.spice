noise: detector current to out, referred back to the input
.include bench/fixture.spice
.include circuit/channel.spice

vdd vdd 0 {vdd}
xreference vdd ibias reference
xdetector in 0 detector
isignal 0 in dc 0 ac 1
xchannel in out ibias vdd 0 channel
cadc out 0 5p

.nodeset v(in)={vdd-1.05} v(xchannel.x)={vdd-1.1} v(xchannel.node0)={vdd-0.55} v(xchannel.ref)={vdd-1.1}

.control
op
let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
print op_x_minus_ref_mv
noise v(out) isignal dec 40 100 100meg 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
