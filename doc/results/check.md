# Prediction check of median3

Written by `nevsize check` from 17 case files on commit a69a96f92dc0; the tree differed from it only by doc/results/size.md, written just before by the sizing run. Each predicted quantity passes when at least 80 % of its cases agree with ngspice within 25 %, and the check passes when every quantity passes and every row could be checked.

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
| cmp_delay_us | 14 | 17 | 82.4 % | pass |
| cmp_sigma_mv | 16 | 17 | 94.1 % | pass |

## Comparison

Predicted and simulated values are given in the unit of each quantity, and the ratio is predicted over simulated.

| case | quantity | predicted | simulated | unit | ratio | within |
|---|---|---|---|---|---|---|
| ff_hot_10na_300ff | gm_in | 132.3 | 133 | nS | 0.995 | yes |
| ff_hot_10na_300ff | gm_steer | 43.47 | 42.83 | nS | 1.015 | yes |
| ff_hot_10na_300ff | settle_us | 27.35 | 30.8 | us | 0.888 | yes |
| ff_hot_10na_300ff | startup_us | 64.72 | 185.4 | us | 0.349 | no |
| ff_hot_10na_300ff | tracking_mv | 29.63 | 32.81 | mV | 0.903 | yes |
| ff_hot_10na_300ff | sigma_mv | 6.356 | 7.672 | mV | 0.829 | yes |
| ff_hot_10na_300ff | cmp_delay_us | 32.67 | 43.06 | us | 0.759 | yes |
| ff_hot_10na_300ff | cmp_sigma_mv | 6.666 | 6.63 | mV | 1.005 | yes |
| ff_hot_15na_500ff | gm_in | 126.7 | 127.5 | nS | 0.994 | yes |
| ff_hot_15na_500ff | gm_steer | 58.42 | 57.87 | nS | 1.010 | yes |
| ff_hot_15na_500ff | settle_us | 24.55 | 25.55 | us | 0.961 | yes |
| ff_hot_15na_500ff | startup_us | 50.09 | 127.8 | us | 0.392 | no |
| ff_hot_15na_500ff | tracking_mv | 24.71 | 27.21 | mV | 0.908 | yes |
| ff_hot_15na_500ff | sigma_mv | 6.399 | 6.129 | mV | 1.044 | yes |
| ff_hot_15na_500ff | cmp_delay_us | 34.5 | 43.97 | us | 0.785 | yes |
| ff_hot_15na_500ff | cmp_sigma_mv | 6.608 | 6.686 | mV | 0.988 | yes |
| ff_hot_20na_200ff | gm_in | 163.3 | 164.5 | nS | 0.993 | yes |
| ff_hot_20na_200ff | gm_steer | 69.07 | 68.48 | nS | 1.009 | yes |
| ff_hot_20na_200ff | settle_us | 16.64 | 17.44 | us | 0.954 | yes |
| ff_hot_20na_200ff | startup_us | 44.91 | 98.23 | us | 0.457 | no |
| ff_hot_20na_200ff | tracking_mv | 19.15 | 21.52 | mV | 0.889 | yes |
| ff_hot_20na_200ff | sigma_mv | 6.277 | 5.117 | mV | 1.227 | yes |
| ff_hot_20na_200ff | cmp_delay_us | 44.54 | 56.23 | us | 0.792 | yes |
| ff_hot_20na_200ff | cmp_sigma_mv | 7.595 | 7.744 | mV | 0.981 | yes |
| ff_hot_40na_100ff | gm_in | 194.4 | 195.8 | nS | 0.993 | yes |
| ff_hot_40na_100ff | gm_steer | 137.7 | 136.8 | nS | 1.007 | yes |
| ff_hot_40na_100ff | settle_us | 13.68 | 13.78 | us | 0.993 | yes |
| ff_hot_40na_100ff | startup_us | 143.4 | 134.6 | us | 1.066 | yes |
| ff_hot_40na_100ff | tracking_mv | 19.94 | 22.28 | mV | 0.895 | yes |
| ff_hot_40na_100ff | sigma_mv | 6.531 | 6.297 | mV | 1.037 | yes |
| ff_hot_40na_100ff | cmp_delay_us | 32.17 | 51.05 | us | 0.630 | no |
| ff_hot_40na_100ff | cmp_sigma_mv | 5.164 | 4.545 | mV | 1.136 | yes |
| ff_hot_40na_200ff | gm_in | 185 | 186.4 | nS | 0.992 | yes |
| ff_hot_40na_200ff | gm_steer | 137.7 | 136.6 | nS | 1.008 | yes |
| ff_hot_40na_200ff | settle_us | 13.98 | 14.11 | us | 0.990 | yes |
| ff_hot_40na_200ff | startup_us | 156.2 | 145.8 | us | 1.071 | yes |
| ff_hot_40na_200ff | tracking_mv | 19.92 | 22.35 | mV | 0.891 | yes |
| ff_hot_40na_200ff | sigma_mv | 6.405 | 7.156 | mV | 0.895 | yes |
| ff_hot_40na_200ff | cmp_delay_us | 32.17 | 51.05 | us | 0.630 | no |
| ff_hot_40na_200ff | cmp_sigma_mv | 5.164 | 4.98 | mV | 1.037 | yes |
| fs_30na_300ff | gm_in | 198.6 | 200.4 | nS | 0.991 | yes |
| fs_30na_300ff | gm_steer | 112.1 | 110.2 | nS | 1.017 | yes |
| fs_30na_300ff | settle_us | 25.17 | 23.85 | us | 1.055 | yes |
| fs_30na_300ff | startup_us | 239.6 | 217.6 | us | 1.101 | yes |
| fs_30na_300ff | tracking_mv | 23.35 | 25.21 | mV | 0.926 | yes |
| fs_30na_300ff | sigma_mv | 7.215 | 8.964 | mV | 0.805 | yes |
| fs_30na_300ff | cmp_delay_us | 71.94 | 87.63 | us | 0.821 | yes |
| fs_30na_300ff | cmp_sigma_mv | 6.935 | 9.558 | mV | 0.726 | no |
| sf_20na_200ff | gm_in | 193 | 193.6 | nS | 0.997 | yes |
| sf_20na_200ff | gm_steer | 81.36 | 80.85 | nS | 1.006 | yes |
| sf_20na_200ff | settle_us | 19.86 | 20.13 | us | 0.987 | yes |
| sf_20na_200ff | startup_us | 57.31 | 54.6 | us | 1.050 | yes |
| sf_20na_200ff | tracking_mv | 19.46 | 21.66 | mV | 0.899 | yes |
| sf_20na_200ff | sigma_mv | 6.123 | 5.761 | mV | 1.063 | yes |
| sf_20na_200ff | cmp_delay_us | 50.16 | 61.88 | us | 0.811 | yes |
| sf_20na_200ff | cmp_sigma_mv | 9.593 | 9.786 | mV | 0.980 | yes |
| ss_3v0_m40_15na_300ff | gm_in | 189.5 | 190.6 | nS | 0.994 | yes |
| ss_3v0_m40_15na_300ff | gm_steer | 69.3 | 68.66 | nS | 1.009 | yes |
| ss_3v0_m40_15na_300ff | settle_us | 28.25 | 26.75 | us | 1.056 | yes |
| ss_3v0_m40_15na_300ff | startup_us | 57.52 | 73.38 | us | 0.784 | yes |
| ss_3v0_m40_15na_300ff | tracking_mv | 24.71 | 26.21 | mV | 0.943 | yes |
| ss_3v0_m40_15na_300ff | sigma_mv | 6.858 | 6.388 | mV | 1.074 | yes |
| ss_3v0_m40_15na_300ff | cmp_delay_us | 43.7 | 55.02 | us | 0.794 | yes |
| ss_3v0_m40_15na_300ff | cmp_sigma_mv | 7.624 | 7.537 | mV | 1.011 | yes |
| ss_cold_10na_1000ff | gm_in | 103 | 103.7 | nS | 0.993 | yes |
| ss_cold_10na_1000ff | gm_steer | 58.72 | 58.05 | nS | 1.011 | yes |
| ss_cold_10na_1000ff | settle_us | 60.46 | 59.04 | us | 1.024 | yes |
| ss_cold_10na_1000ff | startup_us | 110.9 | 141.4 | us | 0.784 | yes |
| ss_cold_10na_1000ff | tracking_mv | 183.7 | 172.3 | mV | 1.066 | yes |
| ss_cold_10na_1000ff | sigma_mv | 6.937 | 7.838 | mV | 0.885 | yes |
| ss_cold_10na_1000ff | cmp_delay_us | 42.81 | 54.14 | us | 0.791 | yes |
| ss_cold_10na_1000ff | cmp_sigma_mv | 8.601 | 9.01 | mV | 0.955 | yes |
| ss_cold_10na_500ff | gm_in | 137.7 | 138.5 | nS | 0.994 | yes |
| ss_cold_10na_500ff | gm_steer | 58.68 | 58.12 | nS | 1.010 | yes |
| ss_cold_10na_500ff | settle_us | 42.18 | 41.32 | us | 1.021 | yes |
| ss_cold_10na_500ff | startup_us | 89.43 | 117.1 | us | 0.764 | yes |
| ss_cold_10na_500ff | tracking_mv | 87.32 | 73.73 | mV | 1.184 | yes |
| ss_cold_10na_500ff | sigma_mv | 6.925 | 7.67 | mV | 0.903 | yes |
| ss_cold_10na_500ff | cmp_delay_us | 42.8 | 54.17 | us | 0.790 | yes |
| ss_cold_10na_500ff | cmp_sigma_mv | 8.601 | 9.255 | mV | 0.929 | yes |
| ss_cold_20na_200ff | gm_in | 239.3 | 240.8 | nS | 0.994 | yes |
| ss_cold_20na_200ff | gm_steer | 91.98 | 91.19 | nS | 1.009 | yes |
| ss_cold_20na_200ff | settle_us | 24.84 | 23.94 | us | 1.038 | yes |
| ss_cold_20na_200ff | startup_us | 67.37 | 69.89 | us | 0.964 | yes |
| ss_cold_20na_200ff | tracking_mv | 21.2 | 22.65 | mV | 0.936 | yes |
| ss_cold_20na_200ff | sigma_mv | 6.707 | 6.509 | mV | 1.030 | yes |
| ss_cold_20na_200ff | cmp_delay_us | 62.32 | 75.03 | us | 0.831 | yes |
| ss_cold_20na_200ff | cmp_sigma_mv | 10.21 | 9.728 | mV | 1.049 | yes |
| ss_cold_30na_300ff | gm_in | 251.9 | 254.1 | nS | 0.992 | yes |
| ss_cold_30na_300ff | gm_steer | 138.1 | 135.9 | nS | 1.017 | yes |
| ss_cold_30na_300ff | settle_us | 24.57 | 23.33 | us | 1.053 | yes |
| ss_cold_30na_300ff | startup_us | 284.4 | 262.8 | us | 1.082 | yes |
| ss_cold_30na_300ff | tracking_mv | 22.24 | 23.61 | mV | 0.942 | yes |
| ss_cold_30na_300ff | sigma_mv | 7.061 | 5.621 | mV | 1.256 | no |
| ss_cold_30na_300ff | cmp_delay_us | 74.33 | 90.78 | us | 0.819 | yes |
| ss_cold_30na_300ff | cmp_sigma_mv | 8.468 | 8.796 | mV | 0.963 | yes |
| ss_cold_40na_100ff | gm_in | 273.9 | 276.4 | nS | 0.991 | yes |
| ss_cold_40na_100ff | gm_steer | 183.8 | 181.2 | nS | 1.014 | yes |
| ss_cold_40na_100ff | settle_us | 19.91 | 19.49 | us | 1.021 | yes |
| ss_cold_40na_100ff | startup_us | 226.7 | 220.2 | us | 1.030 | yes |
| ss_cold_40na_100ff | tracking_mv | 19.75 | 20.73 | mV | 0.953 | yes |
| ss_cold_40na_100ff | sigma_mv | 7.415 | 6.599 | mV | 1.124 | yes |
| ss_cold_40na_100ff | cmp_delay_us | 50.54 | 63.9 | us | 0.791 | yes |
| ss_cold_40na_100ff | cmp_sigma_mv | 5.253 | 4.733 | mV | 1.110 | yes |
| tt_10na_100ff | gm_in | 163.3 | 163.7 | nS | 0.998 | yes |
| tt_10na_100ff | gm_steer | 44.27 | 44.1 | nS | 1.004 | yes |
| tt_10na_100ff | settle_us | 30.37 | 30.24 | us | 1.004 | yes |
| tt_10na_100ff | startup_us | 69.94 | 86.13 | us | 0.812 | yes |
| tt_10na_100ff | tracking_mv | 29.23 | 31.28 | mV | 0.934 | yes |
| tt_10na_100ff | sigma_mv | 6.6 | 6.891 | mV | 0.958 | yes |
| tt_10na_100ff | cmp_delay_us | 39.38 | 48.97 | us | 0.804 | yes |
| tt_10na_100ff | cmp_sigma_mv | 7.329 | 8.394 | mV | 0.873 | yes |
| tt_20na_200ff | gm_in | 191.1 | 191.7 | nS | 0.997 | yes |
| tt_20na_200ff | gm_steer | 77.94 | 77.57 | nS | 1.005 | yes |
| tt_20na_200ff | settle_us | 21.47 | 21.1 | us | 1.018 | yes |
| tt_20na_200ff | startup_us | 52.52 | 53.9 | us | 0.974 | yes |
| tt_20na_200ff | tracking_mv | 20.15 | 21.95 | mV | 0.918 | yes |
| tt_20na_200ff | sigma_mv | 6.444 | 6.606 | mV | 0.975 | yes |
| tt_20na_200ff | cmp_delay_us | 54.9 | 67.36 | us | 0.815 | yes |
| tt_20na_200ff | cmp_sigma_mv | 8.606 | 7.494 | mV | 1.148 | yes |
| tt_30na_300ff | gm_in | 203.3 | 204.3 | nS | 0.995 | yes |
| tt_30na_300ff | gm_steer | 116.8 | 115.6 | nS | 1.010 | yes |
| tt_30na_300ff | settle_us | 21.34 | 20.56 | us | 1.038 | yes |
| tt_30na_300ff | startup_us | 226.3 | 204.7 | us | 1.106 | yes |
| tt_30na_300ff | tracking_mv | 21.54 | 23.24 | mV | 0.927 | yes |
| tt_30na_300ff | sigma_mv | 6.619 | 7.272 | mV | 0.910 | yes |
| tt_30na_300ff | cmp_delay_us | 63.96 | 79.02 | us | 0.809 | yes |
| tt_30na_300ff | cmp_sigma_mv | 7.711 | 6.355 | mV | 1.213 | yes |
| tt_40na_500ff | gm_in | 210.2 | 211.3 | nS | 0.995 | yes |
| tt_40na_500ff | gm_steer | 155.5 | 153.8 | nS | 1.011 | yes |
| tt_40na_500ff | settle_us | 17.66 | 17.58 | us | 1.005 | yes |
| tt_40na_500ff | startup_us | 194.5 | 182.3 | us | 1.067 | yes |
| tt_40na_500ff | tracking_mv | 20.16 | 21.74 | mV | 0.928 | yes |
| tt_40na_500ff | sigma_mv | 6.617 | 6.623 | mV | 0.999 | yes |
| tt_40na_500ff | cmp_delay_us | 41.41 | 56.98 | us | 0.727 | no |
| tt_40na_500ff | cmp_sigma_mv | 5.236 | 5.309 | mV | 0.986 | yes |

