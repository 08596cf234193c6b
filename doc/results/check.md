# Prediction check of median3

Written by `nevsize check` from 17 case files on commit 550a6d57a4d0. Each predicted quantity passes when at least 80 % of its cases agree with ngspice within 25 %, and the check passes when every quantity passes and every row could be checked.

## Shares

The share of each quantity is counted over its own cases.

| quantity | within | cases | share | result |
|---|---|---|---|---|
| gm_in | 17 | 17 | 100.0 % | pass |
| gm_steer | 17 | 17 | 100.0 % | pass |
| settle_us | 17 | 17 | 100.0 % | pass |
| startup_us | 13 | 17 | 76.5 % | FAIL |
| tracking_mv | 17 | 17 | 100.0 % | pass |
| sigma_mv | 15 | 17 | 88.2 % | pass |
| cmp_delay_us | 14 | 17 | 82.4 % | pass |
| cmp_sigma_mv | 16 | 17 | 94.1 % | pass |

## Comparison

Predicted and simulated values are given in the unit of each quantity, and the ratio is predicted over simulated.

| case | quantity | predicted | simulated | unit | ratio | within |
|---|---|---|---|---|---|---|
| ff_hot_10na_300ff | gm_in | 132.3 | 133 | nS | 0.995 | yes |
| ff_hot_10na_300ff | gm_steer | 43.47 | 42.83 | nS | 1.015 | yes |
| ff_hot_10na_300ff | settle_us | 27.35 | 30.81 | us | 0.888 | yes |
| ff_hot_10na_300ff | startup_us | 62.99 | 88.42 | us | 0.712 | no |
| ff_hot_10na_300ff | tracking_mv | 29.63 | 32.81 | mV | 0.903 | yes |
| ff_hot_10na_300ff | sigma_mv | 6.356 | 5.038 | mV | 1.262 | no |
| ff_hot_10na_300ff | cmp_delay_us | 32.67 | 43.06 | us | 0.759 | yes |
| ff_hot_10na_300ff | cmp_sigma_mv | 6.666 | 6.63 | mV | 1.005 | yes |
| ff_hot_15na_500ff | gm_in | 126.7 | 127.5 | nS | 0.994 | yes |
| ff_hot_15na_500ff | gm_steer | 58.42 | 57.87 | nS | 1.010 | yes |
| ff_hot_15na_500ff | settle_us | 24.55 | 25.55 | us | 0.961 | yes |
| ff_hot_15na_500ff | startup_us | 45.49 | 67.31 | us | 0.676 | no |
| ff_hot_15na_500ff | tracking_mv | 24.71 | 27.21 | mV | 0.908 | yes |
| ff_hot_15na_500ff | sigma_mv | 6.399 | 5.977 | mV | 1.071 | yes |
| ff_hot_15na_500ff | cmp_delay_us | 34.5 | 43.97 | us | 0.785 | yes |
| ff_hot_15na_500ff | cmp_sigma_mv | 6.608 | 6.686 | mV | 0.988 | yes |
| ff_hot_20na_200ff | gm_in | 163.3 | 164.5 | nS | 0.993 | yes |
| ff_hot_20na_200ff | gm_steer | 69.07 | 68.48 | nS | 1.009 | yes |
| ff_hot_20na_200ff | settle_us | 16.64 | 17.45 | us | 0.954 | yes |
| ff_hot_20na_200ff | startup_us | 50.79 | 66.39 | us | 0.765 | yes |
| ff_hot_20na_200ff | tracking_mv | 19.15 | 21.53 | mV | 0.889 | yes |
| ff_hot_20na_200ff | sigma_mv | 6.277 | 6.252 | mV | 1.004 | yes |
| ff_hot_20na_200ff | cmp_delay_us | 44.54 | 56.23 | us | 0.792 | yes |
| ff_hot_20na_200ff | cmp_sigma_mv | 7.595 | 7.744 | mV | 0.981 | yes |
| ff_hot_40na_100ff | gm_in | 194.4 | 195.8 | nS | 0.993 | yes |
| ff_hot_40na_100ff | gm_steer | 137.7 | 136.8 | nS | 1.007 | yes |
| ff_hot_40na_100ff | settle_us | 13.68 | 13.78 | us | 0.993 | yes |
| ff_hot_40na_100ff | startup_us | 147.3 | 151.4 | us | 0.973 | yes |
| ff_hot_40na_100ff | tracking_mv | 19.94 | 22.28 | mV | 0.895 | yes |
| ff_hot_40na_100ff | sigma_mv | 6.531 | 5.374 | mV | 1.215 | yes |
| ff_hot_40na_100ff | cmp_delay_us | 32.17 | 51.05 | us | 0.630 | no |
| ff_hot_40na_100ff | cmp_sigma_mv | 5.164 | 4.545 | mV | 1.136 | yes |
| ff_hot_40na_200ff | gm_in | 185 | 186.4 | nS | 0.992 | yes |
| ff_hot_40na_200ff | gm_steer | 137.7 | 136.6 | nS | 1.008 | yes |
| ff_hot_40na_200ff | settle_us | 13.98 | 14.11 | us | 0.990 | yes |
| ff_hot_40na_200ff | startup_us | 160.4 | 163 | us | 0.984 | yes |
| ff_hot_40na_200ff | tracking_mv | 19.92 | 22.35 | mV | 0.891 | yes |
| ff_hot_40na_200ff | sigma_mv | 6.405 | 6.544 | mV | 0.979 | yes |
| ff_hot_40na_200ff | cmp_delay_us | 32.17 | 51.05 | us | 0.630 | no |
| ff_hot_40na_200ff | cmp_sigma_mv | 5.164 | 4.98 | mV | 1.037 | yes |
| fs_30na_300ff | gm_in | 168.8 | 170.4 | nS | 0.991 | yes |
| fs_30na_300ff | gm_steer | 112.1 | 110.3 | nS | 1.017 | yes |
| fs_30na_300ff | settle_us | 30.83 | 29.86 | us | 1.032 | yes |
| fs_30na_300ff | startup_us | 251.8 | 254 | us | 0.991 | yes |
| fs_30na_300ff | tracking_mv | 27.37 | 29.26 | mV | 0.935 | yes |
| fs_30na_300ff | sigma_mv | 7.302 | 6.535 | mV | 1.117 | yes |
| fs_30na_300ff | cmp_delay_us | 71.94 | 87.63 | us | 0.821 | yes |
| fs_30na_300ff | cmp_sigma_mv | 6.935 | 9.558 | mV | 0.726 | no |
| sf_20na_200ff | gm_in | 193 | 193.6 | nS | 0.997 | yes |
| sf_20na_200ff | gm_steer | 81.36 | 80.85 | nS | 1.006 | yes |
| sf_20na_200ff | settle_us | 19.86 | 20.13 | us | 0.987 | yes |
| sf_20na_200ff | startup_us | 64.05 | 68.62 | us | 0.933 | yes |
| sf_20na_200ff | tracking_mv | 19.46 | 21.66 | mV | 0.899 | yes |
| sf_20na_200ff | sigma_mv | 6.123 | 6.24 | mV | 0.981 | yes |
| sf_20na_200ff | cmp_delay_us | 50.16 | 61.88 | us | 0.811 | yes |
| sf_20na_200ff | cmp_sigma_mv | 9.593 | 9.786 | mV | 0.980 | yes |
| ss_3v0_m40_15na_300ff | gm_in | 189.5 | 190.6 | nS | 0.994 | yes |
| ss_3v0_m40_15na_300ff | gm_steer | 69.3 | 68.66 | nS | 1.009 | yes |
| ss_3v0_m40_15na_300ff | settle_us | 28.25 | 26.75 | us | 1.056 | yes |
| ss_3v0_m40_15na_300ff | startup_us | 62.32 | 76.86 | us | 0.811 | yes |
| ss_3v0_m40_15na_300ff | tracking_mv | 24.71 | 26.21 | mV | 0.943 | yes |
| ss_3v0_m40_15na_300ff | sigma_mv | 6.858 | 8.538 | mV | 0.803 | yes |
| ss_3v0_m40_15na_300ff | cmp_delay_us | 43.7 | 55.02 | us | 0.794 | yes |
| ss_3v0_m40_15na_300ff | cmp_sigma_mv | 7.624 | 7.537 | mV | 1.011 | yes |
| ss_cold_10na_1000ff | gm_in | 103 | 103.7 | nS | 0.993 | yes |
| ss_cold_10na_1000ff | gm_steer | 58.72 | 58.05 | nS | 1.011 | yes |
| ss_cold_10na_1000ff | settle_us | 60.46 | 59.04 | us | 1.024 | yes |
| ss_cold_10na_1000ff | startup_us | 113.2 | 142.4 | us | 0.795 | yes |
| ss_cold_10na_1000ff | tracking_mv | 183.7 | 172.3 | mV | 1.066 | yes |
| ss_cold_10na_1000ff | sigma_mv | 6.937 | 6.789 | mV | 1.022 | yes |
| ss_cold_10na_1000ff | cmp_delay_us | 42.81 | 54.14 | us | 0.791 | yes |
| ss_cold_10na_1000ff | cmp_sigma_mv | 8.601 | 9.01 | mV | 0.955 | yes |
| ss_cold_10na_500ff | gm_in | 137.7 | 138.5 | nS | 0.994 | yes |
| ss_cold_10na_500ff | gm_steer | 58.68 | 58.12 | nS | 1.010 | yes |
| ss_cold_10na_500ff | settle_us | 42.18 | 41.32 | us | 1.021 | yes |
| ss_cold_10na_500ff | startup_us | 93.73 | 118.4 | us | 0.792 | yes |
| ss_cold_10na_500ff | tracking_mv | 87.32 | 73.73 | mV | 1.184 | yes |
| ss_cold_10na_500ff | sigma_mv | 6.925 | 7.471 | mV | 0.927 | yes |
| ss_cold_10na_500ff | cmp_delay_us | 42.8 | 54.17 | us | 0.790 | yes |
| ss_cold_10na_500ff | cmp_sigma_mv | 8.601 | 9.255 | mV | 0.929 | yes |
| ss_cold_20na_200ff | gm_in | 239.3 | 240.8 | nS | 0.994 | yes |
| ss_cold_20na_200ff | gm_steer | 91.98 | 91.19 | nS | 1.009 | yes |
| ss_cold_20na_200ff | settle_us | 24.84 | 23.94 | us | 1.038 | yes |
| ss_cold_20na_200ff | startup_us | 76.51 | 85.5 | us | 0.895 | yes |
| ss_cold_20na_200ff | tracking_mv | 21.2 | 22.65 | mV | 0.936 | yes |
| ss_cold_20na_200ff | sigma_mv | 6.707 | 6.702 | mV | 1.001 | yes |
| ss_cold_20na_200ff | cmp_delay_us | 62.32 | 75.03 | us | 0.831 | yes |
| ss_cold_20na_200ff | cmp_sigma_mv | 10.21 | 9.728 | mV | 1.049 | yes |
| ss_cold_30na_300ff | gm_in | 212.7 | 214.8 | nS | 0.990 | yes |
| ss_cold_30na_300ff | gm_steer | 138.1 | 136 | nS | 1.016 | yes |
| ss_cold_30na_300ff | settle_us | 31.3 | 30.06 | us | 1.041 | yes |
| ss_cold_30na_300ff | startup_us | inf | - | us | - | failed: startup run: OUT has not settled within the 300 us window (c15, c16) |
| ss_cold_30na_300ff | tracking_mv | 27.32 | 28.98 | mV | 0.943 | yes |
| ss_cold_30na_300ff | sigma_mv | 7.304 | 5.841 | mV | 1.251 | no |
| ss_cold_30na_300ff | cmp_delay_us | 74.33 | 90.78 | us | 0.819 | yes |
| ss_cold_30na_300ff | cmp_sigma_mv | 8.468 | 8.796 | mV | 0.963 | yes |
| ss_cold_40na_100ff | gm_in | 273.9 | 276.4 | nS | 0.991 | yes |
| ss_cold_40na_100ff | gm_steer | 183.8 | 181.2 | nS | 1.014 | yes |
| ss_cold_40na_100ff | settle_us | 19.91 | 19.49 | us | 1.021 | yes |
| ss_cold_40na_100ff | startup_us | 234.1 | 237.5 | us | 0.986 | yes |
| ss_cold_40na_100ff | tracking_mv | 19.75 | 20.73 | mV | 0.953 | yes |
| ss_cold_40na_100ff | sigma_mv | 7.415 | 7.51 | mV | 0.987 | yes |
| ss_cold_40na_100ff | cmp_delay_us | 50.54 | 63.9 | us | 0.791 | yes |
| ss_cold_40na_100ff | cmp_sigma_mv | 5.253 | 4.733 | mV | 1.110 | yes |
| tt_10na_100ff | gm_in | 163.3 | 163.7 | nS | 0.998 | yes |
| tt_10na_100ff | gm_steer | 44.27 | 44.1 | nS | 1.004 | yes |
| tt_10na_100ff | settle_us | 30.37 | 30.24 | us | 1.004 | yes |
| tt_10na_100ff | startup_us | 68.42 | 95.51 | us | 0.716 | no |
| tt_10na_100ff | tracking_mv | 29.23 | 31.28 | mV | 0.934 | yes |
| tt_10na_100ff | sigma_mv | 6.6 | 6.16 | mV | 1.071 | yes |
| tt_10na_100ff | cmp_delay_us | 39.38 | 48.97 | us | 0.804 | yes |
| tt_10na_100ff | cmp_sigma_mv | 7.329 | 8.394 | mV | 0.873 | yes |
| tt_20na_200ff | gm_in | 191.1 | 191.7 | nS | 0.997 | yes |
| tt_20na_200ff | gm_steer | 77.94 | 77.57 | nS | 1.005 | yes |
| tt_20na_200ff | settle_us | 21.47 | 21.1 | us | 1.018 | yes |
| tt_20na_200ff | startup_us | 60.6 | 66.79 | us | 0.907 | yes |
| tt_20na_200ff | tracking_mv | 20.15 | 21.95 | mV | 0.918 | yes |
| tt_20na_200ff | sigma_mv | 6.444 | 7.031 | mV | 0.917 | yes |
| tt_20na_200ff | cmp_delay_us | 54.9 | 67.36 | us | 0.815 | yes |
| tt_20na_200ff | cmp_sigma_mv | 8.606 | 7.494 | mV | 1.148 | yes |
| tt_30na_300ff | gm_in | 173.8 | 174.7 | nS | 0.995 | yes |
| tt_30na_300ff | gm_steer | 116.8 | 115.7 | nS | 1.010 | yes |
| tt_30na_300ff | settle_us | 26.21 | 25.92 | us | 1.011 | yes |
| tt_30na_300ff | startup_us | 255.7 | 258.3 | us | 0.990 | yes |
| tt_30na_300ff | tracking_mv | 24.88 | 26.81 | mV | 0.928 | yes |
| tt_30na_300ff | sigma_mv | 6.65 | 6.493 | mV | 1.024 | yes |
| tt_30na_300ff | cmp_delay_us | 63.96 | 79.02 | us | 0.809 | yes |
| tt_30na_300ff | cmp_sigma_mv | 7.711 | 6.355 | mV | 1.213 | yes |
| tt_40na_500ff | gm_in | 210.2 | 211.3 | nS | 0.995 | yes |
| tt_40na_500ff | gm_steer | 155.5 | 153.8 | nS | 1.011 | yes |
| tt_40na_500ff | settle_us | 17.66 | 17.58 | us | 1.005 | yes |
| tt_40na_500ff | startup_us | 200.6 | 201.8 | us | 0.994 | yes |
| tt_40na_500ff | tracking_mv | 20.16 | 21.74 | mV | 0.928 | yes |
| tt_40na_500ff | sigma_mv | 6.617 | 6.893 | mV | 0.960 | yes |
| tt_40na_500ff | cmp_delay_us | 41.41 | 56.98 | us | 0.727 | no |
| tt_40na_500ff | cmp_sigma_mv | 5.236 | 5.309 | mV | 0.986 | yes |

