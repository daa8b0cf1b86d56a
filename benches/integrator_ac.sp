Integrator op-amp loop gain over the V_APC range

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
ven en_s 0 {vdd}
ren en_s en 1k
xen en txen vbp enh enl txh txl vdd 0 enable
xbias ibias enh enl vbn vbp vb er ef vdd 0 bias
xcore rfin vb er ef ap an va 0 detector_core
xadd ap an va vbp vdd 0 opamp
xlf va vset ip in io vbn vbp txh txl enl vdd 0 loopfilter
xint ip in io_o vbp vdd 0 integrator_opamp
vinj io_o io dc 0 ac 1
xbuf io vapc txh txl vbn vdd 0 apc_buffer

* V_APC LOAD
rload vapc 0 10k
cload vapc 0 20p

* DC SERVO ON VSET
* The integrator has no DC feedback of its own. The servo holds V_APC at the
* voltage on vgoal and is open above a few hertz.
vgoal vgoal 0 1.2
bset vset_s 0 v = v(va) - 0.5*(v(vapc_f) - v(vgoal))
rset vset_s vset 1k
rfilt vapc vapc_f 1meg
cfilt vapc_f 0 1u

* At DC the ready delay's capacitor is held only by its current source, so its node is set
* high to keep TXEN qualified through the Newton steps, and io starts at 2.3 V. With io at
* 2.0 V and no set ready node the 1.45 V point at the slow corner found no operating point.
.nodeset v(io)=2.3 v(vapc)=1.2 v(vapc_f)=1.2 v(xen.rdc)={vdd} v(xen.ready)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* V_APC POINTS
* From the 0.80 V pedestal to the top of the PA control range. Vectors made
* before the first analysis live in the const plot and outlast each new one.
compose goals values 0.80 1.10 1.45
let index = 0

foreach point vapc080 vapc110 vapc145
  let goal = const.goals[const.index]
  let const.index = const.index + 1
  alter vgoal dc = $&goal
  op
  let goal = const.goals[const.index - 1]
  let vapc_dc = v(vapc)
  let headroom = v(vdd) - v(io)
  echo "$point: va $&v(va) V, io $&v(io) V, vapc $&vapc_dc V"

  * A missed point leaves no file, so the post script reports no value.
  if abs(vapc_dc - goal) < 0.05 and headroom > 0.1
    ac dec 50 1k 1g

    * RETURN RATIO
    * The op-amp's own output over the net that it drives, negated.
    let ratio = -v(io_o)/v(io)
    let tre = real(ratio)
    let tim = imag(ratio)
    wrdata integrator_ac_{$point}.txt tre tim
  else
    echo "$point: operating point missed, no AC run"
  end
end
.endc
.end
