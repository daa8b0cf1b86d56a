* TRANSISTOR LOOP FROM TXEN
* The loop benches' DUT and PA, cut short for the model comparison. TXEN rises at
* 0.5 us through the harness's 1 kohm and 10 ns edge. The operating point already
* holds the pedestal, so the loop benches' 1 us lead-in is not needed.
vtxen txen_s 0 pwl(0 0 0.5u 0 0.51u {vdd})
rtxen txen_s txen 1k
ven en_s 0 {vdd}
vvset vset_s 0 {vtarget}
xpa vapc rfin env pa_chain

.save v(env) v(vapc) v(txen) v(xdut.xbuf.gate)
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 60p
let env = v(env)
let vapc = v(vapc)
let txen = v(txen)
let gate = v(xdut.xbuf.gate)
linearize env vapc txen gate
wrdata transistor_loop.txt env vapc txen gate
.endc
