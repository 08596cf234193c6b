# Prediction check of median3

Written by `nevsize check` from 17 case files on commit 351c5e2349c6. Each predicted quantity passes when at least 80 % of its cases agree with ngspice within 25 %, and the check passes when every quantity passes and every row could be checked.

## Shares

The share of each quantity is counted over its own cases.

| quantity | within | cases | share | result |
|---|---|---|---|---|
| gm_in | 17 | 17 | 100.0 % | pass |
| gm_steer | 17 | 17 | 100.0 % | pass |
| settle_us | 17 | 17 | 100.0 % | pass |
| startup_us | 13 | 17 | 76.5 % | FAIL |
| tracking_mv | 17 | 17 | 100.0 % | pass |
| sigma_mv | 16 | 17 | 94.1 % | pass |
| cmp_delay_us | 14 | 17 | 82.4 % | pass |
| cmp_sigma_mv | 16 | 17 | 94.1 % | pass |

## Comparison

Predicted and simulated values are given in the unit of each quantity, and the ratio is predicted over simulated.

| case | quantity | predicted | simulated | unit | ratio | within |
|---|---|---|---|---|---|---|
| ff_hot_10na_300ff | gm_in | 132.3 | 133 | nS | 0.995 | yes |
| ff_hot_10na_300ff | gm_steer | 43.47 | 42.83 | nS | 1.015 | yes |
| ff_hot_10na_300ff | settle_us | 27.35 | 30.8 | us | 0.888 | yes |
| ff_hot_10na_300ff | startup_us | 68.36 | 104.1 | us | 0.656 | no |
| ff_hot_10na_300ff | tracking_mv | 29.63 | 32.81 | mV | 0.903 | yes |
| ff_hot_10na_300ff | sigma_mv | 6.356 | 5.989 | mV | 1.061 | yes |
| ff_hot_10na_300ff | cmp_delay_us | 32.67 | 43.06 | us | 0.759 | yes |
| ff_hot_10na_300ff | cmp_sigma_mv | 6.666 | 6.63 | mV | 1.005 | yes |
| ff_hot_15na_500ff | gm_in | 126.7 | 127.5 | nS | 0.994 | yes |
| ff_hot_15na_500ff | gm_steer | 58.42 | 57.87 | nS | 1.010 | yes |
| ff_hot_15na_500ff | settle_us | 24.55 | 25.54 | us | 0.961 | yes |
| ff_hot_15na_500ff | startup_us | 49.96 | 68.47 | us | 0.730 | no |
| ff_hot_15na_500ff | tracking_mv | 24.71 | 27.21 | mV | 0.908 | yes |
| ff_hot_15na_500ff | sigma_mv | 6.399 | 5.629 | mV | 1.137 | yes |
| ff_hot_15na_500ff | cmp_delay_us | 34.5 | 43.97 | us | 0.785 | yes |
| ff_hot_15na_500ff | cmp_sigma_mv | 6.608 | 6.686 | mV | 0.988 | yes |
| ff_hot_20na_200ff | gm_in | 163.3 | 164.5 | nS | 0.993 | yes |
| ff_hot_20na_200ff | gm_steer | 69.07 | 68.48 | nS | 1.009 | yes |
| ff_hot_20na_200ff | settle_us | 16.64 | 17.45 | us | 0.954 | yes |
| ff_hot_20na_200ff | startup_us | 54.24 | 67.43 | us | 0.804 | yes |
| ff_hot_20na_200ff | tracking_mv | 19.15 | 21.52 | mV | 0.889 | yes |
| ff_hot_20na_200ff | sigma_mv | 6.277 | 6.856 | mV | 0.916 | yes |
| ff_hot_20na_200ff | cmp_delay_us | 44.54 | 56.23 | us | 0.792 | yes |
| ff_hot_20na_200ff | cmp_sigma_mv | 7.595 | 7.744 | mV | 0.981 | yes |
| ff_hot_40na_100ff | gm_in | 194.4 | 195.8 | nS | 0.993 | yes |
| ff_hot_40na_100ff | gm_steer | 137.7 | 136.8 | nS | 1.007 | yes |
| ff_hot_40na_100ff | settle_us | 13.68 | 13.78 | us | 0.993 | yes |
| ff_hot_40na_100ff | startup_us | 148.4 | 151.3 | us | 0.981 | yes |
| ff_hot_40na_100ff | tracking_mv | 19.94 | 22.28 | mV | 0.895 | yes |
| ff_hot_40na_100ff | sigma_mv | 6.531 | 6.808 | mV | 0.959 | yes |
| ff_hot_40na_100ff | cmp_delay_us | 32.17 | 51.05 | us | 0.630 | no |
| ff_hot_40na_100ff | cmp_sigma_mv | 5.164 | 4.545 | mV | 1.136 | yes |
| ff_hot_40na_200ff | gm_in | 185 | 186.4 | nS | 0.992 | yes |
| ff_hot_40na_200ff | gm_steer | 137.7 | 136.6 | nS | 1.008 | yes |
| ff_hot_40na_200ff | settle_us | 13.98 | 14.11 | us | 0.990 | yes |
| ff_hot_40na_200ff | startup_us | 161.5 | 162.9 | us | 0.992 | yes |
| ff_hot_40na_200ff | tracking_mv | 19.92 | 22.35 | mV | 0.891 | yes |
| ff_hot_40na_200ff | sigma_mv | 6.405 | 6.044 | mV | 1.060 | yes |
| ff_hot_40na_200ff | cmp_delay_us | 32.17 | 51.05 | us | 0.630 | no |
| ff_hot_40na_200ff | cmp_sigma_mv | 5.164 | 4.98 | mV | 1.037 | yes |
| fs_30na_300ff | gm_in | 168.8 | 170.4 | nS | 0.991 | yes |
| fs_30na_300ff | gm_steer | 112.1 | 110.3 | nS | 1.017 | yes |
| fs_30na_300ff | settle_us | 30.83 | 29.86 | us | 1.032 | yes |
| fs_30na_300ff | startup_us | 252.7 | 253.7 | us | 0.996 | yes |
| fs_30na_300ff | tracking_mv | 27.37 | 29.26 | mV | 0.935 | yes |
| fs_30na_300ff | sigma_mv | 7.302 | 6.84 | mV | 1.068 | yes |
| fs_30na_300ff | cmp_delay_us | 71.94 | 87.63 | us | 0.821 | yes |
| fs_30na_300ff | cmp_sigma_mv | 6.935 | 9.558 | mV | 0.726 | no |
| sf_20na_200ff | gm_in | 193 | 193.6 | nS | 0.997 | yes |
| sf_20na_200ff | gm_steer | 81.36 | 80.85 | nS | 1.006 | yes |
| sf_20na_200ff | settle_us | 19.86 | 20.13 | us | 0.987 | yes |
| sf_20na_200ff | startup_us | 66.94 | 67.88 | us | 0.986 | yes |
| sf_20na_200ff | tracking_mv | 19.46 | 21.66 | mV | 0.899 | yes |
| sf_20na_200ff | sigma_mv | 6.123 | 5.66 | mV | 1.082 | yes |
| sf_20na_200ff | cmp_delay_us | 50.16 | 61.88 | us | 0.811 | yes |
| sf_20na_200ff | cmp_sigma_mv | 9.593 | 9.786 | mV | 0.980 | yes |
| ss_3v0_m40_15na_300ff | gm_in | 189.5 | 190.6 | nS | 0.994 | yes |
| ss_3v0_m40_15na_300ff | gm_steer | 69.3 | 68.66 | nS | 1.009 | yes |
| ss_3v0_m40_15na_300ff | settle_us | 28.25 | 26.75 | us | 1.056 | yes |
| ss_3v0_m40_15na_300ff | startup_us | 63.28 | 77.74 | us | 0.814 | yes |
| ss_3v0_m40_15na_300ff | tracking_mv | 24.71 | 26.21 | mV | 0.943 | yes |
| ss_3v0_m40_15na_300ff | sigma_mv | 6.858 | 7.013 | mV | 0.978 | yes |
| ss_3v0_m40_15na_300ff | cmp_delay_us | 43.7 | 55.02 | us | 0.794 | yes |
| ss_3v0_m40_15na_300ff | cmp_sigma_mv | 7.624 | 7.537 | mV | 1.011 | yes |
| ss_cold_10na_1000ff | gm_in | 103 | 103.7 | nS | 0.993 | yes |
| ss_cold_10na_1000ff | gm_steer | 58.72 | 58.05 | nS | 1.011 | yes |
| ss_cold_10na_1000ff | settle_us | 60.46 | 59.03 | us | 1.024 | yes |
| ss_cold_10na_1000ff | startup_us | 112.7 | 145.6 | us | 0.774 | yes |
| ss_cold_10na_1000ff | tracking_mv | 183.7 | 172.3 | mV | 1.066 | yes |
| ss_cold_10na_1000ff | sigma_mv | 6.937 | 7.687 | mV | 0.902 | yes |
| ss_cold_10na_1000ff | cmp_delay_us | 42.81 | 54.14 | us | 0.791 | yes |
| ss_cold_10na_1000ff | cmp_sigma_mv | 8.601 | 9.01 | mV | 0.955 | yes |
| ss_cold_10na_500ff | gm_in | 137.7 | 138.5 | nS | 0.994 | yes |
| ss_cold_10na_500ff | gm_steer | 58.68 | 58.12 | nS | 1.010 | yes |
| ss_cold_10na_500ff | settle_us | 42.18 | 41.32 | us | 1.021 | yes |
| ss_cold_10na_500ff | startup_us | 93.96 | 121.6 | us | 0.773 | yes |
| ss_cold_10na_500ff | tracking_mv | 87.32 | 73.73 | mV | 1.184 | yes |
| ss_cold_10na_500ff | sigma_mv | 6.925 | 7.097 | mV | 0.976 | yes |
| ss_cold_10na_500ff | cmp_delay_us | 42.8 | 54.17 | us | 0.790 | yes |
| ss_cold_10na_500ff | cmp_sigma_mv | 8.601 | 9.255 | mV | 0.929 | yes |
| ss_cold_20na_200ff | gm_in | 239.3 | 240.8 | nS | 0.994 | yes |
| ss_cold_20na_200ff | gm_steer | 91.98 | 91.19 | nS | 1.009 | yes |
| ss_cold_20na_200ff | settle_us | 24.84 | 23.94 | us | 1.038 | yes |
| ss_cold_20na_200ff | startup_us | 78.3 | 85.3 | us | 0.918 | yes |
| ss_cold_20na_200ff | tracking_mv | 21.2 | 22.65 | mV | 0.936 | yes |
| ss_cold_20na_200ff | sigma_mv | 6.707 | 5.319 | mV | 1.261 | no |
| ss_cold_20na_200ff | cmp_delay_us | 62.32 | 75.03 | us | 0.831 | yes |
| ss_cold_20na_200ff | cmp_sigma_mv | 10.21 | 9.728 | mV | 1.049 | yes |
| ss_cold_30na_300ff | gm_in | 212.7 | 214.8 | nS | 0.990 | yes |
| ss_cold_30na_300ff | gm_steer | 138.1 | 136 | nS | 1.016 | yes |
| ss_cold_30na_300ff | settle_us | 31.3 | 30.06 | us | 1.041 | yes |
| ss_cold_30na_300ff | startup_us | inf | - | us | - | failed: startup run: OUT has not settled within the 300 us window (c15, c16) |
| ss_cold_30na_300ff | tracking_mv | 27.32 | 28.98 | mV | 0.943 | yes |
| ss_cold_30na_300ff | sigma_mv | 7.304 | 8.353 | mV | 0.874 | yes |
| ss_cold_30na_300ff | cmp_delay_us | 74.33 | 90.78 | us | 0.819 | yes |
| ss_cold_30na_300ff | cmp_sigma_mv | 8.468 | 8.796 | mV | 0.963 | yes |
| ss_cold_40na_100ff | gm_in | 273.9 | 276.4 | nS | 0.991 | yes |
| ss_cold_40na_100ff | gm_steer | 183.8 | 181.2 | nS | 1.014 | yes |
| ss_cold_40na_100ff | settle_us | 19.91 | 19.49 | us | 1.021 | yes |
| ss_cold_40na_100ff | startup_us | 234.2 | 237.5 | us | 0.986 | yes |
| ss_cold_40na_100ff | tracking_mv | 19.75 | 20.73 | mV | 0.953 | yes |
| ss_cold_40na_100ff | sigma_mv | 7.415 | 8.175 | mV | 0.907 | yes |
| ss_cold_40na_100ff | cmp_delay_us | 50.54 | 63.9 | us | 0.791 | yes |
| ss_cold_40na_100ff | cmp_sigma_mv | 5.253 | 4.733 | mV | 1.110 | yes |
| tt_10na_100ff | gm_in | 163.3 | 163.7 | nS | 0.998 | yes |
| tt_10na_100ff | gm_steer | 44.27 | 44.1 | nS | 1.004 | yes |
| tt_10na_100ff | settle_us | 30.37 | 30.23 | us | 1.005 | yes |
| tt_10na_100ff | startup_us | 72.5 | 121.1 | us | 0.598 | no |
| tt_10na_100ff | tracking_mv | 29.23 | 31.28 | mV | 0.934 | yes |
| tt_10na_100ff | sigma_mv | 6.6 | 7.026 | mV | 0.939 | yes |
| tt_10na_100ff | cmp_delay_us | 39.38 | 48.97 | us | 0.804 | yes |
| tt_10na_100ff | cmp_sigma_mv | 7.329 | 8.394 | mV | 0.873 | yes |
| tt_20na_200ff | gm_in | 191.1 | 191.7 | nS | 0.997 | yes |
| tt_20na_200ff | gm_steer | 77.94 | 77.57 | nS | 1.005 | yes |
| tt_20na_200ff | settle_us | 21.47 | 21.09 | us | 1.018 | yes |
| tt_20na_200ff | startup_us | 63.52 | 66.75 | us | 0.952 | yes |
| tt_20na_200ff | tracking_mv | 20.15 | 21.95 | mV | 0.918 | yes |
| tt_20na_200ff | sigma_mv | 6.444 | 6.72 | mV | 0.959 | yes |
| tt_20na_200ff | cmp_delay_us | 54.9 | 67.36 | us | 0.815 | yes |
| tt_20na_200ff | cmp_sigma_mv | 8.606 | 7.494 | mV | 1.148 | yes |
| tt_30na_300ff | gm_in | 173.8 | 174.7 | nS | 0.995 | yes |
| tt_30na_300ff | gm_steer | 116.8 | 115.7 | nS | 1.010 | yes |
| tt_30na_300ff | settle_us | 26.21 | 25.91 | us | 1.011 | yes |
| tt_30na_300ff | startup_us | 257.4 | 258 | us | 0.998 | yes |
| tt_30na_300ff | tracking_mv | 24.88 | 26.81 | mV | 0.928 | yes |
| tt_30na_300ff | sigma_mv | 6.65 | 6.895 | mV | 0.965 | yes |
| tt_30na_300ff | cmp_delay_us | 63.96 | 79.02 | us | 0.809 | yes |
| tt_30na_300ff | cmp_sigma_mv | 7.711 | 6.355 | mV | 1.213 | yes |
| tt_40na_500ff | gm_in | 210.2 | 211.3 | nS | 0.995 | yes |
| tt_40na_500ff | gm_steer | 155.5 | 153.8 | nS | 1.011 | yes |
| tt_40na_500ff | settle_us | 17.66 | 17.58 | us | 1.005 | yes |
| tt_40na_500ff | startup_us | 201.2 | 201.6 | us | 0.998 | yes |
| tt_40na_500ff | tracking_mv | 20.16 | 21.74 | mV | 0.928 | yes |
| tt_40na_500ff | sigma_mv | 6.617 | 7.199 | mV | 0.919 | yes |
| tt_40na_500ff | cmp_delay_us | 41.41 | 56.98 | us | 0.727 | no |
| tt_40na_500ff | cmp_sigma_mv | 5.236 | 5.309 | mV | 0.986 | yes |

