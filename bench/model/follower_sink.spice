model bench: the follower's sink and source limits, with out held
.include bench/fixture.spice

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd}
xreference vdd ibias reference
xbias ibias vdd vdd_input 0 vbp vcp vcn vbn vbf nsink ncasc psrc pcasc drain_cascode ref vload vload
+ reset_sink steer_on comparator_p comparator_n startup bias
xfollower node0 out vdd 0 vbf follower

* first out at rest with the follower device cut off: the sink's current
vnode0 node0 0 dc {node0_rest-1.5}
vout out 0 dc {out_rest}
.csparam node0_at_rest={node0_rest}
.csparam out_below_rest={out_rest-0.3}

.control
set filetype=ascii
op
write follower_sink.raw i(vout)

* then node0 at rest and out held 0.3 V low: what the follower device gives
alter vnode0 dc = $&node0_at_rest
alter vout dc = $&out_below_rest
op
write follower_source.raw i(vout)
.endc
.end
