* supplied_reference: the fixture's bias reference, but unable to run from a dead supply
* The fixture's ideal 1 uA source keeps driving ibias when vdd is at 0 V, which holds the master
* mirror and every NMOS line on. This one needs about 0.3 V across it, as a transistor source does.
.subckt supplied_reference vdd ibias
breference vdd ibias i=1u*(1-exp(-max(v(vdd,ibias),0)/0.1))
rreference vdd ibias 100meg
creference vdd ibias 1p
.ends supplied_reference
