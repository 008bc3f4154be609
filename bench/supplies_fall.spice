supplies_fall: vdd falls to 0 V in 20 us while vdd_input and vdd_logic stay up
.include bench/fixture.spice
.include bench/supplied_reference.spice
.include circuit/channel.spice

* supplies; the reference fails with vdd
.param fall_start=10u fall=20u
vdd vdd 0 pwl(0 {vdd} {fall_start} {vdd} {fall_start+fall} 0)
vdd_input vdd_input 0 {vdd-vdd_input_drop}
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias supplied_reference
xdetector in 0 detector
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

.include bench/nodeset.spice
.save v(vdd) v(trigger_n) v(xchannel.xtrigger.state) v(xchannel.startup) v(xchannel.x) v(xchannel.ref) v(in) v(out)
+ i(vdd) i(vdd_input) i(vlogic)

* 1 ms from the operating point
* vdd is at 0 V from 30 us on, where the latch has no supply to set from; the rest shows the pins'
* currents dying away with the charge on the bias lines' filters.
.control
set filetype=ascii
op
let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
print op_x_minus_ref_mv
tran 10n 1m 0 50n
write supplies_fall v(vdd) v(trigger_n) v(xchannel.xtrigger.state) v(xchannel.startup) v(xchannel.x) v(in) v(out)
+ i(vdd) i(vdd_input) i(vlogic)
.endc
.end
