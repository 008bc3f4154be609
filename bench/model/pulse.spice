model bench: the Verilog-A channel, one charge
.include bench/fixture.spice

xdetector in 0 detector charge={charge} start=2u
nchannel in out 0 channel
cadc out 0 5p

.model channel awake_channel
+ in_rest={in_rest} x_rest={x_rest} node0_rest={node0_rest} ref={ref} vload={vload}
+ ota_specific={ota_specific} ota_pinch={ota_pinch} ota_slope={ota_slope} ota_gout={ota_gout}
+ ota_pole1={ota_pole1} ota_pole2={ota_pole2} ota_up={ota_up}
+ x_low={x_low} x_low_conductance={x_low_conductance} x_low_knee={x_low_knee} x_high={x_high}
+ pair_tail={pair_tail} pair_offset_current={pair_offset_current}
+ pair_offset_voltage={pair_offset_voltage} pair_slope={pair_slope}
+ n={n} scaling_error={scaling_error} scaled_offset_current={scaled_offset_current}
+ scaled_offset_voltage={scaled_offset_voltage} scaled_slope={scaled_slope}
+ c_f={c_f} c_cross={c_cross} r0={r0} c_in={c_in} c_x={c_x} c_node0={c_node0}
+ follower_offset={follower_offset} follower_gain={follower_gain}
+ follower_bend2={follower_bend2} follower_bend3={follower_bend3}
+ follower_gout={follower_gout} follower_sink={follower_sink} follower_source={follower_source}
+ c_gate_source={c_gate_source} c_out={c_out}
+ leakage={leakage}

.nodeset v(in)={in_rest} v(out)={follower_offset}
.csparam stop={stop}

.control
set filetype=ascii
op
tran 1n $&stop 0 1n
write pulse.raw v(out)
.endc
.end
