core_ratio: scaled-to-reset current ratio of the core over the swing of x
.include bench/fixture.spice
.include circuit/bias.spice

* supply, reference and the channel's own bias block
vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd}
xreference vdd ibias reference
xbias ibias vdd vdd_input 0 vbp vcp vcn vbn vbf nsink ncasc psrc pcasc drain_cascode ref vload vload
+ reset_sink steer_on comparator_p comparator_n startup bias
xcore in x ref node0 vdd 0 nsink ncasc psrc pcasc drain_cascode core

* in and node0 held where the channel holds them
* in sits one V_SG of the OTA's input device below vdd (0.92 to 1.14 V over the corners);
* node0 rests on vload. The sources read the core's currents out of both nodes.
vin in 0 {vdd-1.05}
vnode0 node0 vload 0

* x stepped down from ref
vstep ref x 0

.control
dc vstep 0 1.4 0.01

* currents the core draws from in and node0
let reset = -i(vin)
let scaled = -i(vnode0)
let reset_full = vecmax(abs(reset))
let reset_full_na = 1e9*reset_full
print reset_full_na

* worst ratio error where the reset current is at least half its full value
* Elsewhere the denominator gets 1 A added so that the ratio there is finite and masked out.
let counted = abs(reset) ge 0.5*reset_full
let counted_points = mean(counted)*length(counted)
print counted_points
let ratio = scaled/(10*reset + (1 - counted))
let ratio_error_pct = 100*vecmax(abs(ratio - 1)*counted)
print ratio_error_pct
.endc
.end
