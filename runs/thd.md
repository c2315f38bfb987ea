# Distortion check against the transistors

Written by model/thd.py (make thd, 2026-12-24).

runs/thd.csv holds 45 points of the model, 0 of them failed.

At tt, VCM = VDD/2 with the full-range swing, the follower's THD is -76.5 dB on the transistors (the thd bench, core extracted) and -75.7 dB on the model, 0.8 dB apart.
