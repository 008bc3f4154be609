model bench: the follower's sink current, with out held at rest and the follower device cut off
.include bench/fixture.spice

vdd vdd 0 {vdd}
xreference vdd ibias reference
xbias ibias vdd 0 vbp vcp vcn vbn vbf nsink ncasc psrc pcasc drain_cascode ref vload vload bias
xfollower node0 out vdd 0 vbf follower

vnode0 node0 0 dc {node0_rest-1.5}
vout out 0 dc {out_rest}

.control
set filetype=ascii
op
write follower_sink.raw i(vout)
.endc
.end
