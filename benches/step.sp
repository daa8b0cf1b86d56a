SISPAC 1 dB target step at 25 dBm
.include ../cells/sispac.spice
.include lib/pa.sp
.include lib/vset.inc
.include lib/harness.inc

* VSET STEP
* 25 dBm gives the highest loop gain. The step comes after the loop has settled.
vvset vset_s 0 pwl(0 {vset25} 4u {vset25} 4.01u {vset26})

.save v(env) v(vset)

.control
set num_threads=1
tran 1n 8u 0 50p
let env = v(env)
let vset = v(vset)
linearize env vset
set wr_singlescale
set wr_vecnames
wrdata step.txt env vset
.endc
.end
