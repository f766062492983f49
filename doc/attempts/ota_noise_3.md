# OTA input noise, attempt 3: input pair at W/L 16

The row ota_noise holds one OTA's input-referred white noise at 1 MHz to 27 nV/rtHz. This record is the attempt as doc/failures.md gives it.

At ff_hot the pair gives 59% of the OTA's input noise power at 1 MHz, the NMOS mirrors with their resistors 22% and the PMOS mirror units 19% (`.noise` of the `ota` bench, split by device). The pair was made W 22.6 / L 1.41, which keeps its gate area and doubles W/L, so gm per uA rises by 15%. On the `ota` bench a W/L 12 pair (W 20 / L 1.67) gave 28.0 nV/rtHz at ff_hot and a W/L 20 pair 26.3. The W/L 16 pair meets the noise limit and leaves LP THD as it was, but the loop's gm rises with it. At ff_hot the trim search then runs out of codes, because code 0 already gives 1.00 MHz at 27 C and 1.8 V, and `trim` ends without a code. The attempt was not adopted. Closing the noise this way needs the f0 DAC law or C1 and C2 to follow the higher gm.

| Bench, schematic | Corner | Today | Attempt 3 |
|---|---|---|---|
| `ota` vn_nv (nV/rtHz) | ff_hot | 30.4 | 26.7 |
| `ota` vn_nv | ff_hot_lowv | 30.7 | 27.0 |
| `ota` vn_nv | tt | 25.8 | 22.7 |
| `ota` gm_us | ff_hot | 127 | 147 |
| `ota` phase_deg | ff_hot | 1.10 | 1.10 |
| `ota` rout1_mohm | ss_lowrc | 1.38 | 1.37 |
| `ota` hd3_dbc | ss_cold | -36.5 | -33.8 |
| `thd` thd_dbc | ss_cold | -39.96 | -40.13 |
| `trim` code | ff_hot | 5 | none, code 0 at 1.00 MHz |
