* V_APC PATH BLOCK RUN
* The whole circuit with RFIN terminated and no RF. VSET sits above the detector's
* zero-input output, so after TXEN the integrator ramps its output from the pedestal
* gate voltage to the top of its range, and the follower's transfer into its load is
* traced on the way. Before the edge the integrator op-amp is in linear feedback
* through the pedestal replica, and its input difference is its offset.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg

* TXEN AND VSET
vtxen txen_s 0 pwl(0 0 1u 0 1.01u {vdd})
rtxen txen_s txen 1k
vvset vset_s 0 0.40
rvset vset_s vset 1k

* DUT, TERMINATED RFIN AND V_APC LOAD
ven en_s 0 {vdd}
ren en_s en 1k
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
save v(txen) v(vapc) v(xdut.io) v(xdut.va) v(xdut.ip) v(xdut.in)
tran 1n 5u 0 10n
let txen = v(txen)
let vapc = v(vapc)
let gate = v(xdut.io)
let va = v(xdut.va)
let vp = v(xdut.ip)
let vn = v(xdut.in)
wrdata vapc_path.txt txen vapc gate va vp vn
.endc
