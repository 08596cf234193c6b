# -----------------------------------------------------------------------------
# fs_30na_300ff.toml  prediction case, 30 nA bias, 300 fF load, fs
# -----------------------------------------------------------------------------
[case]
corner = "fs"
seed   = 14

[spec]
vdd_v        = 3.3
ibias_na     = 30
load_ff      = 300
input_low_v  = 0.8
input_high_v = 2.5

[limits]
supply_na         = 250
comparator_na     = 40
static_error_mv   = 10
static_sigma_mv   = 25
tracking_error_mv = 50
