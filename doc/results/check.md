# Prediction check of median3

Written by `nevsize check` from 17 case files on commit 336b2fed9269; the tree differed from it only by doc/results/size.md, which the sizing run beside it wrote. Each predicted quantity passes when at least 80 % of its cases agree with ngspice within 25 %, and the check passes when every quantity passes and every row could be checked.

## Shares

The share of each quantity is counted over its own cases.

| quantity | within | cases | share | result |
|---|---|---|---|---|
| gm_in | 17 | 17 | 100.0 % | pass |
| gm_steer | 17 | 17 | 100.0 % | pass |
| settle_us | 17 | 17 | 100.0 % | pass |
| startup_us | 16 | 17 | 94.1 % | pass |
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
| ff_hot_10na_300ff | settle_us | 27.35 | 30.81 | us | 0.888 | yes |
| ff_hot_10na_300ff | startup_us | 68.4 | 95.8 | us | 0.714 | no |
| ff_hot_10na_300ff | tracking_mv | 29.63 | 32.81 | mV | 0.903 | yes |
| ff_hot_10na_300ff | sigma_mv | 6.356 | 5.038 | mV | 1.262 | no |
| ff_hot_10na_300ff | cmp_delay_us | 32.67 | 43.06 | us | 0.759 | yes |
| ff_hot_10na_300ff | cmp_sigma_mv | 6.666 | 6.63 | mV | 1.005 | yes |
| ff_hot_15na_500ff | gm_in | 126.7 | 127.5 | nS | 0.994 | yes |
| ff_hot_15na_500ff | gm_steer | 58.42 | 57.87 | nS | 1.010 | yes |
| ff_hot_15na_500ff | settle_us | 24.55 | 25.55 | us | 0.961 | yes |
| ff_hot_15na_500ff | startup_us | 49.34 | 57.59 | us | 0.857 | yes |
| ff_hot_15na_500ff | tracking_mv | 24.71 | 27.21 | mV | 0.908 | yes |
| ff_hot_15na_500ff | sigma_mv | 6.399 | 5.977 | mV | 1.071 | yes |
| ff_hot_15na_500ff | cmp_delay_us | 34.5 | 43.97 | us | 0.785 | yes |
| ff_hot_15na_500ff | cmp_sigma_mv | 6.608 | 6.686 | mV | 0.988 | yes |
| ff_hot_20na_200ff | gm_in | 163.3 | 164.5 | nS | 0.993 | yes |
| ff_hot_20na_200ff | gm_steer | 69.07 | 68.48 | nS | 1.009 | yes |
| ff_hot_20na_200ff | settle_us | 16.64 | 17.45 | us | 0.954 | yes |
| ff_hot_20na_200ff | startup_us | 47.93 | 51.22 | us | 0.936 | yes |
| ff_hot_20na_200ff | tracking_mv | 19.15 | 21.53 | mV | 0.889 | yes |
| ff_hot_20na_200ff | sigma_mv | 6.277 | 6.252 | mV | 1.004 | yes |
| ff_hot_20na_200ff | cmp_delay_us | 44.54 | 56.23 | us | 0.792 | yes |
| ff_hot_20na_200ff | cmp_sigma_mv | 7.595 | 7.744 | mV | 0.981 | yes |
| ff_hot_40na_100ff | gm_in | 194.4 | 195.8 | nS | 0.993 | yes |
| ff_hot_40na_100ff | gm_steer | 137.7 | 136.8 | nS | 1.007 | yes |
| ff_hot_40na_100ff | settle_us | 13.68 | 13.78 | us | 0.993 | yes |
| ff_hot_40na_100ff | startup_us | 142.3 | 138.4 | us | 1.028 | yes |
| ff_hot_40na_100ff | tracking_mv | 19.94 | 22.28 | mV | 0.895 | yes |
| ff_hot_40na_100ff | sigma_mv | 6.531 | 5.374 | mV | 1.215 | yes |
| ff_hot_40na_100ff | cmp_delay_us | 32.17 | 51.05 | us | 0.630 | no |
| ff_hot_40na_100ff | cmp_sigma_mv | 5.164 | 4.545 | mV | 1.136 | yes |
| ff_hot_40na_200ff | gm_in | 185 | 186.4 | nS | 0.992 | yes |
| ff_hot_40na_200ff | gm_steer | 137.7 | 136.6 | nS | 1.008 | yes |
| ff_hot_40na_200ff | settle_us | 13.98 | 14.11 | us | 0.990 | yes |
| ff_hot_40na_200ff | startup_us | 155 | 149.6 | us | 1.036 | yes |
| ff_hot_40na_200ff | tracking_mv | 19.92 | 22.35 | mV | 0.891 | yes |
| ff_hot_40na_200ff | sigma_mv | 6.405 | 6.544 | mV | 0.979 | yes |
| ff_hot_40na_200ff | cmp_delay_us | 32.17 | 51.05 | us | 0.630 | no |
| ff_hot_40na_200ff | cmp_sigma_mv | 5.164 | 4.98 | mV | 1.037 | yes |
| fs_30na_300ff | gm_in | 198.6 | 200.4 | nS | 0.991 | yes |
| fs_30na_300ff | gm_steer | 112.1 | 110.2 | nS | 1.017 | yes |
| fs_30na_300ff | settle_us | 25.17 | 23.85 | us | 1.055 | yes |
| fs_30na_300ff | startup_us | 249.3 | 230.7 | us | 1.081 | yes |
| fs_30na_300ff | tracking_mv | 23.35 | 25.21 | mV | 0.926 | yes |
| fs_30na_300ff | sigma_mv | 7.215 | 6.464 | mV | 1.116 | yes |
| fs_30na_300ff | cmp_delay_us | 71.94 | 87.63 | us | 0.821 | yes |
| fs_30na_300ff | cmp_sigma_mv | 6.935 | 9.558 | mV | 0.726 | no |
| sf_20na_200ff | gm_in | 193 | 193.6 | nS | 0.997 | yes |
| sf_20na_200ff | gm_steer | 81.36 | 80.85 | nS | 1.006 | yes |
| sf_20na_200ff | settle_us | 19.86 | 20.13 | us | 0.987 | yes |
| sf_20na_200ff | startup_us | 60.98 | 62.69 | us | 0.973 | yes |
| sf_20na_200ff | tracking_mv | 19.46 | 21.66 | mV | 0.899 | yes |
| sf_20na_200ff | sigma_mv | 6.123 | 6.24 | mV | 0.981 | yes |
| sf_20na_200ff | cmp_delay_us | 50.16 | 61.88 | us | 0.811 | yes |
| sf_20na_200ff | cmp_sigma_mv | 9.593 | 9.786 | mV | 0.980 | yes |
| ss_3v0_m40_15na_300ff | gm_in | 189.5 | 190.6 | nS | 0.994 | yes |
| ss_3v0_m40_15na_300ff | gm_steer | 69.3 | 68.66 | nS | 1.009 | yes |
| ss_3v0_m40_15na_300ff | settle_us | 28.25 | 26.75 | us | 1.056 | yes |
| ss_3v0_m40_15na_300ff | startup_us | 59.16 | 77.19 | us | 0.766 | yes |
| ss_3v0_m40_15na_300ff | tracking_mv | 24.71 | 26.21 | mV | 0.943 | yes |
| ss_3v0_m40_15na_300ff | sigma_mv | 6.858 | 8.538 | mV | 0.803 | yes |
| ss_3v0_m40_15na_300ff | cmp_delay_us | 43.7 | 55.02 | us | 0.794 | yes |
| ss_3v0_m40_15na_300ff | cmp_sigma_mv | 7.624 | 7.537 | mV | 1.011 | yes |
| ss_cold_10na_1000ff | gm_in | 102.4 | 103.2 | nS | 0.992 | yes |
| ss_cold_10na_1000ff | gm_steer | 46.47 | 45.83 | nS | 1.014 | yes |
| ss_cold_10na_1000ff | settle_us | 75.88 | 74 | us | 1.025 | yes |
| ss_cold_10na_1000ff | startup_us | 118 | 151.1 | us | 0.781 | yes |
| ss_cold_10na_1000ff | tracking_mv | 236.7 | 233.5 | mV | 1.014 | yes |
| ss_cold_10na_1000ff | sigma_mv | 6.771 | 6.548 | mV | 1.034 | yes |
| ss_cold_10na_1000ff | cmp_delay_us | 42.81 | 54.14 | us | 0.791 | yes |
| ss_cold_10na_1000ff | cmp_sigma_mv | 8.601 | 9.01 | mV | 0.955 | yes |
| ss_cold_10na_500ff | gm_in | 137.7 | 138.5 | nS | 0.994 | yes |
| ss_cold_10na_500ff | gm_steer | 58.68 | 58.12 | nS | 1.010 | yes |
| ss_cold_10na_500ff | settle_us | 42.18 | 41.32 | us | 1.021 | yes |
| ss_cold_10na_500ff | startup_us | 92.84 | 118.7 | us | 0.782 | yes |
| ss_cold_10na_500ff | tracking_mv | 87.32 | 73.73 | mV | 1.184 | yes |
| ss_cold_10na_500ff | sigma_mv | 6.925 | 7.471 | mV | 0.927 | yes |
| ss_cold_10na_500ff | cmp_delay_us | 42.8 | 54.17 | us | 0.790 | yes |
| ss_cold_10na_500ff | cmp_sigma_mv | 8.601 | 9.255 | mV | 0.929 | yes |
| ss_cold_20na_200ff | gm_in | 239.3 | 240.8 | nS | 0.994 | yes |
| ss_cold_20na_200ff | gm_steer | 91.98 | 91.19 | nS | 1.009 | yes |
| ss_cold_20na_200ff | settle_us | 24.84 | 23.94 | us | 1.038 | yes |
| ss_cold_20na_200ff | startup_us | 73.35 | 75.98 | us | 0.965 | yes |
| ss_cold_20na_200ff | tracking_mv | 21.2 | 22.65 | mV | 0.936 | yes |
| ss_cold_20na_200ff | sigma_mv | 6.707 | 6.702 | mV | 1.001 | yes |
| ss_cold_20na_200ff | cmp_delay_us | 62.32 | 75.03 | us | 0.831 | yes |
| ss_cold_20na_200ff | cmp_sigma_mv | 10.21 | 9.728 | mV | 1.049 | yes |
| ss_cold_30na_300ff | gm_in | 251.9 | 254.1 | nS | 0.992 | yes |
| ss_cold_30na_300ff | gm_steer | 138.1 | 135.9 | nS | 1.017 | yes |
| ss_cold_30na_300ff | settle_us | 24.57 | 23.33 | us | 1.053 | yes |
| ss_cold_30na_300ff | startup_us | 292.3 | 273.6 | us | 1.068 | yes |
| ss_cold_30na_300ff | tracking_mv | 22.24 | 23.61 | mV | 0.942 | yes |
| ss_cold_30na_300ff | sigma_mv | 7.061 | 5.688 | mV | 1.241 | yes |
| ss_cold_30na_300ff | cmp_delay_us | 74.33 | 90.78 | us | 0.819 | yes |
| ss_cold_30na_300ff | cmp_sigma_mv | 8.468 | 8.796 | mV | 0.963 | yes |
| ss_cold_40na_100ff | gm_in | 273.9 | 276.4 | nS | 0.991 | yes |
| ss_cold_40na_100ff | gm_steer | 183.8 | 181.2 | nS | 1.014 | yes |
| ss_cold_40na_100ff | settle_us | 19.91 | 19.49 | us | 1.021 | yes |
| ss_cold_40na_100ff | startup_us | 227 | 223.3 | us | 1.017 | yes |
| ss_cold_40na_100ff | tracking_mv | 19.75 | 20.73 | mV | 0.953 | yes |
| ss_cold_40na_100ff | sigma_mv | 7.415 | 7.51 | mV | 0.987 | yes |
| ss_cold_40na_100ff | cmp_delay_us | 50.54 | 63.9 | us | 0.791 | yes |
| ss_cold_40na_100ff | cmp_sigma_mv | 5.253 | 4.733 | mV | 1.110 | yes |
| tt_10na_100ff | gm_in | 163.3 | 163.7 | nS | 0.998 | yes |
| tt_10na_100ff | gm_steer | 44.27 | 44.1 | nS | 1.004 | yes |
| tt_10na_100ff | settle_us | 30.37 | 30.24 | us | 1.004 | yes |
| tt_10na_100ff | startup_us | 73.54 | 89.28 | us | 0.824 | yes |
| tt_10na_100ff | tracking_mv | 29.23 | 31.28 | mV | 0.934 | yes |
| tt_10na_100ff | sigma_mv | 6.6 | 6.16 | mV | 1.071 | yes |
| tt_10na_100ff | cmp_delay_us | 39.38 | 48.97 | us | 0.804 | yes |
| tt_10na_100ff | cmp_sigma_mv | 7.329 | 8.394 | mV | 0.873 | yes |
| tt_20na_200ff | gm_in | 191.1 | 191.7 | nS | 0.997 | yes |
| tt_20na_200ff | gm_steer | 77.94 | 77.57 | nS | 1.005 | yes |
| tt_20na_200ff | settle_us | 21.47 | 21.1 | us | 1.018 | yes |
| tt_20na_200ff | startup_us | 57.54 | 59.11 | us | 0.974 | yes |
| tt_20na_200ff | tracking_mv | 20.15 | 21.95 | mV | 0.918 | yes |
| tt_20na_200ff | sigma_mv | 6.444 | 7.031 | mV | 0.917 | yes |
| tt_20na_200ff | cmp_delay_us | 54.9 | 67.36 | us | 0.815 | yes |
| tt_20na_200ff | cmp_sigma_mv | 8.606 | 7.494 | mV | 1.148 | yes |
| tt_30na_300ff | gm_in | 203.3 | 204.3 | nS | 0.995 | yes |
| tt_30na_300ff | gm_steer | 116.8 | 115.6 | nS | 1.010 | yes |
| tt_30na_300ff | settle_us | 21.34 | 20.56 | us | 1.038 | yes |
| tt_30na_300ff | startup_us | 231.2 | 213.3 | us | 1.084 | yes |
| tt_30na_300ff | tracking_mv | 21.54 | 23.24 | mV | 0.927 | yes |
| tt_30na_300ff | sigma_mv | 6.619 | 6.461 | mV | 1.024 | yes |
| tt_30na_300ff | cmp_delay_us | 63.96 | 79.02 | us | 0.809 | yes |
| tt_30na_300ff | cmp_sigma_mv | 7.711 | 6.355 | mV | 1.213 | yes |
| tt_40na_500ff | gm_in | 210.2 | 211.3 | nS | 0.995 | yes |
| tt_40na_500ff | gm_steer | 155.5 | 153.8 | nS | 1.011 | yes |
| tt_40na_500ff | settle_us | 17.66 | 17.58 | us | 1.005 | yes |
| tt_40na_500ff | startup_us | 194.1 | 184.8 | us | 1.051 | yes |
| tt_40na_500ff | tracking_mv | 20.16 | 21.74 | mV | 0.928 | yes |
| tt_40na_500ff | sigma_mv | 6.617 | 6.893 | mV | 0.960 | yes |
| tt_40na_500ff | cmp_delay_us | 41.41 | 56.98 | us | 0.727 | no |
| tt_40na_500ff | cmp_sigma_mv | 5.236 | 5.309 | mV | 0.986 | yes |

