supply: steps of vdd and vdd_input, each from its own operating point, beside one reference charge
.include bench/fixture.spice
.include circuit/channel.spice

* each supply steps 5 us into the run, with a 100 ns edge
* vdd_input comes through a board filter of board_tau, with board_follows = 1 for a filter fed
* from vdd; at zero the filter's 1 uOhm leaves vdd_input on its own source.
.param charge=0 step_main=0 step_input=0 board_tau=0 board_follows=0
vdd vdd 0 pwl(0 {vdd} 5u {vdd} 5.1u {vdd+step_main})
vboard board 0 pwl(0 {vdd-vdd_input_drop} 5u {vdd-vdd_input_drop} 5.1u {vdd-vdd_input_drop+step_input+board_follows*step_main})
rboard board vdd_input {max(board_tau/50u, 1u)}
cboard vdd_input 0 50u
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector charge={charge} start=5u
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

.include bench/nodeset.spice
.save v(out) v(xchannel.vload) v(xchannel.x) v(xchannel.ref) v(xchannel.xtrigger.state)

.control
set filetype=ascii

* reference charge for the charge gain
alterparam charge = 0.3p
reset
op
let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
print op_x_minus_ref_mv
tran 2n 15u 0 10n
write supply_charge v(out) v(xchannel.vload) v(xchannel.x) v(xchannel.xtrigger.state)
destroy all
alterparam charge = 0

* small steps of each pin
* The record runs 100 us past the step: the charge loop answers within microseconds, x and vload
* within tens.
foreach s 5m -5m
  alterparam step_main = $s
  reset
  op
  let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
  print op_x_minus_ref_mv
  tran 5n 105u 0 50n
  write supply_vdd_$s v(out) v(xchannel.vload) v(xchannel.x) v(xchannel.xtrigger.state)
  destroy all
end
alterparam step_main = 0
foreach s 5m -5m
  alterparam step_input = $s
  reset
  op
  let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
  print op_x_minus_ref_mv
  tran 5n 105u 0 50n
  write supply_vdd_input_$s v(out) v(xchannel.vload) v(xchannel.x) v(xchannel.xtrigger.state)
  destroy all
end
alterparam step_input = 0

* small steps of vdd with vdd_input fed from vdd through the fastest board filter
alterparam board_tau = 2m
alterparam board_follows = 1
foreach s 5m -5m
  alterparam step_main = $s
  reset
  op
  let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
  print op_x_minus_ref_mv
  tran 5n 105u 0 50n
  write supply_vdd_filtered_$s v(out) v(xchannel.vload) v(xchannel.x) v(xchannel.xtrigger.state)
  destroy all
end
alterparam board_tau = 0
alterparam board_follows = 0

* large steps of vdd, for the recovery
foreach s 50m -50m
  alterparam step_main = $s
  reset
  op
  let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
  print op_x_minus_ref_mv
  tran 5n 305u 0 100n
  write supply_vdd_large_$s v(out) v(xchannel.vload) v(xchannel.x) v(xchannel.xtrigger.state)
  destroy all
end
.endc
.end
