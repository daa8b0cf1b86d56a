# Mismatch

`make mismatch` was run once on commit f72cb8e, with the detector core extracted from its
layout and every other block as schematic: drift at the typical corner with 50 fixed-seed
samples, and loop15 at the typical corner with 10. The worst, mean and sigma rows are those
of sweeps/mismatch.toml, computed by signoff over the samples. The drift run uses the bias
cell, the core and the op-amp only, which commit f72cb8e left as they were in 5999880.
Wall time was 19.5 minutes for drift and 10.8 minutes for loop15, on four cores each
(75.5 and 39.4 CPU minutes).

## Drift

| figure | nominal | mean | sigma | worst | limit |
|---|---|---|---|---|---|
| drift at 0 dBm | -0.020 dB | -0.034 dB | 0.016 dB | -0.086 dB (sample 48) | +-0.5 dB |
| drift at -15 dBm | +0.131 dB | +0.234 dB | 0.128 dB | +0.616 dB (sample 48) | +-1.5 dB |

Every sample meets the specification's limits. All 50 samples at 0 dBm lie within the
+-0.25 dB stretch limit. At -15 dBm one sample of 50 lies outside +-0.5 dB. The spread at
-15 dBm comes from the npn13G2 pair. The kit draws the saturation current of each instance
with a 10% sigma, whatever its size, so the pair's V_BE difference moves by about 3.5 mV
(sigma) and carries a PTAT part, which the 19 mV/dB slope at -15 dBm reads as drift.

## Loop at 15 dBm

| figure | nominal | mean | sigma | worst | limit |
|---|---|---|---|---|---|
| PA output error | +0.005 dB | -0.62 dB | 1.86 dB | -3.54 dB (sample 10) | +-1.5 dB |
| settling from TXEN | 3.49 us | 8.47 us | 5.83 us | 13.99 us (5 samples) | 10 us |
| excursion above target | 0.005 dB | 0.42 dB | 0.62 dB | 1.84 dB (sample 7) | 1 dB |
| pedestal, V_APC 0.5 us after TXEN | 0.798 V | 0.801 V | 0.019 V | 0.832 V (sample 7) | 0.70 to 0.90 V |

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| error (dB) | -0.02 | -2.65 | +0.88 | +0.76 | +0.74 | -0.01 | +1.84 | -2.87 | -1.33 | -3.54 |

Four of the ten samples miss the +-1.5 dB limit of the 15 dBm row, and five never enter the
1 dB band within the 15 us run (13.99 us is the end of the run, a lower bound). The
specification holds this row with nominal devices and no trim, which the loop meets at every
corner, so this is not a miss of a binding row. It is a weakness of the design as built, and
it stands in signoff/pending.

The cause is the offset at V_A. At 15 dBm the loop holds V_A at 0.125 V, only about 76 mV
above the adder's zero-input output G phi ln N, and the detector is square-law there, so
1 dB is about 19 mV and an offset of -30 mV costs more than 2 dB. A DC bench of the core,
bias and adder with 20 mismatch samples at typical (schematic, commit bfdb7c6, not kept) gave
these sigmas:

| source | sigma | at V_A |
|---|---|---|
| V_DET - V_REF (HBT pair, emitter sinks, VB followers) | 3.2 mV | about 13 mV (times G) |
| adder op-amp input offset | 1.8 mV | about 9 mV (times 1 + G) |
| integrator op-amp input offset | 2.6 mV | 2.6 mV (V_A follows VSET plus it) |
| V_A of the adder in all | | 15 mV |

Of the first line, the V_BE difference of the pair alone is 3.5 mV and the two VB followers
differ by 1.1 mV.

The HBT pair dominates. Since the kit's spread does not shrink with emitter area, only
separate unit devices in parallel average it. Two changes were tried on the same DC bench
(schematic, 20 samples, not kept): four unit npn13G2s on each side took the pair's V_BE
difference from 3.5 to 2.0 mV, and the op-amp's input pair and mirror at four times their
area (80/2 um) took both op-amp offsets to 1.1 mV. Together they brought V_A from 15 to
11 mV only, because the two VB followers (1.1 mV) and the emitter sinks then dominate
V_DET - V_REF. A further cut needs the followers and sinks enlarged as well, and the core
drawn again. None of these changes is made yet.
