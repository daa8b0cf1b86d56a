# Mismatch

## Offset at 15 dBm on the arrayed core

The loop settles where V_A equals VSET plus the integrator op-amp's input offset, so under
mismatch its static error at 15 dBm is the offset at V_A divided by the detector's local slope
there. That slope is 16.7 mV/dB on the extracted core at -15 dBm with a centred table (16.9
mV/dB with 24 units a side, schematic). The goal is a sigma of at most 0.3 dB over the offset
bench's 100 samples at typical, including the 95% bound of that reading. A 100-sample sigma
reads up to 1.13 times its true value at that bound, so the circuit needs a true sigma of about
0.265 dB, 4.4 mV at V_A.

Every source of the budget below follows from its sensitivity and the PDK's sigma.
The DC budget bench (below) perturbs each device's draw alone at the 15 dBm operating point,
and the mismatch samples confirm it one by one. The draws that the PDK gives each sample were
read back from the sample's own deck, and the bench's sensitivities applied to them predicted
the measured offset of every sample within 0.11 mV rms. That held for 100 samples with the
arrays' mismatch off (residual 0.106 mV, largest 0.39 mV), for 60 samples with the arrays'
mismatch alone (0.104 mV) and for 100 samples of the whole circuit on the extracted core
(0.136 mV). The script that read the draws is not kept.

### Budget

| source | twelve units (cc22976) | now (ce4ee17) | 24 units, ce4ee17 | allowance for 0.3 dB |
|---|---|---|---|---|
| npn13G2 arrays | 4.26 mV | 4.26 mV | 3.01 mV | 3.2 mV |
| adder op-amp | 1.80 mV | 1.80 mV | 1.80 mV | 2.0 mV |
| integrator op-amp | 2.60 mV | 1.43 mV | 1.43 mV | 1.6 mV |
| R_f (rhigh) | 0.53 mV | 0.53 mV | 0.55 mV | 0.8 mV |
| adder resistors | 0.33 mV | 0.33 mV | 0.35 mV | 0.5 mV |
| emitter sinks | 0.27 mV | 0.27 mV | 0.27 mV | 0.5 mV |
| bias line (IBIAS mirror, PMOS line) | 0.033 mV | 0.030 mV | 0.028 mV | 0.3 mV for these six |
| VB replica and follower | 0.012 mV | 0.012 mV | 0.012 mV | |
| pedestal reference | 0.5 uV | under 0.1 uV | under 0.1 uV | |
| pedestal replica and its sink | 0.3 uV | under 0.1 uV | under 0.1 uV | |
| R_int, R_set, loop-filter switches, TXEN inverters | 0 | 0 | 0 | |
| V_APC follower, its sink and gate switches | 0 | 0 | 0 | |
| reserve for redraws and extracted blocks | | | | 1.1 mV |
| root sum of squares | 5.35 mV | 4.89 mV | 3.85 mV | 4.4 mV |
| sigma of the error at 15 dBm | 0.32 dB | 0.29 dB | 0.23 dB | 0.265 dB |

Each column is one run of the budget bench at typical, 37 CPU seconds
(`signoff sim sweeps/offset_budget.toml offset_budget --corner tt --samples 0 --schematic`).
The first column simulates the cells of commit cc22976, the second those of commit ce4ee17,
and the third commit ce4ee17 with 24 units a side in a trial copy of the core's schematic,
which is not committed. The extracted core of commit ce4ee17 gives the second column to every
printed digit, because the budget is a DC figure. The dB row converts at 16.7 mV/dB (16.9 for
24 units). The capacitors draw no DC error and are left out, and the samples, which keep
their draws, match the budget bench without them.

The arrays are the largest source. The PDK draws one area factor agauss(1, 0.1) per npn13G2
instance, and V_A moves by 104.8 mV per unit of ln(A_ref/A_rect), because G_eff n_F phi is
3.98 times 26.33 mV (a nominal run with every reference unit at Nx=1.1 read V_A 9.99 mV lower).
With n units a side the sigma is 104.8 mV times 0.1 sqrt(2/n), 4.28 mV for twelve and 3.03 mV
for 24. In the 60 samples with the arrays' mismatch alone, V_A followed 131.36 mV - 104.1 mV
ln(A_ref/A_rect) within 0.03 mV rms, sample by sample.

