Detector drift, RF plateaus at -40, 27 and 85 C

.include benches/lib/pa.sp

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
* The -16 dBm plateau includes the 0.6 us lead-in. Every later step is upward,
* so each plateau settles well within its 0.4 us.
vlvl lvl 0 pwl(0 -16 1.00u -16 1.01u -15 1.40u -15 1.41u -14 1.80u -14
+ 1.81u -1 2.20u -1 2.21u 0 2.60u 0 2.61u 1 3.00u 1)
xrf lvl rfin rf_source

.options method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(va) v(lvl)

* COLD
option temp=-40
tran 50p 3.0u 0 50p
linearize v(va) v(lvl)
let va = v(va)
let lvl = v(lvl)
wrdata drift_m40.txt va lvl

* ROOM
option temp=27
tran 50p 3.0u 0 50p
linearize v(va) v(lvl)
let va = v(va)
let lvl = v(lvl)
wrdata drift_p27.txt va lvl

* HOT
option temp=85
tran 50p 3.0u 0 50p
linearize v(va) v(lvl)
let va = v(va)
let lvl = v(lvl)
wrdata drift_p85.txt va lvl
.endc

.end
