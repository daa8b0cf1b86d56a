# Mismatch

## Arrayed core, loop at 15 dBm

`make mismatch-loop15` was run on commit 4d0a062 (twelve npn13G2 units a side, one VB
follower, the adder op-amp with its large input pair and feedback lead, extracted core, every
other block as schematic), 30 fixed-seed samples at typical, 221 CPU minutes on five ngspice
runs at a time.

| figure | nominal | mean | sigma | worst | limit |
|---|---|---|---|---|---|
| PA output error | -0.118 dB | -0.153 dB | 0.382 dB | -0.891 dB (sample 25) | +-1.5 dB |
| settling from TXEN | 3.37 us | 3.52 us | 0.84 us | 5.87 us (sample 25) | 10 us |
| excursion above target | 0 dB | 0.089 dB | 0.139 dB | 0.481 dB (sample 12) | 1 dB |
| pedestal, V_APC 0.5 us after TXEN | 0.800 V | 0.806 V | 0.016 V | 0.834 V (sample 9) | 0.70 to 0.90 V |

No sample lies outside +-1.5 dB, and the sigma meets the 0.4 dB goal. The per-sample errors
are in build/mismatch/loop15/spec/values.csv of that run, which is not kept, and are not listed
here. The offset bench read sigma 0.343 dB over its ten CI samples on commit 6fdd593. The
100-sample offset bench run, loop23 and loop29 with 6 samples, loop15 at the slow and fast
corners, the model bench with 3 samples and drift with 50 samples were not run on this
circuit. The sections below describe the single-pair core.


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

## Offset bench at 15 dBm

A loop15 run costs about 3.4 CPU minutes a sample, too much for CI over many samples. The
offset bench (benches/offset15.sp, measured by measure.offset) gives the loop's static error at
15 dBm in about 45 CPU seconds a sample (3.1 us of carrier), from the same devices. It includes
the whole sispac cell through the same DUT lines as the loop benches (benches/lib/dut.inc), so
the kit expands the same instances in the same order and a seed draws the same devices as in
loop15. The PA is
replaced by rf_source, VAPC is loaded by 10 kohm || 20 pF, and TXEN is held low.

With TXEN low, R_int is open and the integrator op-amp is closed through the pedestal replica.
In the settled loop R_int carries no current, so the op-amp's (-) input sits at V_A and its (+)
input at VSET. The loop therefore settles where V_A equals VSET15 plus the input difference
V(-) - V(+) that the op-amp needs to hold its output, and the bench reads that difference at the
op-amp's own pins. The common mode differs (0.76 V on the pedestal reference here, 0.125 V in the
loop), and so does the output level. The comparison below bounds the effect: over samples with
integrator offsets from -4.5 to +2.3 mV (up to 0.28 dB), bench and loop agree within 0.01 dB,
so the reading is right to about 0.2 mV.

The RF level steps through 2 dB plateaus from -21 to -9 dBm. The first plateau (0.8 us) also holds
the rise from no carrier, and the plateaus shorten from 0.5 us at -19 dBm to 0.3 us at -9 dBm,
because the adder settles slowest near its lowest output. V_A is averaged over the last 20 ns of
each plateau (36 carrier periods). The figures are:

| figure | meaning |
|---|---|
| err_db | RF level at which V_A reaches VSET15 plus the integrator's input difference, less -15 dBm |
| miss_1p5db | 1 if err_db lies outside +-1.5 dB, else 0 |
| va_m15dbm_mv | V_A at -15 dBm |
| int_offset_mv | integrator op-amp input difference V(-) - V(+) |
| slope_mv_per_db | local slope of V_A at -15 dBm |

The level is found on a cubic through the four plateaus nearest the crossing, inside the
bracketing pair, so no fixed slope enters. The measurement fails if V_A does not rise with the
level, if the target lies outside the plateaus' range, or if a plateau that a figure reads
still changes by more than 0.05 dB between its last two 20 ns windows. The plateaus were checked
against a nominal run with 0.5 us plateaus in 1 dB steps, whose end values they match within
0.21 mV (about 0.01 dB). Where the adder is slowest, in samples with V_A far below nominal,
the last two windows still differed by up to 0.032 dB on an earlier cut with 0.3 us plateaus,
and those samples still matched loop15 within 0.01 dB. The 2 dB steps keep the cubic's error
below 0.02 dB on a square-law curve, where straight lines would miss by about 0.1 dB. Raising the
largest time step from 50 to 100 ps lowered V_A by up to 1.8 mV and saved no time, so the bench
keeps loop15's 50 ps.

The range covers errors of +-6 dB, about 5 sigma on today's circuit. A sample beyond it fails
instead of being extrapolated.

The configuration holds the sigma over ten samples at typical to 0.4 dB, and the worst of them
to +-1.5 dB as a stretch row. Both rows are sample rows, and `signoff sim` ran the ten samples
alone with no nominal run, about 7 CPU minutes. We expect a whole `signoff run` to add no corner
runs for this bench, which has not been checked with a full run. `make mismatch-offset15` runs
100 samples (mean, sigma, worst, and the share outside +-1.5 dB as the mean of miss_1p5db),
about 75 CPU minutes. It has not been run yet.

## Offset bench against loop15

Both benches were run at typical with the same ten seeds, on commit cdaf62c for loop15 and on
commit 4d21986 for the offset bench (the same circuit), every block as schematic:

```
signoff sim sweeps/mismatch.toml loop15 --corner tt --samples 10 -j 3 --schematic --out build/check/loop15
signoff sim signoff/sispac.toml offset15 --corner tt --samples 10 --schematic -j 2 --out build/check/rows
signoff sim signoff/sispac.toml offset15 --corner tt --samples 0 --schematic -j 1 --out build/check/nominal
```

