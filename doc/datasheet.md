# SISPAC datasheet

SISPAC is a transmit power-control loop for a DCS/PCS handset PA on IHP SG13G2. It compares a
coupled sample of the PA output with a set voltage and drives the PA's control input (V_APC),
so that the PA output is held within 1 dB of its target from 15 to 29 dBm over a 3.0 to 3.6 V
supply and -40 to 85 C.

The detector is a grounded-base rectifier of twelve npn13G2 units at 30 uA in all, beside a
matched reference of twelve units at 48 uA (N = 1.6). The difference of their emitter voltages
cancels V_BE and its process spread and leaves the PTAT term phi ln N, which offsets the
rectifier's temperature coefficient. The units are separate instances in a common-centroid
array on one VB node, because the kit's V_BE spread is drawn once per instance. An rppd difference adder with a gain of 4 amplifies the difference to V_A, an
error integrator compares V_A with VSET, and an NMOS source follower drives V_APC. The hold
resistors R_f are rhigh, so the adder gain rises by about 490 ppm/K and cancels the fall of the
rectified term at high input. With TXEN low, V_APC is 0 V and the integrator is held at a
0.80 V pedestal, from which the loop starts at the TXEN edge.

```
RFIN --C_in--> Q_rect emitter --R_f--+--> V_DET --+
               (12 units, 30 uA)     C_hold       |  adder, G = 4      integrator          follower
                                                  +--> V_A ---R_int--> (-) opamp --> gate --> VAPC
               Q_ref emitter --R_f--+--> V_REF --+  VSET --R_set--+--> (+)  C_int         10k || 20p
               (12 units, 48 uA)    C_hold                 C_set
```