Within the op-amps the input pairs and mirrors are the whole share:

- Adder op-amp: XM1 and XM2 give 1.06 mV each at V_A. Of each, 0.97 mV comes from V_T
  (0.19 mV at the input, times 1 + G) and 0.40 mV from the PDK's 3 nm draw of L, which moves
  V_A by 134 mV per um at L = 3 um.
- Integrator op-amp, twelve-unit core: the 40u/1u mirror in weak inversion counted 1.5 times
  its own V_T spread at the input and gave 2.3 of the 2.6 mV. With the 10u/4u mirror it counts
  0.52 times, and the pair (0.81 mV a device, 0.38 mV of it from the draw of L) now sets the
  1.43 mV.

### No missing source

An earlier estimate left about 3.3 mV without a source, from a total near 6.4 mV (0.382 dB over
30 loop15 samples and 0.398 dB over 30 offset-bench samples on another seed) against 5.4 mV of
known sources. Two things make up that gap, and no device outside the old groups contributes:

- The integrator op-amp gives 2.60 mV, not 2.2 mV, and with it the rest of the circuit reaches
  3.24 mV, not 3.0 mV.
- The 30 seeds of the loop15 run drew their array term (4.41 mV sigma over those samples) and
  the rest (3.30 mV) with a sample correlation of +0.24, which adds 6.9 mV2. The point bench on
  the extracted core reads 6.11 mV over those seeds and 5.27 mV over seeds 1 to 100 (95%
  interval 4.63 to 6.12 mV), against 5.35 mV from the budget.

The budget's 5.35 mV is 0.33 dB at the 16.3 mV/dB of the part as it was centred then. A true
sigma of 0.33 dB reads 0.382 dB or more over 30 samples about one time in ten, and 0.398 dB
about one time in twenty.

### Levers

| change | offset at V_A | error sigma at 15 dBm | CPU |
|---|---|---|---|
| 24 npn13G2 units a side, drawn elsewhere | arrays 4.26 to 3.01 mV | 0.32 to 0.26 dB with the old integrator op-amp | offset bench 61.4 to 73.7 CPU s on the schematic core; the extraction loses the 24 ring dummies, which should pay for it (not measured) |
| integrator op-amp mirror 40u/1u to 10u/4u, XM5 320u/1u to 80u/4u | 2.60 to 1.43 mV | 0.26 to 0.23 dB with 24 units | loop15 at tt 409.4 to 409.7 CPU s (extracted core) |
| emitter sinks, not changed | 0.27 mV | under 0.005 dB | none |
| adder op-amp, not changed here | 1.80 mV | halving it would give 3.52 mV, 0.21 dB | |

The integrator op-amp's input pair stays at 40u/1u, because its gate charge is what kicks V_P
at the TXEN edge (design notes, "Set-point kick at the TXEN edge"). The mirror is off the input
nodes, and XM5 keeps eight mirror fingers at eight times their current, so the systematic
offset went from -0.104 to -0.006 mV. The op-amp's phase margin fell by about 20 deg and the
pedestal loop's by about 16 deg, and both stay above the 45 deg rows. The figures after are
from single benches with the core extracted on commit ce4ee17. Those before are from the
design notes ("Set-point kick at the TXEN edge") for the margins, from the CI run of commit
4d0a062 for the fast corner and the step, and from loop15 on commit cc22976 for the rest.

