SISPAC wake-up from shutdown, TXEN low
.include ../cells/sispac.spice
.include lib/pa.sp
.include lib/vset.inc

* EN AND TXEN
* The operating point is the shutdown state, with no initial conditions, so the run is
* also the start-up test of the bias, the ready delay and the pedestal loop.
ven en_s 0 pwl(0 0 0.5u 0 0.51u {vdd})
vtxen txen 0 0

.include lib/dut.inc
vvset vset_s 0 {vset15}

* RFIN TERMINATED, V_APC LOAD
rterm rfin 0 50
cpad rfin 0 100f
rload vapc 0 10k
cload vapc 0 20p

.options method=gear reltol=1e-4

.save v(en) v(vapc) v(xdut.va) v(xdut.xlf.vp) v(xdut.io) v(xdut.vbn) v(xdut.vbp) v(xdut.vb)
.save v(xdut.xbias.vbs) v(xdut.xbias.vbg) v(xdut.er) v(xdut.ef) v(xdut.xlf.ped) v(xdut.xen.ready) i(vdd)

.control
set num_threads=1
tran 5n 8u 0 5n
let en = v(en)
let vapc = v(vapc)
let va = v(xdut.va)
let vp = v(xdut.xlf.vp)
let gate = v(xdut.io)
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let vb = v(xdut.vb)
let vbs = v(xdut.xbias.vbs)
let vbg = v(xdut.xbias.vbg)
let er = v(xdut.er)
let ef = v(xdut.ef)
let ped = v(xdut.xlf.ped)
let ready = v(xdut.xen.ready)
let idd = -i(vdd)
meas tran idle_idd avg idd from=7.5u to=8u
let idle_ma = idle_idd*1e3
echo "idle_ma = $&idle_ma"
linearize en vapc va vp gate vbn vbp vb vbs vbg er ef ped ready idd
set wr_singlescale
set wr_vecnames
wrdata wake.txt en vapc va vp gate vbn vbp vb vbs vbg er ef ped ready idd
.endc
.end