The detector core (both HBT arrays, C_in, the VB decoupling, R_f, C_hold, the adder resistors
and the adder's feedback lead capacitor) is drawn and occupies 61,423 um2. The bias cell, the
two op-amps, the loop filter and the follower are not drawn yet.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IBIAS | input | 10 uA into a diode-connected NMOS |
| TXEN | input | CMOS level, high to transmit |
| RFIN | input | coupled PA sample from 50 ohm, DC-blocked on chip |
| VSET | input | target voltage from the VSET table, MOS gate |
| VAPC | output | PA control, 0 V with TXEN low, 0.80 V pedestal after the TXEN edge |

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply VDD | 3.0 | 3.3 | 3.6 | V |
| temperature | -40 | 27 | 85 | C |
| bias current into IBIAS | | 10 | | uA |
| available power at RFIN | -15 | | -1 | dBm |
| carrier frequency | | 1.8 | | GHz |
| PA output target | 15 | | 29 | dBm |
| VSET | 0.127 | | 0.861 | V |
| load on VAPC | | 10 kohm in parallel with 20 pF | | |

Only the 1.8 GHz carrier has been simulated.

## Electrical characteristics

The table below still describes the single-pair core. The arrayed core's figures, from the CI
run of commit 4d0a062, are in the README beside these, and this table and the plots have not
been drawn again from that run. The figures are from the CI sign-off run of commit b76e606 (`bash .ci/run` on a clean clone
with an empty HOME). Every transistor row simulates the detector core from its extracted
layout, with the bias cell, op-amps, loop filter and follower as schematics. The model rows
come from the envelope model, whose parameters are fitted at each corner to block runs of the
same extracted core and schematics, and compare it with transistor loops started from a TXEN
edge in the same run. Typical is tt, 3.3 V, 27 C. Slow is ss, 3.0 V, -40 C with wcs resistors,
capacitors and HBTs. Fast is ff, 3.6 V, 85 C with bcs. The worst value is the one nearest its
limit over the three corners, and over ten fixed-seed mismatch samples at typical where the
row has them.

| characteristic | limit | typical | worst | where | view |
|---|---|---|---|---|---|
| PA output error at 15 dBm | +-1.5 dB | +0.005 dB | -0.371 dB | fast | extracted core |
| PA output error at 23 dBm | +-1.0 dB | +0.007 dB | +0.146 dB | slow | extracted core |
| PA output error at 29 dBm | +-1.0 dB | +0.002 dB | +0.245 dB | slow | extracted core |
| settling from TXEN to within 1 dB, 15 dBm | 10 us | 3.49 us | 4.32 us | fast | extracted core |
| settling from TXEN to within 1 dB, 23 dBm | 10 us | 1.35 us | 1.39 us | slow | extracted core |
| settling from TXEN to within 1 dB, 29 dBm | 10 us | 0.87 us | 0.95 us | slow | extracted core |
| excursion above target, 15 / 23 / 29 dBm | 1 dB | 0.005 / 0.007 / 0.003 dB | 0.269 / 0.146 / 0.245 dB | slow | extracted core |
| overshoot of a 1 dB target step at 25 dBm | 20% | 0.004% | 0.011% | slow | extracted core |
| adder phase margin, lowest of V_A 0.14, 0.40, 0.88 V | 45 deg | 66.1 deg | 64.2 deg | slow | extracted core |
| integrator phase margin, lowest of V_APC 0.80, 1.10, 1.45 V | 45 deg | 97.2 deg | 93.1 deg | fast | extracted core |
| supply current at 29 dBm | 1.6 mA | 0.608 mA | | typical only | extracted core |
| peak HBT V_CE | 1.2 V | 0.820 V | 0.888 V | slow | extracted core |
| detector drift referred to input at 0 dBm | +-0.5 dB | -0.020 dB | -0.050 dB | slow | extracted core |
| detector drift at 0 dBm, mismatch | +-0.5 dB | | -0.067 dB | sample 10 | extracted core |
| detector drift referred to input at -15 dBm | +-1.5 dB | +0.131 dB | +0.166 dB | slow | extracted core |
| detector drift at -15 dBm, mismatch | +-1.5 dB | | +0.454 dB | sample 10 | extracted core |
| detector response to a 15 dB input step, 10 to 90% | 1 us | 0.150 us | 0.169 us | slow | extracted core |
| pedestal, V_APC 0.5 us after TXEN | 0.70 to 0.90 V | 0.798 V | 0.740 V | fast | extracted core |
| follower gate below VDD at 29 dBm | at least 0.2 V | 0.947 V | 0.525 V | slow | extracted core |
| pedestal loop phase margin, TXEN low | 45 deg | 88.0 deg | 84.6 deg | fast | extracted core |
| model against transistors, settled output at 15, 23, 29 dBm | 0.3 dB | 0.042 dB | 0.042 dB | tt | model and extracted core |
| model minus transistor settling at 15 dBm | project row, +-0.5 us | +0.080 us | +0.088 us | fast | model and extracted core |
| model minus transistor pedestal at 15 dBm | project row, +-20 mV | +0.6 mV | +3.2 mV | fast | model and extracted core |
| model's settled error at 15 dBm | +-1.5 dB | -0.036 dB | -0.406 dB | fast | model |
| model's settled error at 23 dBm | +-1.0 dB | -0.010 dB | +0.132 dB | slow | model |
| model's settled error at 29 dBm | +-1.0 dB | -0.012 dB | +0.234 dB | slow | model |

Drift is taken at each corner against the same corner's 27 C curve, with no trim. Every stretch
row is met at every corner: drift at 0 dBm within +-0.25 dB, settling within 5 us, and the
model's agreement within the 0.1 dB aim (0.032 to 0.042 dB over the corners). The
crossings of process, supply and temperature are recorded in the crossing record
(doc/crossings.md), and the mismatch runs with 50 drift samples and 10 loop samples in the
mismatch record (doc/mismatch.md).

## Typical curves

The PNGs below are generated by `make datasheet` (tools/datasheet.py) and committed with it.

![Detector transfer](detector_transfer.png)

V_A against the available power at RFIN at -40, 27 and 85 C. The curve is from the detsweep
bench of sweeps/datasheet.toml at tt, with the detector core extracted and the bias cell and
adder op-amp as schematics, run by tools/datasheet.py on commit b5bea3d. Each point is the
mean of V_A over the second half of a 0.4 us plateau. The 27 C curve is the one that the
VSET table is taken from.

![Detector drift](detector_drift.png)

Drift referred to input at -40 and 85 C, from the same run. Each temperature is read against
the 27 C curve through its local slope, as the drift rows define it. The bars mark the
limits at 0 and -15 dBm. At those two levels the run reads -0.020 and -0.006 dB at 0 dBm and
-0.026 and +0.131 dB at -15 dBm (-40 and 85 C), in line with the drift bench at typical in
the CI sign-off run of commit 372849a (-0.020 and +0.131 dB as worst values). Between the two
levels the drift stays within 0.12 dB.

![Loop transients](loop_transients.png)

PA output against time from the TXEN edge at 15, 23 and 29 dBm at the typical, slow and fast
corners, from the loop benches of the CI sign-off run of commit b76e606 (extracted core). Each
loop starts from the 0.80 V pedestal, and 15 dBm, the target of lowest loop gain, is the
slowest.

![Closed-loop accuracy](closed_loop.png)

Settled PA output minus the target. The points are the transistor loops of the same sign-off
run at the three corners (extracted core). The line is the envelope model at every target of
the VSET table at tt, from `signoff sim sweeps/datasheet.toml transfer --corner tt` on commit
b5bea3d, with its parameters fitted at tt. tools/datasheet.py drew both plots from those two
runs.

![Burst sequence](bursts.png)

Nine GSM slots through the envelope model at tt, one 577 us slot in each 4.615 ms frame, with
the target stepping from 15 to 29 dBm and back to 15 dBm. The off-time is cut out. Every slot
starts from the same pedestal and settles without excursion. The run (`make bursts` on commit
b9e572c) and its figures at the three corners are in the burst record (doc/bursts.md).

![Detector core layout](detector_core_layout.png)

The drawn detector core, 61,423 um2, built by `make layout` and drawn by layout/render_png.py
on commit bb4b87a. C_f is the small MIM above the right end of the adder rows.

## Envelope model

The model runs the loop without the RF carrier, so a 15 us loop at 23 dBm at typical took
0.026 s of CPU against 277 s for the transistors, a ratio of about 10,600 (`make model-speed`
on commit b5bea3d). Its detector is the rectifier formula plus G phi ln N with phi from the
run's own temperature, and the fit at typical gives G = 4.38 (adder gain times the emitter's
ideality), N = 1.49 and an emitter swing of 0.84 V per volt at RFIN, within 1.1 mV of the
block run from -28 to 0 dBm. The block runs, the fit and the model loops are repeated at
every corner by the envelope and model benches of the sign-off configuration.

