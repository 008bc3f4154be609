noise: detector current to out, referred back to the input
.include bench/fixture.spice
.include circuit/channel.spice

vdd vdd 0 dc {vdd} ac 0
vdd_input vdd_input 0 dc {vdd-vdd_input_drop} ac 0
vlogic vdd_logic 0 {vdd_logic}
xreference vdd ibias reference
xdetector in 0 detector
isignal 0 in dc 0 ac 1
xchannel in out ibias vdd vdd_input 0 vdd_logic trigger_n channel
cadc out 0 5p
ccounter trigger_n 0 10f

* shot-noise reference units, apart from the channel
* Each unit mirrors 1 nA from a diode unit whose gate holds 1 uF, so that above a few
* mHz only the measured unit's own noise reaches its drain. The drain source's current is
* read out as a voltage across 1 Ohm.
vunit_supply unit_supply 0 {vdd}
iunit_nfet 0 unit_nfet_gate dc 1n ac 1
xunit_nfet_diode unit_nfet_gate unit_nfet_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
cunit_nfet unit_nfet_gate 0 1u
xunit_nfet unit_nfet_drain unit_nfet_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vunit_nfet_drain unit_nfet_drain 0 dc 1
hunit_nfet unit_nfet_sense 0 vunit_nfet_drain 1
iunit_pfet unit_pfet_gate 0 dc 1n ac 1
xunit_pfet_diode unit_pfet_gate unit_pfet_gate unit_supply unit_supply sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
cunit_pfet unit_pfet_gate unit_supply 1u
xunit_pfet unit_pfet_drain unit_pfet_gate unit_supply unit_supply sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vunit_pfet_drain unit_pfet_drain 0 dc {vdd-1}
hunit_pfet unit_pfet_sense 0 vunit_pfet_drain 1

.include bench/nodeset.spice

.control
op
let op_x_minus_ref_mv = 1000*(v(xchannel.x)-v(xchannel.ref))
print op_x_minus_ref_mv
let unit_nfet_na = -1e9*i(vunit_nfet_drain)
let unit_pfet_na = 1e9*i(vunit_pfet_drain)
print unit_nfet_na
print unit_pfet_na
set filetype=ascii
noise v(out) isignal dec 40 100 100meg 1
setplot noise1
write noise.raw

* shot-noise units
* Each analysis starts from reset, because a second .noise straight after the first
* did not converge.
reset
noise v(unit_nfet_sense) iunit_nfet dec 40 100 100meg 1
setplot noise3
write unit_nfet.raw onoise_spectrum
reset
noise v(unit_pfet_sense) iunit_pfet dec 40 100 100meg 1
setplot noise5
write unit_pfet.raw onoise_spectrum

* out per volt on vdd_input, then on vdd
reset
alter @isignal[acmag] = 0
alter @vdd_input[acmag] = 1
ac dec 40 100 100meg
write vdd_input_gain.raw v(out)
alter @vdd_input[acmag] = 0
alter @vdd[acmag] = 1
ac dec 40 100 100meg
write vdd_gain.raw v(out)
.endc
.end
