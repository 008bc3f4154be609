other_sign: charges of the other sign against one positive charge, each from its own operating point, without and with leakage
.include bench/fixture.spice
.include circuit/channel.spice

.param charge=-0.03p leakage=0
vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd-vdd_input_drop}
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector charge={charge} leakage={leakage} start=2u
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

.include bench/nodeset.spice
.save v(out) v(xchannel.x) v(xchannel.ref) v(xchannel.xtrigger.state)

* one transient a charge
* A negative charge draws current out of in, so x and out rise.
.control
set filetype=ascii
foreach q -0.03p -0.075p -0.15p 0.15p
  alterparam charge = $q
  reset
  op
  let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
  print op_x_minus_ref_mv
  tran 2n 10u 0 10n
  write other_sign_$q v(out) v(xchannel.x) v(xchannel.xtrigger.state)
  destroy all
end

* the same charges at -0.5 nA of leakage
* The leakage raises x's rest point by about 60 mV at 3.0 V, which takes room from the upward step.
alterparam leakage = -0.5n
foreach q -0.03p -0.075p -0.15p 0.15p
  alterparam charge = $q
  reset
  op
  let op_leaky_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
  print op_leaky_x_minus_ref_mv
  tran 2n 10u 0 10n
  write other_sign_leakage_$q v(out) v(xchannel.x) v(xchannel.xtrigger.state)
  destroy all
end
.endc
.end
