model bench: R0 and C0 seen from node0
.include bench/fixture.spice

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd}
xreference vdd ibias reference
xbias ibias vdd vdd_input 0 vbp vcp vcn vbn vbf nsink ncasc psrc pcasc drain_cascode ref vload vload
+ reset_sink steer_on comparator_p comparator_n startup bias
xload node0 vload 0 load

vnode0 node0 0 dc {node0_rest} ac 1

.control
set filetype=ascii
* R0 at 1 Hz, C0 at 100 kHz
ac lin 1 1 1
write load_resistor.raw i(vnode0)
ac lin 1 100k 100k
write load_capacitor.raw i(vnode0)
.endc
.end
