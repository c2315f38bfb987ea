# Distortion check against the transistors

Written by model/thd.py (make thd, 2026-12-24).

runs/thd.csv holds 45 points of the model, 0 of them failed.

At tt the follower's THD with the full swing at a level, on the transistors (core extracted) and on the model:

| VCM | Swing | Transistors | Model | Apart |
|---|---|---|---|---|
| 0.600 V (mid-supply, the thd bench's own) | 0.550 V | -76.5 dB | -77.0 dB | 0.5 dB |
| 0.160 V (the lowest of the nine) | 0.110 V | -79.1 dB | -79.2 dB | 0.1 dB |
