other_sign: charges of the other sign against one positive charge, each from its own operating point
.include bench/fixture.spice
.include circuit/channel.spice

.param charge=-0.03p
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector charge={charge} start=2u
xchannel in out ibias vdd 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

.nodeset v(in)={vdd-1.05} v(xchannel.x)={vdd-1.1} v(xchannel.node0)={vdd-0.55} v(xchannel.ref)={vdd-1.1}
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
.endc
.end
