| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB edge with Vc tuned | at least 4.85, at most 5.15 | 4.99 | MHz | tt | 4.99 | 5.007 | met on the extracted |
| input-referred offset | at most 3 | 3.82 | mV | tt, sigma of 30 samples | 3.82 | 3.82 | missed on the schematic |
| whole filter | at most 5.5 | 4.689 | mW | tt | 4.689 | 4.689 | met on the schematic |
| Vc with iref off nominal | at least 0.4, at most 1.2 | 0.8111 | V | ff_cold iref_scale=1.1 | 0.6123 | 0.8111 | met on the extracted |
