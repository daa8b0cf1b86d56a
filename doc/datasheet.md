# SISPAC datasheet

SISPAC is a transmit power-control loop for a DCS/PCS handset PA on IHP SG13G2. It compares a
coupled sample of the PA output with a set voltage and drives the PA's control input (V_APC),
so that the PA output is held within 1 dB of its target from 15 to 29 dBm over a 3.0 to 3.6 V
supply and -40 to 85 C.

The detector is a grounded-base rectifier of 24 npn13G2 units at 30 uA in all, beside a
matched reference of 24 units at 48 uA (N = 1.6). The difference of their emitter voltages
cancels V_BE and its process spread and leaves the PTAT term phi ln N, which offsets the
rectifier's temperature coefficient. The units are separate instances in a 6 by 8
checkerboard on one VB node, because the kit's V_BE spread is drawn once per instance. An rppd difference adder with a gain of 4 amplifies the difference to V_A, an
error integrator compares V_A with VSET, and an NMOS source follower drives V_APC. The hold
resistors R_f are rhigh, so the adder gain rises by about 490 ppm/K and cancels the fall of the
rectified term at high input. With TXEN low, V_APC is 0 V and the integrator is held at a
0.80 V pedestal, from which the loop starts at the TXEN edge.

```
RFIN --C_in--> Q_rect emitter --R_f--+--> V_DET --+
               (24 units, 30 uA)     C_hold       |  adder, G = 4      integrator          follower
                                                  +--> V_A ---R_int--> (-) opamp --> gate --> VAPC
               Q_ref emitter --R_f--+--> V_REF --+  VSET --R_set--+--> (+)  C_int         10k || 20p
               (24 units, 48 uA)    C_hold                 C_set
```

The detector core (both HBT arrays, C_in, the VB decoupling, R_f, C_hold, the adder resistors
and the adder's feedback lead capacitor) is drawn and occupies 61,423 um2. The bias cell, the
two op-amps, the loop filter and the follower are not drawn yet.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IBIAS | input | 10 uA into a diode-connected NMOS |
| EN | input | CMOS level, high to enable, low for shutdown |
| TXEN | input | CMOS level, high to transmit, taken once the wake-up is over |
| RFIN | input | coupled PA sample from 50 ohm, DC-blocked on chip |
| VSET | input | target voltage from the VSET table, MOS gate |
| VAPC | output | PA control, 0 V with EN or TXEN low, 0.80 V pedestal after the TXEN edge |

## Modes

| mode | EN | TXEN | VDD current, typical | V_APC |
|---|---|---|---|---|
| shutdown | low | either | 0.0001 uA (0.004 uA at fast) | 0 V |
| idle | high | low | 0.410 mA | 0 V, integrator held at the pedestal |
| transmit | high | high | 0.609 mA at 29 dBm | loop closed |

EN low overrides TXEN, and an applied IBIAS is sunk to VSS without supply current. TXEN should
rise at least 2 us (the wake time) after EN. A TXEN raised earlier, or together with EN, is held
inside until the ready delay ends, 1.54 to 1.64 us after EN, and the settling time from TXEN then
includes that wait. With TXEN low R_set is shorted, so the wake-up's kick on V_P reaches the VSET
pin through the driver's source impedance (about 50 mV through the benches' 1 kohm at typical,
gone well within the wake time). The idle and transmit currents include the 10 uA IBIAS that the
benches draw from VDD. The frame-average current with EN cycled is in the burst record.

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply VDD | 3.0 | 3.3 | 3.6 | V |
| temperature | -40 | 27 | 85 | C |
| bias current into IBIAS | | 10 | | uA |
| available power at RFIN | -15 | | -1 | dBm |
| carrier frequency | | 1.8 | | GHz |
| PA output target | 15 | | 29 | dBm |
| VSET | 0.128 | | 0.860 | V |
| load on VAPC | | 10 kohm in parallel with 20 pF | | |

Only the 1.8 GHz carrier has been simulated.

## Electrical characteristics

