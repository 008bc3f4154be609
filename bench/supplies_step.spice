supplies_step: a 50 mV step of vdd, with vdd_input behind a 0.5 ms board filter
.include bench/fixture.spice
.include bench/supplied_reference.spice
.include circuit/channel.spice

* supplies
* The source of vdd_input steps with vdd, as when both come from one regulator.
.param charge=0.3p step=0 step_start=5u step_edge=100n
vdd vdd 0 pwl(0 {vdd} {step_start} {vdd} {step_start+step_edge} {vdd+step})
vdd_input input_source 0 pwl(0 {vdd-vdd_input_drop} {step_start} {vdd-vdd_input_drop}
+ {step_start+step_edge} {vdd-vdd_input_drop+step})
vlogic vdd_logic 0 {vdd_logic}

* board filter of vdd_input, 0.5 ms
* A quarter of the 2 ms that the board needs; the supply bench steps vdd behind 2 ms at every corner.
rinput_filter input_source input_filtered 100
cinput_filter input_filtered 0 5u
dinput_filter input_filtered input_source board_diode
* a small-signal silicon diode
.model board_diode d(is=2.52n n=1.752 rs=0.568 cjo=4p m=0.4 vj=0.5 bv=100)
* the pin's current
vinput_pin vdd_input input_filtered 0

xreference vdd ibias supplied_reference
xdetector in 0 detector charge={charge} start=2u
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

.include bench/nodeset.spice
.save v(vdd) v(vdd_input) v(out) v(in) v(xchannel.x) v(xchannel.ref) v(xchannel.xtrigger.state) v(trigger_n)
+ i(vdd) i(vinput_pin) i(vlogic)

* the charge gain from 0.3 pC as in the function bench, then the step without charge
.control
set filetype=ascii
op
let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
print op_x_minus_ref_mv
tran 2n 12u 0 10n
write supplies_step_charge v(out) v(xchannel.x) v(xchannel.xtrigger.state)
destroy all
alterparam charge = 0
alterparam step = 50m
reset
op
let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
print op_x_minus_ref_mv
tran 2n 106u 0 10n
write supplies_step v(vdd) v(vdd_input) v(out) v(in) v(xchannel.x) v(xchannel.xtrigger.state) v(trigger_n)
+ i(vdd) i(vinput_pin) i(vlogic)
.endc
.end
