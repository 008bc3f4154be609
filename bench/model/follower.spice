model bench: the follower against node0
.include bench/fixture.spice

vdd vdd 0 {vdd}
xreference vdd ibias reference
xbias ibias vdd 0 vbp vcp vcn vbn vbf nsink ncasc psrc pcasc drain_cascode ref vload vload
+ reset_sink steer_on comparator_p comparator_n startup bias
xfollower node0 out vdd 0 vbf follower

vnode0 node0 node0rest dc 0 ac 0
vnode0rest node0rest 0 dc {node0_rest}
iout 0 out dc 0 ac 0
* shorts out at 1 MHz only when its capacitance is raised to 1 F
chold out 0 1f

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

* output impedance at 1 MHz, node0 held
alter iout acmag=1
ac lin 1 1meg 1meg
write follower_output.raw v(out)
alter iout acmag=0
.endc
.end
