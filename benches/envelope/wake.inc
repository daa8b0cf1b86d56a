* WAKE BLOCK RUN
* The whole circuit with RFIN terminated and no RF, starting in shutdown. EN rises at
* 0.5 us and TXEN one datasheet wake time later. VSET sits above the detector's
* zero-input output, so the integrator ramps up from the pedestal until TXEN falls at
* 4 us, and the gate then returns to the pedestal. EN falls at 5.5 us and the gate is
* pulled to VSS.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg

* EN, TXEN AND VSET
ven en_s 0 pwl(0 0 0.5u 0 0.51u {vdd} 5.5u {vdd} 5.51u 0)
ren en_s en 1k
vtxen txen_s 0 pwl(0 0 2.5u 0 2.51u {vdd} 4u {vdd} 4.01u 0)
rtxen txen_s txen 1k
vvset vset_s 0 0.40
rvset vset_s vset 1k

* DUT, TERMINATED RFIN AND V_APC LOAD
xdut vdd 0 ibias en txen rfin vset vapc sispac
rterm rfin 0 50
cpad rfin 0 100f
rload vapc 0 10k
cload vapc 0 20p

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(txen) v(vset) v(vapc) v(xdut.io) v(xdut.va) v(xdut.xlf.vp) v(xdut.xen.ready)
tran 1n 6u 0 5n
let en = v(en)
let txen = v(txen)
let vset = v(vset)
let vapc = v(vapc)
let gate = v(xdut.io)
let va = v(xdut.va)
let vp = v(xdut.xlf.vp)
let ready = v(xdut.xen.ready)
linearize en txen vset vapc gate va vp ready
wrdata wake.txt en txen vset vapc gate va vp ready
.endc
