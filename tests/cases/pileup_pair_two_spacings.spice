pileup_pair: a deck that sets its spacing twice
.param charge=0.6p
.param spacing=20u
.param spacing=50u
.end
