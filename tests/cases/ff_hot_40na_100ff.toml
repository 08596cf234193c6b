# -----------------------------------------------------------------------------
# ff_hot_40na_100ff.toml  prediction case, 40 nA bias, 100 fF load, ff_hot
# -----------------------------------------------------------------------------
[case]
corner = "ff_hot"
seed   = 16

[spec]
vdd_v        = 3.3
ibias_na     = 40
load_ff      = 100
input_low_v  = 0.8
input_high_v = 2.5

[limits]
supply_na         = 250
comparator_na     = 40
static_error_mv   = 10
static_sigma_mv   = 25
tracking_error_mv = 50
