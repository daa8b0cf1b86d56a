.include harness.inc
vvset vset_s 0 {vtarget}

.save v(env) v(vapc) v(txen) v(en) v(xdut.xbuf.gate) i(vdd)
.save v(xdut.vb) v(xdut.er) v(xdut.ef) v(xdut.xbias.vbx) v(xdut.xbias.xe)

.csparam t_stop={t_stop}
.csparam t_end={t_end}

.control
set num_threads=1
tran 1n $&t_stop 0 60p
let env = v(env)
let vapc = v(vapc)
let txen = v(txen)
let en = v(en)
let gate = v(xdut.xbuf.gate)
let idd = -i(vdd)
let vce_rect = v(xdut.vb) - v(xdut.er)
let vce_ref = v(xdut.vb) - v(xdut.ef)
let vce_replica = v(xdut.xbias.vbx) - v(xdut.xbias.xe)
let t_idd = t_end - 1u
meas tran idd_avg avg idd from=$&t_idd to=$&t_end
meas tran vce_rect_max max vce_rect from=0 to=$&t_stop
meas tran vce_ref_max max vce_ref from=0 to=$&t_stop
meas tran vce_replica_max max vce_replica from=0 to=$&t_stop
let idd_ma = idd_avg*1e3
let vce_max_v = vce_rect_max
if vce_ref_max > vce_max_v
  let vce_max_v = vce_ref_max
end
if vce_replica_max > vce_max_v
  let vce_max_v = vce_replica_max
end
echo "idd_ma = $&idd_ma"
echo "vce_max_v = $&vce_max_v"
linearize env vapc txen gate en
set wr_singlescale
set wr_vecnames
wrdata loop.txt env vapc txen gate en
.endc
