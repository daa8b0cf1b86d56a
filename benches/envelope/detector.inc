* DETECTOR BLOCK RUN
* Bias, detector core and adder, loaded by the integrator input, with RF plateaus
* from -28 to 0 dBm at RFIN. Every step is upward. The plateaus are 0.6 us, because the adder
* with its large input pair takes up to 0.12 us a time constant at the slow corner.

* SUPPLY AND BIAS CURRENT
vdd vdd 0 {vdd}
ibias 0 ibias 10u
ribias ibias 0 10meg

* DETECTOR, ADDER AND BIAS
xbias ibias vbn vbp vb er ef vdd 0 bias
xcore rfin vb er ef ap an va 0 detector_core
xadd ap an va vbp vdd 0 opamp

* INTEGRATOR INPUT AS LOAD
xrint va vsum 0 rppd w=1u l=778u b=0
vsum vsum 0 0.5
cwire va 0 0.5p

* RF LEVEL IN DBM
vlvl lvl 0 pwl(0 -28 1u -28 1.01u -26 1.6u -26 1.61u -24 2.2u -24 2.21u -22 2.8u -22
+ 2.81u -20 3.4u -20 3.41u -18 4u -18 4.01u -16 4.6u -16 4.61u -15 5.2u -15 5.21u -14
+ 5.8u -14 5.81u -12 6.4u -12 6.41u -10 7u -10 7.01u -8 7.6u -8 7.61u -7 8.2u -7
+ 8.21u -6 8.8u -6 8.81u -4 9.4u -4 9.41u -2 10u -2 10.01u -1 10.6u -1 10.61u 0 11.2u 0)
xrf lvl rfin rf_source

.options method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(va) v(lvl)
tran 50p 11.2u 0 50p
let va = v(va)
let lvl = v(lvl)
wrdata detector.txt va lvl
.endc