| figure | before | after |
|---|---|---|
| integrator phase margin, tt / slow / fast | 97.2 / 102.1 / 93.1 deg | 77.2 / 82.0 / 72.3 deg |
| pedestal loop phase margin, tt / slow / fast, read high by the bench's old single source at the op-amp output | 88.0 / 91.6 / 84.6 deg | 72.2 / 76.0 / 68.0 deg |
| pedestal_15dbm, tt / fast | 0.800 / 0.742 V | 0.799 / 0.740 V |
| settling at 15 dBm, tt / fast | 3.37 / 4.18 us | 3.36 / 4.18 us |
| overshoot of the 1 dB step, tt / fast | 1.96 / 5.06% | 1.92 / 5.01% |
| PA output error at 15 dBm, tt | -0.118 dB | -0.111 dB |

The sinks are left as they are, since no resize can move the total by more than 0.01 mV.
The adder op-amp is the largest source after the arrays, and the draw of its pair's length
gives 0.40 mV of each device's 1.06 mV.

### Estimate and measurement for the integrated circuit

With 24 units a side and the integrator op-amp of commit ce4ee17 the budget gives 3.85 mV,
0.23 dB at 16.9 mV/dB. A 100-sample reading near 0.23 dB has its 95% bound at 0.26 dB, inside
0.3 dB. With the mean centred, a ten-sample sigma reads above 0.4 dB about once in 800 draws,
and about 1 part in 70,000 lies outside +-1 dB. No architecture change is needed for 0.3 dB.

The offset bench measured it over 30 samples at typical, with the core as a schematic of 24
units a side in a trial copy of commit 1fcbd15 and a VSET table taken from that schematic's
own detector sweep (`signoff sim sweeps/datasheet.toml detsweep --corner tt --samples 0
--schematic`, then `signoff sim signoff/sispac.toml offset15 --corner tt --samples 30
--schematic`, about 75 CPU seconds a sample). It read a sigma of 0.201 dB (95% interval 0.160
to 0.271 dB), a mean of +0.058 dB and a worst sample of +0.510 dB, at a slope of 16.87 mV/dB. These 30 draws spread the offset
at V_A by 3.43 mV, against 3.85 mV for the population, and the budget bench's sensitivities
applied to the same draws predict 3.44 mV, within 0.08 mV rms sample by sample. That trial
core was neither drawn nor extracted.

### 100 samples on the drawn core

The core of 24 units a side was then drawn (a 6 by 8 checkerboard with no dummy HBTs) and the
VSET table taken again from its extracted sweep. `make mismatch-offset15` ran the offset bench
over the fixed-seed samples 1 to 100 at typical on the cells, benches and layout of commit
2515501, which are unchanged up to the commit that the README's results name (extracted core,
bias, op-amps, loop filter and follower as schematics). It took 978 s of wall time and 121 CPU
minutes on 8 cores, about 73 CPU seconds a sample.

| figure | value |
|---|---|
| sigma of err_db over 100 samples | 0.262 dB (95% interval 0.230 to 0.304 dB) |
| mean | +0.009 dB |
| worst sample | +0.721 dB (sample 5), lowest -0.634 dB (sample 2) |
| samples outside +-1.5 dB | 0 of 100 |
| sigma of V_A at -15 dBm | 4.01 mV |
| sigma of the integrator op-amp's input difference | 1.27 mV |
| local slope at -15 dBm | 16.07 to 16.16 mV/dB |

The 0.262 dB is 4.2 mV at V_A, against 3.85 mV from the budget, and its interval holds 0.3 dB
only up to its upper end (0.304 dB). With the mean at +0.009 dB, about 1.4 parts in 10,000 lie
outside +-1 dB (about 1 in 1,000 at the upper end of the interval).

The ten consecutive blocks of ten samples read 0.406, 0.203, 0.316, 0.191, 0.268, 0.232,
0.232, 0.265, 0.199 and 0.216 dB. The first block is the ten samples that CI draws for
offset_err_15dbm_sigma, and it reads above the row's 0.4 dB. Samples 11 to 100 read 0.243 dB.
At a true sigma of 0.262 dB ten samples read above 0.4 dB about once in 80 (chi-square with 9
degrees of freedom). In those ten samples the arrays' draw spreads the offset at V_A by 4.4 mV,
against 3.0 mV for the population and 3.15 mV over 60 other seeds, and samples 2 and 5 carry
most of the spread:

| sample | err_db | V_A at -15 dBm | integrator difference | err_db, trapezoidal steps |
|---|---|---|---|---|
| 1 | -0.386 dB | 132.55 mV | -0.19 mV | -0.389 dB |
| 2 | -0.634 dB | 133.91 mV | -2.47 mV | -0.634 dB |
| 3 | -0.255 dB | 131.58 mV | +0.84 mV | -0.259 dB |
| 4 | -0.209 dB | 127.82 mV | -2.22 mV | -0.213 dB |
| 5 | +0.721 dB | 115.82 mV | +1.49 mV | +0.712 dB |
| 6 | -0.232 dB | 128.32 mV | -2.07 mV | -0.236 dB |
| 7 | -0.364 dB | 133.08 mV | +0.69 mV | -0.367 dB |
| 8 | +0.304 dB | 122.77 mV | +1.07 mV | +0.296 dB |
| 9 | +0.061 dB | 125.11 mV | -0.63 mV | +0.054 dB |
| 10 | +0.272 dB | 122.56 mV | +0.31 mV | +0.264 dB |

The first four columns are from the gear steps of 50 ps (the 100-sample run above). The last is
the same draw in the CI run of commit 2d5af8b, whose RF benches run trapezoidal steps of at
most 60 ps with a VSET table taken again with them: each sample moved by 0.000 to -0.009 dB,
and the ten read 0.403 dB.

The row stands in signoff/pending with these figures. A failing draw is not cured by
reordering devices or changing the seed. The drawn core already holds the 48 HBTs that the
dummy ring held, so more units a side would cost about 0.67% of every carrier run each against
a CI that is over its CPU aim.

The integrator op-amp is the one lever inside the op-amps whose share each sample prints.
Scaling each sample's integrator difference by a factor k, at 16.1 mV/dB (computed from the
100 recorded samples, not simulated):

| k | sigma of samples 1 to 10 | sigma of 100 samples |
|---|---|---|
| 1 (as drawn) | 0.406 dB | 0.262 dB |
| 0.8 | 0.395 dB | 0.257 dB |
| 0.7 | 0.390 dB | 0.255 dB |
| 0.5 | 0.379 dB | 0.252 dB |

Halving the integrator op-amp's 1.43 mV needs about four times the area of its pair and its
mirror. Four times the pair's gate charge brings back the set-point kick at the TXEN edge
(design notes, "Set-point kick at the TXEN edge"), and four times the mirror's area would cost
the integrator and pedestal loops margin again, by estimate about as much as the 10u/4u mirror
did (20 and 16 deg, the pedestal's as read by the bench's old single source at the op-amp
output, which reads high). Neither was built or simulated. The gain, 0.262 to 0.252 dB, is inside the 100-sample
interval.

## Mismatch record of the circuit that CI passed

`make -k mismatch` was run once on the cells, benches and layout of commit f1095d5, the circuit
whose clean-clone CI is in the README, with the detector core extracted and the other blocks as
schematics. Its targets ran in three lanes at once on the 8 cores (`make mismatch-loop15
JOBS=3`; drift, loop23 and model with JOBS=3; corners and loop29 with JOBS=2), and the offset
bench's 100 samples are the run described above, on the same cells. Every sample is one of the
fixed seeds 1 to N at the named corner. Wall and CPU are each target's own (`times` of its shell
and children).