## Start-up cases

The settling time of each case of the start-up bench is given in us as predicted / simulated. The startup_us row compares the worst predicted case with the worst simulated case.

| case | c3 | c4u | c4d | c5u | c5d | c15 | c16 |
|---|---|---|---|---|---|---|---|
| ff_hot_10na_300ff | 44.04 / 66.19 | 43.62 / 73.04 | 57.7 / 88.42 | 50.09 / 61.69 | 62.99 / 72.06 | 44.04 / 76.89 | 37.56 / 74.43 |
| ff_hot_15na_500ff | 41.18 / 54.42 | 34.05 / 54.18 | 43.83 / 62.85 | 37.1 / 57.76 | 43.73 / 51.82 | 41.18 / 62.13 | 45.49 / 67.31 |
| ff_hot_20na_200ff | 47.22 / 48.07 | 36.01 / 44.18 | 32.74 / 44.47 | 33.5 / 54.07 | 32.8 / 42.16 | 47.22 / 55.73 | 50.79 / 66.39 |
| ff_hot_40na_100ff | 142.3 / 136.3 | 93.75 / 99.12 | 16.17 / 53.77 | 39.06 / 50.18 | 21.98 / 25.85 | 142.3 / 146 | 147.3 / 151.4 |
| ff_hot_40na_200ff | 155 / 147.6 | 103.3 / 107.3 | 16.95 / 53.65 | 41.7 / 53.84 | 23.01 / 27.43 | 155 / 157.3 | 160.4 / 163 |
| fs_30na_300ff | 242.5 / 225.5 | 147.3 / 154.7 | 49.84 / 57.26 | 69.12 / 85.36 | 35.15 / 46.76 | 242.5 / 244.1 | 251.8 / 254 |
| sf_20na_200ff | 60.41 / 56.94 | 49.03 / 51 | 29.87 / 33.45 | 37.19 / 63.1 | 39.2 / 49.96 | 60.41 / 63.41 | 64.05 / 68.62 |
| ss_3v0_m40_15na_300ff | 59.38 / 64.65 | 56.33 / 65.12 | 54.24 / 71.43 | 47.07 / 76.86 | 52.79 / 72.59 | 59.38 / 69.56 | 62.32 / 71.85 |
| ss_cold_10na_1000ff | 95.8 / 98.15 | 95.52 / 99.45 | 113.2 / 142.4 | 79.43 / 106.3 | 92.28 / 123.9 | 95.8 / 100.2 | 102.5 / 110.4 |
| ss_cold_10na_500ff | 78.22 / 86.49 | 79.31 / 91.95 | 93.73 / 118.4 | 74.54 / 99.96 | 81.18 / 112.6 | 78.22 / 88.47 | 83.11 / 91.74 |
| ss_cold_20na_200ff | 72.59 / 75.27 | 59.62 / 66.83 | 41.76 / 56.19 | 45.11 / 68.71 | 36.75 / 56.26 | 72.59 / 81.38 | 76.51 / 85.5 |
| ss_cold_40na_100ff | 227.1 / 223.7 | 165.8 / 174.4 | 29.5 / 39.61 | 59.39 / 69.11 | 24.9 / 34.74 | 227.1 / 230.1 | 234.1 / 237.5 |
| tt_10na_100ff | 56.96 / 67.64 | 58.42 / 73.99 | 68.42 / 79.01 | 59.55 / 76.14 | 67.52 / 81.63 | 56.96 / 92.72 | 51.29 / 95.51 |
| tt_20na_200ff | 56.85 / 56.46 | 44.62 / 50.52 | 34.2 / 35.82 | 38.01 / 62.17 | 31.69 / 44.4 | 56.85 / 63.3 | 60.6 / 66.79 |
| tt_30na_300ff | 246.4 / 230 | 152.5 / 159.4 | 23.9 / 35.8 | 62.16 / 81.07 | 29.8 / 41.38 | 246.4 / 248.6 | 255.7 / 258.3 |
| tt_40na_500ff | 194.2 / 185.8 | 135.5 / 140.2 | 16.82 / 26.44 | 50.87 / 62.45 | 21.95 / 32.33 | 194.2 / 195 | 200.6 / 201.8 |

