# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic. Unless an entry names another run, they come from runs of single benches (under
`signoff sim` at one corner, or under ngspice alone) made while the cells were sized, before
commit 1e36e4d, and those runs are not kept.

## Loop transient too slow for CI

The first loop23 run at typical had not finished after 15 minutes (1.5 us took 167 s, 3.1 ms a
time point). The cause was about 100 PSP instances, most of them repeated unit current sources,
evaluated at every 28 ps step with reltol 1e-4. The fix merged unit copies into one device of the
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

## Slow approach at 15 dBm

With R_int C_int at 1.06 us, loop15 took 4.72 us from TXEN to the 1 dB band at typical
(loop15 at tt on merge commit 38eef2a) and 5.45 us at the fast corner (CI sign-off run of
commit 1e36e4d), and was still moving in the last microsecond. The loop gain k is lowest at
15 dBm (about 0.83), so the closed-loop time constant RC/k is about 1.3 us there, and the
10 dB approach from the pedestal takes several of them. The loop had margin to spare: 0.14%
overshoot at 25 dBm in the same CI run.

C_int and C_set were cut from 5.3 to 3.5 pF, still an exact copy, so R_int C_int is 0.70 us.
The crossover at 25 dBm, where k peaks near 2, moves from 300 to 450 kHz. By hand, the
R_f C_hold pole (3.2 MHz), the adder's closed loop (crossover 2.3 to 2.5 MHz in adder_ac) and
the follower with its load (above 8 MHz) take at most about 22 deg of phase at 450 kHz,
against 15 deg at 300 kHz, so the loop keeps at least about 68 deg. The step bench shows a
first-order response, 63% of the step in 0.25 to 0.38 us and no overshoot above 0.01%.

A 2.65 pF trial (0.53 us) settled in 2.29 us at typical, but the integrator ramps faster in
the first 0.5 us, so the pedestal rose by 24 mV against 12 mV for 3.5 pF. 3.5 pF stayed,
which meets the 3.5 us aim at typical and leaves more of the pedestal row at the slow
corner, where the pedestal lies closest to its 0.90 V limit.

Figures for 3.5 pF, from runs of single benches on commit eedd9db:

| figure | typical | slow | fast |
|---|---|---|---|
| settling at 15 / 23 / 29 dBm | 3.06 / 1.24 / 0.83 us | 2.30 / 1.26 / 0.89 us | 3.90 / 1.19 / 0.73 us |
| PA output error at 15 / 23 / 29 dBm | 0.04 / 0.04 / 0.04 dB | 0.30 / 0.18 / 0.28 dB | -0.33 / -0.08 / -0.15 dB |
| largest excursion above target | 0.04 dB | 0.30 dB (15 dBm) | 0 dB |
| pedestal, V_APC 0.5 us after TXEN | 0.826 V | 0.881 V | 0.767 V |
| overshoot of the 1 dB step at 25 dBm | 0.003% | 0.009% | 0.006% |

## Pedestal high at a crossing

The first `make crossings` run (commit 5999880, extracted core) read the project row
pedestal_15dbm at 0.902 V with ff MOS, wcs passives, 3.6 V and 85 C, over its 0.90 V limit.
Over the three CI corners and the crossings the pedestal spanned 0.755 to 0.902 V, centred
near 0.83 V, because the smaller C_int lets the integrator add about 12 mV more in the first
0.5 us. The reference resistor was cut from 75 to 72 kohm (three 93.3 um units), which
re-centres the span: 0.729 to 0.872 V over the crossings and 0.740 to 0.851 V at the fast and
slow corners (loop15 runs of single corners on the changed tree). loop15 at the fast corner
now settles in 4.32 us, against 3.90 us, because it climbs from a lower pedestal.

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
- The adder bench held V_A near 0.45 V only, while the loop holds it at about 0.14, 0.40 and
  0.88 V at 15, 23 and 29 dBm. The bench now sets each of the three by its pull on the (-)
  input, from the slope of V_A against the pull, and checks each operating point before its
  AC run. The integrator bench moves its servo to V_APC = 0.80, 1.10 and 1.45 V. The lowest
  margin is the row. It is 64.7 deg for the adder (slow, V_A = 0.88 V) and 93.1 deg for the
  integrator (fast, V_APC = 0.80 V). The adder's margin is highest at 0.14 V, where its loop
  gain is lowest (46 to 52 dB at 1 kHz). With the Miller capacitor's inner plate on VSS the
  adder reads -24 to -53 deg over the three points at typical, and its lowest margin is
  -45.5 to -61.0 deg over the corners in the fault run (`signoff run --only faults` on
  commit e20688a).
- The integrator op-amp's loop with TXEN low, closed through the pedestal replica with C_int
  in series with C_set on its output, had no stability run. The pedestal bench breaks that
  loop at the op-amp output with TXEN low, at both ends of the VSET table. It reads
  84.5 deg at the fast corner with VSET at 0.14 V, 87.9 deg at typical and 91.4 deg at the
  slow corner.
- A vector made in the control block belongs to the current plot, and each operating point
  makes a new one, so the first multi-point deck lost its loop state at the next point. The
  state is now made before the first analysis, in the const plot, and written as const.NAME. A file
  name written as `adder_ac_$point.txt` read a variable called `point.txt`, and is now
  written with `{$point}`.

## Measurement

- Checking every field of a 650,000-row file with a regular expression took 5 s. One pass for
  foreign characters and a numpy conversion take 3 s.
- The running mean dropped end samples through float rounding. A small slack on the window
  edges fixed it.

## Detector drift off centre at 0 dBm

In the CI sign-off run of commit 031c89c drift_0dbm read +0.21 dB at -40 C and -0.18 dB at
85 C at all three corners, while -15 dBm was centred (+0.08 and +0.06 dB).

