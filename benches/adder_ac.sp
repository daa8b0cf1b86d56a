Adder op-amp loop gain at the loop's operating points

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg

* TXEN HIGH, RFIN TERMINATED
vtxen txen_s 0 {vdd}
rtxen txen_s txen 1k
rrfin rfin 0 50

* ADDER OPERATING POINT
* With no RF the adder rests near 0.06 V. Current drawn from its (-) input lifts V_A
* to each point that the loop holds (0.14, 0.40 and 0.88 V at 15, 23 and 29 dBm).
* An ideal current source adds nothing in AC.
iva an 0 2u

* BLOCKS
* The adder drives va_o, and vinj closes its loop onto the real net va.
ven en_s 0 {vdd}
ren en_s en 1k
xen en txen vbp enh enl txh txl vdd 0 enable
xbias ibias enh enl vbn vbp vb er ef vdd 0 bias
xcore rfin vb er ef ap an va 0 detector_core
xadd ap an va_o vbp vdd 0 opamp
vinj va_o va dc 0 ac 1
xlf va vset ip in io vbn vbp txh txl enl vdd 0 loopfilter
xint ip in io vbp vdd 0 integrator_opamp
xbuf io vapc txh txl vbn vdd 0 apc_buffer

* WIRE LOADS
* The same estimates as in the top cell, because the bench places the blocks itself.
cw_ap ap 0 10f
cw_an an 0 10f
cw_va va 0 50f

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
set wr_singlescale
set wr_vecnames

* Vectors made before the first analysis live in the const plot and outlast
* each new operating point, so the loop keeps its state there.
compose goals values 0.14 0.40 0.88
let index = 0
let va_2u = 0
let slope = 0
let pull = 0

* PULL AGAINST V_A
* V_A is linear in the pull above the floor, so its slope between 2 and 3 uA
* sets the pull for each point. Each point is then checked on its own operating point.
op
let const.va_2u = v(va)
alter iva dc = 3u
op
let const.slope = (v(va) - const.va_2u)/1u

foreach point va014 va040 va088
  let goal = const.goals[const.index]
  let const.pull = 2u + (goal - const.va_2u)/const.slope
  let const.index = const.index + 1
  alter iva dc = $&const.pull
  op
  let goal = const.goals[const.index - 1]
  let va_dc = v(va)
  let vapc_dc = v(vapc)
  let headroom = v(vdd) - v(io)
  echo "$point: pull $&const.pull A, va $&va_dc V, io $&v(io) V, vapc $&vapc_dc V"

  * A missed point leaves no file, so the post script reports no value.
  if abs(va_dc - goal) < 0.01 and abs(vapc_dc - 1.2) < 0.05 and headroom > 0.1
    ac dec 50 1k 1g

    * RETURN RATIO
    * The op-amp's own output over the net that it drives, negated.
    let ratio = -v(va_o)/v(va)
    let tre = real(ratio)
    let tim = imag(ratio)
    wrdata adder_ac_{$point}.txt tre tim
  else
    echo "$point: operating point missed, no AC run"
  end
end
.endc
.end
