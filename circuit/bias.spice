* bias: nA mirror chain, ref and vload
.subckt bias ibias vdd vdd_input vss vbp vcp vcn vbn vbf nsink ncasc psrc pcasc drain_cascode ref vload vload_sense
+ reset_sink steer_on comparator_p comparator_n startup
* master
xmaster master master vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA, 50 nA per um at L=2
xmastertop ibias ibias master vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same density, ibias becomes a cascode line
* first division
xdivide pdivcasc master vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 200 nA, a fifth of the master
* pmos division
xpdiv pdiv pdiv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=5 nf=20 ad=29.0 as=29.0 pd=211.6 ps=211.6 $ 20 unit fingers at 10 nA each
xpdivcasc pdivcasc pdivcasc pdiv vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=5 nf=20 ad=29.0 as=29.0 pd=211.6 ps=211.6 $ stacked diode sets the cascode gate
xpfeed feedmid pdiv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit width, 10 nA
xpfeedcasc ncasc pdivcasc feedmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the diode's drain voltage
* sink reference stacks
* Ten unit stacks share 10 nA, so each carries the core's 1 nA density.
xnref0 nsink nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnrefcasc0 ncasc ncasc nsink vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnref1 nsink nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnrefcasc1 ncasc ncasc nsink vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnref2 nsink nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnrefcasc2 ncasc ncasc nsink vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnref3 nsink nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnrefcasc3 ncasc ncasc nsink vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnref4 nsink nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnrefcasc4 ncasc ncasc nsink vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnref5 nsink nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnrefcasc5 ncasc ncasc nsink vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnref6 nsink nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnrefcasc6 ncasc ncasc nsink vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnref7 nsink nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnrefcasc7 ncasc ncasc nsink vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnref8 nsink nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnrefcasc8 ncasc ncasc nsink vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnref9 nsink nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnrefcasc9 ncasc ncasc nsink vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
* source reference feed
xnfeed0 feed0 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnfeedcasc0 psrc ncasc feed0 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnfeed1 feed1 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnfeedcasc1 psrc ncasc feed1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnfeed2 feed2 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnfeedcasc2 psrc ncasc feed2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnfeed3 feed3 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnfeedcasc3 psrc ncasc feed3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnfeed4 feed4 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnfeedcasc4 psrc ncasc feed4 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnfeed5 feed5 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnfeedcasc5 psrc ncasc feed5 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnfeed6 feed6 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnfeedcasc6 psrc ncasc feed6 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnfeed7 feed7 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnfeedcasc7 psrc ncasc feed7 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnfeed8 feed8 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnfeedcasc8 psrc ncasc feed8 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnfeed9 feed9 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnfeedcasc9 psrc ncasc feed9 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
* source reference stacks
xpref0 pmid psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source unit
xprefcasc0 psrc pcasc pmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xpref1 pmid psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source unit
xprefcasc1 psrc pcasc pmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xpref2 pmid psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source unit
xprefcasc2 psrc pcasc pmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xpref3 pmid psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source unit
xprefcasc3 psrc pcasc pmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xpref4 pmid psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source unit
xprefcasc4 psrc pcasc pmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xpref5 pmid psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source unit
xprefcasc5 psrc pcasc pmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xpref6 pmid psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source unit
xprefcasc6 psrc pcasc pmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xpref7 pmid psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source unit
xprefcasc7 psrc pcasc pmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xpref8 pmid psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source unit
xprefcasc8 psrc pcasc pmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xpref9 pmid psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source unit
xprefcasc9 psrc pcasc pmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
* source cascode gate
xnpcasc0 pcascfeed0 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnpcasccasc0 pcasc ncasc pcascfeed0 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnpcasc1 pcascfeed1 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnpcasccasc1 pcasc ncasc pcascfeed1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnpcasc2 pcascfeed2 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnpcasccasc2 pcasc ncasc pcascfeed2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnpcasc3 pcascfeed3 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnpcasccasc3 pcasc ncasc pcascfeed3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnpcasc4 pcascfeed4 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnpcasccasc4 pcasc ncasc pcascfeed4 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnpcasc5 pcascfeed5 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnpcasccasc5 pcasc ncasc pcascfeed5 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnpcasc6 pcascfeed6 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnpcasccasc6 pcasc ncasc pcascfeed6 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnpcasc7 pcascfeed7 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnpcasccasc7 pcasc ncasc pcascfeed7 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnpcasc8 pcascfeed8 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnpcasccasc8 pcasc ncasc pcascfeed8 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xnpcasc9 pcascfeed9 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xnpcasccasc9 pcasc ncasc pcascfeed9 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xpcasc pcasc pcasc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow long diode at 10 nA, 0.2 V more V_SG than a unit
* line decoupling
xcnsink nsink vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, pole near 10 kHz
xcncasc ncasc vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xcpsrc psrc vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, pole near 10 kHz
xcpcasc pcasc vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
* ref and the drain cascode line
* A divider of like poly resistors from vdd, so that ref keeps its share of the supply at any
* resistor corner. x's room lies between the folding node (fixed to vss) and the PMOS load
* (fixed to vdd); at 3.0 V with C_F low it is about 120 mV wide, narrower than the 14% spread of
* an absolute poly resistance.
xrefupper vdd drain_cascode vss sky130_fd_pr__res_high_po w=0.35 l=672 $ 0.17 of vdd
xreflower drain_cascode ref vss sky130_fd_pr__res_high_po w=0.35 l=187 $ 0.047 of vdd, T1's drain about 0.2 V above its tail
xrefground ref vss vss sky130_fd_pr__res_high_po w=0.35 l=3150 $ 0.785 of vdd, 0.8 uA at 3.0 V
xcref ref vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xcdrain drain_cascode vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF

