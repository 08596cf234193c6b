* a size given as a word
.param w_in = wide
