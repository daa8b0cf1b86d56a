# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic. Unless an entry names another run, they come from runs of single benches (under
`signoff sim` at one corner, or under ngspice alone) made while the cells were sized, before
commit 1e36e4d, and those runs are not kept.

## Loop transient too slow for CI

The first loop23 run at typical had not finished after 15 minutes (1.5 us took 167 s, 3.1 ms a
time point). The cause was about 100 PSP instances, most of them repeated unit current sources,
evaluated at every 28 ps step with reltol 1e-4. We merged unit copies into one device of the
same finger width (op-amp current sources, follower, sinks), made the loop-filter switches
NMOS alone, and run every RF bench at reltol 1e-3 with a 50 ps step limit. A detector sweep
from -16 to 0 dBm at typical with these settings lies within 4 mV of a sweep at 25 ps and
reltol 1e-4 (about 0.05 dB). A loop run now takes about 6 to 10 CPU minutes.

## Sign-off run over the CPU budget

The first whole sign-off run, made of the tree before commit 1e36e4d, took 172 CPU minutes on 8 cores (22 minutes of wall time),
against a budget of 125. In the detector sweep the 72 OSDI rppd instances took about a quarter
of the time. The adder now uses 40 kohm units (one for R_in' and five for R_fb, on each side)
in place of 10 kohm units, R_int and R_set are two 100 kohm units each, the step bench runs
8 us with the step at 4 us, and the detector step bench holds each level for 1 us. A 70 ps step
limit gave no gain, because the truncation error sets the step at the larger RF amplitudes.

## Pedestal high at the slow corner

The project row pedestal_15dbm read 0.919 V at the slow corner, above its 0.90 V limit, in the
first whole sign-off run, made of the tree before commit 1e36e4d. The pedestal reference is 10 uA into an rppd resistor, so it follows the sheet
resistance (wcs and -40 C), and V_APC lands about 30 mV above the reference and ramps by a
further 15 mV in the first 0.5 us. The reference resistor was cut from 80 to 75 kohm, which
centres the spread: 0.755 V at the fast corner and 0.869 V at the slow corner in the CI
sign-off run of commit d35d6d3.

## Detector and bias

- vbf sat 3.8 mV above vbr. The first VB followers were 4/2 um units in moderate inversion
  (gm/I about 7.5), so the 1.8 uA adder load moved their current densities apart. Followers of
  10/1 um fingers in weak inversion (gm/I about 18) cut the difference to 1.6 mV.
- The first detector sweep took 8.5 minutes for 7.8 us, mostly PSP evaluation. Merging the
  bias block's repeated units into fingers of the same unit size left the operating point
  unchanged and was about 20% faster. N stays exactly 9/5 by finger count.
- `meas` in the control block printed stray `vmean = ...` lines, which were read as figures.
  The sweep now takes each plateau mean from a slice of the linearized vector.
- V_A lies about 10% below the ideal equation (0.139, 0.397 and 0.883 V at -15, -7 and
  -1 dBm, typical), so the loop gain is 7 to 13% lower than the plan's table. The VSET table
  is taken from this sweep, so the loop is not affected beyond its crossover frequency.

## Op-amp bandwidth and margin

- GBW was 7.8 MHz with a 2.4 pF Miller capacitor. It was cut to 1.35 pF, which gives 13.5 to 14.7 MHz.
- With a 0.5 kohm nulling resistor the phase margin fell to 57 deg at the fast corner into
  5 pF (the C_int load with TXEN low). A 3 kohm resistor moves the zero into the left half
  plane and gives 66 to 78 deg.
- With the input pair's bulk on its source, gain fell to 48.7 dB with the inputs at 0 V at the
  fast corner. Tying the bulk to VDD raises |V_GS| to about 1.3 V and keeps 78 dB at 0 V.
- Gain with the output at 30 mV was 25.7 dB with a 160 um output device. Doubling the mirror and
  output widths, to near weak inversion, gives 29.5 dB. Beyond that V_DS is only about 1.2 kT/q.

## Stability benches

- The return ratio was first written as the net over the op-amp's own output, which is 1/T
  and read |T| = 0.043 at 1 kHz. The benches now take T as the op-amp output over the net it
  drives. A Middlebrook combination of voltage and current injection agrees within 0.7 to 2 deg.
- With no RF the adder rests at V_A = 57 mV, where its loop gain is only 27 dB, and a Miller
  capacitor moved to VSS still read 71 deg. The adder bench draws 2 uA from the adder's (-)
  input, which puts V_A near 0.45 V, mid-range, where that slip reads -24 deg.
- The phase-margin script unwrapped the phase and printed 252.6 deg for an adder with its
  Miller capacitor on the mirror node, a circuit that swings from 2 mV to 3.2 V in a
  transient. A margin above 180 deg is now an error, with a test.

## Measurement

- Checking every field of a 650,000-row file with a regular expression took 5 s. One pass for
  foreign characters and a numpy conversion take 3 s.
- The running mean dropped end samples through float rounding. A small slack on the window
  edges fixed it.

## Detector drift off centre at 0 dBm

In the CI sign-off run of commit 031c89c drift_0dbm read +0.21 dB at -40 C and -0.18 dB at
85 C at all three corners, while -15 dBm was centred (+0.08 and +0.06 dB).

- At 0 dBm the rectified term is close to V1 - phi ln sqrt(2 pi V1/phi) (thesis, section IV.1.2
  "Rectifier formulas"). Its slope is about -1.6 k/q at V1/phi = 11, and phi ln 1.8 adds only
  +0.59 k/q, which leaves about -90 uV/K at the emitters, 0.003 dB/K at V_A. At -15 dBm the two
  terms nearly cancel.
- Every additive term (N, the VB replica's drop, the adder's load on the emitters) is read in dB
  through the local slope, 19 mV/dB at -15 dBm against 124 mV/dB at 0 dBm, so it moves -15 dBm
  about six times more than 0 dBm. The emitter load does add a gain term of phi/(R I), but it is
  only about 0.4%, a tempco near 12 ppm/K, and its reference-side part has the wrong sign.
- A tempco of the adder gain moves both levels by about the same number of dB. R_f is now rhigh
  (-2300 ppm/K) in place of rppd (+170 ppm/K). It is a fifth of R_in, so G = R_fb/(R_f + R_in')
  rises by about 490 ppm/K. The adder weights R_in' and R_fb stay rppd. This is the weighted sum
  of a rectifier and a thermal signal with resistor tempcos taken into the weights, as in section
  IV.2.1 and IV.4 of the thesis, with the reference junction as the thermal signal.
- With R_f alone the drift was -0.05/+0.02 dB at 0 dBm and -0.20/+0.29 dB at -15 dBm (tt), so
  the PTAT term was then too large at -15 dBm. N went from 9/5 to 8/5 (eight sink fingers) and
  the reference-side VB follower from 18 to 16 fingers, which keeps its current density equal to
  the replica's.

| corner | 0 dBm, -40 / 85 C | -15 dBm, -40 / 85 C |
|---|---|---|
| tt | -0.021 / -0.005 dB | -0.021 / +0.125 dB |
| slow | -0.051 / +0.020 dB | -0.066 / +0.162 dB |
| fast | +0.023 / -0.040 dB | +0.031 / +0.086 dB |

The table is from the drift bench on the schematic, one `signoff sim signoff/sispac.toml drift
--samples 0` run at each corner of the tree of commit bfdb7c6. The VSET table was regenerated
for the new core (commit 03e6d2a), and VSET at 15 dBm fell from 0.138 to 0.126 V.