* vload reference
* A share of vdd, like ref: node0's window runs from T3's cascodes, which follow ref, up to
* the scaled source, which follows vdd.
xtapupper vdd tap vss sky130_fd_pr__res_high_po w=0.35 l=240 $ 0.15 of vdd, 2 uA through the divider
xtaplower tap vss vss sky130_fd_pr__res_high_po w=0.35 l=1360 $ 0.85 of vdd
xreplica raw raw tap tap sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ the follower's current density, 6.75 nA a square, at 0.2 uA, so it cancels its V_SG; well on its source, as the follower's
xtapsink raw master vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 uA, a tenth of the divider's current
* filter
xpseudobias pseudogate pseudogate raw raw sky130_fd_pr__pfet_g5v0d10v5 w=50 l=5 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ ten unit fingers at 0.1 nA each, 0.1 V less V_SG than a unit
xnpseudo pseudogate nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xpseudo1 pseudo1 pseudogate raw raw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ subthreshold at zero drain bias, gigaohms
xpseudo2 pseudo2 pseudogate pseudo1 raw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xpseudo3 filtered pseudogate pseudo2 raw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xcfilter filtered vss sky130_fd_pr__cap_mim_m3_1 w=200 l=200 $ 80 pF; 40 pF let the follower's gate follow vload, 0.6 e- more
* start-up bypass
* The timer node jumps with the supply and the 1 nA unit drains it in a few ms,
* so the filter charges through the switch and is then left to the pseudo-resistor.
* The switch is a PMOS in raw's well. An NMOS switch's junction leaked 2 pA from filtered at
* ff_hot, which left it 19 mV below raw and drifting for tens of ms after start-up.
xbypass raw startup_low filtered raw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while the timer runs, in raw's well
xctimer vdd startup sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xntimer startup nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
* The timer starts again when vdd_input comes up after vdd. While vdd_input is more than a
* threshold below vdd this device holds the timer node at vdd, and the timer runs its whole length
* once vdd_input passes. A capacitor from vdd_input cannot do it: behind a board filter of a few
* ms, vdd_input rises more slowly than the unit drains the node.
xtimer_hold startup vdd_input vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so that it stays off with vdd_input 0.1 V low
* vload follower
* The sense device's source is the sense port, joined to vload at R0 in the channel, so the
* stability bench can open this loop between the two.
* The sense device and its replica each sit in a well on their own source. With the wells on
* vdd, the body effect moved vload by about a fifth of any step of vdd, and node0 with it.
* The cost is noise: the body no longer adds its transconductance, so the device's channel
* noise reaches vload about n = 1.3 times larger, and its gate-to-well capacitance now rides
* on vload and drags filtered with it. The wider, shorter device, the larger filter
* capacitor and the larger compensation capacitor win back all but 0.4 e-.
xfollow drive filtered vload_sense vload_sense sky130_fd_pr__pfet_g5v0d10v5 w=4000 l=1 nf=80 ad=1160 as=1160 pd=4046 ps=4446 $ 27 uA at tt in weak inversion, 4000 um2 of gate for low 1/f; at 2000/2 um the buffer's share was 2.5 e- higher
xrsink drive vss vss sky130_fd_pr__res_high_po w=1.41 l=348 $ sets 27 uA at tt (20 to 37 uA over the corners), no bias line noise
xoutput vload drive vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=4 ad=29.0 as=29.0 pd=202.32 ps=202.32 $ shunt feedback, sources R0's current
xccomp drive vdd sky130_fd_pr__cap_mim_m3_1 w=89.44 l=89.44 $ 16 pF, dominant pole; with the sense device's drain junction now on vload, 10 pF left 62 deg
xcload vload vss sky130_fd_pr__cap_mim_m3_1 w=40.00 l=40.00 $ 3.2 pF
* OTA lines
* Each line is the reference branch that the OTA's device is scaled from. The sink and
* load lines carry the whole mirror chain's noise about 110 and 12 times into the OTA, where it
* reads as several nV/rtHz at the input, so vbn, vbp, vcn, vcp and the follower's vbf each
* go through a pseudo-resistor of some GOhm into 10 pF. A poly filter cannot do this: its own
* noise above the corner falls only as sqrt(4kT/R)/(2 pi f C). The start-up switches
* bypass the filters while the timer runs.
* vcp also holds the input cascode, whose overlap couples the fold node's swing into it. A
* bare diode line then recovered through the first microsecond of the decay and tripled
* the tail error, so vcp is filtered too.
* The switches on the NMOS lines are PMOS in the raw line's well, for the reason given at
* the vload filter.
xotamirror otamirror otamirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA from the master
xotamirror_feed otamirror master vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2 uA
xvbn_feed vbn_raw otamirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA
xvbn_diode vbn_raw vbn_raw vbn_source vss sky130_fd_pr__nfet_g5v0d10v5 w=5.2 l=5 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ the folding sink's device at 1/115
xvbn_degeneration vbn_source vss vss sky130_fd_pr__res_high_po w=1 l=664 $ 113 times the sink's resistor, 2 uA sets 238 uA at tt
xvbn_filter vbn_raw vbn_gate vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1/100 of its gate diode's W/L at zero drain bias, a few GOhm by design
xvbn_gate vbn_gate vbn_gate vbn_raw vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1 ad=1.218 as=1.218 pd=9.98 ps=9.98 $ 1 nA diode on the line sets the filter's gate
xvbn_gate_source vbn_gate_mid psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source unit
xvbn_gate_cascode vbn_gate pcasc vbn_gate_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xvbn_bypass vbn_raw startup_low vbn vbn_raw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while the timer runs, in the line's own well
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF
xvcn_feed vcn_raw otamirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA
xvcn_diode vcn_raw vcn_raw vcn_foot vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.2 uA/um against the folding cascode's 0.34, so fold sits 25 mV below vcn_foot
xvcn_level vcn_foot vss vss sky130_fd_pr__res_high_po w=1 l=1030 $ 1.55 times vbn's resistor, the fold node at 1.55 times the sink's resistor drop
xvcn_filter vcn_raw vcn_gate vcn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on vbn
xvcn_gate vcn_gate vcn_gate vcn_raw vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1 ad=1.218 as=1.218 pd=9.98 ps=9.98 $ as on vbn
xvcn_gate_source vcn_gate_mid psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source unit
xvcn_gate_cascode vcn_gate pcasc vcn_gate_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xvcn_bypass vcn_raw startup_low vcn vcn_raw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while the timer runs, in the line's own well
xcvcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF
xvbp_diode vbp_raw vbp_raw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=28.4 l=4 ad=8.236 as=8.236 pd=57.4 ps=57.4 $ the load source at 1/42 of its width, 41 uA
xvbp_feed vbp_raw master vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA
xvbp_filter vbp_raw vbp_gate vbp vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1/100 of its gate diode's W/L at zero drain bias
xvbp_gate vbp_gate vbp_gate vbp_raw vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=1 ad=1.218 as=1.218 pd=9.98 ps=9.98 $ 1 nA diode on the line sets the filter's gate
xvbp_gate_cascode vbp_gate ncasc vbp_gate_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xvbp_gate_sink vbp_gate_mid nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xvbp_bypass vbp_raw startup_low vbp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while the timer runs
xstartup_invert_n startup_low startup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ timer inverted for the PMOS switch
xstartup_invert_p startup_low startup vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, no current once settled
xcvbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF
* The vcp line sits on vdd_input with the input device and its cascode: vcp keeps its V_SG as
* vdd_input moves, and no p+ of the line lies in a well on the other supply.
xvcp_diode vcp_raw vcp_raw vdd_input vdd_input sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ leaves 0.46 to 0.53 V across the input device
xvcp_feed vcp_raw master vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA
xvcp_filter vcp_raw vcp_gate vcp vdd_input sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on vbp
xvcp_gate vcp_gate vcp_gate vcp_raw vdd_input sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=1 ad=1.218 as=1.218 pd=9.98 ps=9.98 $ as on vbp
xvcp_gate_cascode vcp_gate ncasc vcp_gate_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xvcp_gate_sink vcp_gate_mid nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit
xvcp_bypass vcp_raw startup_low vcp vdd_input sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while the timer runs
xcvcp vcp vdd_input sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF
* follower line
* The reference diode and its resistor are the follower's sink at 1/50, filtered like vbn.
xvbf_feed vbf_raw otamirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA
xvbf_diode vbf_raw vbf_raw vbf_source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the follower's sink at 1/50
xvbf_degeneration vbf_source vss vss sky130_fd_pr__res_high_po w=1 l=921 $ 50 times the sink's resistor
xvbf_filter vbf_raw vbf_gate vbf vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on vbn
xvbf_gate vbf_gate vbf_gate vbf_raw vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1 ad=1.218 as=1.218 pd=9.98 ps=9.98 $ as on vbn
xvbf_gate_source vbf_gate_mid psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source unit
xvbf_gate_cascode vbf_gate pcasc vbf_gate_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
xvbf_bypass vbf_raw startup_low vbf vbf_raw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while the timer runs, in the line's own well
xcvbf vbf vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF

* fast reset lines
* The sink's branch in replica: one steering device as a diode on top of the cascode and the
* sink, with the sink's gate taken from the cascode's drain as in a wide-swing mirror. The
* steering device that is on holds its source at reset_sink, so the cascode keeps its drain
* there whichever way the current is steered, and the sink copies this branch exactly.
xreset_feed replica_steer pdiv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=5 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ ten unit fingers at 10 nA each
xreset_steer_replica replica_steer replica_steer reset_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a steering device
xreset_cascode_replica reset_sink ncasc reset_sink_source vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the sink's cascode, on the core's cascode line
xreset_sink_diode reset_sink_source reset_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the sink, 100 nA
xcsink reset_sink vss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 $ 2 pF, against the sink's kick when it is steered
* steering gate level
* A second copy of the same branch gives steer_on. The gate drivers charge a steering gate
* from it at each edge, and when they drew that charge from the replica above, reset_sink
* dipped by 1.4 mV and the sink gave up about 11 fC over the next 10 us.
xsteer_feed steer_on pdiv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=5 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ ten unit fingers at 10 nA each
xsteer_replica steer_on steer_on steer_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a steering device
xsteer_cascode_replica steer_sink ncasc steer_sink_source vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the sink's cascode
xsteer_sink_diode steer_sink_source steer_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the sink, 100 nA
xcsteer steer_on vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF, holds the level while the steering gates switch
* comparator tails
xcomparator_feed comparator_p master vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 nA, the master's density
xcomparator_p_diode comparator_p comparator_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 nA
xcomparator_n_feed comparator_n comparator_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 nA
xcomparator_n_diode comparator_n comparator_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 nA
.ends bias
