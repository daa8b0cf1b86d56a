# Crossings

The three CI corners pair slow MOS with slow passives and HBTs at low supply and cold, and fast
with fast at high supply and hot. The specification's ranges also allow the crossings below,
which were run once outside CI with `make crossings` (sweeps/crossings.toml). Each block's
shortest bench ran once at each crossing, with the detector core extracted from its layout
and the other blocks as schematic.

| crossing | MOS | supply | temperature | resistors, capacitors, HBTs |
|---|---|---|---|---|
| fast_low | ff | 3.0 V | 85 C | bcs |
| slow_passive_bcs | ss | 3.0 V | -40 C | bcs |
| fast_passive_wcs | ff | 3.6 V | 85 C | wcs |

## Results

From the `make crossings` run of commit f72cb8e (6.5 minutes of wall time, 34.5 CPU minutes
on 8 cores). Every row met its limit at every crossing.

| row | limit | fast_low | slow_passive_bcs | fast_passive_wcs |
|---|---|---|---|---|
| PA output error at 15 dBm | +-1.5 dB | -0.38 dB | -0.24 dB | +0.01 dB |
| PA output error at 29 dBm | +-1.0 dB | -0.18 dB | -0.27 dB | +0.17 dB |
| settling at 15 dBm | 10 us (5 us stretch) | 4.44 us | 3.38 us | 3.25 us |
| settling at 29 dBm | 10 us (5 us stretch) | 0.79 us | 0.82 us | 0.92 us |
| excursion at 15 / 29 dBm | 1 dB | 0 / 0 dB | 0 / 0 dB | 0.01 / 0.17 dB |
| adder phase margin | 45 deg | 68.6 deg | 64.3 deg | 67.7 deg |
| integrator phase margin | 45 deg | 92.8 deg | 96.0 deg | 98.2 deg |
| pedestal loop phase margin, read high by the bench's old single source at the op-amp output | 45 deg | 84.8 deg | 86.4 deg | 89.2 deg |
| supply current at 29 dBm | 1.6 mA | 0.603 mA | 0.599 mA | 0.615 mA |
| peak HBT V_CE | 1.2 V | 0.75 V | 0.87 V | 0.77 V |
| drift at 0 dBm | +-0.5 dB (+-0.25 dB stretch) | -0.04 dB | -0.04 dB | -0.05 dB |
| drift at -15 dBm | +-1.5 dB | +0.09 dB | +0.08 dB | +0.17 dB |
| detector 15 dB step, 10 to 90% | 1 us | 0.14 us | 0.12 us | 0.18 us |
| pedestal, V_APC 0.5 us after TXEN | 0.70 to 0.90 V | 0.730 V | 0.729 V | 0.872 V |
| follower gate below VDD at 29 dBm | 0.2 V | 0.75 V | 0.57 V | 1.33 V |

The supply current row is typical only in CI, and the crossing run reports it at each
crossing as a record.

## What the crossings changed

The first run of `make crossings`, on commit 5999880, found the project row pedestal_15dbm at
0.902 V at fast_passive_wcs, over its 0.90 V limit, with every other row met. The pedestal
reference follows the rppd sheet, which is highest with wcs resistors at 85 C. The reference
resistor was cut from 75 to 72 kohm, which centres the pedestal over the corners and
crossings, and the run above was made after that change. CI does not run the crossings, so
this case is held by `make crossings`, which must be run again after any change to the loop
filter or the bias.
