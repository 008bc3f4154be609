supplies_startup: supply ramp from zero with vdd_input behind a 5 ms board filter
.include bench/fixture.spice
.include bench/supplied_reference.spice
.include circuit/channel.spice

* supplies; the reference fails with vdd
* vdd and the source of vdd_input ramp as in the startup bench, 10 us later so that the record
* holds the pins at rest before the ramp. vdd_logic is up throughout.
.param ramp_start=10u
vdd vdd 0 pwl(0 0 {ramp_start} 0 {ramp_start+10u} {vdd})
vdd_input input_source 0 pwl(0 0 {ramp_start} 0 {ramp_start+10u} {vdd-vdd_input_drop})
vlogic vdd_logic 0 {vdd_logic}

* board filter of vdd_input, 5 ms
* 100 Ohm drops 20 mV at the pin's 0.2 mA. The diode discharges the capacitor into the source
* when the source falls.
rinput_filter input_source input_filtered 100
cinput_filter input_filtered 0 50u
dinput_filter input_filtered input_source board_diode
* a small-signal silicon diode
.model board_diode d(is=2.52n n=1.752 rs=0.568 cjo=4p m=0.4 vj=0.5 bv=100)
* the pin's current
vinput_pin vdd_input input_filtered 0

xreference vdd ibias supplied_reference
xdetector in 0 detector
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f
* trigger_n at its idle level, since vdd_logic is up before the record
.ic v(trigger_n)={vdd_logic}
.save v(vdd) v(vdd_input) v(out) v(in) v(xchannel.x) v(xchannel.startup) v(xchannel.xtrigger.state) v(trigger_n)
+ i(vdd) i(vinput_pin) i(vlogic)

* every other node starts at zero
.control
tran 10u 80m 0 20u uic
set filetype=ascii
write supplies_startup v(vdd) v(vdd_input) v(out) v(in) v(xchannel.x) v(xchannel.startup) v(xchannel.xtrigger.state)
+ v(trigger_n) i(vdd) i(vinput_pin) i(vlogic)
.endc
.end
