# The model against the transistors at the five corners

Written by tools/model_agreement.py from the model bench's runs of 2026-12-24 (`make model` at each corner, core extracted). A cell reads transistors / model (difference); where the bench compares nine levels only the worst difference is given.

| Figure | Row | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| UGB at mid-supply, kHz | model_ugb | 360.2 / 350 (2.82 %) | 368 / 355.6 (3.38 %) | 345.8 / 337.5 (2.4 %) | 379.8 / 367.8 (3.16 %) | 289.8 / 278.8 (3.79 %) |
| UGB, worst of nine levels | model_ugb_levels | 2.95 % | 3.52 % | 2.62 % | 3.29 % | 4.22 % |
| Phase margin, worst of nine levels | model_pm_levels | 0.774 ° | 0.892 ° | 0.939 ° | 1.13 ° | 1.07 ° |
| Input capacitance, fF | model_cin | 598 / 598 (6.42e-05 %) | 641.3 / 641.3 (7.2e-05 %) | 554.3 / 554.5 (0.0208 %) | 581.2 / 581.5 (0.0597 %) | 631.9 / 631.8 (0.0184 %) |
| Noise at 1 kHz, nV/√Hz | model_en | 554.9 / 551.5 (0.0528 dB) | 512.4 / 509.2 (0.0557 dB) | 610.7 / 607.3 (0.0489 dB) | 508 / 504.9 (0.0532 dB) | 596.4 / 592.9 (0.0511 dB) |
| Supply rejection at 1 kHz, dB | model_psrr | 64.92 / 65.15 (0.229 dB) | 65.91 / 66.05 (0.147 dB) | 64.08 / 64.4 (0.317 dB) | 66.85 / 67.01 (0.159 dB) | 64.29 / 64.48 (0.19 dB) |
| Wake time after EN, µs | model_wake | 14.22 / 14.91 (4.86 %) | 15.96 / 16.04 (0.46 %) | 15.89 / 13.55 (14.7 %) | 15.26 / 15.31 (0.344 %) | 15.85 / 13.14 (17.1 %) |
| Pin current at 0.9 V differential, nA | model_iin | 9.21 / 8.086 (1.14 ×) | 25.79 / 23.92 (1.08 ×) | 18.56 / 15.16 (1.22 ×) | 75.12 / 68.31 (1.1 ×) | 27.16 / 24.59 (1.1 ×) |
| Input bias current at 70 °C, nA | model_ib70 | 1.538 / 1.518 (1.01 ×) | 2.267 / 3.322 (1.47 ×) | 1.058 / 1.666 (1.57 ×) | 1.457 / 1.771 (1.22 ×) | 2.725 / 3.714 (1.36 ×) |
| Gain of 2 with 1 MΩ, overshoot % | model_gain2 | 15.87 / 15.77 (0.104 points) | 13.63 / 13.73 (0.0953 points) | 17.98 / 17.63 (0.353 points) | 10.75 / 10.71 (0.0432 points) | 9.38 / 9.502 (0.122 points) |