## Misses

- `miss:cases:ff_hot_10na_300ff:startup_us  predicted 62.99 us, simulated 88.42 us, ratio 0.712`
- `miss:cases:ff_hot_10na_300ff:sigma_mv  predicted 6.356 mV, simulated 5.038 mV, ratio 1.262`
- `miss:cases:ff_hot_15na_500ff:startup_us  predicted 45.49 us, simulated 67.31 us, ratio 0.676`
- `miss:cases:ff_hot_40na_100ff:cmp_delay_us  predicted 32.17 us, simulated 51.05 us, ratio 0.630`
- `miss:cases:ff_hot_40na_200ff:cmp_delay_us  predicted 32.17 us, simulated 51.05 us, ratio 0.630`
- `miss:cases:fs_30na_300ff:cmp_sigma_mv  predicted 6.935 mV, simulated 9.558 mV, ratio 0.726`
- `miss:cases:ss_cold_30na_300ff:sigma_mv  predicted 7.304 mV, simulated 5.841 mV, ratio 1.251`
- `miss:cases:tt_10na_100ff:startup_us  predicted 68.42 us, simulated 95.51 us, ratio 0.716`
- `miss:cases:tt_40na_500ff:cmp_delay_us  predicted 41.41 us, simulated 56.98 us, ratio 0.727`

## Rows not checked

- `failed:cases:ss_cold_30na_300ff:startup_us  startup run: OUT has not settled within the 300 us window (c15, c16)`

## Verdict

FAIL
