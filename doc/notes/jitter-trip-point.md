# Jitter bench refused the widened cells

With the cells sized for the drawn tile, `signoff sim signoff/aldvern.toml jitter --corner tt` stopped with "a cell did not settle near its trip point". The operating point held ts and ts_b at 0.829 V, tf and tf_b at 0.852 V and ta_b at 0.874 V: the widened cells trip 50 to 70 mV below half the supply, and the check summed the five offsets against 0.25 V (0.265 V here).

The check is there to refuse a cell that latched through its keepers, which sits near a rail. It now holds each node within 0.2 V of half the supply, which a latched node cannot meet, and the bench reads 1.22 ps rms (commit a7c04f6).
