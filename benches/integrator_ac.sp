Integrator op-amp loop gain

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg

* TXEN HIGH, RFIN TERMINATED
vtxen txen_s 0 {vdd}
rtxen txen_s txen 1k
rrfin rfin 0 50

* ADDER OPERATING POINT
* With no RF the adder rests near 0.06 V, where its output stage is close to
* triode and the loop gain is low. The 2 uA drawn from its (-) input lifts V_A
* by 0.4 V into the working range. An ideal current source adds nothing in AC.
iva an 0 2u

* BLOCKS
* The integrator drives io_o, and vinj closes its loop onto the real net io.
xbias ibias vbn vbp vbr vbf er ef vdd 0 bias
xcore rfin vbr vbf er ef ap an va 0 detector_core
xadd ap an va vbp vdd 0 opamp
xlf va vset txen ip in io vbn vbp txh txl vdd 0 loopfilter
xint ip in io_o vbp vdd 0 opamp
vinj io_o io dc 0 ac 1
xbuf io vapc txh txl vbn vdd 0 apc_buffer

* V_APC LOAD
rload vapc 0 10k
cload vapc 0 20p

* DC SERVO ON VSET
* The integrator has no DC feedback of its own. The servo holds V_APC at 1.2 V
* and is open above a few hertz.
bset vset_s 0 v = v(va) - 0.5*(v(vapc_f) - 1.2)
rset vset_s vset 1k
rfilt vapc vapc_f 1meg
cfilt vapc_f 0 1u
.nodeset v(io)=2.0 v(vapc)=1.2 v(vapc_f)=1.2

.control
set num_threads=1
op
let vapc_dc = v(vapc)
let headroom = v(vdd) - v(io)
echo "operating point: va $&v(va) V, io $&v(io) V, vapc $&v(vapc) V"

* A missed operating point leaves no file, so the post script reports no value.
if abs(vapc_dc - 1.2) < 0.05 and headroom > 0.1
  ac dec 50 1k 1g

  * RETURN RATIO
  * The op-amp's own output over the net that it drives, negated.
  let ratio = -v(io_o)/v(io)
  let tre = real(ratio)
  let tim = imag(ratio)
  set wr_singlescale
  set wr_vecnames
  wrdata integrator_ac.txt tre tim

  * CROSSOVER
  * The first point below unity gain, interpolated in log frequency.
  let tmag = mag(ratio)
  let points = length(tmag)
  let first = vecmin(vector(points) + points*(tmag ge 1))
  if first > 0 and first < points
    let share = ln(tmag[first-1])/(ln(tmag[first-1]) - ln(tmag[first]))
    let lower = ln(real(frequency[first-1]))
    let upper = ln(real(frequency[first]))
    let integrator_ugf_mhz = exp(lower + share*(upper - lower))/1e6
    echo "integrator_ugf_mhz = $&integrator_ugf_mhz"
  end
else
  echo "operating point missed, no AC run"
end
.endc
.end
