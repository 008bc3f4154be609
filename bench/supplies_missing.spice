supplies_missing: vdd at 0 V with vdd_input up, then vdd_input at 0 V with vdd up
.include bench/fixture.spice
.include bench/supplied_reference.spice
.include circuit/channel.spice

* supplies; vdd_on and input_on switch vdd and vdd_input, and the reference fails with vdd
.param vdd_on=0 input_on=1
vdd vdd 0 {vdd_on*vdd}
vdd_input vdd_input 0 {input_on*(vdd-vdd_input_drop)}
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias supplied_reference
xdetector in 0 detector
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

* No nodeset: the channel's rest point belongs to both supplies up.
.save v(trigger_n) v(xchannel.xtrigger.state) v(xchannel.startup) v(xchannel.x) v(in) v(out)
+ i(vdd) i(vdd_input) i(vlogic)

* each case an operating point and 20 us from it
.control
set filetype=ascii
* vdd missing
op
write supplies_missing_vdd_op i(vdd) i(vdd_input) i(vlogic) v(trigger_n) v(xchannel.xtrigger.state)
tran 10n 20u 0 50n
write supplies_missing_vdd v(trigger_n) v(xchannel.xtrigger.state) v(xchannel.startup) v(xchannel.x) v(in) v(out)
+ i(vdd) i(vdd_input) i(vlogic)
destroy all
* vdd_input missing
alterparam vdd_on = 1
alterparam input_on = 0
reset
op
write supplies_missing_input_op i(vdd) i(vdd_input) i(vlogic) v(trigger_n) v(xchannel.xtrigger.state)
tran 10n 20u 0 50n
write supplies_missing_input v(trigger_n) v(xchannel.xtrigger.state) v(xchannel.startup) v(xchannel.x) v(in) v(out)
+ i(vdd) i(vdd_input) i(vlogic)
.endc
.end
