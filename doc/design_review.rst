Design review
=============

The plan was reviewed against the specification before design work, by reading and hand
calculation. Two further cases came from a second reading of the plan and duplicate
findings 1 and 2 below. Each case is kept with the run or row that now covers it. Figures are
from the schematic: the 0.57 V gate margin from the CI sign-off run of commit d35d6d3, the
follower sweep and the op-amp gain at 30 mV from single-cell runs made while the cells were
sized, which are not kept. Cases 7 to 9 were found after the first sign-off runs, from their
figures and from the stability benches as built. Their figures come from runs of single
benches on commit eedd9db (schematic), listed in the design notes. Case 10 came from the
same sign-off runs, and its figures from drift runs on commit bfdb7c6 (schematic). Cases 11
to 14 come from the review of the plan for drawing the detector core, made before it was
drawn, and cases 15 to 19 from the review of the plan for the envelope model, its bursts and
the datasheet, made before the model was written. Cases 20 to 26 come from the review of
the plan to make the 15 dBm loop hold its target under mismatch, made before any device was
resized. Their figures are from the mismatch notes (offset bench and loop15 at tt, schematic
and extracted core as named there). Cases 27 to 31 come from the review of the arrayed core
as landed and of the work package built from it, and their figures from the mismatch notes
(budget bench and point bench at tt). Cases 32 to 37 come from the same reviews and from the
runs that closed that package, with their figures from the design notes and mismatch notes.
Case 38 was found in the mismatch record of that package's circuit. Cases 40 to 44 come from the
review of the shutdown package, made before its circuit was drawn, and cases 45 and 46 from its
first wake runs. Their figures are from single bench runs on the cells of commit b8e5af2
(schematic cells around the extracted core) and from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 32 8 34 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1. With TXEN low the integrator op-amp was to follow the pedestal gate voltage
       (about 1.9 V at the slow corner), above the 0 to 1.3 V range of its PMOS pair, so
       C_int is not precharged and the burst starts from an undefined V_APC. Also raised
       as case 2 of the second reading.
     - high
     - With TXEN low the op-amp is closed through the pedestal replica follower, (+) at the
       0.80 V reference and (-) on the replica source, so both inputs sit at 0.8 V. R_int is
       opened and the summing plate of C_int is held at the filtered set point.
     - loop15 at every corner (settle_15dbm, excursion_15dbm) and the project row
       pedestal_15dbm on V_APC 0.5 us after the TXEN edge.
   * - 2. A VSET step reaches the integrator output through C_int at once, so a 1 dB step at
       25 dBm first jumps by k = 1.99 times the step, an overshoot near 100%. Also raised as
       case 1 of the second reading.
     - high
     - VSET reaches the (+) input through R_set and C_set, copies of R_int and C_int, which
       cancel the zero. The R_int switch is copied by an always-on gate in series with R_set.
     - step bench at every corner (overshoot).
   * - 3. At ss, 3.0 V, -40 C body effect raises the follower threshold by about 0.12 V
       between the pedestal and 29 dBm, leaving 70 mV of integrator output headroom against
       VDD - 0.3 V.
     - medium
     - The follower is 140/0.5 um in 14 fingers. Its gate needs 2.51 V for V_APC = 1.45 V
       at 205 uA at that corner (DC sweep of the follower alone), 0.29 V inside VDD - 0.2 V.
       In the 29 dBm loop at that corner the gate stays 0.57 V below VDD.
     - loop29 at the slow corner (pout_err_29dbm, settle_29dbm) and the project row
       gate_margin_29dbm on the gate's distance from VDD.
   * - 4. At -40 C with no RF the adder output is G phi ln N = 47 mV, near the op-amp
       output floor, and the pedestal gives only 62 mV.
     - medium
     - The adder op-amp output is linear down to 0.03 V. The adder may rest at its floor
       while TXEN is low and must recover within the pedestal step.
     - loop15 at the slow corner (settle_15dbm, excursion_15dbm). The op-amp keeps 29.5 dB
       of open-loop gain with its output at 30 mV (typical).
   * - 5. The supply and bias shares were under-counted by about 50 uA.
     - low
     - Budget restated at about 0.62 mA. The 1.6 mA limit is not at risk.
     - loop29 at typical (supply_current).
   * - 6. The CPU budget left out the faults and the drawn core.
     - low
     - Budget restated at about 125 CPU minutes. Faults are aimed at short benches.
     - The CI wall time printed by the CI script.
   * - 7. The loop gain is lowest at 15 dBm (k about 0.83), so with R_int C_int at 1.06 us
       the approach from the pedestal took 4.72 us at typical and 5.45 us at the fast
       corner, over the 5 us stretch row, while the step at 25 dBm overshot by 0.14% only.
     - low
     - C_int and C_set cut to 3.5 pF, an exact copy kept, so R_int C_int is 0.70 us and the
       crossover at 25 dBm moves from 300 to 450 kHz, with a loop phase margin near 68 deg.
     - loop15, loop23 and loop29 at every corner (settle rows and their stretch rows), the
       step bench (overshoot) and pedestal_15dbm.
   * - 8. The adder bench held V_A near 0.45 V only, while the loop holds it at 0.14, 0.40
       and 0.88 V, and the output stage is weakest near its floor. The integrator bench held
       V_APC at 1.2 V only.
     - medium
     - adder_ac sets each of the three V_A points on its own operating point, and
       integrator_ac sets V_APC to 0.80, 1.10 and 1.45 V. The lowest margin is the figure,
       and each point's margin is printed under its own name.
     - adder_phase_margin and integrator_phase_margin at every corner, and the planted
       Miller-node fault, which must fail adder_phase_margin.
   * - 9. With TXEN low the integrator op-amp closes through the replica follower with C_int
       in series with C_set on its output, a loop with no stability run.
     - medium
     - pedestal_ac breaks that loop at the op-amp's (-) input, between the replica source's
       switch and the op-amp's gate, with TXEN low, at VSET of 0.14 and 0.88 V. With the core
       extracted it reads 57.2 / 60.0 / 53.5 deg at tt / slow / fast (commit f6aeed4).
     - The project row pedestal_phase_margin (at least 45 deg) at every corner.
   * - 10. drift_0dbm read +0.21 dB at -40 C and -0.18 dB at 85 C at all three corners, a
       systematic slope, while -15 dBm was centred. The PTAT phi ln N moves -15 dBm about six
       times more in dB than 0 dBm, so N alone cannot centre both.
     - low
     - R_f is rhigh, so the adder gain G = R_fb/(R_f + R_in') gains a tempco of about
       +490 ppm/K, which moves both levels by about the same number of dB, and N is 8/5 in
       place of 9/5. At tt the drift is -0.02/-0.01 dB at 0 dBm and -0.02/+0.12 dB at -15 dBm.
     - drift_0dbm, drift_m15dbm and their mismatch rows at every corner, on the extracted
       core, and the drift record of the mismatch run.
   * - 11. A layout drawn from a core netlist that the drift repair then changes fails LVS,
       and crossing or mismatch records taken meanwhile describe another circuit.
     - medium
     - The core's netlist was settled (commit bfdb7c6) before it was drawn. The crossing and
       mismatch runs were made last, on the extracted core.
     - LVS of detector_core in its own configuration.
   * - 12. The core's own row, fed from ideal emitter currents and a fixed VB, would miss any
       repair made in the bias cell and let the emitters move with temperature.
     - medium
     - The core_step bench drives the core from the bias cell, with IBIAS through its source
       impedance, and loads it with the adder op-amp and R_int.
     - detector_step in the core's own configuration, at every corner.
   * - 13. Dummy npn13G2s at zero current could stall the self-heating solution at -40 C in
       every slow-corner run on the extracted core.
     - medium
     - The dummies are tied fully to VSS. A placement with them was extracted, and loop29
       and drift at the slow corner ran on it without a stall, at the same CPU time as
       without them (drift 91 against 94 s), so they stay.
     - Every slow-corner row on the extracted core.
   * - 14. A Miller capacitor moved from the zero node to the first-stage output costs only
       about 4 deg, so as a planted fault it is not caught.
     - low
     - The planted fault puts the capacitor's inner plate on VSS, which removes the pole
       splitting.
     - The fault entry on adder_phase_margin, which reads -61 to -46 deg under it.
   * - 15. Both loops settle where V_A = VSET, so agreement on the settled output checks only
       the detector fit. An R_int C_int or follower gain wrong by 2x leaves it unchanged, and a
       transistor loop preset near its end point hides about 20% of a true difference.
     - high
     - The transistor loops of the model bench start from a real TXEN edge (10 us at 15 dBm,
       5 us at 23 and 29 dBm). Model and transistors are also compared on settling at 15 dBm
       and on the pedestal, and the detector block run starts at -28 dBm, below the pedestal.
     - model_agreement, and the project rows model_settle_agreement (within 0.5 us) and
       model_pedestal_agreement (within 20 mV), at every corner.
   * - 16. A 1.8 GHz carrier in the bench PA holds every model run near a 50 ps step, about
       92 million points a corner for the bursts.
     - high
     - pa_envelope beside pa_chain carries the same PA, coupler and load with no carrier, and
       a level node in dBm that the model reads. The detector block run keeps rf_source, so
       RFIN's loading is in the fit.
     - The envelope bench's model loops, `make model-speed` (the speed ratio in the README)
       and `make bursts`.
   * - 17. A slip that limits V_APC may sit upstream of the follower, where a follower-only run
       never sees it, and an unclamped model that runs away crashes its bench, which is no
       catch.
     - high
     - The V_APC path run takes the integrator op-amp, gate switch, follower and load to the
       top of their range with TXEN high. The model's V_G clamp and V_APC limit are fitted to
       it, and a limited loop prints its figures with a note. The planted slip, the gate
       switch's PMOS driven by txh, was chosen from that run (V_APC at most 1.11 V at the slow
       corner).
     - The fault vapc_range on model_err_29dbm of the envelope bench, which read -7.84 dB at
       the slow corner under the slip.
   * - 18. An idt integrator keeps its state between bursts, so the return from 29 to 15 dBm
       would start 0.6 V high, a 14 dB excursion that the circuit never shows.
     - medium
     - The integrator is a node written with ddt, pulled toward the pedestal gate voltage
       with R_hold C = 1 us while TXEN is low and clamped to the op-amp's range.
     - `make bursts`, whose record gives the gate voltage before every TXEN edge.
   * - 19. Block runs at one corner are at one temperature, so a temperature coefficient in the
       model could only be typed in, and curves taken from the three corners would mix process
       and supply into temperature.
     - medium
     - phi in the model is kT/q of the run's own temperature, and the fit takes the corner's
       temperature. detsweep carries the drift bench's three temperatures and is run at tt by
       `make datasheet`.
     - The model rows at the slow and fast corners, and the datasheet's detector transfer and
       drift curves.
   * - 20. The DC offset budget at zero RF (15 mV sigma at V_A) explains only about half of
       the loop's spread at 15 dBm (about 25 mV rms read back through the detector curve),
       because at zero RF the adder sits 15 to 19 mV above its output floor.
     - high
     - The offset bench holds RF on plateaus from -19 to -11 dBm (-21 to -9 dBm when it
       was built) with TXEN low and reads
       V_A where the loop holds it. Nothing was resized until it agreed with loop15 sample
       by sample: within 0.009 dB in all ten samples, every one of them settled.
     - The offset bench's rows offset_err_15dbm_sigma and offset_err_15dbm_mismatch in CI
       (10 samples at tt), and its comparison with loop15 in the mismatch notes.
   * - 21. The goal in millivolts is smaller than first assumed. The local slope at 15 dBm is
       about 16 mV/dB, not 19, so sigma 0.4 dB is about 6.5 mV at V_A, and with four HBT
       units a side and op-amps at four times their area the budget still reaches 10.7 mV.
     - medium
     - The budget was measured one source at a time on the offset bench and each source
       given an allowance before sizing: twelve HBT units a side, one VB follower for both
       arrays, 8/8 um sink units, and op-amp input devices sized for 0.4 mV.
     - The budget and allowance tables of the mismatch notes, and the 100-sample offset
       bench run of `make mismatch`.
   * - 22. The kit draws each instance's mismatch as the netlist expands, so a bench with
       fewer blocks, or another order, gives the same seed other devices, and a comparison
       with loop15 would miss by about 0.23 dB sigma with both benches right.
     - medium
     - The DUT lines live in one include file, which loop15 and the offset bench share, and
       the offset bench differs from loop15 only in the parts after the DUT (RF source in
       place of the PA, and the V_APC load). Sample 3's operating point matched between the
       two decks within 60 pV on every inner node.
     - The sample-by-sample comparison in the mismatch notes.
   * - 23. A fixed-slope dB conversion reads a +20.5 mV offset as 1.08 dB, which the loop
       turns into -1.50 dB, and so passes samples up to +28.5 mV that fail the loop.
     - medium
     - The figure is the RF level at which the sample's own V_A equals VSET15 plus the
       integrator op-amp's input difference, interpolated between its own plateaus, less
       -15 dBm. A target outside the plateaus fails the bench.
     - measure.offset and its tests.
   * - 24. Running every unit at the old current density would take the sinks and followers
       to n times 78 uA and r_e to 108 ohm, and one density on both sides makes phi ln N zero.
     - low
     - The arrays run 30/12 and 48/12 uA a unit, N = 8/5 is set by sink fingers, and the
       replica stays at 30 uA, so the emitters rise by phi ln 12 (about 64 mV), which the
       sinks take as headroom.
     - vce_peak, drift_0dbm, drift_m15dbm and the detector step at every corner.
   * - 25. The envelope model has no integrator offset, so fitted to one mismatch sample it
       settles where the nominal part does, and its agreement and settling drift apart
       (0.148 dB and 0.63 us in one sample).
     - medium
     - The model takes the op-amp's offset as a parameter, read from the V_APC path block
       run of the same corner and sample while the op-amp is closed through the pedestal
       replica, and the loop settles where V_A equals the set point plus it.
     - The model bench over three mismatch samples at tt in `make mismatch`, and a test of
       the model's closed loop with an offset of either sign.
   * - 26. pa_chain and pa_envelope each carried the PA curve and its load, so an edit to one
       could leave the model's PA different from the transistors' PA.
     - low
     - One subcircuit with one set of parameters serves both, with the values unchanged.
     - The loop rows and the model rows, which both run through it.
   * - 27. The offset bench's sigma, 0.382 to 0.398 dB over 30 samples, left no margin on
       offset_err_15dbm_sigma (0.4 dB over ten samples), which a redraw of any block would
       fail about every other time.
     - high
     - The budget bench gives every device's share. 24 units a side and the integrator
       op-amp's 10u/4u mirror bring the estimate from 5.35 to 3.85 mV at V_A (0.32 to 0.23
       dB), where ten samples read above 0.4 dB about once in 800 draws. The 100 samples of
       the drawn and extracted circuit read 0.262 dB (case 36).
     - offset_err_15dbm_sigma in CI, `make mismatch-offset15` (100 samples) and the budget
       bench of sweeps/offset_budget.toml.
   * - 28. The known sources summed to 5.4 mV against about 6.4 mV measured, and 20 samples
       a group could not find the rest.
     - medium
     - Sensitivities of every draw at the 15 dBm operating point, checked sample by sample
       against 100 and 60 mismatch samples (0.11 mV rms). No device was missing: the
       integrator op-amp gave 2.6 mV, not 2.2 mV, and the 30 seeds of loop15 drew the arrays
       and the rest with a correlation of +0.24.
     - The budget bench and its check in the mismatch notes.
   * - 29. More units alone would need 43 to 125 a side to reach 0.3 dB.
     - medium
     - The integrator op-amp's mirror carried most of its offset and sits off its input
       nodes, so it was lengthened without a larger gate charge at the TXEN edge. With 24
       units the estimate is 0.23 dB, and no autozero is needed.
     - integrator_phase_margin (72.3 deg at fast), pedestal_phase_margin (53.5 deg at fast)
       and pedestal_15dbm (0.740 V at fast).
   * - 30. A sigma from 100 samples is known to about 7%, so a reading of 0.30 dB allows a
       true 0.34 dB.
     - medium
     - The goal is a true sigma of 0.265 dB, at which a 100-sample reading stays below
       0.3 dB at its 95% bound. The estimate is 0.23 dB. The extracted circuit read 0.262 dB
       with a 95% interval of 0.230 to 0.304 dB, so the upper bound lies 0.004 dB over 0.3.
     - The 100-sample offset bench run of `make mismatch`, with its bound in the mismatch
       notes.
   * - 31. The nominal part settled 0.12 dB below target at 15 dBm and 0.1 dB below at 23
       and 29 dBm, which moves parts toward the 1 dB band that settling is measured into.
     - medium
     - The VSET table was read from detector sweep plateaus of 0.4 us, which had not
       settled. The sweep holds 0.8 us and reads the last 0.1 us, and the table generator
       refuses a plateau that still moves by 0.01 dB. Loop15 then read +0.022 dB.
     - tools/vset_table.py and its tests, and `make vset` on the final circuit.
   * - 32. The arrays cost loop phase: the step row's worst overshoot rose from 0.011% to
       5.06% (fast), about 62 to 65 deg of loop margin, and a 30% steeper PA took it to
       15.6%. A larger R_int C_int would cost settling at 15 dBm.
     - high
     - The adder op-amp takes the phase back with a 0.86 pF Miller capacitor and a 49 kohm
       nulling resistor, its pair and mirror unchanged and R_int C_int kept. The overshoot
       reads 0.017 to 0.062% over the corners with the bench PA, and at most 1.43% with the
       steep PA on the final circuit (an estimated loop margin of 68 to 73 deg).
     - overshoot at every corner, adder_phase_margin, `make steep-pa`, and settle_15dbm
       (4.18 us at fast).
   * - 33. CI took 224 CPU minutes against 180, and a bar of 180 would leave the shutdown
       package nothing.
     - high
     - Each lever costed on one bench: shorter model, drift and step runs, a detector block
       run of eleven plateaus, the envelope bench folded into the model bench with the V_APC
       slip aimed at a path run alone, and no dummy HBTs. KLU was tried and taken out again,
       because it failed the drift bench's operating point with the 24-unit core. The CI run of
       commit f1095d5 on a clean clone took 179.0 CPU minutes and 1468 s on 8 cores, so 150
       is not reached, and the nine loop runs and the model bench are the largest remaining
       cost.
     - The CPU figure that .ci/run prints, and cpu_budget in the pending list.
   * - 34. The README named a CI run that had ended in SIGNOFF FAIL, and the mismatch notes
       kept the single pair's planned budget.
     - low
     - The README's results name a passing clean-clone run, and the mismatch notes open with
       the arrayed core's measured budget.
     - The README and the mismatch notes.
   * - 35. Settling is measured into the 1 dB band, so under mismatch the settling row binds
       before the accuracy row (a sample at -1.00 dB took 9.49 us).
     - medium
     - The sigma goal and the centred table (cases 27 and 31). Over the offset bench's 100
       samples the worst part reads +0.721 dB and the mean +0.009 dB.
     - `make mismatch-loop15`, which gives every sample's settling time.
   * - 36. The ten fixed-seed samples of offset_err_15dbm_sigma, drawn afresh by the
       24-unit netlist, read 0.406 dB against 0.4 dB, although the circuit reads 0.262 dB
       over 100 samples. The arrays' draw in those ten samples spreads 4.4 mV at V_A
       against 3.0 mV expected.
     - medium
     - None in the circuit within the CPU budget: more units cost about 0.67% of every
       carrier run each, and the op-amps can take at most about 7% off the sigma. The draw
       is not changed by reordering devices or seeds. The row stands in the pending list
       with these figures.
     - offset_err_15dbm_sigma, printed in CI, and the 100-sample record.
   * - 37. The V_APC slip (the PMOS half of the gate switch driven by txh) put a 1.38 V
       spike on V_APC at the slow corner once the integrator op-amp had its longer mirror,
       and the follower fit then stopped with a 38 mV miss, which is no catch.
     - medium
     - The slip is now the gate switch drawn as an NMOS alone, and it is aimed at the new
       row model_vapc_range (the model's V_APC at the top of its range, at least 1.45 V),
       which reads 1.10 V at the slow corner under the slip.
     - The vapc_range fault in CI.
   * - 38. In the mismatch record loop15 at the fast corner read sigma 0.615 dB over six
       samples, and sample 2 settled at -1.214 dB, outside the 1 dB band, so it never settled
       within 10 us. The fast corner's nominal part sits at -0.324 dB, and each sample's
       mismatch error there is about 1.38 times its size at typical.
     - high
     - Not fixed in this package. By estimate about 3% of parts at the fast corner settle
       below -1 dB. The point bench split the fast corner's +5.16 mV at V_A: resistors at bcs
       +3.95 mV, 85 C +2.03 mV, HBTs +0.50 mV, capacitors -0.73 mV, MOS and supply nothing.
       The plan: an adder whose gain ratio keeps its tempco with less process spread (for
       example a third resistor type in the ratio), checked on the same split at the slow
       corner, and an autozero in the TXEN-low time weighed against the T squared growth of
       the mismatch error. The miss stands in the pending list as loop15_fast_mismatch.
     - `make mismatch-corners`, sweeps/corner_split.toml, and the design notes' entry on the
       fast corner.
   * - 39. Every RF bench ran gear steps of at most 50 ps, which read the detector's
       plateaus 0.5 to 0.8 mV low near -15 dBm and 7.3 to 8.6 mV low near 0 dBm against a
       12.5 ps run (about 0.04 and 0.06 dB), and the VSET table held the same error. The
       CPU of each run is mostly set by its count of time points.
     - medium
     - Trapezoidal steps of at most 60 ps in every RF bench, within 0.9 mV of the 12.5 ps run
       at every level and temperature of the drift bench, and within 0.003 dB of the loop15
       error at tt extrapolated from gear runs at 25 and 50 ps, with 14 to 22% less CPU in each run timed with both
       settings, and the VSET table taken again with them. Steps of 75 ps were left, because
       their large-signal plateaus jump by 5 mV. The clean-clone CI of commit 2d5af8b took
       170.3 CPU minutes, less than the paired runs predict, so 150 is still not shown.
     - The paired runs in the design notes ("Integration error of the gear steps in the RF
       benches"), every row of the CI run of commit 2d5af8b, and cpu_budget in the pending
       list.
   * - 40. IBIAS in shutdown cannot pass a 1 uA current row when the harness draws it from
       VDD: sunk by the IP it adds 10 uA to the VDD current, and refused it puts the pin near
       100 V through the harness's 10 Mohm.
     - high
     - The input diode keeps sinking IBIAS in shutdown while the mirror gates are parted from
       it and held at VSS. The shutdown benches feed IBIAS from a source of their own and read
       the VDD pin alone. The locked 29 dBm current row keeps the harness as it was.
     - shutdown_current and shutdown_current_hot at every corner (0.0001 uA at typical,
       0.004 uA at fast), and the fault ibias_ungated, which reads 10.7 to 10.9 uA.
   * - 41. EN and TXEN rising together would start the integrator from wherever shutdown
       left the gate, with no pedestal on C_int, about 20 us to target at 15 dBm.
     - high
     - A ready delay (a quarter PMOS unit into 3.2 pF, reset while EN is low) qualifies TXEN.
       It runs only once the bias is up, and ends 1.54 to 1.64 us after EN, about 0.5 us
       after the last node settles.
     - ready_margin on the wake bench at every corner, and loop23, which starts with EN and
       TXEN together and holds its locked settling and excursion rows.
   * - 42. The pedestal start-up kicks V_P through C_int and C_set, which relaxes only through
       R_set C_set, so the 15 dBm loop would start about 3 dB over target.
     - high
     - A switch shorts R_set while TXEN is low, so V_P returns to VSET within tens of
       nanoseconds. The kick read about 0.12 V at typical and was within 1 mV of VSET 0.34 us
       after EN.
     - V_P in wake_time at every corner, and loop15, which starts from shutdown with TXEN at
       the 2 us wake time (excursion_15dbm).
   * - 43. Four new carrier runs a corner would overrun the CPU budget.
     - medium
     - loop15 starts from shutdown in its old 15 us, loop23 takes EN and TXEN together, and
       loop29 runs 1 us longer with EN falling. The wake and shutdown benches run without a
       carrier, and the RF-in-shutdown bench runs 1 us.
     - The CPU time that the CI run prints, and cpu_budget in the pending list.
   * - 44. Every HBT sits at zero current in the slow-corner shutdown, with its base and
       collector floating, and the wake bench would start from an unknown state.
     - medium
     - NMOS switches hold VB, the replica's base and collector, the follower gate and both
       emitters at VSS with EN low. Every shutdown bench fails on a failed gmin or source
       step or a transient operating point in its log.
     - The log check of the wake, shutdown and RF-in-shutdown benches at every corner.
   * - 45. With the emitters floating in shutdown the reference side held about 0.3 V at the
       slow corner, and at wake-up the adder was driven into its floor, from which V_A took
       about 3.5 us to recover.
     - medium
     - Both emitters are held at VSS with EN low. V_A then settles 1.04 to 1.11 us after EN.
     - wake_time and its 2 us stretch row at every corner.
   * - 46. The replica follower's source floated in shutdown, and the slow corner's operating
       point was found only by a transient.
     - medium
     - A switch holds the replica source at VSS with EN low.
     - The log check of the wake bench at the slow corner.
   * - 47. pedestal_ac broke at the op-amp output, which C_int and the replica gate load, so a
       voltage source alone read about 24 deg above a double injection.
     - medium
     - The break is at the op-amp's (-) input.
     - pedestal_phase_margin.
