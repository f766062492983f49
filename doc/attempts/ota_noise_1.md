# OTA input noise, attempt 1: the first cut

The row ota_noise holds one OTA's input-referred white noise at 1 MHz to 27 nV/rtHz. This record is the attempt as doc/failures.md gives it.

The first cut gave 171 uVrms at tt and 193 uVrms at ff_hot (bench `noise`, code 31) against 150. Thermal noise of the pairs and the NMOS mirrors led, and flicker came from mirror units of 0.6 to 0.7 um2. See attempt 2.

Its ota_noise figure was 51 nV/rtHz (bench `ota`, schematic), as the pending list of that time recorded.
