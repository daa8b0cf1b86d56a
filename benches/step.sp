SISPAC 1 dB target step at 25 dBm
.include ../cells/sispac.spice
.include lib/pa.sp
.include lib/vset.inc
.include lib/dut.inc

* EN, TXEN AND PA
* The harness's edge and 1 kohm, with TXEN at 0.5 us. The operating point already holds
* the pedestal, so the loop benches' 1 us lead-in is not needed.
vtxen txen_s 0 pwl(0 0 0.5u 0 0.51u {vdd})
rtxen txen_s txen 1k
ven en_s 0 {vdd}
xpa vapc rfin env pa_chain

* VSET STEP
* 25 dBm gives the highest loop gain. The step comes 3 us after TXEN, once the loop has
* settled, and the run ends 3 us after it.
vvset vset_s 0 pwl(0 {vset25} 3.5u {vset25} 3.51u {vset26})

.save v(env) v(vset)

.control
set num_threads=1
tran 1n 6.5u 0 60p
let env = v(env)
let vset = v(vset)
linearize env vset
set wr_singlescale
set wr_vecnames
wrdata step.txt env vset
.endc
.end
