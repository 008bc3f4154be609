overload: 1.2, 2.4 and 4.8 pC, two to eight times full scale, each from its own operating point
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
ccounter trigger_n 0 10f

.include bench/nodeset.spice
.save v(out) v(xchannel.x) v(xchannel.ref)

* two transients a charge from its operating point
* The first holds the pulse and out's 1 us decay. At the linearity bench's 10 ns steps out settled
* 15 uV off the level found at 1 ns, which moved the 2.4 pC figure by 0.4 us, so it runs at 2 ns.
* The second runs three times Q/1 nA at up to 2 us a step for the slow return of x; its steps in
* the decay grow too long for out, so the post script takes the first 30 us from the first transient.
.control
set filetype=ascii
foreach q 1.2p 2.4p 4.8p
  alterparam charge = $q
  reset
  op
  let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
  print op_x_minus_ref_mv
  tran 1n 30u 0 2n
  write overload_early_$q v(out) v(xchannel.x)
  let stop = 2u + 3*$q/1n
  tran 1u $&stop 0 2u
  write overload_$q v(out) v(xchannel.x)
  destroy all
end
.endc
.end