Each sample's run folder holds `.option seed=k` in both decks, with the same sispac subcircuit and
cell netlists. An operating point of the two decks of sample 3 at t = 0, where neither has a
carrier yet, gives the same voltage on all 88 nodes inside sispac within 60 pV, while samples 3
and 4 differ by up to 51 mV. The same check on loop15 with the restructured harness also agrees
within 20 pV.

A sample counts as settled when the PA output over the last two 0.5 us windows of the loop run
changes by less than 0.01 dB. All ten settled. Samples 1, 8, 9 and 10 end outside the 1 dB band,
so measure.loop reports their settling time as the end of the run, but their outputs are static.

| seed | loop15 error | offset bench error | difference | integrator offset | settled |
|---|---|---|---|---|---|
| none (nominal) | -0.071 dB | -0.076 dB | -0.005 dB | -0.11 mV | yes |
| 1 | +1.402 dB | +1.394 dB | -0.009 dB | -1.15 mV | yes |
| 2 | +0.433 dB | +0.425 dB | -0.008 dB | -1.71 mV | yes |
| 3 | -0.287 dB | -0.292 dB | -0.005 dB | -1.40 mV | yes |
| 4 | -0.669 dB | -0.671 dB | -0.003 dB | +1.01 mV | yes |
| 5 | +0.995 dB | +0.991 dB | -0.004 dB | -4.47 mV | yes |
| 6 | +0.977 dB | +0.971 dB | -0.006 dB | -1.51 mV | yes |
| 7 | +0.212 dB | +0.205 dB | -0.007 dB | +1.87 mV | yes |
| 8 | +1.310 dB | +1.302 dB | -0.009 dB | +2.34 mV | yes |
| 9 | +1.211 dB | +1.203 dB | -0.008 dB | -1.76 mV | yes |
| 10 | -2.238 dB | -2.235 dB | +0.003 dB | -1.25 mV | yes |

Every sample agrees within 0.01 dB, against the 0.2 dB required, so the bench was not changed
for agreement. The sample number is the seed. Over the ten samples the offset bench gives a
sigma of 1.14 dB and a worst sample of -2.24 dB (sample 10), as does loop15. The loop errors
here differ from those of the first table, which simulated the extracted core.

## Offset budget at 15 dBm

Each source was run alone on the offset bench, with mm_ok=0 on every other kit resistor and
transistor, 20 samples a source at typical, schematic, on patched copies of commit 2702a3f kept
outside the repository (`signoff sim signoff/sispac.toml offset15 --corner tt --samples 20
--schematic`). That cut of the bench had plateaus up to 0.1 us shorter below -11 dBm, and its
plateaus were read with the settling check off. The capacitors kept their mismatch, which has
no DC effect. Turning instances off changes the draws of the others, because the kit then skips
their random draw, so these runs are independent samples of each source and not the devices of
the full run. The shares are therefore taken from the sigmas, which do not depend on which
draws they hold. The V_A column is the sigma of V_A at -15 dBm, and for the integrator op-amp
the sigma of its input difference. The measured slope at 15 dBm is 16.3 mV/dB at nominal and
16.0 to 16.3 mV/dB over the ten samples of the comparison.

| source | V_A sigma | error sigma | share of variance |
|---|---|---|---|
| npn13G2 pair | 15.7 mV | 0.96 dB | 60% |
| adder op-amp | 12.3 mV | 0.73 dB | 36% |
| emitter sinks | 2.3 mV | 0.14 dB | 1.3% |
| VB followers | 2.2 mV | 0.14 dB | 1.2% |
| integrator op-amp | 2.2 mV | 0.14 dB | 1.2% |
| R_f (rhigh) | 1.2 mV | 0.07 dB | 0.3% |
| adder resistors | 0.2 mV | 0.01 dB | under 0.1% |
| root sum of squares | 20.4 mV | 1.23 dB | |

The root sum of squares, 1.23 dB, agrees with the 1.14 dB sigma of the ten full samples within the
spread of a ten-sample sigma. The adder op-amp carries more than the 9 mV (1.8 mV times 1 + G)
that the DC bench found at zero RF, where the adder sits near its output floor. The offset
bench's figures replace those of the DC bench above.

A goal of 0.4 dB sigma is 6.5 mV at V_A, and the table converts at 16.3 mV/dB. The planned values scale today's figures by the redesign
under way: twelve separate units a side for the pair, one VB follower for both arrays (its offset
is then common to both sides), two parallel rhigh units a side for R_f, and the emitter sinks and
the op-amps' input pair and mirror at four times their area, taken here to halve their share.

| source | today | planned | allowance |
|---|---|---|---|
| npn13G2 pair | 15.7 mV | 4.5 mV | 4.5 mV |
| adder op-amp | 12.3 mV | 6.2 mV | 3.8 mV |
| emitter sinks | 2.3 mV | 1.2 mV | 1.2 mV |
| VB followers | 2.2 mV | about 0 | 0.5 mV |
| integrator op-amp | 2.2 mV | 1.1 mV | 1.1 mV |
| R_f (rhigh) | 1.2 mV | 0.8 mV | 0.8 mV |
| adder resistors | 0.2 mV | 0.2 mV | 0.3 mV |
| root sum of squares | 20.4 mV (1.25 dB) | 7.9 mV (0.49 dB) | 6.2 mV (0.38 dB) |

The planned circuit misses the goal by the adder op-amp. Its offset must fall to about 3.8 mV at
V_A, about 0.75 mV at its input, a third of today's, which needs about ten times the area of the
input pair and mirror if they carry the whole offset.
