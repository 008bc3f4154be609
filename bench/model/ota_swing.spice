model bench: the top of the OTA's output swing, with x free and in 50 mV below rest
.include bench/fixture.spice

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd}
xreference vdd ibias reference
xbias ibias vdd vdd_input 0 vbp vcp vcn vbn vbf nsink ncasc psrc pcasc drain_cascode ref vload vload
+ reset_sink steer_on comparator_p comparator_n startup bias
xota in x vdd vdd_input 0 vbp vcp vcn vbn ota

vin in inrest dc -0.05
vinrest inrest 0 dc {in_rest}

.control
set filetype=ascii
op
write ota_swing.raw v(in) v(x)
.endc
.end
