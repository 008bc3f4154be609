function: one 0.3 pC pulse through the whole channel
.include bench/fixture.spice
.include circuit/channel.spice

* supplies; the reference draws its 1 uA from vdd, so i(vdd) and i(vdd_input) hold all of the power
vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd-vdd_input_drop}
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector charge=0.3p start=2u
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

.include bench/nodeset.spice
.save v(out) v(xchannel.x) v(xchannel.ref) i(vdd) i(vdd_input) v(vdd_input) v(xchannel.xtrigger.state)

.control
op
let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
print op_x_minus_ref_mv
tran 2n 12u 0 10n
set filetype=ascii
write function.raw v(out) v(xchannel.x) i(vdd) i(vdd_input) v(vdd_input) v(xchannel.xtrigger.state)
.endc
.end
