stability: loop gain of the charge loop and of the vload buffer, by Tian's double injection
.include bench/fixture.spice

* the leaves wired as in the channel, with a probe in each loop
* Keep this wiring and its wire loads equal to the channel's, which holds the same blocks.
vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd-vdd_input_drop}
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector
xota in x_drive vdd vdd_input 0 vbp vcp vcn vbn ota
xcore in x ref node0 vdd 0 nsink ncasc psrc pcasc drain_cascode core
xload node0 vload 0 load
xfollower node0 out vdd 0 vbf follower
xbias ibias vdd vdd_input 0 vbp vcp vcn vbn vbf nsink ncasc psrc pcasc drain_cascode ref vload vload_sense
+ reset_sink steer_on comparator_p comparator_n startup bias
xtrigger x vdd 0 vdd_logic comparator_p comparator_n startup reset_on reset_on_b trigger_n trigger
xfast_sink in vdd 0 reset_on reset_on_b reset_sink ncasc steer_on fast_sink
cwire_in in 0 0.1p
cwire_x x 0 0.05p
cwire_node0 node0 0 0.1p
cadc out 0 5p
ccounter trigger_n 0 10f

* probes: series source with its plus side on the injected node
vprobe_x x x_drive dc 0 ac 0
iprobe_x 0 x dc 0 ac 0
vprobe_vload vload_sense vload dc 0 ac 0
iprobe_vload 0 vload_sense dc 0 ac 0

.include bench/nodeset_leaves.spice
.save v(x) v(ref) v(vload_sense) i(vprobe_x) i(vprobe_vload)

.control
op
let op_x_minus_ref_mv = 1000*(v(x)-v(ref))
print op_x_minus_ref_mv
set filetype=ascii
alter @vprobe_x[acmag] = 1
ac dec 40 10 1g
write charge_voltage.raw v(x) i(vprobe_x)
alter @vprobe_x[acmag] = 0
alter @iprobe_x[acmag] = 1
ac dec 40 10 1g
write charge_current.raw v(x) i(vprobe_x)
alter @iprobe_x[acmag] = 0
alter @vprobe_vload[acmag] = 1
ac dec 40 10 1g
write vload_voltage.raw v(vload_sense) i(vprobe_vload)
alter @vprobe_vload[acmag] = 0
alter @iprobe_vload[acmag] = 1
ac dec 40 10 1g
write vload_current.raw v(vload_sense) i(vprobe_vload)
.endc
.end
