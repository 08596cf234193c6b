* sizes for the reader tests
.param w_in   = 25      l_in   = 0.5
.param w_tail = 6u      l_tail = 4
.param w_comp = 30
