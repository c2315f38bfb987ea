# Characterisation at the five corners

Written by tools/characterise.py from the `make datasheet` runs of 2026-12-24 (core extracted). Each figure is what the bench's post script printed at that corner.

| Bench | Figure | Unit | tt | ss | ff | sf | fs | Least | Greatest |
|---|---|---|---|---|---|---|---|---|---|
| cin | Input capacitance, INP, both pins driven (cinp_ff) | fF | 596.3 | 639.7 | 552.6 | 579.8 | 630.2 | 552.6 | 639.7 |
| cin | Input capacitance, INN, both pins driven (cinn_ff) | fF | 598 | 641.3 | 554.3 | 581.2 | 631.9 | 554.3 | 641.3 |
| cin | Input capacitance, INP against INN (diff_pct) | % | 0.2851 | 0.2488 | 0.3058 | 0.2437 | 0.2728 | 0.2437 | 0.3058 |
| noise | Input-referred noise density, 1 kHz (en_1k_nv) | nV/√Hz | 554.9 | 512.4 | 610.7 | 508 | 596.4 | 508 | 610.7 |
| noise | Input-referred noise density, 10 kHz (en_10k_nv) | nV/√Hz | 371.2 | 332.7 | 424.6 | 330.1 | 415.3 | 330.1 | 424.6 |
| noise | Input-referred noise, 10 Hz to 100 kHz (en_int_uv) | µV rms | 117.9 | 105.4 | 135.6 | 104.2 | 133.7 | 104.2 | 135.6 |
| noise | res_high_po noise against 4kTR (res_noise_ratio) |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| psrr | Supply rejection, 100 Hz (psrr_100_db) | dB | 71.08 | 80.56 | 68.26 | 75.34 | 78.83 | 68.26 | 80.56 |
| psrr | Supply rejection, 1 kHz (psrr_1k_db) | dB | 64.92 | 65.91 | 64.08 | 66.85 | 64.29 | 64.08 | 66.85 |
| psrr | Supply rejection, 10 kHz (psrr_10k_db) | dB | 46.13 | 46.05 | 46.18 | 47.48 | 44.45 | 44.45 | 47.48 |
| psrr | Supply rejection, 100 kHz (psrr_100k_db) | dB | 21.41 | 22.9 | 19.24 | 23.56 | 17.5 | 17.5 | 23.56 |
| cmrr | Offset at mid-supply, no mismatch (vos_mid_mv) | mV | 1.064 | 0.9926 | 1.157 | 0.9146 | 1.28 | 0.9146 | 1.28 |
| cmrr | Offset change over the input range (vos_ptp_mv) | mV | 0.1562 | 0.1631 | 0.1876 | 0.1863 | 1.165 | 0.1562 | 1.165 |
| cmrr | Common-mode rejection, dc, over the input range (cmrr_dc_db) | dB | 76.95 | 75.75 | 76.12 | 74.6 | 58.67 | 58.67 | 76.95 |
| cmrr | Common-mode rejection, 1 kHz, mid-supply (cmrr_1k_db) | dB | 76.37 | 75.57 | 80.71 | 74.2 | 71.9 | 71.9 | 80.71 |
| cmrr | Common-mode rejection, 1 kHz, least of nine levels (cmrr_1k_min_db) | dB | 71.16 | 68.97 | 54.99 | 69.09 | 43.13 | 43.13 | 71.16 |
| slew | Slew rate, rising (sr_rise_v_us) | V/µs | 0.2155 | 0.209 | 0.2234 | 0.2109 | 0.2118 | 0.209 | 0.2234 |
| slew | Slew rate, falling (sr_fall_v_us) | V/µs | 0.433 | 0.3784 | 0.4917 | 0.3829 | 0.3469 | 0.3469 | 0.4917 |
| slew | Large step overshoot, rising (overshoot_rise_pct) | % | 8.81 | 10.17 | 7.482 | 10.14 | 9.522 | 7.482 | 10.17 |
| slew | Large step overshoot, falling (overshoot_fall_pct) | % | 0.7919 | 0.9751 | 0.6337 | 0.8741 | 0.3459 | 0.3459 | 0.9751 |
| slew | Large step settling to 1 %, rising (settle_rise_1pct_us) | µs | 8.34 | 8.204 | 8.37 | 7.874 | 8.391 | 7.874 | 8.391 |
| slew | Large step settling to 1 %, falling (settle_fall_1pct_us) | µs | 2.531 | 2.519 | 2.649 | 2.47 | 3.442 | 2.47 | 3.442 |
| slew | Large step settling to 0.1 %, rising (settle_rise_0p1pct_us) | µs | 10.89 | 11.06 | 10.67 | 10.58 | 11.55 | 10.58 | 11.55 |
| slew | Large step settling to 0.1 %, falling (settle_fall_0p1pct_us) | µs | 5.424 | 5.496 | 5.611 | 5.227 | 7.066 | 5.227 | 7.066 |
| cload | Largest load for 45° at nine levels, with 1 MΩ (cload_max_pf) | pF | 22.59 | 29.06 | 17.19 | 30.48 | 28.58 | 17.19 | 30.48 |
| gain2 | Gain of 2, 1 MΩ, overshoot (overshoot_1meg_pct) | % | 15.87 | 13.63 | 17.98 | 10.75 | 9.38 | 9.38 | 17.98 |
| gain2 | Gain of 2, 1 MΩ, settling to 1 % (settle_1meg_us) | µs | 3.672 | 3.782 | 5.074 | 3.742 | 4.77 | 3.672 | 5.074 |
| gain2 | Gain of 2, 10 MΩ, overshoot (overshoot_10meg_pct) | % | 144.4 | 145.2 | 141.3 | 134.9 | 122.7 | 122.7 | 145.2 |
| gain2 | Gain of 2, 10 MΩ, settling to 1 % (settle_10meg_us) | µs | 50.31 | 51.58 | 53.54 | 44.14 | 47.02 | 44.14 | 53.54 |
| gain2 | Gain of 2, 10 MΩ, settled in its window (1 yes) (settled_10meg) |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| gain2 | Gain of 2, 10 MΩ with Cf, overshoot (overshoot_10meg_cf_pct) | % | 1.787 | 3.984 | 1.481e-06 | 0.1174 | 3.261 | 1.481e-06 | 3.984 |
| gain2 | Gain of 2, 10 MΩ with Cf, settling to 1 % (settle_10meg_cf_us) | µs | 4.566 | 9.779 | 8.885 | 2.741 | 9.269 | 2.741 | 9.779 |
| gain2 | Gain of 2, Cf across Rf (cf_ff) | fF | 600 | 600 | 600 | 600 | 600 | 600 | 600 |
| gain2 | Gain of 2, largest Rf = Rg for 10 % overshoot (rmax_kohm) | kΩ | 734.5 | 842.9 | 619.7 | 965.1 | 1044 | 619.7 | 1044 |
