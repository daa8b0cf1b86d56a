SISPAC static offset at 15 dBm, TXEN low, one RF level
.include ../cells/sispac.spice
.include lib/pa.sp
.include lib/vset.inc

* EN HIGH, TXEN LOW
vtxen txen 0 0
ven en_s 0 {vdd}

* Same DUT lines as the loop and offset benches, so a seed gives the same devices
.include lib/dut.inc
vvset vset_s 0 {vset15}

* RF LEVEL
vlvl lvl 0 -15
xrf lvl rfin rf_source

* VAPC LOAD
rload vapc 0 10k
cload vapc 0 20p

.save v(lvl) v(xdut.va) v(xdut.ip) v(xdut.in) v(vset_s)

.control
set num_threads=1
tran 60p 1.2u 0 60p
let lvl = v(lvl)
let va = v(xdut.va)
let inp = v(xdut.ip)
let inn = v(xdut.in)
let vset = v(vset_s)
linearize lvl va inp inn vset
set wr_singlescale
set wr_vecnames
wrdata offset_point.txt lvl va inp inn vset
.endc
.end
