# Crossings

The locked corners pair slow devices with cold, low supply and high passives, and fast devices with hot, high supply and low passives. Each block's shortest bench was also run once at the crossings that the specification's ranges allow (supply 1.7 to 1.9 V, -20 to 85 C), outside the sign-off run. The crossing corners are defined in `benches/crossings.toml`, which includes the sign-off configuration and adds these corners. The OTA and DAC tables come from the commit "Crossings recorded"; `pixel_tb` and `column` were run again with `signoff sim` after the pixel mirror's units changed (commit "Pixel mirror units at W=64 L=0.5 against the INL bow"), and both are schematic with the DAC array extracted where it appears.

| crossing | process | VDD (V) | temp (C) | resistors and capacitors |
|---|---|---|---|---|
| ff_low_hot | ff | 1.7 | 85 | low |
| ff_low_cold | ff | 1.7 | -20 | low |
| ss_high_hot | ss | 1.9 | 85 | high |
| ff_hot_rc_high | ff | 1.9 | 85 | high |
| ss_cold_rc_low | ss | 1.7 | -20 | low |

Every run is `signoff sim benches/crossings.toml BENCH --corner C` (or `make block DECK=BENCH CORNER=C CONFIG=benches/crossings.toml`), on the commit "Pulser off gates parked on the diode leg", with the DAC array as its extraction and every other block as its schematic. The locked corners are given beside them from `signoff sim signoff/holsi.toml` on the same tree. The OTA decks were run on the commit before it, which leaves `spice/ota.spice` and `spice/cascode.spice` unchanged.

## Output regulation (ota_tb, ota_step, ota_startup)

| corner | worst phase margin (deg) | lowest DC loop gain (dB) | lowest unity gain (kHz) | lowest VG (V) | column settling after 256 to 2 uA (us) | start-up to 1 mV on X (us) |
|---|---|---|---|---|---|---|
| tt | 79.4 | 70.2 | 208 | 0.62 | 2.28 | 5.35 |
| ss_cold | 80.4 | 67.2 | 199 | 0.35 | 2.21 | 5.67 |
| ff_hot | 78.3 | 66.2 | 206 | 0.91 | 2.38 | 5.26 |
| ff_low_hot | 78.4 | 66.4 | 188 | 0.70 | 2.43 | 5.49 |
| ff_low_cold | 77.9 | 69.9 | 265 | 0.53 | 1.88 | 4.44 |
| ss_high_hot | 80.6 | 70.3 | 161 | 0.73 | 2.79 | 6.57 |
| ff_hot_rc_high | 80.2 | 66.2 | 164 | 0.91 | 2.81 | 6.39 |
| ss_cold_rc_low | 78.5 | 67.2 | 251 | 0.35 | 1.87 | 4.70 |

The loop keeps at least 77.9 deg everywhere. High capacitors slow it (the 5 pF Miller MIM), which moves the unity gain down to 161 kHz and the column settling up to 2.8 us at ss_high_hot.

## Reference and array (dac_tb)

| corner | full scale, trim 16, high gain (uA) | low over high gain | VDD less VXREF (V) | M1 margin (V) | M2 margin, X at VXREF (V) | M3 drop (mV) | unit sigma, 40 units (%) |
|---|---|---|---|---|---|---|---|
| ff_low_hot | 255.39 | 0.5003 | 0.673 | 0.096 | 0.160 | 20.3 | 0.52 |
| ff_low_cold | 255.30 | 0.5002 | 0.530 | 0.075 | 0.108 | 18.5 | 0.61 |
| ss_high_hot | 255.42 | 0.5003 | 0.669 | 0.092 | 0.166 | 8.4 | 0.52 |
| ff_hot_rc_high | 255.71 | 0.5003 | 0.680 | 0.100 | 0.175 | 7.0 | 0.53 |
| ss_cold_rc_low | 255.02 | 0.5003 | 0.518 | 0.067 | 0.094 | 24.6 | 0.60 |

Every unit device stays in saturation. The narrowest margin is M1 at ss_cold_rc_low (67 mV), where VXREF sits only 0.52 V under VDD.

## Pixel (pixel_tb)

The pixel as it stands: the pulser gated by SEL with its mirror pair at W=128 L=1, and the mirror's W=64 L=0.5 units (`signoff sim` of `pixel_tb` on `signoff/holsi.toml` and `benches/crossings.toml`, schematic, on the commit "Controller, error model, deselected pixel held off, datasheet").

| corner | ratio error at 0.42 uA (%) | at 1 uA (%) | at 25.6 uA (%) | at 29.6 uA (%) | leak of the off switch at 0.42 uA (ppm) | FE at full scale (V) |
|---|---|---|---|---|---|---|
| tt | +1.61 | +1.41 | +0.31 | +0.28 | 172 | 0.59 |
| ss_cold | +1.02 | +0.84 | -0.25 | -0.30 | 26 | 0.63 |
| ff_hot | -3.16 | -0.48 | +0.80 | +0.79 | 57,583 | 0.54 |
| ff_low_hot | -3.54 | -0.84 | +0.43 | +0.40 | 58,600 | 0.54 |
| ff_low_cold | +0.91 | +0.77 | -0.08 | -0.11 | 29 | 0.60 |
| ss_high_hot | +2.98 | +2.63 | +1.00 | +0.97 | 1,617 | 0.57 |
| ff_hot_rc_high | -3.16 | -0.48 | +0.80 | +0.79 | 57,583 | 0.54 |
| ss_cold_rc_low | +1.02 | +0.84 | -0.25 | -0.30 | 26 | 0.63 |