The shutdown, wake and EN rows, the offset row and the pedestal loop's phase margin are from the
CI sign-off run of commit f5446c6 (the README gives its other figures), whose pedestal bench
breaks that loop at the integrator op-amp's (-) input. The rest of the table is from the CI sign-off run of commit 2d5af8b (`bash .ci/run` on a clean clone
with an empty HOME), whose RF benches run trapezoidal steps of at most 60 ps. Every transistor row simulates the detector core from its extracted
layout, with the bias cell, op-amps, loop filter and follower as schematics. The model rows
come from the envelope model, whose parameters are fitted at each corner to block runs of the
same extracted core and schematics, and compare it with transistor loops started from a TXEN
edge in the same run. Typical is tt, 3.3 V, 27 C. Slow is ss, 3.0 V, -40 C with wcs resistors,
capacitors and HBTs. Fast is ff, 3.6 V, 85 C with bcs. The worst value is the one nearest its
limit over the three corners, and over ten fixed-seed mismatch samples at typical where the
row has them.

| characteristic | limit | typical | worst | where | view |
|---|---|---|---|---|---|
| PA output error at 15 dBm | +-1.5 dB | +0.016 dB | -0.322 dB | fast | extracted core |
| PA output error at 23 dBm | +-1.0 dB | +0.012 dB | +0.110 dB | slow | extracted core |
| PA output error at 29 dBm | +-1.0 dB | +0.009 dB | +0.231 dB | slow | extracted core |
| settling from TXEN to within 1 dB, 15 dBm | 10 us | 3.35 us | 4.13 us | fast | extracted core |
| settling from TXEN to within 1 dB, 23 dBm | 10 us | 1.31 us | 1.35 us | slow | extracted core |
| settling from TXEN to within 1 dB, 29 dBm | 10 us | 0.85 us | 0.91 us | slow | extracted core |
| excursion above target, 15 / 23 / 29 dBm | 1 dB | 0.016 / 0.012 / 0.009 dB | 0.205 / 0.110 / 0.231 dB | slow | extracted core |
| overshoot of a 1 dB target step at 25 dBm | 20% | 0.019% | 0.058% | slow | extracted core |
| adder phase margin, lowest of V_A 0.14, 0.40, 0.88 V | 45 deg | 86.3 deg | 75.3 deg | fast | extracted core |
| integrator phase margin, lowest of V_APC 0.80, 1.10, 1.45 V | 45 deg | 77.2 deg | 72.3 deg | fast | extracted core |
| supply current at 29 dBm | 1.6 mA | 0.609 mA | | typical only | extracted core |
| peak HBT V_CE | 1.2 V | 0.758 V | 0.835 V | slow | extracted core |
| detector drift referred to input at 0 dBm | +-0.5 dB | -0.022 dB | -0.046 dB | slow | extracted core |
| detector drift at 0 dBm, mismatch | +-0.5 dB | | -0.035 dB | sample 2 | extracted core |
| detector drift referred to input at -15 dBm | +-1.5 dB | +0.114 dB | +0.151 dB | slow | extracted core |
| detector drift at -15 dBm, mismatch | +-1.5 dB | | +0.211 dB | sample 2 | extracted core |
| detector response to a 15 dB input step, 10 to 90% | 1 us | 0.157 us | 0.198 us | slow | extracted core |
| loop's static error at 15 dBm, sigma of ten samples, offset bench | 0.4 dB | 0.171 dB | | typical only | extracted core |
| pedestal, V_APC 0.5 us after TXEN | 0.70 to 0.90 V | 0.799 V | 0.740 V | fast | extracted core |
| follower gate below VDD at 29 dBm | at least 0.2 V | 0.946 V | 0.527 V | slow | extracted core |
| pedestal loop phase margin, TXEN low | 45 deg | 57.2 deg | 53.5 deg | fast | extracted core |
| shutdown supply current, VDD pin, IBIAS applied or not, TXEN low or high | project row, 1 uA (5 uA at fast) | 0.0001 uA | 0.004 uA | fast | extracted core |
| V_APC in shutdown | project row, 10 mV | 0.0001 mV | 0.010 mV | fast | extracted core |
| wake time, EN to V_A, V_P, pedestal gate and bias settled | project row, 10 us (stretch 2 us) | 1.04 us | 1.11 us | slow | extracted core |
| ready delay after the wake | project row, at least 0 | 0.56 us | 0.47 us | fast | extracted core |
| EN falling at 29 dBm, to V_APC below 50 mV | project row, 1 us | 0.67 us | 0.68 us | slow | extracted core |
| HBT V_CE, -1 dBm at RFIN in shutdown | project row, 1.2 V | 0.259 V | 0.259 V | typical | extracted core |
| junction forward bias, -1 dBm at RFIN in shutdown | project row, 0.5 V | 0.260 V | 0.260 V | typical | extracted core |
| model against transistors, settled output at 15, 23, 29 dBm | 0.3 dB | 0.029 dB | 0.037 dB | slow | model and extracted core |
| model minus transistor settling at 15 dBm | project row, +-0.5 us | +0.056 us | +0.078 us | slow | model and extracted core |
| model minus transistor pedestal at 15 dBm | project row, +-20 mV | +1.0 mV | +4.5 mV | fast | model and extracted core |
| model's V_APC at the top of its range, fitted to the V_APC path run | project row, at least 1.45 V | 2.186 V | 1.853 V | slow | model and extracted core |
| model's settled error at 15 dBm | +-1.5 dB | -0.047 dB | -0.388 dB | fast | model |
| model's settled error at 23 dBm | +-1.0 dB | -0.001 dB | -0.088 dB | fast | model |
| model's settled error at 29 dBm | +-1.0 dB | -0.009 dB | +0.183 dB | slow | model |

