SISPAC static offset at 15 dBm, TXEN low, RF plateaus
.include ../cells/sispac.spice
.include lib/pa.sp
.include lib/vset.inc

* EN HIGH, TXEN LOW
* The integrator op-amp is then closed through the pedestal replica and R_int is open,
* as in the settled loop, where R_int carries no current.
vtxen txen 0 0
ven en_s 0 {vdd}

* Same DUT lines as the loop benches, so a seed gives the same devices as in loop15
.include lib/dut.inc
vvset vset_s 0 {vset15}

* RF LEVEL IN DBM
* 2 dB plateaus from -19 to -11 dBm, 0.5 us each after the first, which also holds the
* rise from no carrier. The adder with its large input pair settles with about 0.12 us.
* A sample whose error lies beyond the +-4 dB of the range fails.
vlvl lvl 0 pwl(0 -19 0.80u -19 0.81u -17 1.30u -17 1.31u -15 1.80u -15 1.81u -13 2.30u -13
+ 2.31u -11 2.80u -11)
xrf lvl rfin rf_source

* VAPC LOAD
rload vapc 0 10k
cload vapc 0 20p

.save v(lvl) v(xdut.va) v(xdut.ip) v(xdut.in) v(vset_s)

.control
set num_threads=1
tran 60p 2.8u 0 60p
let lvl = v(lvl)
let va = v(xdut.va)
let inp = v(xdut.ip)
let inn = v(xdut.in)
let vset = v(vset_s)
linearize lvl va inp inn vset
set wr_singlescale
set wr_vecnames
wrdata offset15.txt lvl va inp inn vset
.endc
.end
