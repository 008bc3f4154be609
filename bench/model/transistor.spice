model bench: the channel on transistors, the eight charges of the gain line
.include bench/fixture.spice
.include circuit/channel.spice

.param charge=0.075p
vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector charge={charge} start=2u
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

.include bench/nodeset.spice
.save v(out) v(xchannel.x) v(xchannel.ref)

* one transient a charge, each from its own operating point
* The peak comes within 0.5 us of the pulse, so 6 us holds the baseline and the peak.
.control
set filetype=ascii
foreach q 0.075p 0.15p 0.225p 0.3p 0.375p 0.45p 0.525p 0.6p
  alterparam charge = $q
  reset
  op
  let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
  print op_x_minus_ref_mv
  tran 2n 6u 0 10n
  write transistor_$q v(out)
  destroy all
end
.endc
.end