| run | samples | result | outside a limit | wall | CPU minutes |
|---|---|---|---|---|---|
| loop15, tt | 30 | error sigma 0.309 dB (95% interval 0.246 to 0.415 dB), mean -0.026 dB, worst +0.728 dB (sample 5); settling at most 4.84 us (sample 2), excursion at most 0.728 dB, pedestal 0.764 to 0.834 V | none | 4517 s | 198.5 |
| loop23, tt | 6 | error sigma 0.140 dB, mean -0.027 dB, worst +0.243 dB (sample 5); settling at most 1.43 us | none | 1322 s | 51.7 |
| loop29, tt | 6 | error sigma 0.062 dB, mean -0.002 dB, worst +0.115 dB (sample 5); settling at most 0.89 us | none | 2054 s | 58.3 |
| loop15, slow | 6 | error sigma 0.342 dB, worst +0.757 dB (sample 5); settling at most 3.46 us | none | 3322 s for both corners | 103.2 for both corners |
| loop15, fast | 6 | error sigma 0.615 dB, worst -1.214 dB (sample 2), mean -0.584 dB; settling 13.99 us in sample 2, the others at most 6.21 us | settling of sample 2 (13.99 us against 10 us), since its error lies outside the 1 dB band; the sigma's 0.4 dB project aim | | |
| drift, tt | 50 | 0 dBm: worst -0.037 dB (sample 21), mean -0.023 dB, sigma 0.007 dB; -15 dBm: worst +0.213 dB (sample 2), mean +0.130 dB, sigma 0.042 dB | none | 2837 s | 129.4 |
| offset bench, tt | 100 | error sigma 0.262 dB (95% interval 0.230 to 0.304 dB), mean +0.009 dB, worst +0.721 dB (sample 5) | none outside +-1.5 dB; samples 1 to 10 read 0.406 dB against the CI row's 0.4 dB | 978 s | 121.6 |
| model bench, tt | 3 | agreement 0.045 to 0.046 dB, settling difference at most +0.126 us, pedestal difference at most +3.1 mV | none | 563 s | 38.7 |

The whole record took 701 CPU minutes, 580 of them in the runs made for it, which took 93 minutes of wall time side by side. The loop15 sigma over 30 samples, 0.309 dB,
is the sigma of their first 30 offset-bench samples to the third digit, and it is above the
0.262 dB of all 100 because the first ten samples are the unlucky ten of the CI row (samples 11
to 30 read 0.259 dB). The 0.4 dB aim on the 30 samples holds. Each loop15 sample at tt lies
0.007 to 0.011 dB above its offset-bench sample:

| sample | loop15 error | loop15 settling | offset bench error |
|---|---|---|---|
| 1 | -0.377 dB | 4.01 us | -0.386 dB |
| 2 | -0.626 dB | 4.84 us | -0.634 dB |
| 3 | -0.246 dB | 3.85 us | -0.255 dB |
| 4 | -0.200 dB | 3.80 us | -0.209 dB |
| 5 | +0.728 dB | 2.59 us | +0.721 dB |
| 6 | -0.224 dB | 3.72 us | -0.232 dB |
| 7 | -0.353 dB | 3.82 us | -0.364 dB |
| 8 | +0.314 dB | 2.93 us | +0.304 dB |
| 9 | +0.070 dB | 2.88 us | +0.061 dB |
| 10 | +0.281 dB | 3.23 us | +0.272 dB |
| 11 | -0.063 dB | 3.58 us | -0.072 dB |
| 12 | +0.187 dB | 2.94 us | +0.178 dB |
| 13 | +0.144 dB | 3.30 us | +0.135 dB |
| 14 | +0.237 dB | 2.96 us | +0.229 dB |
| 15 | -0.183 dB | 3.72 us | -0.194 dB |
| 16 | -0.123 dB | 4.01 us | -0.131 dB |
| 17 | -0.100 dB | 3.30 us | -0.108 dB |
| 18 | -0.340 dB | 3.56 us | -0.348 dB |
| 19 | -0.070 dB | 3.47 us | -0.080 dB |
| 20 | +0.274 dB | 2.78 us | +0.264 dB |
| 21 | -0.341 dB | 3.83 us | -0.350 dB |
| 22 | +0.278 dB | 3.12 us | +0.267 dB |
| 23 | +0.214 dB | 2.93 us | +0.205 dB |
| 24 | -0.173 dB | 3.61 us | -0.182 dB |
| 25 | +0.289 dB | 3.06 us | +0.281 dB |
| 26 | -0.435 dB | 3.99 us | -0.444 dB |
| 27 | +0.171 dB | 2.92 us | +0.163 dB |
| 28 | -0.500 dB | 4.34 us | -0.508 dB |
| 29 | +0.175 dB | 3.09 us | +0.165 dB |
| 30 | +0.226 dB | 3.06 us | +0.215 dB |

