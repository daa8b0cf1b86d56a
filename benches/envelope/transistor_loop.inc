* TRANSISTOR LOOP FROM TXEN
* The loop benches' harness, cut short for the model comparison.
vvset vset_s 0 {vtarget}
.options method=gear reltol=1e-3
.save v(env) v(vapc) v(txen) v(xdut.xbuf.gate)
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 50p
let env = v(env)
let vapc = v(vapc)
let txen = v(txen)
let gate = v(xdut.xbuf.gate)
linearize env vapc txen gate
wrdata transistor_loop.txt env vapc txen gate
.endc