- At 0 dBm the rectified term is close to V1 - phi ln sqrt(2 pi V1/phi) (M. Koort, "Transmitter
  Power Control in Wireless Communication Systems", section IV.1.2 "Rectifier formulas"). Its slope is about -1.6 k/q at V1/phi = 11, and phi ln 1.8 adds only
  +0.59 k/q, which leaves about -90 uV/K at the emitters, 0.003 dB/K at V_A. At -15 dBm the two
  terms nearly cancel.
- Every additive term (N, the VB replica's drop, the adder's load on the emitters) is read in dB
  through the local slope, 19 mV/dB at -15 dBm against 124 mV/dB at 0 dBm, so it moves -15 dBm
  about six times more than 0 dBm. The emitter load does add a gain term of phi/(R I), but it is
  only about 0.4%, a tempco near 12 ppm/K, and its reference-side part has the wrong sign.
- A tempco of the adder gain moves both levels by about the same number of dB. R_f is now rhigh
  (-2300 ppm/K) in place of rppd (+170 ppm/K). It is a fifth of R_in, so G = R_fb/(R_f + R_in')
  rises by about 490 ppm/K. The adder weights R_in' and R_fb stay rppd. This is the weighted sum
  of a rectifier and a thermal signal with resistor tempcos taken into the weights, as in sections
  IV.2.1 and IV.4 of the same thesis, with the reference junction as the thermal signal.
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

## Detector core layout

- In the first placement C_in sat about 45 um from Q_rect, and er and VB ran on 0.5 um lines.
  C_in was then moved directly above Q_rect and those lines were widened to 1 to 3 um, which
  left 29 fF on er, most of it C_in's bottom plate.
- The arrayed core places the twelve rectifier and twelve reference units in a 4 x 6 block
  (rows ABBAAB and BAABBA, unchanged by a 180 degree turn) inside a ring of dummies on VSS.
  Every row's er track leaves to the left, where C_in is, and every ef track to the right. The
  four R_f units sit in one row as d r r d between two rhigh dummies. The extracted er now
  carries 61 fF (43 fF to VSS, 9 fF to VB, 4.5 fF to ef, 3 fF to RFIN) against 33 fF for the
  single pair, and ef carries 31 fF. By the C_in divider at 1.8 GHz the extra load on er
  costs about 0.06 dB of detector input.
- C_f (13.5 um square) is placed just above the right end of the adder rows, where inn leaves
  the array, and C_b2 was raised by 8 um to make room for it. inn gains a 29 um Metal3 riser
  from the gr1 end of its jump and a 2 um TopMetal1 strap to the top plate. va, which is
  driven, takes the long run of about 320 um from its exit at the left end to the bottom
  plate, on Metal2 between the adder and row 1. `signoff extract signoff/detector_core.toml
  detector_core` gives 8.8 fF of wiring capacitance on inn, against 2.5 fF for the script of
  commit 0d8f162 (no C_f, matched against the schematic without it). Of the 8.8 fF, 5.8 fF
  go to VSS, 1.0 fF to va in parallel with C_f and 0.7 fF to the gr nodes under the riser.
  The block passed DRC and LVS (47 devices, 8 ports) on 61,423 um2 with
  `signoff run signoff/detector_core.toml --only drc,lvs` on commit bb4b87a. The core_step
  row, the loop rows and the VSET table have not been run on it yet.
- The GDS changed from build to build through its timestamp. It is written without
  timestamps, so the same script gives the same file.
- On the extracted core, loop29 at the slow corner read 0.07 dB above the schematic while the
  top cell still carried the estimated loads of er, ef, vbr and vbf, which the extraction now
  holds. Those four loads were taken out of the top cell and of the core_step bench, and the
  VSET table was taken again from the typical sweep of the extracted core (commit 5999880).

## Envelope model

The model (model/sispac_env.va) is the loop written as its equations, with parameters fitted
at each corner from three block runs of the transistors (measure/envfit.py):

- Detector: V_A = G phi (ln I0(V1/phi) + ln N) with V1 = c times the RFIN amplitude and phi =
  kT/q of the run (M. Koort, "Transmitter Power Control in Wireless Communication Systems",
  section IV.1.2 "Rectifier formulas"). G, N and c are fitted on the extracted core to the
  seven RF plateaus from -28 to -1 dBm that a step of 2 dB or less leads into (18 plateaus
  up to 0 dBm before commit 595a63c), followed by three equal poles.
- Enable: s = EN x ready x TXEN, each a tanh, with ready a ramp node that reaches its
  threshold t_ready after EN and is emptied while EN is low. t_ready is read from the wake
  block run (EN rising from shutdown, a TXEN pulse, EN falling, no RF).
- Integrator: C dV_G/dt = s (V_P - V_A)/R_int + (1 - s)(V_PG - V_G)/tau with EN high, and
  V_G falling to VSS at tau_off with EN low. tau is tau_return above the pedestal and tau_wake
  below it. All three are fitted to the wake block run, each moving the same charge as the
  circuit's waveform, and V_G is clamped at the top that the op-amp reached. V_P follows VSET
  through R_set C_set = R_int C_int. The wake-up's kick on V_P is not modelled, because the
  R_set short takes it to within 0.004 mV before ready in the wake block run.
- Follower: V_APC = s f(V_G), a quadratic in V_G - V_PG bent at a fitted limit, fitted to the
  V_APC path run, in which the integrator ramps from the pedestal to the top of its range.

R_int C_int comes from the slope of that ramp, and V_PG from the op-amp output before TXEN.
The failures met while building it:

- The first model run stopped at the operating point with NaN on every node. Newton steps took
  the PA envelope negative, and the level node took its log. The level is now computed from
  max(env, 1 nV), and the model clamps the level it reads to -120 to 40 dBm.
- Two equal detector poles did not fit the steps of the block run (10%, 50% and 90% at 40, 99
  and 181 ns, a t90/t10 ratio of 4.5 against 7.3 for two poles). Three equal poles give 4.8,
  and the time constant is taken from the median 50% time of the rising steps (38 ns at tt),
  now of the steps of 2 dB or less.
- Plateau means over the last 0.2 us read up to 2 mV below the means over the last 0.1 us at
  the upper levels, because the rectifier's slow tail is still settling. The fit now takes the
  last 0.1 us, 180 carrier cycles.
- A quadratic with a hard limit missed the follower of the V_APC range fault by 13 mV at the
  slow corner, where the NMOS-only gate switch bends V_APC over about 0.1 V and lets it creep on
  above. A bend of fitted width and a fitted slope above it bring the miss to 5 mV there and
  1 mV on the real circuit.

The pole, plateau and follower figures come from runs of the block decks under ngspice alone,
on the tree of commit 671eb2c with the model files added. In the CI sign-off run of commit
b76e606 the model and the transistors (extracted core) differed by at most 0.042 dB (tt), 0.032
dB (slow) and 0.036 dB (fast) in settled output, by 0.080, 0.076 and 0.088 us in settling at
15 dBm, and by +0.6, -0.4 and +3.2 mV in pedestal.

## Offset sizing for the arrayed core

The core now has twelve npn13G2 units a side on one VB node. The bias cell and the op-amp were
sized to the offset allowances at V_A that go with it: about 4.3 mV for the arrays, 0.4 mV
input-referred for each op-amp (2 mV at V_A for the adder), and 0.5% sigma for the sink
ratio N.

- One VB follower of 26 fingers now drives vb at 78 uA, the replica's 3 uA a finger, so its
  offset is common to both emitters. The sinks are 8u/8u units, five for Q_rect and eight for
  Q_ref, in place of 4u/2u units. They run at V_GS = 0.95 V, so they saturate near 0.3 V, and
  the emitters sit about 0.51 V up at typical, since the arrays run at a twelfth of the
  replica's current density. With no RF the emitters sat at 0.534 to 0.543 V against a sink
  V_DS,sat of 0.280 V at the slow corner, and at 0.492 to 0.506 V against 0.328 V at the fast
  corner (operating point of the bias cell, core and adder, ngspice alone, deck not kept).
  In a bias-cell deck with both emitters held at 0.5 V, N read
  1.5999 with 0.29% sigma over 100 mismatch seeds (ngspice alone, tt, deck not kept).
- The op-amp's input pair went from 40u/1u to 180u/3u and its mirror from 40u/1u to 16u/16u.
  The long mirror runs in strong inversion with a gm of about 0.3 of the pair's, so its
  threshold spread counts for 0.18 mV at the input. In a unity-gain buffer deck with the
  kit's mismatch library, the input offset sigma was 0.36 mV at 0.4 V (120 seeds) and
  0.37 mV at 0.13 V (50 seeds), against 2.6 mV for the old sizing in the same deck (ngspice
  alone at tt, deck not kept).
- The first resize kept the 3 kohm nulling resistor and 1.35 pF Miller capacitor, and the
  adder's phase margin fell from 67 to 36 deg at typical and 34 deg at slow. The pair's gate
  capacitance (0.8 pF for a 160u/2u trial, 1.4 pF at 180u/3u) makes a pole near 6 MHz with
  the 33 kohm of R_in' and R_fb at each input, and the mirror's pole takes a few degrees more.
  A 20 kohm nulling resistor puts the zero low enough to give back that phase at the adder's
  crossover, and a 2.2 pF Miller capacitor lowers that crossover from 2.4 to 1.5 MHz. GBW is
  about 10 MHz into 1 pF. A 25 kohm resistor with 1.35 pF gave 58 deg for the adder but
  cost the integrator 50 deg.
- XM5 stays in weak inversion for gain with the output at 30 mV, so its V_GS no longer equals
  the mirror's (0.65 against 1.05 V). The systematic offset is -0.35 mV at typical and -0.24
  to -0.53 mV over the corners and inputs from 0.12 to 0.86 V, against 0.02 mV before. It
  enters the VSET table with the adder's output.

The figures below are from `signoff sim signoff/sispac.toml BENCH --corner C --schematic
--samples 0` on commit 6cf0f2b, with the core as schematic.

| figure | typical | slow | fast |
|---|---|---|---|
| adder phase margin, lowest of three points | 57.3 deg | 57.6 deg | 57.1 deg |
| integrator phase margin | 108.9 deg | 103.1 deg | 104.4 deg |
| pedestal loop phase margin, read high by the bench's old single source at the op-amp output | 93.8 deg | 99.3 deg | 84.1 deg |
| detector step, 10 to 90% | 0.163 us | 0.176 us | 0.154 us |
| drift at 0 dBm | -0.006 dB | -0.045 dB | -0.062 dB |
| drift at -15 dBm | +0.064 dB | +0.097 dB | +0.088 dB |

N and the R_f tempco were left as they were, because the drift stayed centred.

With the VSET table taken from the typical detector sweep of the schematic core (commit
dfcf920, VSET at 15 dBm 0.132 V, about 17 mV/dB there), the loops read as follows. Both are
schematic runs of single benches on commit dfcf920 (`signoff sim signoff/sispac.toml loop15
--corner tt --schematic --samples 0` and the same for loop29 at slow). The loops at the other
corners, the step bench and the mismatch runs were not run on this netlist.

| figure | loop15, typical | loop29, slow |
|---|---|---|
| PA output error | +0.009 dB | +0.276 dB |
| settling from TXEN | 3.19 us | 0.87 us |
| excursion above target | 0.009 dB | 0.276 dB |
| pedestal, V_APC 0.5 us after TXEN | 0.801 V | 1.184 V |
| follower gate below VDD | 1.461 V | 0.522 V |
| supply current | 0.568 mA | 0.606 mA |
| peak HBT V_CE (the replica) | 0.758 V | 0.835 V |

## Set-point kick at the TXEN edge

With the adder's large input pair in the integrator as well, the model bench stopped at the
slow corner: the follower fit missed the V_APC path run by 17.5 mV just after the TXEN edge
(`signoff sim signoff/sispac.toml model --corner slow --samples 0` on commit a83ad98,
extracted core). With TXEN low both op-amp inputs sit on the 0.80 V pedestal, and at the edge
their gate charge is shared with C_set and with the summing plate of C_int. In the path run
the (+) input jumped from 0.816 V to 0.464 V against a set point of 0.40 V, so about 15% of the
difference was left on V_P, relaxing through R_set with about 0.8 us, and the gate jumped by
50 mV. At 15 dBm that puts about 0.1 V on V_P, the set point of a 17 to 18 dBm target, a
disturbance that the envelope model, with V_P following VSET alone, does not carry.

The integrator's offset enters V_A one to one, so it needs no large pair. It now has its own
cell, integrator_opamp, the op-amp as it was before the offset sizing (40u/1u pair and
mirror, 1.35 pF and 3 kohm). By the offset budget of the mismatch notes it adds about 2.2 mV
at V_A (0.14 dB at 15 dBm) against 0.4 mV for the large pair, and the adder op-amp keeps the
large pair. The integrator and pedestal loop margins are back to 97.2 and 88.0 deg at
typical, 102.1 and 91.6 deg at slow and 93.1 and 84.6 deg at fast (`signoff sim` of
integrator_ac and pedestal_ac on the changed tree, extracted core; the pedestal figures read
high by the bench's old single source at the op-amp output).

## Adder settling with the large input pair

After the offset sizing, the envelope bench stopped at the fast corner: the detector fit
missed a plateau by 5.01 mV against its 5 mV bound (`signoff sim signoff/sispac.toml envelope
--corner fast --samples 0` on commit 6fdcd90, extracted core), against about 1 mV before. The
misses alternated in sign between the plateaus after 1 dB and 2 dB steps. In a run of the
upper steps alone V_A overshot each 2 dB step and then drooped, still 8.7 mV above its final
value 0.39 us after the step. The adder op-amp's 1.4 pF input capacitance on inn, with the
33 kohm of R_in' and R_fb, puts a pole near 3 MHz in the adder's feedback path, and the 20 kohm
nulling resistor's low zero, which gave back the phase margin, leaves a slow doublet.

A feedback lead capacitor C_f of 0.27 pF across R_fb (R_fb C_f = R_in' C_in) cancels that
pole. The adder's phase margin rose from 57 to 83 deg at typical (89 deg at slow, 78 deg at
fast), and the step from -2 to -1 dBm came within 2 mV of its end value 0.39 us after the step
with no droop (schematic runs of the upper steps at fast, ngspice under `signoff sim`, decks not
kept). C_f is drawn in the detector core, above the right end of the adder rows. The detector
step is slower, 0.27 us at slow against 0.18 us, and at the slow corner the adder's response
to a 2 dB step still rose by 12 mV in its last 50 ns of a 0.4 us plateau, a time constant of
about 0.12 us. The detector block run of the envelope bench therefore holds each plateau for
0.6 us, and its fit then missed by 0.78 mV at the slow corner (`signoff sim
signoff/sispac.toml envelope --corner slow --schematic --samples 0` on commit 4b4e29e). The
drift bench and the detector sweep keep their 0.4 us plateaus. At the slow corner that leaves
under 4% of a 1 dB step unsettled at the end of a plateau, an estimated 0.04 dB at -15 and at
0 dBm, which was not simulated with longer plateaus.

## Offset bench plateaus too short for the slower adder

In the CI run of commit 4d0a062 every sample of the offset bench failed its own settling check
(V_A at -11 dBm still moved by 0.066 dB in its last 40 ns), so both offset rows gave no value.
The plateaus of 0.3 to 0.45 us had been chosen for the adder before its feedback lead, and the
adder now settles with about 0.12 us. Each plateau after the first is now 0.5 us (3.8 us in all,
about 90 CPU seconds a sample), and ten samples at typical then read sigma 0.343 dB (`signoff
sim signoff/sispac.toml offset15 --corner tt --samples 10` on commit 6fdd593, extracted core).

## Loop phase margin with the arrayed core

With the arrayed core the step bench overshot by 5.06% at the fast corner in the CI run of
commit 4d0a062, against 0.011% for the single pair, and the detector step grew from 0.169 to
0.265 us at slow. A PA whose control slope is 30% steeper than the bench PA's (V_T 0.108 V in
place of 0.14 V) raises the loop gain by the same share, and it took the overshoot to 15.6% at
fast.

The adder's closed loop sits in the feedback path of the power loop, so its lag at the loop's
crossover (about 450 kHz at 25 dBm) comes straight off the loop's phase margin. With the
2.2 pF Miller capacitor and 20 kohm nulling resistor of the offset sizing, the adder's own
loop crossed over at 1.5 to 1.7 MHz. We drove a small AC current into the rectifier's emitter
node and read V_A against the hold node vdet (a deck under `signoff sim` on the extracted
core, not kept). At 450 kHz it gave:

- 12.4 to 16.1 deg of lag from vdet to V_A, of which 4 to 5 deg come from the pair's gate
  capacitance on the divider at the (+) input and the rest from the op-amp's closed loop
- 8 to 16 deg from the emitter to vdet (R_f, C_hold and the emitter's own impedance), which
  the op-amp cannot change

We cut the Miller capacitor to 0.86 pF and raised the nulling resistor to 49 kohm. The tail,
the pair, the mirror and the output stage are unchanged, so no DC current or node voltage
moves. The systematic input offset stays at 0.27 to 0.51 mV over the corners and the three
operating points, and the VSET table, the offset budget and the supply current stand. GBW
rises to about 25 MHz. The long 16u/16u mirror drives about 1.6 pF of its own gate capacitance
with 45 uS, a pole near 4.5 MHz, and the larger resistor puts the zero (about 3.8 MHz) close
to it. The lag from vdet to V_A at 450 kHz is now 5 to 8 deg.

| adder_ac | typical | slow | fast |
|---|---|---|---|
| phase margin, old / new | 82.7 / 86.3 deg | 88.8 / 100.0 deg | 78.1 / 75.3 deg |
| crossover at V_A = 0.14 V, old / new | 1.56 / 3.10 MHz | 1.67 / 3.84 MHz | 1.50 / 2.78 MHz |
| gain margin, new | 20.6 dB | 17.1 dB | 28.1 dB |

The figures are from `signoff sim signoff/sispac.toml adder_ac --corner tt,slow,fast
--samples 0` on the extracted core, the old ones on commit cc22976 and the new ones on commit
c64dfb7. The new bench carries the top cell's wire loads on ap, an and va, which move the
margin by about 0.2 deg. Margins above 90 deg come from the nulling zero, which leads the
phase at the crossover. Note that the voltage-injection return ratio rises again above about
100 MHz, where the op-amp's output impedance is no longer small against its load. The old
op-amp shows the same, so the gain margin is read at the first -180 deg crossing (22 to
33 MHz). The Miller-node fault reads 23.8, 21.9 and 22.4 deg at typical, slow and fast,
against 7.0, 5.5 and 6.0 deg with the old compensation. At the three crossings of
sweeps/crossings.toml the adder reads 75.3 deg (fast_low), 80.7 deg (slow_passive_bcs) and
90.8 deg (fast_passive_wcs).

### Step overshoot and the loop's margin

An .ac run cannot give the loop's own phase margin, because the detector has no small-signal
gain without the carrier. We estimate it from the step bench's overshoot with two loop shapes
that bracket this loop: an integrator with one real pole (second order) and an integrator with
two equal real poles. The margins below are such estimates. `make steep-pa` runs the step
bench at the three corners with the bench PA and with the steep PA (the corners of
sweeps/steep_pa.toml, which carry pa_v_t = 0.108).

| corner | PA V_T | overshoot, old | estimated margin, old | overshoot, twelve units | overshoot, final | estimated margin, final |
|---|---|---|---|---|---|---|
| typical | 0.14 V | 1.96% | 67 to 69 deg | 0.009% | 0.019% | at least 72 deg |
| slow | 0.14 V | 0.24% | 71 to 73 deg | 0.007% | 0.062% | 71 to 74 deg |
| fast | 0.14 V | 5.06% | 63 to 65 deg | 0.009% | 0.017% | at least 72 deg |
| typical | 0.108 V | 10.1% | 58 to 59 deg | 1.04% | 0.556% | 69 to 72 deg |
| slow | 0.108 V | 6.03% | 62 to 63 deg | 0.47% | 0.161% | 71 to 73 deg |
| fast | 0.108 V | 15.6% | about 53 deg | 2.20% | 1.428% | 68 to 70 deg |

The old column is `signoff sim sweeps/steep_pa.toml step` run on commit cc22976 with that sweep
file added. The twelve-unit column is `make -o layout steep-pa JOBS=2` on commit c64dfb7, the
new compensation on the core of twelve units a side with its dummy ring. The final column is
`make steep-pa JOBS=6` on the cells of commit f1095d5, the core of 24 units a side with no dummy
HBTs (274 s of wall time, 24.1 CPU minutes for the six runs), and its bench-PA overshoots equal
the step row of that commit's CI run. All runs are on the extracted core. A step run took 240
to 330 CPU seconds. Overshoots near 0.01 to 0.02% sit at the bench's numerical floor (the single
pair read 0.011%), so they only bound the margin from below. The two shapes give the ends of
each range: the integrator with one real pole the upper end and the integrator with two equal
real poles the lower.

### Side effects

- The adder's closed loop now peaks by 6 to 10% near 2 MHz, against at most 2% before. In a
  transient of the upper detector steps (-6 to 0 dBm, 0.6 us plateaus, fast corner, deck not
  kept) V_A overshoots each step by about 4% (5 to 8 mV) 0.26 us after it and is within 0.3 mV
  of its end value by 0.45 us. The envelope bench's detector fit missed by 0.71 mV at slow and
  1.03 mV at fast, against its 5 mV bound.
- loop15 at fast settles in 4.32 us against 4.18 us with the old compensation, at the same
  -0.464 dB error (`signoff sim signoff/sispac.toml loop15 --corner fast --samples 0` on
  commits c64dfb7 and cc22976, extracted core). The old adder's lag put a zero into the loop's
  closed response, which sped up the approach from the pedestal as it cut the margin. The
  single-pair loop also took 4.32 us at fast.

| figure | typical | slow | fast | CPU seconds a run |
|---|---|---|---|---|
| detector step, 10 to 90% | 0.157 us | 0.198 us | 0.127 us | 75 |
| integrator phase margin | 97.2 deg | 102.1 deg | 93.1 deg | 2 |
| pedestal loop phase margin, read high by the bench's old single source at the op-amp output | 88.0 deg | 91.6 deg | 84.6 deg | 2 |
| envelope detector fit, worst plateau | | 0.71 mV | 1.03 mV | 280 |
| loop15 settling from TXEN | | | 4.32 us | 462 |
| supply current at 29 dBm | 0.608 mA | | | 560 |

These are `signoff sim signoff/sispac.toml BENCH --samples 0` runs on commit c64dfb7 with the
extracted core (detstep, integrator_ac and pedestal_ac at the three corners, envelope at slow
and fast with ENVELOPE_JOBS=2, loop15 at fast and loop29 at typical). The integrator and
pedestal margins are those of the integrator op-amp, which is a cell of its own and did not
change. loop15 and loop29 at the other corners, loop23, drift, offset15, the model bench, the
other benches at the crossings and the mismatch runs were not run on the new compensation.

### Feedback lead C_f

C_f matches R_fb C_f to R_in' C_in, where C_in is the capacitance on inn (mostly the pair's
gate). We tried other values on the schematic core with the new op-amp (`signoff sim` of
adder_ac and of the AC deck above at the three corners). A smaller C_f takes lag off at
450 kHz but lets the adder's closed loop peak, and a larger one removes the peak at the cost
of lag. 0.27 pF stays.

| C_f | adder phase margin, fast | lag from vdet to V_A at 450 kHz | closed-loop peak |
|---|---|---|---|
| 0.18 pF | 64.8 deg | 3.2 to 6.4 deg | 17 to 20% |
| 0.23 pF | 71.2 deg | 4.5 to 7.3 deg | 10 to 14% |
| 0.27 pF | 75.6 deg | 5.4 to 8.0 deg | 6 to 10% |
| 0.34 pF | 82.2 deg | 6.9 to 9.2 deg | 2 to 5% |
| 0.41 pF | 88.3 deg | 8.5 to 10.4 deg | 0 to 2% |

Commit 1fcbd15 drops the -21 and -9 dBm plateaus (2.8 us, 70.5 against 94.8 CPU seconds at tt),
and the same ten samples read 0.3426 against 0.3429 dB.

## VSET table read from unsettled plateaus

The nominal part settled 0.118 dB below target in loop15 and 0.136 dB below on the offset
bench at typical (CI run of commit 4d0a062, extracted core), and about 0.1 dB below at 23 and
29 dBm. The VSET table was taken from detector sweep plateaus of 0.4 us read over their last
0.2 us. A plateau of 1.6 us shows that the detector and adder overshoot a 1 dB step by about
1.5% near 0.55 us and come within 0.05 mV of their end value 0.8 us after it, so the table read
V_A 2.1 to 2.3 mV low at -15 dBm. The sweep now holds each plateau for 0.8 us and reads its
last 0.1 us, and prints how far each plateau moved over that 0.1 us. tools/vset_table.py
refuses a 27 C plateau that moved by more than 0.01 dB. A table from the fixed sweep put the
offset bench at +0.002 dB and loop15 at +0.022 dB (commit ce4ee17 with that table, extracted
core, tt). The drift bench keeps its 0.4 us plateaus. It reads differences between
temperatures, and how far the overshoot cancels there was not simulated.

## Integrator op-amp offset from its mirror

The offset sizing of the arrayed core allowed 2.2 mV at V_A for the integrator op-amp, the
figure of the single-pair budget. Its 40u/1u NMOS mirror runs in weak inversion at 10 uA, with
a larger gm/I than the PMOS pair, and counts 1.5 times its own V_T spread at the input, so the
op-amp gives 2.6 mV (budget bench, and 2.45 mV over 100 offset-bench samples with the arrays'
mismatch off). That and the 4.3 mV of the arrays left the loop at about 0.32 dB sigma. The
input pair cannot grow, because its gate charge kicks V_P at the TXEN edge. The mirror is now
10u/4u and XM5 80u/4u, eight mirror fingers at eight times their current, which brings the
op-amp to 1.43 mV and its systematic offset from -0.104 to -0.006 mV. Candidates of 40u/2u to
40u/6u and of 20u/8u gave 1.71 to 1.22 mV. A 20u/4u mirror gave 1.38 mV but cost 25 deg of the
integrator's margin at the fast corner (67.7 deg) against 21 deg for 10u/4u (72.3 deg). The
sizes were compared by the op-amp alone in a replica-follower loop (ngspice alone, deck not
kept), perturbing each device's V_T and L.

## Offset budget that did not add up

A budget from the single-pair figures left about 3.3 mV of the arrayed core's 6.4 mV without a
source. The budget bench (sweeps/offset_budget.toml) found no further device, and showed that
the integrator op-amp gave 2.6 mV, not 2.2 mV. The rest of the gap was the sample: the 30 seeds
of the loop15 run drew the arrays' term and the rest with a correlation of +0.24, and the
point bench read 6.1 mV over those seeds against 5.3 mV over 100. Two slips in the budget
bench were met on the way:

- alter took a vector expression (start + step) without an error and set something else, and
  the sensitivities came out up to 100 times too large. The start values are now read in a run
  of their own and written into the alter lines as numbers.
- The sensitivities were keyed by device name, and XM1 to XM5 exist in both op-amps, so the
  integrator's overwrote the adder's (0.69 against 1.80 mV). They are now keyed by position.

## Sign-off run over 150 CPU minutes

The last measured CI run of the arrayed core took 224 CPU minutes on 8 cores, and CI must come
within 150 so that a 2-core machine can still run it with the shutdown mode added. Every RF
bench runs at the 50 ps step limit. A room run of the drift bench took 61,477 accepted points
for 3 us, about three Newton iterations each, and device evaluation was three quarters of its
time, so CPU time follows the simulated time. A 75 ps limit took a further 13% off that run but
moved the 0 dBm plateau by 4 mV (0.03 dB), and 100 ps saved nothing and moved it by 20 mV, so
the limit stays. We cut each run of the model, drift and step benches to what its figures read,
and first turned on KLU in those decks (taken out again, below).

- Model bench. The operating point already holds the pedestal (in the V_APC path run the gate
  stays within 1 uV of its value at t = 0 up to the edge), so TXEN now rises at 0.5 us in the
  transistor and model loops alike. The 15 dBm loop ends 7 us after TXEN and the 23 and 29 dBm
  loops 3.5 us after it, against 9 and 4 us. Computed on the old runs cut at those times, the
  agreement moved by at most 0.004 dB at any corner.
- Detector block run. The first cut to ten plateaus, with 5 and 6 dB steps between the
  targets' levels, read the agreement at 0.074 dB against 0.049 dB at tt, with a fit error of
  2.2 mV. A plateau entered by a wide step still sits up to 2.6 mV above its value in a sweep of
  2 dB steps after 0.6 us (-2 dBm at tt). The run now holds eleven plateaus in 7 us in place of
  eighteen in 11.2 us, and the fit and the pole take only the seven plateaus entered by a step
  of 2 dB or less. Those read within 0.015 mV of the full sweep at tt.
- Drift bench. The lead-in is 0.8 us, and every plateau is averaged over its last 0.2 us, which
  for the lead-in is its settled end. The room run holds all six plateaus (2.8 us). The cold and
  hot runs leave out -14 and +1 dBm (2.0 us), which moves the 0 dBm plateau by 0.09 mV at tt
  and 0.14 mV at slow through the longer step into -1 dBm (under 0.001 dB).
- Step bench. TXEN rises at 0.5 us, the step comes 3 us after it as before, and the run ends
  3 us after the step in place of 4 us.
- KLU. The kit's own ngspice settings leave KLU off, because it does not yet work for every
  simulation, and KLU breaks .noise. None of these decks runs .noise. With KLU the first Newton
  pass of each operating point reports a singular matrix (node vb or an HBT's inner base), and
  dynamic gmin stepping then completes it. The plateau means of a drift room run agree with the
  default solver within 5 uV. With the core of 24 units a side, though, the drift bench at tt
  stopped at its third operating point (85 C): the first pass was singular at an HBT collector,
  and dynamic gmin, true gmin and source stepping all failed (`signoff sim
  signoff/sispac.toml drift --corner tt --samples 0` on commit 42c70d4). KLU was taken out of
  every deck again (commit 2515501), and the decks keep the cuts above without it.

CPU seconds of the ngspice process (user and system) at tt, each pair run one at a time on the
shared machine. Repeated runs of the same deck spread by up to 15%.

| lever | deck | before | after |
|---|---|---|---|
| shorter transistor loop, TXEN at 0.5 us | model, 15 dBm loop | 245.8 | 202.2 |
| KLU | model, 15 dBm loop | 202.2 | 175.2 |
| shorter transistor loops and KLU | model, 23 / 29 dBm loops | 147.2 / 157.8 | 100.7 / 110.3 |
| eleven plateaus, fit on the narrow steps | detector block run | 240.8 | 169.5 |
| KLU | detector block run | 169.5 | 161.2 |
| KLU | drift, room run of 3 us | 74.8 | 64.6 |
| lead-in, shorter cold and hot runs, KLU | drift | 190.1 | 138.8 |
| TXEN at 0.5 us, 6.5 us run, KLU | step | 258.3 | 195.1 |

The 23 and 29 dBm loops are from the sign-off runs of the two trees, not from paired runs.
The figures, before and after, from `signoff sim signoff/sispac.toml BENCH --corner C
--samples 0` on commit cc22976 and on the tree of commit 5bad6ad (extracted core):

| figure | tt | slow | fast |
|---|---|---|---|
| model agreement (dB) | 0.0485 / 0.0477 | 0.0474 / 0.0450 | 0.0461 / 0.0460 |
| model minus transistor settling at 15 dBm (us) | 0.090 / 0.088 | 0.092 / 0.091 | 0.109 / 0.103 |
| model minus transistor pedestal (mV) | +0.27 / +0.23 | -0.92 / -0.97 | +2.83 / +2.80 |
| model_err at 15 dBm (dB) | -0.165 / -0.160 | +0.036 / +0.041 | -0.508 / -0.505 |
| model_err at 23 dBm (dB) | -0.128 / -0.123 | -0.028 / -0.023 | -0.217 / -0.214 |
| model_err at 29 dBm (dB) | -0.125 / -0.122 | +0.097 / +0.099 | -0.301 / -0.299 |
| drift at 0 dBm (dB) | -0.0145 / -0.0141 | -0.0120 / -0.0104 | -0.0411 / -0.0407 |
| drift at -15 dBm (dB) | +0.100 / +0.102 | +0.142 / +0.146 | +0.085 / +0.085 |
| overshoot of the 1 dB step (%) | 1.960 / 1.979 | 0.238 / 0.262 | 5.062 / 5.072 |

Every figure moved by less than 0.01 dB, 0.01 us, 0.1 mV and 0.03 points of overshoot. The
model_err rows at tt and slow are the model loops of 15 us run on each corner's fit from the
model bench, and at fast they are the envelope bench itself. The slow corner's model figures
before are from the model bench of commit cc22976 with its model loops run again on the same
fit, because the first run had read the changed model loop. Drift under mismatch moved by
+0.0004 dB at 0 dBm and +0.002 dB at -15 dBm in each of the first three fixed-seed samples at
tt. With the V_APC range fault planted, model_err_29dbm read -7.84 dB at the slow corner
(`signoff run signoff/sispac.toml --only faults` on commit 5bad6ad), so the fault is still
caught. That run was stopped after the fault's envelope runs, and the Miller-node fault was
not run.

Whole CI, estimated from the CPU of one run of each bench at tt and the number of runs that
`signoff run` makes of it (three corners, ten mismatch samples for drift and the offset bench,
three reruns for each fault). Loops, offset, AC, detstep and core_step runs are single
`signoff sim` runs on commit cc22976. Model, envelope, drift and step use the mean of the runs
above. make test took 47 CPU seconds. The layout build, the model build, signoff's own
extraction, DRC and LVS and the post scripts were not measured.

| bench | runs | CPU s a run, before | after | CPU minutes, before | after |
|---|---|---|---|---|---|
| loop15 | 3 | 407 | 407 | 20.3 | 20.3 |
| loop23 | 3 | 410 | 410 | 20.5 | 20.5 |
| loop29 | 3 | 491 | 491 | 24.5 | 24.5 |
| offset15 | 13 | 95 | 95 | 20.5 | 20.5 |
| drift | 13 | 211 | 137 | 45.7 | 29.7 |
| model | 3 | 810 | 534 | 40.5 | 26.7 |
| envelope, and the V_APC range fault | 6 | 241 | 150 | 24.1 | 15.0 |
| step | 3 | 263 | 202 | 13.1 | 10.1 |
| detstep | 3 | 57 | 57 | 2.8 | 2.8 |
| core_step | 3 | 52 | 52 | 2.6 | 2.6 |
| AC benches, and the Miller-node fault | 12 | 1 | 1 | 0.3 | 0.3 |
| total | | | | 215 | 173 |

The estimate comes to 173 CPU minutes, 42 below the tree of commit cc22976 and still 23 above
150. The slow and fast corners gain more than tt (the detector block run went from 280 to 142 s
at slow and from 260 to 128 s at fast), so the real saving should be a little larger. The rest
must come from benches outside these decks. The 15 dBm transistor loop runs the loop benches'
own circuit, and KLU took 13% off it, which on the three loop benches would be about 9 CPU
minutes (not run). The detector block run, the drift bench and the detector sweep can take
shorter plateaus once the adder settles faster. The detector step benches were left as they
are, because each of their segments is the 1 us that their row reads.

## Envelope bench folded into the model bench

Without KLU the estimate above comes back to about 180 CPU minutes, and the loop benches at the
slow and fast corners cost more than the tt runs it was built on (loop29 at 667 CPU s at the
slow corner against 512 s at tt, `signoff sim` on commit 2515501, one run a bench on an idle
machine). The envelope bench and the model bench each ran the detector block run and the V_APC
path run at every corner, and the V_APC range fault ran the envelope bench three times more.
The model bench now prints the model's own settled error, excursion and pedestal from its model
loops (7 us after TXEN at 15 dBm, 3.5 us at 23 and 29 dBm, each settled well before its last
microsecond), so the envelope bench is gone from the sign-off. The V_APC path run alone is the
bench vapc_path, which prints the model's V_APC with its integrator at the top of its range,
fitted to that run, and the project row model_vapc_range holds it to the 1.45 V that the plan
asks of V_APC into 10 kohm || 20 pF. The fault is aimed at that row. A path run takes a few
CPU seconds, against about 150 for the envelope bench, so this saves about 13 CPU minutes.

The row reads 2.186 V at tt, 1.854 V at slow and 2.518 V at fast (`signoff sim
signoff/sispac.toml vapc_path --corner tt,slow,fast --samples 0`, extracted core).

- The old V_APC range fault (the PMOS half of the gate switch driven by txh) no longer made a
  clean catch. With the integrator op-amp's longer mirror its output rises faster after TXEN,
  and the PMOS, on while TXEN was low, fought the pull-down and put a 1.38 V spike on V_APC at
  the slow corner. The follower fit then missed by 38 mV against its 10 mV bound, so the bench
  stopped with no value, which is no catch. The planted slip is now the gate switch drawn as an
  NMOS alone, as the loop filter's switches are. In the path run the model then reaches 1.50,
  1.10 and 1.89 V at tt, slow and fast, with follower fits within 3.2, 4.9 and 2.6 mV, and the
  row fails at the slow corner (`signoff sim` of vapc_path on a patched copy of the tree).

## Sign-off run on a clean clone at 179 CPU minutes

The CI run of commit f1095d5 on a clean clone with an empty HOME took 179.0 CPU minutes and
1468 s of wall time on 8 cores (`bash .ci/run`, as printed by the run), against 224 CPU minutes for
the arrayed core before these cuts. That is inside the 180 that a CI run may take, by one
minute, and 29 minutes above the 150 aim. A second clean-clone run, of commit eb71fcf with the
same cells and benches, took 171.3 CPU minutes and 1450 s with the same figures, so the spread
between runs of one tree on this machine is about 4%. The wall time of each bench's runs in that
CI, summed from the times its run folders were written (up to 11 runs at once on 8 cores, so
they sum to 203 minutes against 179 of CPU):

| bench | runs | wall minutes |
|---|---|---|
| model (three transistor loops, detector and path block runs, at three corners) | 3 | 50.9 |
| drift | 13 | 38.5 |
| loop29 | 3 | 29.4 |
| loop23 | 3 | 25.7 |
| loop15 | 3 | 22.0 |
| offset15 | 10 | 20.8 |
| step | 3 | 11.0 |
| detstep | 3 | 4.7 |
| vapc_path, AC benches and both faults' reruns | 18 | 0.5 |

Levers costed and not taken:

- Model bench loops at 23 and 29 dBm cut from 3.5 to 2.5 us after TXEN (about 5 CPU minutes,
  estimated from the run's wall times). Their last microsecond would then sit 1.5 to 2.5 us
  after TXEN, where the loop benches of the same CI run are still 0.25 dB (23 dBm) and 0.16 dB
  (29 dBm) below their settled output at the slow corner, so the agreement would no longer
  compare settled outputs.
- Trapezoidal integration and reltol 2e-3 (each about 7% off one trial run at tt, deck not
  kept) and a 75 ps step limit (13%, which moves the 0 dBm drift plateau by 4 mV). Each moves
  every figure, the offset bench's ten samples among them, and the offset bench shares its
  solver options with loop15. Trapezoidal steps were taken later, once a run at 12.5 ps showed
  that they move the figures toward the converged ones ("Integration error of the gear steps
  in the RF benches", below).
- More HBT units a side, each about 0.67% of every carrier run.

## Offset row above 0.4 dB on its ten-sample draw

With 24 units a side and the integrator op-amp's 10u/4u mirror, the offset bench read a sigma of
0.262 dB over its 100 fixed-seed samples at typical (`make mismatch-offset15` on the cells of
commit 2515501, extracted core), but its first ten samples, the ones that CI draws for
offset_err_15dbm_sigma, read 0.406 dB against the row's 0.4 dB. The cause is the draw: in those
ten samples the arrays' area factors spread V_A by 4.4 mV against 3.0 mV for the population, and
samples 2 and 5 (-0.634 and +0.721 dB) carry most of it. At 0.262 dB such a draw comes about once
in 80. The mismatch notes give the per-sample figures.

Attempts recorded for this row since the arrays landed:

1. 24 units a side in place of twelve (arrays 4.26 to 3.01 mV at V_A), measured over 30 samples
   on a schematic trial at 0.201 dB, then drawn and extracted at 0.262 dB over 100.
2. The integrator op-amp's mirror 40u/1u to 10u/4u (2.60 to 1.43 mV), which left the
   integrator's phase margin at 72 to 82 deg and the pedestal loop's at 68 to 76 deg over the
   corners (the pedestal's read high by the bench's old single source at the op-amp output;
   53.5 to 60.0 deg with the break at the op-amp's (-) input, commit f6aeed4).
3. The integrator op-amp's offset halved, computed from each sample's printed integrator
   difference: 0.379 dB over the CI's ten samples and 0.252 dB over 100. It needs four times
   the pair's gate charge, which brings back the set-point kick at the TXEN edge, so it was
   not built.

No fix is taken. Reordering devices or changing the seed would only draw another ten samples,
more units cost CPU that CI does not have, and the op-amps' levers move the sigma by at most
about 4%. The row stays in signoff/pending with its figures. With the trapezoidal steps of the
CI run of commit 2d5af8b the same ten samples read 0.403 dB, each within 0.01 dB of its gear
figure (sample 5 +0.712 against +0.721 dB, sample 2 -0.634 against -0.634 dB): the integration
change moves the draw's sigma by less than the row misses by, and cures nothing.

## 15 dBm loop outside its band at the fast corner under mismatch

In the mismatch record (`make mismatch-corners`, loop15 with six fixed-seed samples at the slow
and fast corners, cells of commit f1095d5, extracted core) sample 2 at the fast corner settled
at -1.214 dB and never entered the 1 dB band, so its settling reads 13.99 us against 10 us. Its
error is inside the +-1.5 dB accuracy row, but settling is measured into +-1 dB. The other five
fast samples settled within 6.21 us.

Two things add at the fast corner (ff, 3.6 V, 85 C):

- The nominal part already settles at -0.324 dB (CI run of commit f1095d5), against +0.020 dB
  at typical, where the VSET table is taken, and +0.214 dB at slow. The point bench at -15 dBm
  split it, one thing of the fast corner at a time (sweeps/corner_split.toml on the cells of
  commit f1095d5, nine runs of about 32 CPU seconds each). V_A at -15 dBm, against its 126.39 mV
  at typical:

  | corner | what moves | V_A change |
  |---|---|---|
  | fast | all of it | +5.16 mV |
  | res_bcs | resistors at bcs | +3.95 mV |
  | t85 | 85 C | +2.03 mV |
  | hbt_bcs | HBTs at bcs | +0.50 mV |
  | v36 | 3.6 V | -0.01 mV |
  | mos_ff | MOS at ff | -0.03 mV |
  | cap_bcs | capacitors at bcs | -0.73 mV |
  | proc_ff | all process at 27 C | +3.72 mV |

  The resistor corner is most of it. The adder's gain is set by rppd resistors against the
  rhigh R_f in its input path, and the two resistor types move apart between corners. The
  85 C share is the detector's drift at -15 dBm (+0.12 dB at typical process), and the MOS
  corner and the supply move nothing.
- Each sample's departure from the nominal part is 1.29 to 1.43 times (mean 1.38) its departure
  at typical at the fast corner, and 0.66 to 0.77 times (mean 0.70) at slow (the six samples,
  each against its own figure in the 30-sample run at typical). The arrays' offset at V_A scales
  with phi, while the slope of V_A at -15 dBm falls with 1/phi, so the error in dB grows about
  as T squared, 1.43 from 27 to 85 C.

With the offset bench's 0.262 dB at typical that is about 0.36 dB sigma at fast about a mean
near -0.31 dB, so about 3% of parts at the fast corner would settle below -1 dB, where the
settling row fails although the accuracy row holds (an estimate from the normal law, not a
count). No fix is taken here. The rhigh share of the adder's input path sets both the gain's
tempco, which the drift at 0 dBm needs, and this process spread, so with rppd and rhigh alone
the one cannot be kept without the other. The review of this package plans the next step. The
miss stays in the mismatch record and in signoff/pending.

## Integration error of the gear steps in the RF benches

Every RF bench ran gear integration with steps of at most 50 ps (11 a carrier period) and
reltol 1e-3. Run against steps of 12.5 ps, those steps read the detector's plateaus low by
0.5 to 0.8 mV near -15 dBm and 7.3 to 8.6 mV near 0 dBm, about 0.04 and 0.06 dB at the local
slopes of 16.3 and 129 mV/dB. The VSET table was taken with the same steps, so the loop's
error at typical carried it only where the corners and temperatures move it apart, but every
figure held a numerical share of that size. Trapezoidal integration at the same reltol is
closer with fewer points.

The runs were the decks of the CI run of commit b4abdcf (drift and loop15 at tt, extracted
core, the run folders' netlists; commit 255614b changed none of them), each run by ngspice
alone with only its method and step limit changed, five at a time on this machine. Plateau
means of the drift bench's room run (mV, and their difference from the 12.5 ps run):

| run | -15 dBm | 0 dBm | +1 dBm | CPU s, drift bench (three temperatures) |
|---|---|---|---|---|
| gear, 12.5 ps | 127.211 | 977.517 | 1111.616 | 655.6 |
| gear, 50 ps (before) | -0.637 | -7.903 | -8.589 | 194.6 |
| trapezoidal, 50 ps | +0.154 | +0.320 | +0.443 | 180.7 |
| trapezoidal, 60 ps (taken) | +0.139 | +0.449 | +0.552 | 152.7 |
| trapezoidal, 75 ps | +0.102 | +5.008 | +5.547 | 132.5 |

At -40 and 85 C the 60 ps run lies within 0.22 mV of the 12.5 ps run at -15 dBm and within
0.87 mV at 0 dBm, against 0.78 and 8.5 mV for gear at 50 ps. The drift figures moved toward
the 12.5 ps run (0 dBm: -0.0257 dB there, -0.0212 before, -0.0224 now; -15 dBm: +0.1095 dB
there, +0.1162 before, +0.1143 now). loop15 at tt, with the old VSET table:

| run | pout_err_db | settle_us | pedestal_v | CPU s |
|---|---|---|---|---|
| gear, 25 ps | -0.0191 | 3.410 | 0.79872 | 868.6 |
| gear, 50 ps (before) | +0.0202 | 3.382 | 0.79872 | 461.3 |
| trapezoidal, 50 ps | -0.0329 | 3.420 | 0.79870 | 476.0 |
| trapezoidal, 60 ps (taken) | -0.0318 | 3.421 | 0.79869 | 397.5 |
| trapezoidal, 75 ps | -0.0292 | 3.422 | 0.79869 | 304.3 |

Gear's error falls as the square of the step, so the 25 and 50 ps runs put the converged error
near -0.032 dB, where every trapezoidal run lies. Steps of 75 ps cost a third less, but their
large-signal plateaus jump by 5 mV against 0.45 mV at 60 ps, the sign of a step near the limit
of what nine points a period hold, and a 100 ps run read erratically (+1.0 mV at -15 dBm,
-3.4 mV at 0 dBm). So every RF deck now runs trapezoidal steps of at most 60 ps, and the VSET
table was taken again from the typical sweep with them (`make vset`, 1071 CPU s), which moved
each entry up by 0.6 to 0.9%. The step bench at the fast corner with the new steps read an
overshoot of 0.0096% against 0.017% in the CI run of commit f1095d5 (`signoff sim
signoff/sispac.toml step --corner fast`, 217 CPU s), so the trapezoidal rule puts no ringing
into the step's small figures.

The mismatch record, the burst record and the offset record of 100 samples were made with the
gear steps and were not run again; their samples are the same draws, and each figure in them
holds the numerical share above.

CPU seconds of single runs with both settings, taken from the CI run folders of commit 2d5af8b
(extracted core) with only the method and step limit changed, six runs at a time:

| run | gear, 50 ps | trapezoidal, 60 ps | less |
|---|---|---|---|
| loop15, first 4 us, tt | 103.3 | 85.3 | 17% |
| loop15, first 4 us, slow | 118.9 | 100.1 | 16% |
| loop15, first 4 us, fast | 111.9 | 96.8 | 14% |
| drift, three temperatures, slow | 181.1 | 146.0 | 19% |
| offset15, sample 1, tt | 83.2 | 69.4 | 17% |
| detstep, tt | 66.3 | 51.9 | 22% |

The trapezoidal runs take 17 to 24% fewer time points and 15 to 20% fewer Newton iterations.
The clean-clone CI run of commit 2d5af8b took 170.3 CPU minutes and 1397 s of wall time on 8
cores, against 179.0 and 171.3 CPU minutes (1468 and 1450 s) for two runs of the gear steps.
A 15 to 20% saving on the RF runs, which are nearly all of the run, would have given about 145
to 150. The machine is a virtual one with eight cores that share their host, and CPU seconds
of one deck spread by up to 15% between runs (above), so one CI run does not say which of the
two readings holds; the row cpu_budget stays in signoff/pending at 170.3 CPU minutes. The wall
time of each bench's runs in that CI, summed from the times its run folders were written (the
model bench runs its own runs in parallel, so its wall minutes understate its CPU):

| bench | runs | wall minutes, commit 2d5af8b | commit f1095d5 |
|---|---|---|---|
| drift | 13 | 33.7 | 38.5 |
| loop29 | 3 | 26.0 | 29.4 |
| loop23 | 3 | 24.4 | 25.7 |
| loop15 | 3 | 22.5 | 22.0 |
| offset15 | 10 | 21.6 | 20.8 |
| model (its eight runs a corner, summed) | 3 | 49.8 | 50.9 |
| step | 3 | 10.7 | 11.0 |
| detstep | 3 | 4.5 | 4.7 |

The same work took longer in this CI than in the last: loop15's three runs took 22.5 wall
minutes against 22.0 with the gear steps, although the paired runs above put the trapezoidal
run 14 to 17% lower at each corner. Before the CI, with five runs at a time on the same
machine, loop15 at tt took 397.5 CPU seconds with the trapezoidal steps and 461.3 with the gear
steps (the first table of this entry), against about 450 s of wall time a loop15 run in this CI.

## Adder held at its floor after wake-up

The first wake bench (benches/wake.sp, EN rising at 0.5 us with TXEN low, schematic cells
around the extracted core) showed V_A reaching its idle value of about 33 mV only 3.5 us after
EN at the slow corner, against about 1 us for every other node. In shutdown the emitters had
no path of their own to VSS, and the reference side floated near 0.3 V at the slow corner
while the rectifier side sat at VSS. At wake-up the adder saw that difference, drove V_A to
its floor and charged its first-stage node to 1.76 V. Near the floor the loop's error is a
few millivolts, so the node came back to its 0.79 V operating point at about 1 uA into
roughly 2.4 pF. NMOS switches now hold both emitters at VSS with EN low, so both sides start
together. V_A then settles within 1.04, 1.11 and 1.07 us of EN at tt, slow and fast (single
wake runs at each corner), and it is still the last node to settle.

## Shutdown operating point found only by a transient

The wake bench at the slow corner logged failed gmin stepping, failed source stepping and a
transient operating point. The replica follower's source floated with EN low, because its
gate (the integrator output) and its sink were both off, and the (-) input of the integrator
op-amp hung on it through the TXEN-low switch. A switch now ties that source to VSS with EN
low, and the operating point is found by dynamic gmin stepping at every corner, as in every
other bench here.

## Ready delay too close to the wake

With a 2.4 pF ready capacitor TXEN was released 1.19 to 1.27 us after EN over the three
corners, only 0.1 to 0.16 us after the last node settled. The capacitor is now 3.2 pF, which
puts ready at 1.54 to 1.64 us, about 0.5 us after the wake. The datasheet wake time is 2 us,
so a system that raises TXEN on time never waits for ready, and one that raises both together
is held until the pedestal is on C_int.
