# -----------------------------------------------------------------------------
# ss_cold_10na_1000ff.toml  prediction case, 10 nA bias, 1000 fF load, ss_cold
# -----------------------------------------------------------------------------
[case]
corner = "ss_cold"
seed   = 15

[spec]
vdd_v        = 3.3
ibias_na     = 10
load_ff      = 1000
input_low_v  = 0.8
input_high_v = 2.5

[limits]
supply_na         = 250
comparator_na     = 40
static_error_mv   = 10
static_sigma_mv   = 25
tracking_error_mv = 50
