# Prediction check of median3

Written by `nevsize check` from 17 case files on commit e363f283d072 with uncommitted changes. Each predicted quantity passes when at least 80 % of its cases agree with ngspice within 25 %, and the check passes when every quantity passes and every row could be checked.

## Shares

The share of each quantity is counted over its own cases.

| quantity | within | cases | share | result |
|---|---|---|---|---|
| gm_in | 17 | 17 | 100.0 % | pass |
| gm_steer | 17 | 17 | 100.0 % | pass |
| settle_us | 17 | 17 | 100.0 % | pass |
| startup_us | 14 | 17 | 82.4 % | pass |
| tracking_mv | 17 | 17 | 100.0 % | pass |
| sigma_mv | 16 | 17 | 94.1 % | pass |

## Comparison

Predicted and simulated values are given in the unit of each quantity, and the ratio is predicted over simulated.

| case | quantity | predicted | simulated | unit | ratio | within |
|---|---|---|---|---|---|---|
| ff_hot_10na_300ff | gm_in | 132.3 | 133 | nS | 0.995 | yes |
| ff_hot_10na_300ff | gm_steer | 43.47 | 42.83 | nS | 1.015 | yes |
| ff_hot_10na_300ff | settle_us | 27.35 | 30.8 | us | 0.888 | yes |
| ff_hot_10na_300ff | startup_us | 64.25 | 180 | us | 0.357 | no |
| ff_hot_10na_300ff | tracking_mv | 29.63 | 32.81 | mV | 0.903 | yes |
| ff_hot_10na_300ff | sigma_mv | 6.356 | 7.65 | mV | 0.831 | yes |
| ff_hot_15na_500ff | gm_in | 126.7 | 127.5 | nS | 0.994 | yes |
| ff_hot_15na_500ff | gm_steer | 58.42 | 57.87 | nS | 1.010 | yes |
| ff_hot_15na_500ff | settle_us | 24.55 | 25.55 | us | 0.961 | yes |
| ff_hot_15na_500ff | startup_us | 50.09 | 127.2 | us | 0.394 | no |
| ff_hot_15na_500ff | tracking_mv | 24.71 | 27.21 | mV | 0.908 | yes |
| ff_hot_15na_500ff | sigma_mv | 6.399 | 6.158 | mV | 1.039 | yes |
| ff_hot_20na_200ff | gm_in | 163.3 | 164.5 | nS | 0.993 | yes |
| ff_hot_20na_200ff | gm_steer | 69.07 | 68.48 | nS | 1.009 | yes |
| ff_hot_20na_200ff | settle_us | 16.64 | 17.44 | us | 0.954 | yes |
| ff_hot_20na_200ff | startup_us | 44.91 | 96.06 | us | 0.467 | no |
| ff_hot_20na_200ff | tracking_mv | 19.15 | 21.52 | mV | 0.889 | yes |
| ff_hot_20na_200ff | sigma_mv | 6.277 | 5.291 | mV | 1.186 | yes |
| ff_hot_40na_100ff | gm_in | 194.4 | 195.8 | nS | 0.993 | yes |
| ff_hot_40na_100ff | gm_steer | 137.7 | 136.8 | nS | 1.007 | yes |
| ff_hot_40na_100ff | settle_us | 13.68 | 13.78 | us | 0.993 | yes |
| ff_hot_40na_100ff | startup_us | 143.4 | 132.4 | us | 1.083 | yes |
| ff_hot_40na_100ff | tracking_mv | 19.94 | 22.28 | mV | 0.895 | yes |
| ff_hot_40na_100ff | sigma_mv | 6.531 | 6.512 | mV | 1.003 | yes |
| ff_hot_40na_200ff | gm_in | 185 | 186.4 | nS | 0.992 | yes |
| ff_hot_40na_200ff | gm_steer | 137.7 | 136.6 | nS | 1.008 | yes |
| ff_hot_40na_200ff | settle_us | 13.98 | 14.11 | us | 0.990 | yes |
| ff_hot_40na_200ff | startup_us | 156.2 | 143.6 | us | 1.087 | yes |
| ff_hot_40na_200ff | tracking_mv | 19.92 | 22.35 | mV | 0.891 | yes |
| ff_hot_40na_200ff | sigma_mv | 6.405 | 6.813 | mV | 0.940 | yes |
| fs_30na_300ff | gm_in | 198.6 | 200.4 | nS | 0.991 | yes |
| fs_30na_300ff | gm_steer | 112.1 | 110.2 | nS | 1.017 | yes |
| fs_30na_300ff | settle_us | 25.17 | 23.85 | us | 1.055 | yes |
| fs_30na_300ff | startup_us | 239.1 | 213.8 | us | 1.118 | yes |
| fs_30na_300ff | tracking_mv | 23.35 | 25.21 | mV | 0.926 | yes |
| fs_30na_300ff | sigma_mv | 7.215 | 9.045 | mV | 0.798 | yes |
| sf_20na_200ff | gm_in | 193 | 193.6 | nS | 0.997 | yes |
| sf_20na_200ff | gm_steer | 81.36 | 80.85 | nS | 1.006 | yes |
| sf_20na_200ff | settle_us | 19.86 | 20.13 | us | 0.987 | yes |
| sf_20na_200ff | startup_us | 57.31 | 53.01 | us | 1.081 | yes |
| sf_20na_200ff | tracking_mv | 19.46 | 21.66 | mV | 0.899 | yes |
| sf_20na_200ff | sigma_mv | 6.123 | 5.517 | mV | 1.110 | yes |
| ss_3v0_m40_15na_300ff | gm_in | 189.5 | 190.6 | nS | 0.994 | yes |
| ss_3v0_m40_15na_300ff | gm_steer | 69.3 | 68.66 | nS | 1.009 | yes |
| ss_3v0_m40_15na_300ff | settle_us | 28.25 | 26.75 | us | 1.056 | yes |
| ss_3v0_m40_15na_300ff | startup_us | 54.83 | 70.04 | us | 0.783 | yes |
| ss_3v0_m40_15na_300ff | tracking_mv | 24.71 | 26.21 | mV | 0.943 | yes |
| ss_3v0_m40_15na_300ff | sigma_mv | 6.858 | 6.349 | mV | 1.080 | yes |
| ss_cold_10na_1000ff | gm_in | 103 | 103.7 | nS | 0.993 | yes |
| ss_cold_10na_1000ff | gm_steer | 58.72 | 58.05 | nS | 1.011 | yes |
| ss_cold_10na_1000ff | settle_us | 60.46 | 59.04 | us | 1.024 | yes |
| ss_cold_10na_1000ff | startup_us | 106.9 | 133.9 | us | 0.798 | yes |
| ss_cold_10na_1000ff | tracking_mv | 183.7 | 172.3 | mV | 1.066 | yes |
| ss_cold_10na_1000ff | sigma_mv | 6.937 | 7.836 | mV | 0.885 | yes |
| ss_cold_10na_500ff | gm_in | 137.7 | 138.5 | nS | 0.994 | yes |
| ss_cold_10na_500ff | gm_steer | 58.68 | 58.12 | nS | 1.010 | yes |
| ss_cold_10na_500ff | settle_us | 42.18 | 41.32 | us | 1.021 | yes |
| ss_cold_10na_500ff | startup_us | 84.92 | 109.7 | us | 0.774 | yes |
| ss_cold_10na_500ff | tracking_mv | 87.32 | 73.73 | mV | 1.184 | yes |
| ss_cold_10na_500ff | sigma_mv | 6.925 | 7.936 | mV | 0.873 | yes |
| ss_cold_20na_200ff | gm_in | 239.3 | 240.8 | nS | 0.994 | yes |
| ss_cold_20na_200ff | gm_steer | 91.98 | 91.19 | nS | 1.009 | yes |
| ss_cold_20na_200ff | settle_us | 24.84 | 23.94 | us | 1.038 | yes |
| ss_cold_20na_200ff | startup_us | 65.49 | 67.79 | us | 0.966 | yes |
| ss_cold_20na_200ff | tracking_mv | 21.2 | 22.65 | mV | 0.936 | yes |
| ss_cold_20na_200ff | sigma_mv | 6.707 | 6.77 | mV | 0.991 | yes |
| ss_cold_30na_300ff | gm_in | 251.9 | 254.1 | nS | 0.992 | yes |
| ss_cold_30na_300ff | gm_steer | 138.1 | 135.9 | nS | 1.017 | yes |
| ss_cold_30na_300ff | settle_us | 24.57 | 23.33 | us | 1.053 | yes |
| ss_cold_30na_300ff | startup_us | 283.1 | 258.6 | us | 1.095 | yes |
| ss_cold_30na_300ff | tracking_mv | 22.24 | 23.61 | mV | 0.942 | yes |
| ss_cold_30na_300ff | sigma_mv | 7.061 | 5.547 | mV | 1.273 | no |
| ss_cold_40na_100ff | gm_in | 273.9 | 276.4 | nS | 0.991 | yes |
| ss_cold_40na_100ff | gm_steer | 183.8 | 181.2 | nS | 1.014 | yes |
| ss_cold_40na_100ff | settle_us | 19.91 | 19.49 | us | 1.021 | yes |
| ss_cold_40na_100ff | startup_us | 225.6 | 216.9 | us | 1.040 | yes |
| ss_cold_40na_100ff | tracking_mv | 19.75 | 20.73 | mV | 0.953 | yes |
| ss_cold_40na_100ff | sigma_mv | 7.415 | 6.789 | mV | 1.092 | yes |
| tt_10na_100ff | gm_in | 163.3 | 163.7 | nS | 0.998 | yes |
| tt_10na_100ff | gm_steer | 44.27 | 44.1 | nS | 1.004 | yes |
| tt_10na_100ff | settle_us | 30.37 | 30.24 | us | 1.004 | yes |
| tt_10na_100ff | startup_us | 65.84 | 81.6 | us | 0.807 | yes |
| tt_10na_100ff | tracking_mv | 29.23 | 31.28 | mV | 0.934 | yes |
| tt_10na_100ff | sigma_mv | 6.6 | 6.459 | mV | 1.022 | yes |
| tt_20na_200ff | gm_in | 191.1 | 191.7 | nS | 0.997 | yes |
| tt_20na_200ff | gm_steer | 77.94 | 77.57 | nS | 1.005 | yes |
| tt_20na_200ff | settle_us | 21.47 | 21.1 | us | 1.018 | yes |
| tt_20na_200ff | startup_us | 51.56 | 54.86 | us | 0.940 | yes |
| tt_20na_200ff | tracking_mv | 20.15 | 21.95 | mV | 0.918 | yes |
| tt_20na_200ff | sigma_mv | 6.444 | 7.029 | mV | 0.917 | yes |
| tt_30na_300ff | gm_in | 203.3 | 204.3 | nS | 0.995 | yes |
| tt_30na_300ff | gm_steer | 116.8 | 115.6 | nS | 1.010 | yes |
| tt_30na_300ff | settle_us | 21.34 | 20.56 | us | 1.038 | yes |
| tt_30na_300ff | startup_us | 226.3 | 201.4 | us | 1.124 | yes |
| tt_30na_300ff | tracking_mv | 21.54 | 23.24 | mV | 0.927 | yes |
| tt_30na_300ff | sigma_mv | 6.619 | 7.035 | mV | 0.941 | yes |
| tt_40na_500ff | gm_in | 210.2 | 211.3 | nS | 0.995 | yes |
| tt_40na_500ff | gm_steer | 155.5 | 153.8 | nS | 1.011 | yes |
| tt_40na_500ff | settle_us | 17.66 | 17.58 | us | 1.005 | yes |
| tt_40na_500ff | startup_us | 194.5 | 179.9 | us | 1.081 | yes |
| tt_40na_500ff | tracking_mv | 20.16 | 21.74 | mV | 0.928 | yes |
| tt_40na_500ff | sigma_mv | 6.617 | 6.525 | mV | 1.014 | yes |