## Start-up cases

The settling time of each case of the start-up bench is given in us as predicted / simulated. The startup_us row compares the worst predicted case with the worst simulated case.

| case | c3 | c4u | c4d | c5u | c5d | c15 | c16 |
|---|---|---|---|---|---|---|---|
| ff_hot_10na_300ff | 53.03 / 66.93 | 53.9 / 73.95 | 55.42 / 90.81 | 62.81 / 64.25 | 68.36 / 72.52 | 53.03 / 97.38 | 49.24 / 104.1 |
| ff_hot_15na_500ff | 45.81 / 54.6 | 40.24 / 54.21 | 43.26 / 64.98 | 45.25 / 58.51 | 48.23 / 52.21 | 45.81 / 62.61 | 49.96 / 68.47 |
| ff_hot_20na_200ff | 50.6 / 48.5 | 40.77 / 44.54 | 32.47 / 45.67 | 38.41 / 54.93 | 35.84 / 43.01 | 50.6 / 56.21 | 54.24 / 67.43 |
| ff_hot_40na_100ff | 143.4 / 136.3 | 96.75 / 100.7 | 15.22 / 53.63 | 40.03 / 50.37 | 23.67 / 26.21 | 143.4 / 145.9 | 148.4 / 151.3 |
| ff_hot_40na_200ff | 156.1 / 147.5 | 106.2 / 108.8 | 16.47 / 53.4 | 42.62 / 54.2 | 24.66 / 27.85 | 156.1 / 157.2 | 161.5 / 162.9 |
| fs_30na_300ff | 243.4 / 225.2 | 150.5 / 156.6 | 47.57 / 57.83 | 70.26 / 88 | 36.68 / 47.17 | 243.4 / 243.7 | 252.7 / 253.7 |
| sf_20na_200ff | 63.36 / 56.89 | 52.88 / 50.91 | 28.61 / 39.57 | 39.45 / 64.32 | 42.17 / 51.29 | 63.36 / 63.35 | 66.94 / 67.88 |
| ss_3v0_m40_15na_300ff | 60.82 / 64.06 | 57.78 / 64.48 | 54.58 / 73.37 | 52.76 / 77.74 | 54.94 / 73.38 | 60.82 / 68.6 | 63.28 / 70.5 |
| ss_cold_10na_1000ff | 94.56 / 95.72 | 94.34 / 97.09 | 112.7 / 145.6 | 86.83 / 106.4 | 93.04 / 125.1 | 94.56 / 97.49 | 103.5 / 102.5 |
| ss_cold_10na_500ff | 79.57 / 84.37 | 81.71 / 89.88 | 93.96 / 121.6 | 79.4 / 100.5 | 83.12 / 113.7 | 79.57 / 110.9 | 82.98 / 99.62 |
| ss_cold_20na_200ff | 74.31 / 75.44 | 61.39 / 66.93 | 41.3 / 57.39 | 48.31 / 70.86 | 38.09 / 57.15 | 74.31 / 81.52 | 78.3 / 85.3 |
| ss_cold_40na_100ff | 227.1 / 223.7 | 166.8 / 191.3 | 28.18 / 39.88 | 59.66 / 69.24 | 25.77 / 35.1 | 227.1 / 230 | 234.2 / 237.5 |
| tt_10na_100ff | 62.96 / 67.35 | 66.12 / 73.77 | 68.16 / 81.67 | 68.26 / 77.52 | 72.5 / 82.6 | 62.96 / 114.3 | 55.75 / 121.1 |
| tt_20na_200ff | 59.8 / 56.53 | 48.33 / 50.62 | 32.55 / 36.82 | 41.5 / 63.28 | 33.96 / 45.03 | 59.8 / 63.45 | 63.52 / 66.75 |
| tt_30na_300ff | 248.2 / 229.7 | 157 / 159.1 | 22.19 / 36.54 | 63.55 / 81.45 | 32.23 / 41.86 | 248.2 / 248.3 | 257.4 / 258 |
| tt_40na_500ff | 194.8 / 185.7 | 137.4 / 147.6 | 15.67 / 25.9 | 51.66 / 62.6 | 22.92 / 32.76 | 194.8 / 194.8 | 201.2 / 201.6 |

