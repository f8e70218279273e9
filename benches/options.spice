* simulator options shared by the loop decks and the trim command
* chgtol is a hundred times below the default, because the detectors' latch
* and logic nodes hold 0.1 to 1 fC, and with the default the step grows across
* their transitions
.options method=gear reltol=1e-3 chgtol=1e-16
