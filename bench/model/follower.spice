model bench: the follower against node0
.include bench/fixture.spice

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd}
xreference vdd ibias reference
xbias ibias vdd vdd_input 0 vbp vcp vcn vbn vbf nsink ncasc psrc pcasc drain_cascode ref vload vload
+ reset_sink steer_on comparator_p comparator_n startup bias
xfollower node0 out vdd 0 vbf follower

vnode0 node0 node0rest dc 0 ac 0
vnode0rest node0rest 0 dc {node0_rest}
iout 0 out dc 0 ac 0
* shorts out at 1 MHz only when its capacitance is raised to 1 F
chold out 0 1f

* a copy whose node0 and out move together, for out's capacitance to ground alone
* The large follower's gate-source capacitance is not reciprocal: seen from out it is about
* 1.3 pF less than seen from node0, so out's capacitance cannot be taken as the difference of
* the two. 1 F passes only the AC drive and lets the copy's out find its own rest point.
xcommon node0_common out_common vdd 0 vbf follower
vcommon_node0 node0_common 0 dc {node0_rest} ac 0
ccommon out_common common_sense 1
vcommon common_drive common_sense dc 0
vcommon_drive common_drive 0 dc 0 ac 0

.control
set filetype=ascii

* transfer over the swing
dc vnode0 -1.0 0.2 10m
write follower_sweep.raw v(node0) v(out)

* input capacitance, out free and out held
* Held, it adds the gate-source capacitance that the follower bootstraps when free.
alter vnode0 acmag=1
ac lin 1 1meg 1meg
write follower_input.raw i(vnode0)
alter chold capacitance=1
ac lin 1 1meg 1meg
write follower_input_held.raw i(vnode0)
alter chold capacitance=1e-15
alter vnode0 acmag=0

* out's current when out moves with node0
alter vcommon_node0 acmag=1
alter vcommon_drive acmag=1
ac lin 1 1meg 1meg
write follower_common.raw i(vcommon)
alter vcommon_node0 acmag=0
alter vcommon_drive acmag=0

* output impedance at 1 MHz, node0 held
alter iout acmag=1
ac lin 1 1meg 1meg
write follower_output.raw v(out)
alter iout acmag=0
.endc
.end