## Misses

- `miss:cases:ff_hot_10na_300ff:startup_us  predicted 68.36 us, simulated 104.1 us, ratio 0.656`
- `miss:cases:ff_hot_15na_500ff:startup_us  predicted 49.96 us, simulated 68.47 us, ratio 0.730`
- `miss:cases:ff_hot_40na_100ff:cmp_delay_us  predicted 32.17 us, simulated 51.05 us, ratio 0.630`
- `miss:cases:ff_hot_40na_200ff:cmp_delay_us  predicted 32.17 us, simulated 51.05 us, ratio 0.630`
- `miss:cases:fs_30na_300ff:cmp_sigma_mv  predicted 6.935 mV, simulated 9.558 mV, ratio 0.726`
- `miss:cases:ss_cold_20na_200ff:sigma_mv  predicted 6.707 mV, simulated 5.319 mV, ratio 1.261`
- `miss:cases:tt_10na_100ff:startup_us  predicted 72.5 us, simulated 121.1 us, ratio 0.598`
- `miss:cases:tt_40na_500ff:cmp_delay_us  predicted 41.41 us, simulated 56.98 us, ratio 0.727`

## Rows not checked

- `failed:cases:ss_cold_30na_300ff:startup_us  startup run: OUT has not settled within the 300 us window (c15, c16)`

## Verdict

FAIL