The fast corner's sample 2 is the one miss of the record. The design notes ("15 dBm loop outside
its band at the fast corner under mismatch") give its cause: the fast corner's nominal error of
-0.324 dB and a mismatch error that grows about as T squared, 1.38 times its typical size at
85 C. The row stands in signoff/pending.

## Centring at 15 dBm

The nominal part read -0.118 dB in loop15 and -0.136 dB on the offset bench at typical (CI run
of commit 4d0a062, extracted core). The VSET table was the cause. The detector sweep held each
1 dB plateau for 0.4 us and read it over its last 0.2 us, while the detector and adder overshoot
a 1 dB step by about 1.5% near 0.55 us and come within 0.05 mV of their end value only 0.8 us
after it. The table read the curve 2.1 to 2.3 mV low at -15 dBm, 0.13 dB, and about 0.1 dB low
at 23 and 29 dBm. The integrator op-amp's systematic offset added 0.006 dB.

The sweep now holds each plateau for 0.8 us and reads its last 0.1 us. It prints each plateau's
move over that 0.1 us against the 0.1 us before, and the table generator refuses a 27 C plateau
that moved by more than 0.01 dB. The sweep reads -0.077 mV at -15 dBm (0.004 dB) and at most
0.005 dB at any level. A plateau of 1.6 us from -16 to -15 dBm settled at 129.35 mV, and the
offset bench's -15 dBm plateau reads 129.37 mV, which a table from the old sweep read as
127.22 mV. The sweep now costs 1142 CPU seconds for its three temperatures (15 us each, against
8.2 us before). It runs outside CI.

| figure, tt, extracted core, commit ce4ee17 | table of commit 4d0a062 | table from the fixed sweep |
|---|---|---|
| vset15 / vset23 / vset29 | 0.12722 / 0.38362 / 0.86069 V | 0.12940 / 0.38955 / 0.87330 V |
| offset bench error at 15 dBm | -0.130 dB | +0.002 dB |
| loop15 PA output error | -0.111 dB | +0.022 dB |
| loop23 PA output error | -0.096 dB (commit 4d0a062) | +0.020 dB |

The table from the fixed sweep is not committed, because it is taken again on the final
circuit (`make vset`). The runs were `signoff sim sweeps/datasheet.toml detsweep --corner tt
--samples 0` on commit 7c9002b, then the offset bench, loop15 and loop23 with that table on a
copy of commit 1fcbd15.

## Offset bench

The offset bench (benches/offset15.sp, measured by measure.offset) gives the loop's static
error at 15 dBm for one sample in 70 CPU seconds on the extracted core. It includes the whole
sispac cell through the same DUT lines as the loop benches (benches/lib/dut.inc), so the PDK
expands the same instances in the same order and a seed draws the same devices as in loop15.
The PA is replaced by rf_source, VAPC is loaded by 10 kohm || 20 pF, and TXEN is held low.

With TXEN low, R_int is open and the integrator op-amp is closed through the pedestal replica.
In the settled loop R_int carries no current, so the op-amp's (-) input sits at V_A and its (+)
input at VSET. The loop therefore settles where V_A equals VSET15 plus the input difference
V(-) - V(+) that the op-amp needs to hold its output, and the bench reads that difference at the
op-amp's own pins. The common mode differs (0.76 V on the pedestal reference here, 0.125 V in
the loop), and so does the output level. Over samples with integrator offsets from -4.5 to
+2.3 mV, bench and loop agree within 0.01 dB (below), so the reading is right to about 0.2 mV.

The RF level steps through 2 dB plateaus from -19 to -11 dBm. The first plateau (0.8 us) also
holds the rise from no carrier, and each later one lasts 0.5 us. V_A is averaged over the last
20 ns of each plateau (36 carrier periods). The figures are:

