fast_reset: five overload charges, each from its own operating point
.include bench/fixture.spice
.include circuit/channel.spice

.param charge=1.2p
vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd-vdd_input_drop}
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector charge={charge} start=2u
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
* the counter's input
ccounter trigger_n 0 10f

.include bench/nodeset.spice
.save v(trigger_n) v(in) v(xchannel.x) v(xchannel.node0) v(xchannel.ref)

* one transient a charge
* The sink clears about 0.1 pC a us. Each run lasts 14 us plus the charge over 70 nA, which
* leaves the post script's 10 us after the release for any sink down to about 85 nA.
* The step stays at 20 ns or less: at 50 ns the release edge moved by a step from one charge
* to the next, which the linearity figure read as 0.03% of the largest width.
.control
set filetype=ascii
foreach q 1.2p 2.4p 3.6p 4.8p 6.0p
  alterparam charge = $q
  reset
  op
  let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
  print op_x_minus_ref_mv
  let stop = 14e-6 + $q/70e-9
  echo fast_reset_stop $q $&stop
  tran 10n $&stop 0 20n
  write fast_reset_$q v(trigger_n) v(in) v(xchannel.x) v(xchannel.node0)
  destroy all
end
.endc
.end