## Start-up cases

The settling time of each case of the start-up bench is given in us as predicted / simulated. The startup_us row compares the worst predicted case with the worst simulated case.

| case | c3 | c4u | c4d | c5u | c5d |
|---|---|---|---|---|---|
| ff_hot_10na_300ff | 40.22 / 56.09 | 40 / 67.38 | 59.19 / 180 | 47.4 / 54.56 | 64.25 / 64.36 |
| ff_hot_15na_500ff | 38.53 / 53.55 | 32.3 / 53.07 | 41.92 / 127.2 | 36.08 / 52.46 | 50.09 / 48.71 |
| ff_hot_20na_200ff | 44.91 / 43.91 | 34.47 / 39.45 | 31.94 / 96.06 | 32.58 / 49.91 | 41.23 / 42.2 |
| ff_hot_40na_100ff | 143.4 / 132.4 | 94.9 / 93.19 | 15.53 / 50.82 | 39.07 / 47.31 | 24.79 / 26.18 |
| ff_hot_40na_200ff | 156.2 / 143.6 | 104.4 / 101.3 | 15.79 / 50.57 | 41.66 / 51.03 | 25.95 / 28.21 |
| fs_30na_300ff | 239.1 / 213.8 | 168.1 / 161.2 | 40.88 / 45.89 | 67.65 / 83.68 | 31.4 / 43.12 |
| sf_20na_200ff | 57.31 / 51.26 | 46.6 / 44.97 | 20.76 / 30.46 | 38.19 / 53.01 | 42.75 / 52.84 |
| ss_3v0_m40_15na_300ff | 51.33 / 56.42 | 48.66 / 57.24 | 49.29 / 65.13 | 38.48 / 70.04 | 54.83 / 67.88 |
| ss_cold_10na_1000ff | 87.22 / 87.32 | 86.46 / 88.17 | 106.9 / 133.9 | 63.59 / 100.5 | 84.75 / 111.8 |
| ss_cold_10na_500ff | 68.33 / 75.89 | 68.76 / 80.97 | 84.92 / 109.7 | 58.84 / 97.9 | 74.29 / 101.2 |
| ss_cold_20na_200ff | 65.49 / 67.79 | 53.18 / 59.36 | 38.8 / 51.02 | 40.21 / 63.56 | 39.81 / 57.57 |
| ss_cold_30na_300ff | 283.1 / 258.6 | 201.6 / 195.9 | 36.19 / 41.58 | 71.65 / 87.97 | 33.25 / 46.79 |
| ss_cold_40na_100ff | 225.6 / 216.9 | 164.2 / 164 | 30.91 / 34.79 | 57.11 / 64.77 | 25.57 / 32.45 |
| tt_10na_100ff | 48.07 / 59.79 | 49.89 / 66.45 | 61.05 / 64.14 | 51.31 / 81.6 | 65.84 / 76.47 |
| tt_20na_200ff | 51.56 / 50.5 | 39.9 / 44.35 | 31.33 / 31.84 | 33.61 / 54.86 | 37.06 / 48.5 |
| tt_30na_300ff | 226.3 / 201.4 | 153.5 / 147.9 | 20.07 / 25.3 | 60.22 / 75.74 | 30.93 / 40.87 |
| tt_40na_500ff | 194.5 / 179.9 | 135.7 / 132 | 16.26 / 24.26 | 50.26 / 59.01 | 23.54 / 31.85 |

## Misses

- `miss:cases:ff_hot_10na_300ff:startup_us  predicted 64.25 us, simulated 180 us, ratio 0.357`
- `miss:cases:ff_hot_15na_500ff:startup_us  predicted 50.09 us, simulated 127.2 us, ratio 0.394`
- `miss:cases:ff_hot_20na_200ff:startup_us  predicted 44.91 us, simulated 96.06 us, ratio 0.467`
- `miss:cases:ss_cold_30na_300ff:sigma_mv  predicted 7.061 mV, simulated 5.547 mV, ratio 1.273`

## Verdict

PASS