| figure | meaning |
|---|---|
| err_db | RF level at which V_A reaches VSET15 plus the integrator's input difference, less -15 dBm |
| miss_1p5db | 1 if err_db lies outside +-1.5 dB, else 0 |
| va_m15dbm_mv | V_A at -15 dBm |
| int_offset_mv | integrator op-amp input difference V(-) - V(+) |
| slope_mv_per_db | local slope of V_A at -15 dBm |

The level is found on a cubic through the four plateaus nearest the crossing, inside the
bracketing pair, so no fixed slope enters. The 2 dB steps keep the cubic's error below 0.02 dB
on a square-law curve, where straight lines would miss by about 0.1 dB. The measurement fails
if V_A does not rise with the level, if the target lies outside the plateaus' range, or if a
plateau that a figure reads still changes by more than 0.05 dB between its last two 20 ns
windows. Raising the largest time step from 50 to 100 ps lowered V_A by up to 1.8 mV and saved
no time, so the bench kept loop15's 50 ps. Both now run trapezoidal steps of at most 60 ps,
which read V_A within 0.22 mV of 12.5 ps steps at -15 dBm, against 0.64 to 0.78 mV for the
gear steps of 50 ps (design notes, "Integration error of the gear steps in the RF benches").

The range covers errors of +-4 dB, about 17 sigma on the 24-unit circuit, and a sample beyond
it fails instead of being extrapolated. It was -21 to -9 dBm before commit 1fcbd15. Every
crossing within +-2 dB reads the same four plateaus on both ranges, and the two benches agree
on the extracted core at typical (the nominal runs on commit ce4ee17, the ten samples on the
cells of commit cc22976):

| figure | -21 to -9 dBm | -19 to -11 dBm |
|---|---|---|
| nominal error, commit ce4ee17 | -0.1305 dB | -0.1303 dB |
| CPU of one run | 94.8 s | 70.5 s |
| sigma over samples 1 to 10 | 0.3429 dB | 0.3426 dB |
| worst of samples 1 to 10 | -0.8348 dB | -0.8342 dB |
| largest difference of one sample | | 0.0008 dB |

The old range reproduced the CI's 0.343 dB for the same ten seeds. The configuration holds the
sigma over ten samples at typical to 0.4 dB, and the worst of them to +-1.5 dB as a stretch row.
`make mismatch-offset15` runs 100 samples (mean, sigma, worst, and the share outside +-1.5 dB).

### Offset bench against loop15

Both benches were run at typical with the same ten seeds, on commit cdaf62c for loop15 and on
commit 4d21986 for the offset bench (the single-pair circuit), every block as schematic. An
operating point of the two decks of sample 3 at t = 0 gives the same voltage on all 88 nodes
inside sispac within 60 pV. All ten loop samples settled to within 0.01 dB over their last two
0.5 us windows.

| seed | loop15 error | offset bench error | integrator offset |
|---|---|---|---|
| none | -0.071 dB | -0.076 dB | -0.11 mV |
| 1 | +1.402 dB | +1.394 dB | -1.15 mV |
| 2 | +0.433 dB | +0.425 dB | -1.71 mV |
| 3 | -0.287 dB | -0.292 dB | -1.40 mV |
| 4 | -0.669 dB | -0.671 dB | +1.01 mV |
| 5 | +0.995 dB | +0.991 dB | -4.47 mV |
| 6 | +0.977 dB | +0.971 dB | -1.51 mV |
| 7 | +0.212 dB | +0.205 dB | +1.87 mV |
| 8 | +1.310 dB | +1.302 dB | +2.34 mV |
| 9 | +1.211 dB | +1.203 dB | -1.76 mV |
| 10 | -2.238 dB | -2.235 dB | -1.25 mV |

Every sample agrees within 0.01 dB.

## Budget benches

Two benches of sweeps/offset_budget.toml serve the budget, and no row reads them.