## Start-up cases

The settling time of each case of the start-up bench is given in us as predicted / simulated. The startup_us row compares the worst predicted case with the worst simulated case.

| case | c3 | c4u | c4d | c5u | c5d |
|---|---|---|---|---|---|
| ff_hot_10na_300ff | 40.42 / 65.29 | 40.63 / 74.04 | 59.55 / 185.4 | 47.79 / 58.39 | 64.72 / 68.35 |
| ff_hot_15na_500ff | 38.53 / 54.48 | 32.3 / 54.92 | 41.92 / 127.8 | 36.08 / 54.58 | 50.09 / 50.83 |
| ff_hot_20na_200ff | 44.91 / 44.64 | 34.47 / 41.27 | 31.94 / 98.23 | 32.58 / 51.73 | 41.23 / 43.68 |
| ff_hot_40na_100ff | 143.4 / 134.6 | 94.9 / 98.3 | 15.53 / 51.3 | 39.07 / 48.89 | 24.79 / 27.05 |
| ff_hot_40na_200ff | 156.2 / 145.8 | 104.4 / 106.5 | 15.79 / 51.05 | 41.66 / 52.59 | 25.95 / 29.08 |
| fs_30na_300ff | 239.6 / 217.6 | 168.6 / 168 | 41.12 / 47.98 | 68.27 / 85.75 | 31.97 / 44.55 |
| sf_20na_200ff | 57.31 / 52.84 | 46.6 / 47.59 | 20.76 / 32.03 | 38.19 / 52.15 | 42.75 / 54.6 |
| ss_3v0_m40_15na_300ff | 54.19 / 59.41 | 51.75 / 60.75 | 51.51 / 69.23 | 41.32 / 73.38 | 57.52 / 71.45 |
| ss_cold_10na_1000ff | 92.28 / 93.28 | 91.82 / 94.59 | 110.9 / 141.4 | 69.2 / 106.5 | 89.92 / 117.9 |
| ss_cold_10na_500ff | 73.97 / 81.77 | 74.57 / 87.29 | 89.43 / 117.1 | 64.55 / 103.9 | 79.65 / 107.4 |
| ss_cold_20na_200ff | 67.37 / 69.89 | 55.14 / 62.27 | 39.71 / 53.95 | 42.03 / 66.17 | 41.48 / 59.8 |
| ss_cold_30na_300ff | 284.4 / 262.8 | 202.9 / 202.8 | 37.04 / 43.54 | 72.82 / 90.58 | 34.33 / 48.26 |
| ss_cold_40na_100ff | 226.7 / 220.2 | 165.3 / 169.1 | 31.48 / 36.56 | 58.18 / 66.91 | 26.63 / 33.79 |
| tt_10na_100ff | 52.41 / 63.94 | 54.35 / 71.15 | 64.38 / 69.57 | 55.47 / 86.13 | 69.94 / 81.82 |
| tt_20na_200ff | 52.52 / 51.96 | 41.01 / 46.86 | 31.77 / 33.69 | 34.64 / 53.9 | 38.18 / 50.5 |
| tt_30na_300ff | 226.3 / 204.7 | 153.5 / 154.3 | 20.07 / 26.9 | 60.22 / 78.01 | 30.93 / 42.14 |
| tt_40na_500ff | 194.5 / 182.3 | 135.7 / 136.8 | 16.26 / 25.18 | 50.26 / 60.94 | 23.54 / 32.87 |

## Misses

- `miss:cases:ff_hot_10na_300ff:startup_us  predicted 64.72 us, simulated 185.4 us, ratio 0.349`
- `miss:cases:ff_hot_15na_500ff:startup_us  predicted 50.09 us, simulated 127.8 us, ratio 0.392`
- `miss:cases:ff_hot_20na_200ff:startup_us  predicted 44.91 us, simulated 98.23 us, ratio 0.457`
- `miss:cases:ff_hot_40na_100ff:cmp_delay_us  predicted 32.17 us, simulated 51.05 us, ratio 0.630`
- `miss:cases:ff_hot_40na_200ff:cmp_delay_us  predicted 32.17 us, simulated 51.05 us, ratio 0.630`
- `miss:cases:fs_30na_300ff:cmp_sigma_mv  predicted 6.935 mV, simulated 9.558 mV, ratio 0.726`
- `miss:cases:ss_cold_30na_300ff:sigma_mv  predicted 7.061 mV, simulated 5.621 mV, ratio 1.256`
- `miss:cases:tt_40na_500ff:cmp_delay_us  predicted 41.41 us, simulated 56.98 us, ratio 0.727`

## Verdict

PASS
