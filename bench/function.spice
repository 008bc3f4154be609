function: one 0.3 pC pulse through the whole channel
.include bench/fixture.spice
.include circuit/channel.spice

* supply; the reference draws its 1 uA from it, so i(vdd) holds all of the power
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector charge=0.3p start=2u
xchannel in out ibias vdd 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

.include bench/nodeset.spice
.save v(out) v(xchannel.x) v(xchannel.ref) i(vdd) v(xchannel.xtrigger.state)

.control
op
let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
print op_x_minus_ref_mv
tran 2n 12u 0 10n
set filetype=ascii
write function.raw v(out) v(xchannel.x) i(vdd) v(xchannel.xtrigger.state)
.endc
.end