The point bench (benches/offset_point.sp, measured by measure.offset_point) is the offset
bench with the RF held at -15 dBm from the start for 1.2 us. It reads V_A and the integrator
difference in 35 CPU seconds (extracted core) and prints offset_mv, V_A less VSET15 and the
integrator difference. It fails if V_A still moves by more than 0.05 mV between its last two 50 ns
windows. It keeps the offset bench's DUT lines, so a seed draws the same devices. Over 100
samples with the arrays' mismatch off, the offset bench read V_A 0.409 mV above the point
bench with a spread of 0.014 mV (largest difference from that 0.044 mV), and the same integrator
difference within 0.001 mV. The offset bench's plateaus come from below and its -15 dBm plateau
still rises in its last 40 ns, while the point bench comes from an overshoot and is flat after
1.2 us. The offset bench's err_db follows the point bench's offset with 0.005 dB rms about a
straight line, at 0.0614 dB per mV there (16.3 mV/dB, schematic, old table).

The budget bench (measure.offset_budget, a command bench) sets every draw to its nominal value
and runs the DUT at DC with TXEN low. The rectifier units' area is raised until V_A reaches
VSET15 with no carrier, which moves the rectifier's emitter as the rectified term does at a
constant emitter current (area 2.2 at typical). The bench then alters each device's draw alone
(V_T, current factor, W and L of each MOS, sheet resistance, W and L of each resistor, area of
each HBT), reads the change of the offset at V_A, and combines the sensitivities with the PDK's
sigmas into one sigma a group. A device that belongs to no group fails the bench. It writes
each sensitivity and sigma to offset_budget.csv.

The recorded runs were made on copies of the tree kept under build/, with mm_ok=0 on the
groups whose mismatch was to be off:

| run | samples | result | CPU |
|---|---|---|---|
| offset bench, arrays' mismatch off, schematic, cells of cc22976 | 100 | err sigma 0.204 dB (95% interval 0.180 to 0.238), V_A 2.09 mV, integrator 2.45 mV, worst -0.742 dB | about 90 CPU s a sample |
| point bench, same copy | 100 | offset 3.33 mV (95% interval 2.92 to 3.87 mV) | about 35 CPU s a sample |
| point bench, arrays' mismatch alone, schematic | 60 | 4.72 mV, from draws whose ln(A_ref/A_rect) spread 0.0454 against 0.0408 expected | about 35 CPU s a sample |
| point bench, whole circuit, extracted core, cells of cc22976 | 100 | 5.27 mV (95% interval 4.63 to 6.12 mV) | about 35 CPU s a sample |
| budget bench, each column of the budget | nominal | the budget table | 37 CPU s |

The commands were `signoff sim signoff/sispac.toml offset15 --corner tt --samples 100
--schematic` and `signoff sim sweeps/offset_budget.toml offset_point --corner tt --samples N`
(with --schematic where named), run in those copies with the benches of commit 64d9810.

## Single pair

The arrays replace a single npn13G2 pair, whose mismatch the loop could not hold. On the single
pair (commit f72cb8e, extracted core, typical) loop15 read a sigma of 1.86 dB over ten samples,
with four of them outside +-1.5 dB, and the offset bench's budget (20 samples a source, commit
2702a3f, schematic) gave:

| source | V_A sigma | error sigma |
|---|---|---|
| npn13G2 pair | 15.7 mV | 0.96 dB |
| adder op-amp, 40u/1u pair | 12.3 mV | 0.73 dB |
| emitter sinks | 2.3 mV | 0.14 dB |
| VB followers, one a side | 2.2 mV | 0.14 dB |
| integrator op-amp | 2.2 mV | 0.14 dB |
| R_f | 1.2 mV | 0.07 dB |

The PDK draws the saturation current of each instance with a 10% sigma whatever its size, so
only separate units in parallel average the pair's V_BE difference. The same draw made the
drift at -15 dBm spread by 0.128 dB sigma over 50 samples of the single pair, against 0.057 dB
over ten samples of the arrays on another seed.
