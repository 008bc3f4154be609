model bench: the core's pairs and capacitors with in, x and node0 held at rest
.include bench/fixture.spice

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd}
xreference vdd ibias reference
xbias ibias vdd vdd_input 0 vbp vcp vcn vbn vbf nsink ncasc psrc pcasc drain_cascode ref vload vload
+ reset_sink steer_on comparator_p comparator_n startup bias
xcore in x ref node0 vdd 0 nsink ncasc psrc pcasc drain_cascode core

* holding sources; their currents are the pairs' currents
vin in 0 dc {in_rest} ac 0
vx x xrest dc 0 ac 0
vxrest xrest 0 dc {x_rest}
vnode0 node0 0 dc {node0_rest} ac 0

.control
set filetype=ascii

* both pairs against x
* From 1.2 V below rest, past the full-scale swing, to 0.3 V above it.
dc vx -1.2 0.3 10m
write core_sweep.raw v(x) v(ref) i(vin) i(vnode0)

* capacitances at 1 MHz, one node driven at a time
alter vx acmag=1
ac lin 1 1meg 1meg
write core_drive_x.raw i(vin) i(vx) i(vnode0)
alter vx acmag=0
alter vin acmag=1
ac lin 1 1meg 1meg
write core_drive_in.raw i(vin) i(vx) i(vnode0)
alter vin acmag=0
alter vnode0 acmag=1
ac lin 1 1meg 1meg
write core_drive_node0.raw i(vin) i(vx) i(vnode0)
.endc
.end
