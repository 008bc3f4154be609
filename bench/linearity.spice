linearity: nine charges, each from its own operating point
.include bench/fixture.spice
.include circuit/channel.spice

.param charge=0.03p
vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd-vdd_input_drop}
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector charge={charge} start=2u
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

* probes on node0 and out
* AC currents into node0 and then into out give both nodes' admittances at rest: node0's
* capacitance, and the capacitance that the sink must discharge while out follows node0.
iprobe_node0 0 xchannel.node0 dc 0 ac 0
iprobe_out 0 out dc 0 ac 0

.include bench/nodeset.spice
.save v(out) v(xchannel.x) v(xchannel.node0) v(xchannel.ref) v(xchannel.xtrigger.state)

.control
set filetype=ascii

* node0's and out's capacitances at rest
op
let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
print op_x_minus_ref_mv
let sink_current_ua = 1e6*@m.xchannel.xfollower.xsink.msky130_fd_pr__nfet_g5v0d10v5[id]
print sink_current_ua
alter @iprobe_node0[acmag] = 1
ac dec 20 10k 10meg
write linearity_probe_node0 v(xchannel.node0) v(out)
alter @iprobe_node0[acmag] = 0
alter @iprobe_out[acmag] = 1
ac dec 20 10k 10meg
write linearity_probe_out v(xchannel.node0) v(out)
alter @iprobe_out[acmag] = 0
destroy all

* one transient a charge
* Pulses in one run would pile up on x, which the reset pair clears at only 1 nA.
foreach q 0.03p 0.075p 0.15p 0.225p 0.3p 0.375p 0.45p 0.525p 0.6p
  alterparam charge = $q
  reset
  op
  let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
  print op_x_minus_ref_mv
  tran 2n 37u 0 10n
  write linearity_$q v(out) v(xchannel.x) v(xchannel.node0) v(xchannel.xtrigger.state)
  destroy all
end
.endc
.end
