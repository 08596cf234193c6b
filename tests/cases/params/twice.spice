* the same size twice
.param w_in = 25
.param w_in = 30
