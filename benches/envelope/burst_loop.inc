* ENVELOPE MODEL BURST SEQUENCE
* The run's sequence file drives en_s, txen_s and vset_s, one GSM slot in each frame.

* EN, TXEN AND VSET
ren en_s en 1k
rtxen txen_s txen 1k
rvset vset_s vset 1k

* MODEL AND PA
nloop en txen vset lvl vapc va vg sispac_env_fit
xpa vapc lvl env pa_envelope

.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(env) v(vapc) v(en) v(txen) v(vg)
* The 20 ns step limit holds over the whole run, off-time included, because ngspice
* has one maximum step. It keeps the detector poles resolved in every slot.
tran 20n $&tstop 0 20n
let env = v(env)
let vapc = v(vapc)
let en = v(en)
let txen = v(txen)
let vg = v(vg)
wrdata bursts.txt env vapc en txen vg
.endc
