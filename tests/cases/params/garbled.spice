* a size line whose value was cut off
.param w_in = 25 l_in =