## Application notes

### VSET table

The loop settles where V_A equals VSET, so VSET for a target is the 27 C detector output at the
target less the coupling loss. The table below (benches/lib/vset.inc) is generated by `make
vset` (tools/vset_table.py) from the 27 C figures of the detsweep run at tt on the extracted
core, and is used unchanged at every corner and mismatch sample. It was generated on commit
ece63b2, the arrayed core with C_f drawn.

| target (dBm) | 15 | 17 | 19 | 21 | 23 | 25 | 26 | 27 | 29 |
|---|---|---|---|---|---|---|---|---|---|
| RFIN (dBm) | -15 | -13 | -11 | -9 | -7 | -5 | -4 | -3 | -1 |
| VSET (V) | 0.12722 | 0.16625 | 0.21943 | 0.29078 | 0.38362 | 0.50396 | 0.57692 | 0.66005 | 0.86069 |

A board with another coupling loss needs its own table, read from the same curve.

### Coupling

RFIN is fed through a 14 dB coupler and a 50 ohm tap, 30 dB of loss in all, so 15 to 29 dBm at
the PA gives -15 to -1 dBm at RFIN. In the benches the coupled sample reaches RFIN from 50 ohm,
terminated by 50 ohm and loaded by 100 fF of pad.

### Bench PA

The bench PA follows a logistic control curve in output amplitude,

    A_out = A / (1 + exp(-(V_APC - V_TH) / V_T))

with A = 11.22 V peak into 50 ohm (31 dBm), V_TH = 1.207 V and V_T = 0.14 V. By this curve
V_APC is 0.97 V at 15 dBm, 1.15 V at 23 dBm and 1.40 V at 29 dBm. The 0.80 V pedestal puts
the PA near 5 dBm at the TXEN edge.

## Why a reference junction

The thesis compensates the rectifier by adding a thermal signal to the rectified one with fixed
weights (M. Koort, "Transmitter Power Control in Wireless Communication Systems", section IV.2
"Thermal compensation schemes"). It names two thermally coupled diodes at equal bias, with RF
on one and the output taken as their difference, as the straightforward scheme, and sets it
aside because of a patent. Its alternatives are a molybdenum gate resistor as the sensing
element (section IV.2.1) and the base-collector junction of the rectifying transistor (section
IV.2.2). The thesis lists the resistor's limitations. Its sheet resistance (0.35 ohm/sq) makes
the resistor large, which adds parasitics and area, and its current must be high enough for
its drop to stay well above the summing op-amp's offset. The tempcos of the other components
enter the weights, so they must be fine-tuned for each schematic, and for both of its schemes
the thesis finds them by iterating operating points against temperature. In its measurements
the thesis judges the molybdenum resistor the most appropriate scheme for its best rectifier,
and finds that the base-collector scheme, best at DC, compensates worse once RF is applied
(section IV.7 "Conclusion of measurement results").

The reference is a matched npn13G2 at N = 1.6 times the rectifier's current instead. SG13G2 has no
molybdenum resistor. The reference is the same device as the rectifier, biased from the same
cell, so the difference of the two emitter voltages cancels V_BE and its process spread, and
the PTAT term phi ln N tracks the rectifier's own junction rather than a resistor's fitted
tempco. Because the two bias currents differ, unlike the equal pair of the thesis, phi ln N
remains and offsets the rectifier's temperature coefficient. N is the weight of the thermal
signal and is set by finger count in the bias cell. At high input phi ln N alone is too small,
and the rhigh R_f gives the adder gain a tempco of about +490 ppm/K. The thesis notes that the
thermal dependence of its bias resistors moves the weights of its sum (section IV.4 "Analog
processors"). Here a resistor tempco is used on purpose, as a trim of the adder gain, and is
not the sensing element. The patent named in the thesis has not been examined for this IP.

## Not met yet

Two items stand in signoff/pending. The matching goal (sigma at most 0.4 dB at 15 dBm) is shown
on loop15 alone, 0.382 dB over 30 samples at typical with no sample outside +-1.5 dB (`make
mismatch-loop15` on commit 4d0a062), and the 100-sample offset bench run and the other
mismatch runs are not made yet. The CI run took 260 CPU minutes against 180, mostly for the 24
dummy HBTs that the extracted core keeps.

Not run: the loop, step and AC benches under mismatch beyond loop15, mismatch at the slow and
fast corners, the burst sequence on the transistors, antenna and density checks, and
extraction of wire resistance (the extraction is capacitance only). The bias cell, op-amps,
loop filter and follower are not drawn.