The wider pulser pair moves every ratio up by about 0.2 to 0.3 % at full scale, which the trim takes up, and lets a little more current leak through the off DUMPP side at 0.42 uA on the fast, hot corners (-3.2 to -3.5 % against -2.0 to -2.4 %). That is 0.03 LSB in low gain. The gate on SEL leaves the selected pixel's ratios unchanged to four digits. No row is missed at the crossings.

The two tables below are the earlier pulser (pair at W=64 L=2, no SEL gate), first with the mirror's W=64 L=0.5 units and then with the W=16 L=1 units.

| corner | ratio error at 0.42 uA (%) | at 1 uA (%) | at 25.6 uA (%) | at 29.6 uA (%) | leak of the off switch at 0.42 uA (ppm) | FE at full scale (V) |
|---|---|---|---|---|---|---|
| tt | +1.42 | +1.21 | +0.04 | -0.00 | 125 | 0.59 |
| ss_cold | +0.83 | +0.65 | -0.52 | -0.58 | 26 | 0.63 |
| ff_hot | -2.01 | -0.01 | +0.52 | +0.49 | 42,810 | 0.54 |
| ff_low_hot | -2.37 | -0.35 | +0.13 | +0.09 | 43,662 | 0.54 |
| ff_low_cold | +0.73 | +0.59 | -0.29 | -0.33 | 37 | 0.60 |
| ss_high_hot | +2.77 | +2.39 | +0.60 | +0.55 | 1,148 | 0.57 |
| ff_hot_rc_high | -2.01 | -0.01 | +0.52 | +0.49 | 42,810 | 0.54 |
| ss_cold_rc_low | +0.83 | +0.65 | -0.52 | -0.58 | 26 | 0.63 |

With W=16 L=1 units:

| corner | ratio error at 0.42 uA (%) | at 1 uA (%) | at 25.6 uA (%) | at 29.6 uA (%) | leak of the off switch at 0.42 uA (ppm) | FE at full scale (V) |
|---|---|---|---|---|---|---|
| tt | +0.48 | +0.42 | -0.06 | -0.09 | 127 | 0.59 |
| ss_cold | +0.30 | +0.23 | -0.36 | -0.41 | 27 | 0.63 |
| ff_hot | -3.54 | -1.30 | +0.17 | +0.16 | 43,800 | 0.54 |
| ff_low_hot | -3.72 | -1.46 | -0.03 | -0.06 | 44,600 | 0.53 |
| ff_low_cold | +0.33 | +0.25 | -0.22 | -0.25 | 24 | 0.60 |
| ss_high_hot | +0.61 | +0.58 | +0.18 | +0.15 | 1,160 | 0.57 |
| ff_hot_rc_high | -3.54 | -1.30 | +0.17 | +0.16 | 43,800 | 0.54 |
| ss_cold_rc_low | +0.30 | +0.23 | -0.36 | -0.41 | 27 | 0.63 |

The pixel misses no row at the crossings. The shorter units move the ratio by up to 3.3 % between 0.42 uA and full scale (ss_high_hot), against 0.5 % before, which adds about 0.1 LSB of bow on nominal devices and is part of what rows inl and dnl judge. Fast devices when hot show a weakness of the new pulser. Its off switch now has its gate parked on A, near VSG = 0, so at 85 C on the ff process about 1.8 nA leaves the pulser through the off side: the code-0 current in low gain (0.042 uA) reads 2.0 to 2.4 % low (3.5 to 3.7 % with the old units), and the same 1.8 nA flows into FE while INJ is low. In LSB this is 0.02 to 0.04, far inside rows function, dnl and inl, so it is kept as a finding in the review table (row L2) and not as a row.

## Column (column)

| crossing | lsb_last_vs_first (%) | ground drop (mV) | idle leakage (nA) | M2 margin (V) | M3 drop (mV) | MC margin (V) | pixel cascode margin (V) |
|---|---|---|---|---|---|---|---|
| ff_low_hot | -0.021 | 10.0 | 2.64 | 0.167 | 20.1 | 0.239 | 0.438 |
| ff_low_cold | -0.014 | 7.0 | 0.04 | 0.115 | 18.5 | 0.377 | 0.316 |
| ss_high_hot | -0.038 | 14.9 | 3.80 | 0.172 | 7.7 | 0.421 | 0.623 |
| ff_hot_rc_high | -0.026 | 14.9 | 2.65 | 0.183 | 6.5 | 0.428 | 0.630 |
| ss_cold_rc_low | -0.020 | 7.0 | 0.04 | 0.100 | 24.6 | 0.357 | 0.309 |

These runs have the mirror's W=64 L=0.5 units. Row lsb_last_vs_first holds at every crossing (limit 1 %). The MC margin is narrowest at ff_low_hot (0.24 V; 0.14 V with the W=16 L=1 units, whose input sat higher and so held COL higher): VXREF tracks M2's saturation edge and sits 0.67 V under a 1.7 V supply, which leaves X at 1.03 V. Nothing stopped working and no row was missed, so no crossing is kept as a row of its own.

Not run at the crossings: `refgen_tb` (its currents and bias levels are covered by `dac_tb`, which runs refgen with the array), `pixel_step_tb`, and the whole-circuit benches other than `column`.
