leakage: 0.3 and 0.6 pC without leakage and at 0.5 nA of either sign
.include bench/fixture.spice
.include circuit/channel.spice

.param charge=0.3p leakage=0
vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd-vdd_input_drop}
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector charge={charge} leakage={leakage} start=2u
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

.include bench/nodeset.spice
.save v(out) v(in) v(xchannel.x) v(xchannel.ref) v(xchannel.node0) v(xchannel.xcore.scaled_drain) v(xchannel.xcore.reset_drain) v(xchannel.xtrigger.state)

.control
set filetype=ascii
let case = 0
foreach i 0 0.5n -0.5n
  foreach q 0.3p 0.6p
    alterparam leakage = $i
    alterparam charge = $q
    reset
    op
    let x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
    echo leakage_offset $i $q $&x_minus_ref_mv
    let node0_minus_in_mv = 1000*(v(xchannel.node0)-v(in))
    let drain_difference_mv = 1000*(v(xchannel.xcore.scaled_drain)-v(xchannel.xcore.reset_drain))
    let r0_current_na = 1e9*@r.xchannel.xload.xr0.rbody[i]
    echo leakage_point $i $q $&node0_minus_in_mv $&drain_difference_mv $&r0_current_na
    tran 2n 8u 0 10n
    let case = case + 1
    echo leakage_case $&case $i $q
    write leakage_$&case v(out) v(xchannel.xtrigger.state)
    destroy all
  end
end
.endc
.end
