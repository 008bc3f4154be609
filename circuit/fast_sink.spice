* fast_sink: steered constant-current sink of the fast reset
.subckt fast_sink in vdd vss reset_on reset_on_b reset_sink ncasc steer_on

* sink and cascode, 100 nA
* The sink never turns off, so its current does not step when it is steered onto in.
xsink sink_drain reset_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the bias cell's diode
xcascode steer ncasc sink_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on the core's cascode line, 0.4 V across the sink

* steering pair
* The gates swing between vss and steer_on, not vdd. A gate at vdd would leave the device
* on in a switch in triode, its source following in, which rises by 0.4 V while x is pinned.
* At steer_on each device is saturated with its source at reset_sink, about 0.7 to 0.8 V and
* 1.2 V below in at worst, so the cascode keeps its drain where the bias cell's replica has it
* and the current does not step when it changes sides.
xsteer_in in gate_in steer vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, for little charge injection and load on in
xsteer_dump vdd gate_dump steer vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump to vdd while idle

* gate drivers on steer_on
* Strong pull-ups and weak pull-downs, so that each side turns on before the other turns off.
* Were both off at once, the sink would pull steer down and take the charge back from in.
* Every driver is narrow: at 2/0.5 and 1/8 um their gate charge kicked the steering gates
* past steer_on and below vss at each edge, which cut the side on in off for about 50 ns.
* NMOS that are fully on while idle get L of 2 um or more; at L = 0.5 to 1 um the kit gives such
* a device negative thermal noise, and .noise reads nan.
xdrive_in_p gate_in reset_on_b steer_on vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_in_n gate_in reset_on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_dump_p gate_dump reset_on steer_on vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_dump_n gate_dump reset_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends fast_sink
