* Stand-in corner for the model's parameter decks
.param vdd=1.8
