* ENVELOPE MODEL LOOP
* TXEN rises at 0.5 us through the harness's 1 kohm and 10 ns edge, as in the
* transistor loop. EN is high from the start, so ready already qualifies TXEN.

* EN, TXEN AND VSET
ven en_s 0 {vdd}
ren en_s en 1k
vtxen txen_s 0 pwl(0 0 0.5u 0 0.51u {vdd})
rtxen txen_s txen 1k
vvset vset_s 0 {vtarget}
rvset vset_s vset 1k

* MODEL AND PA
nloop en txen vset lvl vapc va vg sispac_env_fit
xpa vapc lvl env pa_envelope

.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 10n
let env = v(env)
let vapc = v(vapc)
let txen = v(txen)
let gate = v(vg)
let va = v(va)
wrdata model_loop.txt env vapc txen gate va
.endc
