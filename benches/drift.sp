Detector drift, RF plateaus at -40, 27 and 85 C

.include benches/lib/pa.sp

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
* The -16 dBm plateau is the 0.8 us lead-in from the operating point without RF. Every
* later step is upward and held for 0.4 us. The -14 and +1 dBm plateaus give the room
* slopes. The cold and hot runs leave them out, which moves the 0 dBm plateau by at most
* 0.15 mV (0.001 dB) through the longer step into -1 dBm.
vlvl lvl 0 pwl(0 -16 0.80u -16 0.81u -15 1.20u -15 1.21u -14 1.60u -14
+ 1.61u -1 2.00u -1 2.01u 0 2.40u 0 2.41u 1 2.80u 1)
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

* ROOM
option temp=27
tran 60p 2.8u 0 60p
linearize v(va) v(lvl)
let va = v(va)
let lvl = v(lvl)
wrdata drift_p27.txt va lvl

* COLD
alter @vlvl[pwl] = [ 0 -16 0.80u -16 0.81u -15 1.20u -15 1.21u -1 1.60u -1 1.61u 0 2.00u 0 ]
option temp=-40
tran 60p 2.0u 0 60p
linearize v(va) v(lvl)
let va = v(va)
let lvl = v(lvl)
wrdata drift_m40.txt va lvl

* HOT
option temp=85
tran 60p 2.0u 0 60p
linearize v(va) v(lvl)
let va = v(va)
let lvl = v(lvl)
wrdata drift_p85.txt va lvl
.endc

.end