## Start-up cases

The settling time of each case of the start-up bench is given in us as predicted / simulated. The startup_us row compares the worst predicted case with the worst simulated case.

| case | c3 | c4u | c4d | c5u | c5d |
|---|---|---|---|---|---|
| ff_hot_10na_300ff | 43.84 / 95.8 | 43.57 / 61.84 | 47.82 / 79.58 | 50.65 / 73.03 | 68.4 / 74.24 |
| ff_hot_15na_500ff | 41.13 / 47.37 | 33.95 / 44.11 | 34.7 / 57.59 | 37.62 / 46.86 | 49.34 / 51.08 |
| ff_hot_20na_200ff | 47.93 / 48.64 | 36.49 / 44.47 | 29.51 / 44.5 | 34.36 / 51.22 | 39.15 / 41.27 |
| ff_hot_40na_100ff | 142.3 / 138.4 | 93.75 / 101.6 | 15.63 / 51.01 | 39.05 / 49.78 | 21.77 / 25.69 |
| ff_hot_40na_200ff | 155 / 149.6 | 103.3 / 109.8 | 15.98 / 51.12 | 41.73 / 53.33 | 22.78 / 27.35 |
| fs_30na_300ff | 249.3 / 230.7 | 180.5 / 183.6 | 41.72 / 49.32 | 71.83 / 87.39 | 32.68 / 44.83 |
| sf_20na_200ff | 60.98 / 57.49 | 49.33 / 51.43 | 22.49 / 33.97 | 34.87 / 62.69 | 41.75 / 53.63 |
| ss_3v0_m40_15na_300ff | 59.16 / 64.53 | 56.13 / 64.95 | 53.66 / 71.94 | 56.01 / 77.19 | 58.84 / 73.42 |
| ss_cold_10na_1000ff | 95.84 / 112.3 | 96.22 / 98.16 | 118 / 151.1 | 63.46 / 113.5 | 99.18 / 119.5 |
| ss_cold_10na_500ff | 77.95 / 86.23 | 79.01 / 91.67 | 92.84 / 118.7 | 67.66 / 105.6 | 84.5 / 109.7 |
| ss_cold_20na_200ff | 73.35 / 75.98 | 60.08 / 67.4 | 41.18 / 56.32 | 45.33 / 70 | 41.68 / 58.41 |
| ss_cold_30na_300ff | 292.3 / 273.6 | 213 / 217.1 | 38.04 / 46.93 | 76.64 / 91.79 | 31.88 / 48.54 |
| ss_cold_40na_100ff | 227 / 223.3 | 165.8 / 173.8 | 31.79 / 39.67 | 59.27 / 68.86 | 24.56 / 34.56 |
| tt_10na_100ff | 56.44 / 67.07 | 58.33 / 73.84 | 66.87 / 72.48 | 56.26 / 88.57 | 73.54 / 89.28 |
| tt_20na_200ff | 57.54 / 57.11 | 45.05 / 51 | 32.79 / 35.68 | 38.1 / 59.11 | 36.86 / 48.6 |
| tt_30na_300ff | 231.2 / 213.3 | 159.5 / 165.2 | 20.45 / 29.3 | 62.3 / 80.72 | 29.39 / 40.77 |
| tt_40na_500ff | 194.1 / 184.8 | 135.4 / 139.8 | 16.5 / 27.9 | 50.81 / 62.03 | 21.66 / 32.09 |

## Misses

- `miss:cases:ff_hot_10na_300ff:startup_us  predicted 68.4 us, simulated 95.8 us, ratio 0.714`
- `miss:cases:ff_hot_10na_300ff:sigma_mv  predicted 6.356 mV, simulated 5.038 mV, ratio 1.262`
- `miss:cases:ff_hot_40na_100ff:cmp_delay_us  predicted 32.17 us, simulated 51.05 us, ratio 0.630`
- `miss:cases:ff_hot_40na_200ff:cmp_delay_us  predicted 32.17 us, simulated 51.05 us, ratio 0.630`
- `miss:cases:fs_30na_300ff:cmp_sigma_mv  predicted 6.935 mV, simulated 9.558 mV, ratio 0.726`
- `miss:cases:tt_40na_500ff:cmp_delay_us  predicted 41.41 us, simulated 56.98 us, ratio 0.727`

## Verdict

PASS
