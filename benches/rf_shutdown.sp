SISPAC in shutdown with -1 dBm at RFIN
.include ../cells/sispac.spice
.include lib/pa.sp
.include lib/vset.inc

* SUPPLY AND IBIAS
* IBIAS from a supply of its own, as in the shutdown bench.
vdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
ibias bsup ibias 10u
ribias bsup ibias 10meg

* EN, TXEN AND VSET
ven en_s 0 0
ren en_s en 1k
vtxen txen 0 0
vvset vset_s 0 {vset15}
rvset vset_s vset 1k

* DUT
xdut vdd 0 ibias en txen rfin vset vapc sispac

* RF AT THE TOP OF THE INPUT RANGE
* The carrier starts at t = 0 from the operating point with everything off.
vlvl lvl 0 -1
xrf lvl rfin rf_source

* V_APC LOAD
rload vapc 0 10k
cload vapc 0 20p

* Trapezoidal steps of at most 60 ps, as in the other RF benches.
.options method=trap reltol=1e-3

.save v(en) v(rfin) v(vapc) v(xdut.vb) v(xdut.er) v(xdut.ef) v(xdut.xbias.vbx) v(xdut.xbias.xe)
.save i(vdd)

.control
set num_threads=1
tran 1n 1u 0 60p
let en = v(en)
let rfin = v(rfin)
let vapc = v(vapc)
let vb = v(xdut.vb)
let er = v(xdut.er)
let ef = v(xdut.ef)
let vbx = v(xdut.xbias.vbx)
let xe = v(xdut.xbias.xe)
let idd = -i(vdd)
* No linearize: a 1 ns grid would sample the 1.8 GHz carrier far from its peaks.
set wr_singlescale
set wr_vecnames
wrdata rf_shutdown.txt en rfin vapc vb er ef vbx xe idd
.endc
.end
