* channel: the five blocks and the estimated wire loads between them
.subckt channel in out ibias vdd vss

xota in x vdd vss vbp vcp vcn vbn ota
xcore in x ref node0 vdd vss nsink ncasc psrc pcasc drain_cascode core
xload node0 vload vss load
xfollower node0 out vdd vss vbf follower
xbias ibias vdd vss vbp vcp vcn vbn vbf nsink ncasc psrc pcasc drain_cascode ref vload vload bias

* estimated wire loads
* These stay here, not in the core, so that they remain when the core's layout replaces its
* schematic. in runs from the pad to M1, T1 and C_F; x and node0 span the capacitor arrays.
cwire_in in vss 0.3p
cwire_x x vss 0.2p
cwire_node0 node0 vss 0.2p

.ends channel
