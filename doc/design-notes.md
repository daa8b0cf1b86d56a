# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic unless an entry says otherwise.

## Loop transient too slow for CI

The first loop23 run at typical had not finished after 15 minutes (1.5 us took 167 s, 3.1 ms a
time point). The cause was about 100 PSP instances, most of them repeated unit current sources,
evaluated at every 28 ps step with reltol 1e-4. We merged unit copies into one device of the
same finger width (op-amp current sources, follower, sinks), made the loop-filter switches
NMOS alone, and run every RF bench at reltol 1e-3 with a 50 ps step limit. A detector sweep
from -16 to 0 dBm at typical with these settings lies within 4 mV of a sweep at 25 ps and
reltol 1e-4 (about 0.05 dB). A loop run now takes about 6 to 10 CPU minutes.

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
