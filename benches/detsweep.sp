Detector transfer sweep, -16 to +1 dBm at RFIN, at -40, 27 and 85 C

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

* RF LEVEL IN DBM, 1 DB PER 0.4 US
* The +1 dBm plateau gives the slope at 0 dBm for the drift curve, as in the drift bench.
vlvl lvl 0 pwl(0.00u -16 1.40u -16 1.41u -15 1.80u -15 1.81u -14 2.20u -14 
+ 2.21u -13 2.60u -13 2.61u -12 3.00u -12 3.01u -11 3.40u -11 3.41u -10 
+ 3.80u -10 3.81u -9 4.20u -9 4.21u -8 4.60u -8 4.61u -7 5.00u -7 5.01u -6 
+ 5.40u -6 5.41u -5 5.80u -5 5.81u -4 6.20u -4 6.21u -3 6.60u -3 6.61u -2 
+ 7.00u -2 7.01u -1 7.40u -1 7.41u 0 7.80u 0 7.81u 1)
xrf lvl rfin rf_source

.options method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(va) v(lvl) v(vb) v(er)

* TEMPERATURES
* 27 C runs first, from the same start as the single-temperature sweep that the
* VSET table was taken from.
set celsius = ( 27 -40 85 )
let index = 0
foreach tag p27 m40 p85
  let index = index + 1
  set temperature = $celsius[$&index]
  option temp=$temperature
  tran 50p 8.2u 0 50p

  * RECTIFIER COLLECTOR-EMITTER PEAK
  let vce_rect_max_v = vecmax(v(vb) - v(er))
  echo "vce_rect_max_{$tag}_v = $&vce_rect_max_v"

  * PLATEAU MEANS
  * Means are taken on the uniform 50 ps grid, which averages out the carrier.
  linearize v(va) v(lvl)
  let va = v(va)
  let lvl = v(lvl)
  wrdata detsweep_{$tag}.txt va lvl
  let points = length(va)
  let tplat = 1.0u
  foreach level m16 m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 0 p1
    let tplat = tplat + 0.4u
    let last = floor(tplat / 50p + 0.5)
    let first = floor((tplat - 0.2u) / 50p + 0.5)
    if last < points
      let vmean = mean(va[$&first,$&last])
      echo "va_{$tag}_{$level} = $&vmean"
    else
      echo "plateau of va_{$tag}_{$level} lies beyond the run"
    end
  end
end
.endc

.end
