* channel: the blocks and the estimated wire loads between them
.subckt channel in out ibias vdd vdd_input vss vdd_logic trigger_n

xota in x vdd vdd_input vss vbp vcp vcn vbn ota
xcore in x ref node0 vdd vss nsink ncasc psrc pcasc drain_cascode core
xload node0 vload vss load
xfollower node0 out vdd vss vbf follower
xbias ibias vdd vdd_input vss vbp vcp vcn vbn vbf nsink ncasc psrc pcasc drain_cascode ref vload vload
+ reset_sink steer_on comparator_p comparator_n startup bias

* fast reset
xtrigger x vdd vss vdd_logic comparator_p comparator_n startup reset_on reset_on_b trigger_n trigger
xfast_sink in vdd vss reset_on reset_on_b reset_sink ncasc steer_on fast_sink

* wire loads outside the core
* The drawn core brings its own extracted capacitance, so these estimate only the wiring
* between blocks: in from the pad to the input device and on to the core, x from the OTA's
* output to the core, node0 from the core to C0, R0 and the follower. Each is a few hundred um
* of metal at about 0.15 fF/um with its vias, rounded up.
cwire_in in vss 0.1p
cwire_x x vss 0.05p
cwire_node0 node0 vss 0.1p

.ends channel
