* simulator options shared by the loop decks and the trim command
.options method=gear reltol=1e-3
