model bench: the OTA with in and x held at rest
.include bench/fixture.spice

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd}
xreference vdd ibias reference
xbias ibias vdd vdd_input 0 vbp vcp vcn vbn vbf nsink ncasc psrc pcasc drain_cascode ref vload vload
+ reset_sink steer_on comparator_p comparator_n startup bias
xota in x vdd vdd_input 0 vbp vcp vcn vbn ota

* Ramps in place of DC sweeps: below about 10 Hz the bias lines' filters let the input's
* g_m rise by a fifth, which a pulse never sees. in goes down 20 mV, then up 420 mV in 10 us
* and back; then x goes from rest down to 0.15 V in 10 us, for the bottom of its swing.
vin in inrest dc 0 ac 0 pwl(0 0 1u 0 2u -0.02 12u 0.4 12.5u 0)
vinrest inrest 0 dc {in_rest}
vx x 0 dc {x_rest} ac 0 pwl(0 {x_rest} 13u {x_rest} 23u 0.15)

.control
set filetype=ascii

* output current against the input's step, then against x
tran 5n 23u 0 5n
write ota_ramp.raw v(in) v(x) i(vx)

* transconductance over frequency
alter vin acmag=1
ac dec 10 10k 300meg
write ota_transconductance.raw i(vx) i(vin)
alter vin acmag=0

* output admittance
alter vx acmag=1
ac dec 10 1k 1g
write ota_output.raw i(vx)
.endc
.end
