Detector transfer sweep, -16 to +1 dBm at RFIN, at -40, 27 and 85 C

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

* RF LEVEL IN DBM, 1 DB PER 0.8 US
* The detector and adder overshoot a 1 dB step by about 1.5% near 0.55 us and come
* within 0.05 mV of the end value 0.8 us after it. Plateaus of 0.4 us read the curve
* about 2 mV low at -15 dBm, and the VSET table with it.
* The +1 dBm plateau gives the slope at 0 dBm for the drift curve, as in the drift bench.
vlvl lvl 0 pwl(0.00u -16 1.40u -16 1.41u -15 2.20u -15 2.21u -14 3.00u -14 3.01u -13 3.80u -13
+ 3.81u -12 4.60u -12 4.61u -11 5.40u -11 5.41u -10 6.20u -10 6.21u -9 7.00u -9
+ 7.01u -8 7.80u -8 7.81u -7 8.60u -7 8.61u -6 9.40u -6 9.41u -5 10.20u -5
+ 10.21u -4 11.00u -4 11.01u -3 11.80u -3 11.81u -2 12.60u -2 12.61u -1 13.40u -1
+ 13.41u 0 14.20u 0 14.21u 1)
xrf lvl rfin rf_source

* Trapezoidal steps of at most 60 ps (9 a carrier period): the detector's plateaus lie
* within 0.9 mV of a 12.5 ps run from -16 to +1 dBm, where gear steps of 50 ps read up
* to 8.5 mV low, and the runs take 14 to 22% less CPU time.
.options method=trap reltol=1e-3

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
  tran 60p 15u 0 60p

  * RECTIFIER COLLECTOR-EMITTER PEAK
  let vce_rect_max_v = vecmax(v(vb) - v(er))
  echo "vce_rect_max_{$tag}_v = $&vce_rect_max_v"

  * PLATEAU MEANS
  * Means are taken on the uniform 60 ps grid, which averages out the carrier. The
  * last 0.1 us is the figure, and its move from the 0.1 us before shows how far
  * the plateau is from settled.
  linearize v(va) v(lvl)
  let va = v(va)
  let lvl = v(lvl)
  wrdata detsweep_{$tag}.txt va lvl
  let points = length(va)
  let tplat = 0.6u
  foreach level m16 m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 0 p1
    let tplat = tplat + 0.8u
    let last = floor(tplat / 60p + 0.5)
    let middle = floor((tplat - 0.1u) / 60p + 0.5)
    let first = floor((tplat - 0.2u) / 60p + 0.5)
    if last < points
      let vmean = mean(va[$&middle,$&last])
      let moved = (vmean - mean(va[$&first,$&middle])) * 1e3
      echo "va_{$tag}_{$level} = $&vmean"
      echo "moved_{$tag}_{$level}_mv = $&moved"
    else
      echo "plateau of va_{$tag}_{$level} lies beyond the run"
    end
  end
end
.endc

.end