Drift is taken at each corner against the same corner's 27 C curve, with no trim. Every stretch
row is met at every corner: drift at 0 dBm within +-0.25 dB, settling within 5 us, and the
model's agreement within the 0.1 dB aim (0.024 to 0.037 dB over the corners). The offset row's
ten CI samples read a sigma of 0.171 dB. They are a new draw of the kit's mismatch, since the
shutdown mode added devices. Over 100 samples, on the cells before the shutdown mode and with
the gear steps of 50 ps, the same bench read 0.262 dB (the mismatch notes). The crossing record
still describes the single-pair core and was not run again.

## Typical curves

The PNGs below are generated by `make datasheet` (tools/datasheet.py) and committed with it.

![Detector transfer](detector_transfer.png)

V_A against the available power at RFIN at -40, 27 and 85 C. The curve is from the detsweep
bench of sweeps/datasheet.toml at tt, with the detector core extracted and the bias cell and
adder op-amp as schematics, with trapezoidal steps of at most 60 ps. It is the sweep that
`make vset` ran on the cells and benches of commit 2d5af8b (1071 CPU seconds), which
tools/datasheet.py read with --sweep. Each point is the mean of V_A over the last 0.1 us of a
0.8 us plateau. The 27 C curve is the one that the VSET table is taken from.

![Detector drift](detector_drift.png)

Drift referred to input at -40 and 85 C, from the same run. Each temperature is read against
the 27 C curve through its local slope, as the drift rows define it. The bars mark the
limits at 0 and -15 dBm. At those two levels the run reads -0.025 and +0.011 dB at 0 dBm and
+0.012 and +0.120 dB at -15 dBm (-40 and 85 C), in line with the drift bench at typical in
the CI sign-off run of commit 2d5af8b (-0.022 and +0.114 dB as worst values). Between the two
levels the drift stays within 0.15 dB (+0.142 dB at -11 dBm and -40 C).

![Loop transients](loop_transients.png)

PA output against time from the TXEN edge at 15, 23 and 29 dBm at the typical, slow and fast
corners, from the loop benches of the CI sign-off run of commit 2d5af8b (extracted core). Each
loop starts from the 0.80 V pedestal, and 15 dBm, the target of lowest loop gain, is the
slowest.

