# -----------------------------------------------------------------------------
# sf_20na_200ff.toml  prediction case, 20 nA bias, 200 fF load, sf
# -----------------------------------------------------------------------------
[case]
corner = "sf"
seed   = 13

[spec]
vdd_v        = 3.3
ibias_na     = 20
load_ff      = 200
input_low_v  = 0.8
input_high_v = 2.5

[limits]
supply_na         = 250
comparator_na     = 40
static_error_mv   = 10
static_sigma_mv   = 25
tracking_error_mv = 50
