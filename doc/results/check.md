# Prediction check of median3

Written by `nevsize check` from 17 case files on commit 3ef7bf584112. Each predicted quantity passes when at least 80 % of its cases agree with ngspice within 25 %, and the check passes when every quantity passes and every row could be checked.

## Shares

The share of each quantity is counted over its own cases.

| quantity | within | cases | share | result |
|---|---|---|---|---|
| gm_in | 17 | 17 | 100.0 % | pass |
| gm_steer | 17 | 17 | 100.0 % | pass |
| settle_us | 17 | 17 | 100.0 % | pass |
| startup_us | 17 | 17 | 100.0 % | pass |
| tracking_mv | 17 | 17 | 100.0 % | pass |
| sigma_mv | 15 | 17 | 88.2 % | pass |

## Comparison

Predicted and simulated values are given in the unit of each quantity, and the ratio is predicted over simulated.

| case | quantity | predicted | simulated | unit | ratio | within |
|---|---|---|---|---|---|---|
| ff_hot_10na_300ff | gm_in | 138 | 138.4 | nS | 0.996 | yes |
| ff_hot_10na_300ff | gm_steer | 43.47 | 43.49 | nS | 1.000 | yes |
| ff_hot_10na_300ff | settle_us | 25.96 | 30.16 | us | 0.861 | yes |
| ff_hot_10na_300ff | startup_us | 356.8 | 344.1 | us | 1.037 | yes |
| ff_hot_10na_300ff | tracking_mv | 28.64 | 31.45 | mV | 0.911 | yes |
| ff_hot_10na_300ff | sigma_mv | 6.373 | 4.414 | mV | 1.444 | no |
| ff_hot_15na_500ff | gm_in | 146.2 | 146.9 | nS | 0.995 | yes |
| ff_hot_15na_500ff | gm_steer | 64.97 | 65.01 | nS | 0.999 | yes |
| ff_hot_15na_500ff | settle_us | 20.41 | 22.62 | us | 0.902 | yes |
| ff_hot_15na_500ff | startup_us | 267.2 | 262.9 | us | 1.017 | yes |
| ff_hot_15na_500ff | tracking_mv | 21.54 | 24.13 | mV | 0.893 | yes |
| ff_hot_15na_500ff | sigma_mv | 6.33 | 7.64 | mV | 0.828 | yes |
| ff_hot_20na_200ff | gm_in | 180 | 181.2 | nS | 0.993 | yes |
| ff_hot_20na_200ff | gm_steer | 96.09 | 95.78 | nS | 1.003 | yes |
| ff_hot_20na_200ff | settle_us | 18.46 | 18.28 | us | 1.010 | yes |
| ff_hot_20na_200ff | startup_us | 191.5 | 187 | us | 1.024 | yes |
| ff_hot_20na_200ff | tracking_mv | 22.05 | 23.43 | mV | 0.941 | yes |
| ff_hot_20na_200ff | sigma_mv | 6.547 | 6.246 | mV | 1.048 | yes |
| ff_hot_40na_100ff | gm_in | 181.2 | 182.3 | nS | 0.994 | yes |
| ff_hot_40na_100ff | gm_steer | 137.7 | 137.4 | nS | 1.002 | yes |
| ff_hot_40na_100ff | settle_us | 13.11 | 13.49 | us | 0.972 | yes |
| ff_hot_40na_100ff | startup_us | 143.1 | 143 | us | 1.001 | yes |
| ff_hot_40na_100ff | tracking_mv | 20.4 | 22.51 | mV | 0.906 | yes |
| ff_hot_40na_100ff | sigma_mv | 6.61 | 7.591 | mV | 0.871 | yes |
| ff_hot_40na_200ff | gm_in | 183.2 | 184.4 | nS | 0.994 | yes |
| ff_hot_40na_200ff | gm_steer | 137.7 | 137.4 | nS | 1.002 | yes |
| ff_hot_40na_200ff | settle_us | 14.07 | 14.39 | us | 0.978 | yes |
| ff_hot_40na_200ff | startup_us | 155.7 | 155 | us | 1.004 | yes |
| ff_hot_40na_200ff | tracking_mv | 20.19 | 22.26 | mV | 0.907 | yes |
| ff_hot_40na_200ff | sigma_mv | 6.365 | 5.069 | mV | 1.256 | no |
| fs_30na_300ff | gm_in | 237.4 | 239.7 | nS | 0.990 | yes |
| fs_30na_300ff | gm_steer | 127.5 | 125.3 | nS | 1.018 | yes |
| fs_30na_300ff | settle_us | 20.21 | 19.93 | us | 1.014 | yes |
| fs_30na_300ff | startup_us | 191.6 | 190 | us | 1.009 | yes |
| fs_30na_300ff | tracking_mv | 21.16 | 23.23 | mV | 0.911 | yes |
| fs_30na_300ff | sigma_mv | 7.166 | 7.809 | mV | 0.918 | yes |
| sf_20na_200ff | gm_in | 212.3 | 213.1 | nS | 0.996 | yes |
| sf_20na_200ff | gm_steer | 112.2 | 111.4 | nS | 1.008 | yes |
| sf_20na_200ff | settle_us | 18.42 | 18.62 | us | 0.989 | yes |
| sf_20na_200ff | startup_us | 214.4 | 210 | us | 1.021 | yes |
| sf_20na_200ff | tracking_mv | 20.04 | 21.97 | mV | 0.912 | yes |
| sf_20na_200ff | sigma_mv | 6.279 | 7.305 | mV | 0.860 | yes |
| ss_3v0_m40_15na_300ff | gm_in | 223.7 | 225.2 | nS | 0.994 | yes |
| ss_3v0_m40_15na_300ff | gm_steer | 78.37 | 77.7 | nS | 1.009 | yes |
| ss_3v0_m40_15na_300ff | settle_us | 22.99 | 22.35 | us | 1.029 | yes |
| ss_3v0_m40_15na_300ff | startup_us | 305.9 | 295.2 | us | 1.036 | yes |
| ss_3v0_m40_15na_300ff | tracking_mv | 20.05 | 21.97 | mV | 0.913 | yes |
| ss_3v0_m40_15na_300ff | sigma_mv | 6.689 | 6.221 | mV | 1.075 | yes |
| ss_cold_10na_1000ff | gm_in | 118.7 | 119.5 | nS | 0.994 | yes |
| ss_cold_10na_1000ff | gm_steer | 66.03 | 65.34 | nS | 1.011 | yes |
| ss_cold_10na_1000ff | settle_us | 50.64 | 50.79 | us | 0.997 | yes |
| ss_cold_10na_1000ff | startup_us | 601.8 | 594.5 | us | 1.012 | yes |
| ss_cold_10na_1000ff | tracking_mv | 134.2 | 123.7 | mV | 1.085 | yes |
| ss_cold_10na_1000ff | sigma_mv | 7.018 | 5.911 | mV | 1.187 | yes |
| ss_cold_10na_500ff | gm_in | 142.9 | 143.8 | nS | 0.994 | yes |
| ss_cold_10na_500ff | gm_steer | 66 | 65.29 | nS | 1.011 | yes |
| ss_cold_10na_500ff | settle_us | 40.14 | 40.26 | us | 0.997 | yes |
| ss_cold_10na_500ff | startup_us | 507.7 | 497.8 | us | 1.020 | yes |
| ss_cold_10na_500ff | tracking_mv | 73 | 67.17 | mV | 1.087 | yes |
| ss_cold_10na_500ff | sigma_mv | 6.769 | 8.477 | mV | 0.798 | yes |
| ss_cold_20na_200ff | gm_in | 264.4 | 266.7 | nS | 0.991 | yes |
| ss_cold_20na_200ff | gm_steer | 131.7 | 129.3 | nS | 1.018 | yes |
| ss_cold_20na_200ff | settle_us | 21.6 | 20.84 | us | 1.037 | yes |
| ss_cold_20na_200ff | startup_us | 251.4 | 242.9 | us | 1.035 | yes |
| ss_cold_20na_200ff | tracking_mv | 19.9 | 21.56 | mV | 0.923 | yes |
| ss_cold_20na_200ff | sigma_mv | 6.722 | 6.693 | mV | 1.004 | yes |
| ss_cold_30na_300ff | gm_in | 301.7 | 304.4 | nS | 0.991 | yes |
| ss_cold_30na_300ff | gm_steer | 156.4 | 154 | nS | 1.016 | yes |
| ss_cold_30na_300ff | settle_us | 19.17 | 18.94 | us | 1.012 | yes |
| ss_cold_30na_300ff | startup_us | 216 | 212.8 | us | 1.015 | yes |
| ss_cold_30na_300ff | tracking_mv | 18.67 | 20.01 | mV | 0.933 | yes |
| ss_cold_30na_300ff | sigma_mv | 6.882 | 6.258 | mV | 1.100 | yes |
| ss_cold_40na_100ff | gm_in | 252.7 | 255.2 | nS | 0.990 | yes |
| ss_cold_40na_100ff | gm_steer | 183.8 | 181.2 | nS | 1.014 | yes |
| ss_cold_40na_100ff | settle_us | 19.96 | 19.83 | us | 1.006 | yes |
| ss_cold_40na_100ff | startup_us | 198.4 | 200.5 | us | 0.990 | yes |
| ss_cold_40na_100ff | tracking_mv | 20.38 | 21.45 | mV | 0.950 | yes |
| ss_cold_40na_100ff | sigma_mv | 7.648 | 7.178 | mV | 1.065 | yes |
| tt_10na_100ff | gm_in | 171.1 | 171.5 | nS | 0.997 | yes |
| tt_10na_100ff | gm_steer | 44.27 | 44.04 | nS | 1.005 | yes |
| tt_10na_100ff | settle_us | 27.8 | 28.64 | us | 0.971 | yes |
| tt_10na_100ff | startup_us | 378.8 | 360 | us | 1.052 | yes |
| tt_10na_100ff | tracking_mv | 27.49 | 30.07 | mV | 0.914 | yes |
| tt_10na_100ff | sigma_mv | 6.549 | 6.32 | mV | 1.036 | yes |
| tt_20na_200ff | gm_in | 210.8 | 211.8 | nS | 0.995 | yes |
| tt_20na_200ff | gm_steer | 109.7 | 108.5 | nS | 1.011 | yes |
| tt_20na_200ff | settle_us | 20.33 | 19.96 | us | 1.018 | yes |
| tt_20na_200ff | startup_us | 217.5 | 212 | us | 1.026 | yes |
| tt_20na_200ff | tracking_mv | 20.51 | 22.51 | mV | 0.911 | yes |
| tt_20na_200ff | sigma_mv | 6.654 | 6.319 | mV | 1.053 | yes |
| tt_30na_300ff | gm_in | 241.7 | 242.9 | nS | 0.995 | yes |
| tt_30na_300ff | gm_steer | 131.9 | 130.5 | nS | 1.011 | yes |
| tt_30na_300ff | settle_us | 17.55 | 17.53 | us | 1.001 | yes |
| tt_30na_300ff | startup_us | 186.2 | 184.8 | us | 1.007 | yes |
| tt_30na_300ff | tracking_mv | 19.35 | 21.52 | mV | 0.899 | yes |
| tt_30na_300ff | sigma_mv | 6.659 | 7.684 | mV | 0.867 | yes |
| tt_40na_500ff | gm_in | 210.2 | 211.3 | nS | 0.994 | yes |
| tt_40na_500ff | gm_steer | 155.5 | 153.8 | nS | 1.011 | yes |
| tt_40na_500ff | settle_us | 20.89 | 21.31 | us | 0.980 | yes |
| tt_40na_500ff | startup_us | 211 | 212 | us | 0.995 | yes |
| tt_40na_500ff | tracking_mv | 21.61 | 23.3 | mV | 0.927 | yes |
| tt_40na_500ff | sigma_mv | 6.617 | 6.934 | mV | 0.954 | yes |

## Misses

- `miss:cases:ff_hot_10na_300ff:sigma_mv  predicted 6.373 mV, simulated 4.414 mV, ratio 1.444`
- `miss:cases:ff_hot_40na_200ff:sigma_mv  predicted 6.365 mV, simulated 5.069 mV, ratio 1.256`

## Verdict

PASS