![Closed-loop accuracy](closed_loop.png)

Settled PA output minus the target. The points are the transistor loops of the same sign-off
run at the three corners (extracted core). The line is the envelope model at every target of
the VSET table at tt, from `signoff sim sweeps/datasheet.toml transfer --corner tt` on the
cells and benches of commit 2d5af8b, with its parameters fitted at tt; it reads within 0.02 dB
of every target. tools/datasheet.py drew both plots from those two runs.

![Burst sequence](bursts.png)

Nine GSM slots through the envelope model at tt, one 577 us slot in each 4.615 ms frame, with
the target stepping from 15 to 29 dBm and back to 15 dBm. The off-time is cut out. Every slot
starts from the same pedestal and settles without excursion. The run (`make bursts` on the
cells and benches of commit f1095d5, with the gear steps of 50 ps in the block runs that the
model is fitted to; not run again) and its figures at the three corners are in the burst
record.

![Detector core layout](detector_core_layout.png)

The drawn detector core, 61,423 um2, built by `make layout` and drawn by layout/render_png.py
on commit 9290e80. C_f is the small MIM above the right end of the adder rows.

![Wake-up and burst](wake_burst.png)

The wake-up plot is drawn by `python3 -m tools.datasheet RUN --plots wake_burst` from loop15 of
the CI sign-off run of commit 6b1b4ce at the three corners (extracted core). EN rises at 0 and
TXEN at 2 us.

## Envelope model

The model runs the loop without the RF carrier. A 15 us loop at 23 dBm at typical took 0.026 s
of CPU against 277 s for the transistors, a ratio of about 10,600 (`make model-speed` on commit
b5bea3d, the single-pair core; not run again on the arrayed core). Its detector is the
rectifier formula plus G phi ln N with phi from the run's own temperature. On the cells of
commit 2d5af8b the fit at typical gives G = 4.12 (adder gain times the emitter's ideality),
N = 1.52 and an emitter swing of 0.89 V per volt at RFIN, within 0.22 mV of the detector block
run (the transfer run above). The block runs, the fit and the model loops are repeated at every
corner by the model bench of the sign-off configuration.

## Application notes

### VSET table

The loop settles where V_A equals VSET, so VSET for a target is the 27 C detector output at the
target less the coupling loss. The table below (benches/lib/vset.inc) is generated by `make
vset` (tools/vset_table.py) from the 27 C figures of the detsweep run at tt on the extracted
core, and is used unchanged at every corner and mismatch sample. It was generated for commit
2d5af8b, from the sweep of the drawn core of 24 units a side with trapezoidal steps of at most
60 ps. The table before it, from gear steps of 50 ps, read each entry 0.6 to 0.9% lower.

| target (dBm) | 15 | 17 | 19 | 21 | 23 | 25 | 26 | 27 | 29 |
|---|---|---|---|---|---|---|---|---|---|
| RFIN (dBm) | -15 | -13 | -11 | -9 | -7 | -5 | -4 | -3 | -1 |
| VSET (V) | 0.12750 | 0.16617 | 0.21916 | 0.29014 | 0.38344 | 0.50456 | 0.57768 | 0.66047 | 0.85970 |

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

Two items stand in signoff/pending. loop15_fast_mismatch: under mismatch at the fast corner one
of six loop15 samples settles at -1.214 dB, outside the 1 dB band, so it does not settle within
10 us; by estimate about 3% of parts at that corner would do the same (mismatch record of
commit f1095d5, gear steps, made before the shutdown mode and not run again). cpu_budget: the
clean-clone CI of commit f5446c6 took 199.0 CPU minutes on 8 cores of this machine, above the
180 that a CI run may take.

Not run: the step and AC benches under mismatch, the burst sequence on the transistors, the
crossings on the arrayed core, antenna and density checks, and extraction of wire resistance
(the extraction is capacitance only). The bias cell, op-amps, loop filter and follower are not
drawn.
