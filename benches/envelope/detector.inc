* DETECTOR BLOCK RUN
* Bias, detector core and adder, loaded by the integrator input, with RF plateaus
* from -28 to -1 dBm at RFIN. Every step is upward. The plateaus are 0.6 us, because the adder
* with its large input pair takes up to 0.12 us a time constant at the slow corner.

* SUPPLY AND BIAS CURRENT
vdd vdd 0 {vdd}
ibias 0 ibias 10u
ribias ibias 0 10meg

* DETECTOR, ADDER AND BIAS
ven en_s 0 {vdd}
ren en_s en 1k
xen en 0 vbp enh enl txh txl vdd 0 enable
xbias ibias enh enl vbn vbp vb er ef vdd 0 bias
xcore rfin vb er ef ap an va 0 detector_core
xadd ap an va vbp vdd 0 opamp

* INTEGRATOR INPUT AS LOAD
xrint va vsum 0 rppd w=1u l=778u b=0
vsum vsum 0 0.5
cwire va 0 0.5p

* RF LEVEL IN DBM
* Eleven levels. The fit takes only the plateaus entered by a step of 2 dB or less, as in a
* sweep of 2 dB steps, and the -24, -16, -8 and -2 dBm plateaus lead into them.
vlvl lvl 0 pwl(0 -28 1u -28 1.01u -24 1.6u -24 1.61u -22 2.2u -22 2.21u -16 2.8u -16
+ 2.81u -15 3.4u -15 3.41u -14 4u -14 4.01u -12 4.6u -12 4.61u -8 5.2u -8 5.21u -7 5.8u -7
+ 5.81u -2 6.4u -2 6.41u -1 7u -1)
xrf lvl rfin rf_source

* Trapezoidal steps of at most 60 ps (9 a carrier period): the detector's plateaus lie
* within 0.9 mV of a 12.5 ps run from -16 to +1 dBm, where gear steps of 50 ps read up
* to 8.5 mV low, and the runs take 14 to 22% less CPU time.
.options method=trap reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(va) v(lvl)
tran 60p 7u 0 60p
let va = v(va)
let lvl = v(lvl)
wrdata detector.txt va lvl
.endc
