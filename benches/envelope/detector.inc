* DETECTOR BLOCK RUN
* Bias, detector core and adder, loaded by the integrator input, with RF plateaus
* from -28 to 0 dBm at RFIN. Every step is upward, so each 0.4 us plateau settles.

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
vlvl lvl 0 pwl(0 -28 1.00u -28 1.01u -26 1.40u -26 1.41u -24 1.80u -24
+ 1.81u -22 2.20u -22 2.21u -20 2.60u -20 2.61u -18 3.00u -18 3.01u -16 3.40u -16
+ 3.41u -15 3.80u -15 3.81u -14 4.20u -14 4.21u -12 4.60u -12 4.61u -10 5.00u -10
+ 5.01u -8 5.40u -8 5.41u -7 5.80u -7 5.81u -6 6.20u -6 6.21u -4 6.60u -4
+ 6.61u -2 7.00u -2 7.01u -1 7.40u -1 7.41u 0 7.80u 0)
xrf lvl rfin rf_source

.options method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(va) v(lvl)
tran 50p 7.8u 0 50p
let va = v(va)
let lvl = v(lvl)
wrdata detector.txt va lvl
.endc
