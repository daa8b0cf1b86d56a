Integrator op-amp loop gain with TXEN low

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg

* TXEN LOW, RFIN TERMINATED
vtxen txen_s 0 0
rtxen txen_s txen 1k
rrfin rfin 0 50

* VSET
* Sets V_P on C_set, and so the summing plate of C_int and the hold switch's resistance.
vvset vset_s 0 0.14
rvset vset_s vset 1k

* BLOCKS
* The loop is broken at the op-amp's (-) input. vinj lies between the net in, which
* the replica source reaches through its switch, and the op-amp's own input pin inx.
* The load there is the op-amp's gate, whose impedance near the 9 MHz crossover is far
* above that of the switch and the replica source, so a voltage source alone reads the
* return ratio. At the output net io it would not: C_int to the held summing plate and
* the replica's gate load the op-amp with an impedance comparable to its own output's.
ven en_s 0 {vdd}
ren en_s en 1k
xen en txen vbp enh enl txh txl vdd 0 enable
xbias ibias enh enl vbn vbp vb er ef vdd 0 bias
xcore rfin vb er ef ap an va 0 detector_core
xadd ap an va vbp vdd 0 opamp
xlf va vset ip in io vbn vbp txh txl enl vdd 0 loopfilter
xint ip inx io vbp vdd 0 integrator_opamp
vinj in inx dc 0 ac 1
xbuf io vapc txh txl vbn vdd 0 apc_buffer

* V_APC LOAD
rload vapc 0 10k
cload vapc 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* VSET POINTS
* The ends of the VSET table. Vectors made before the first analysis live in
* the const plot and outlast each new one.
compose goals values 0.14 0.88
let index = 0

foreach point vset014 vset088
  let goal = const.goals[const.index]
  let const.index = const.index + 1
  alter vvset dc = $&goal
  op
  let offset = v(xlf.reps) - v(xlf.ped)
  let vapc_dc = v(vapc)
  echo "$point: ped $&v(xlf.ped) V, replica $&v(xlf.reps) V, io $&v(io) V, vapc $&vapc_dc V"

  * The loop must hold the replica source on the pedestal reference with V_APC off.
  * A missed point leaves no file, so the post script reports no value.
  if abs(offset) < 0.02 and abs(vapc_dc) < 0.01
    ac dec 50 1k 1g

    * RETURN RATIO
    * The replica loop's return at in over the drive at the op-amp's input, negated.
    let ratio = -v(in)/v(inx)
    let tre = real(ratio)
    let tim = imag(ratio)
    wrdata pedestal_ac_{$point}.txt tre tim
  else
    echo "$point: operating point missed, no AC run"
  end
end
.endc
.end
