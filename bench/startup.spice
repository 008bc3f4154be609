startup: supply ramp from zero, detector discharged
.include bench/fixture.spice
.include circuit/channel.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vdd_input vdd_input 0 pwl(0 0 10u {vdd-vdd_input_drop})
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f
.save v(out) v(in) v(xchannel.x) v(xchannel.xtrigger.state)

* every node starts at zero
.control
tran 10u 80m 0 20u uic
set filetype=ascii
write startup.raw v(out) v(in) v(xchannel.x) v(xchannel.xtrigger.state)
.endc
.end
