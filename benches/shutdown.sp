SISPAC supply current and V_APC in shutdown
.include ../cells/sispac.spice
.include lib/vset.inc

* SUPPLY
* vdd feeds the VDD pin alone, so its current is the IP's own.
vdd vdd 0 {vdd}

* IBIAS
* From a supply of its own, not from vdd as in dut.inc, so the 10 uA that the input
* diode keeps sinking in shutdown stays out of the VDD current. It steps to zero at 2 us,
* where the 10 Mohm of the harness still leaves about 0.3 uA in the diode.
vbsup bsup 0 {vdd}
ibias bsup ibias pwl(0 10u 2u 10u 2.01u 0)
ribias bsup ibias 10meg

* EN, TXEN AND VSET
* EN is held low for the whole run. TXEN rises at 1 us and falls at 3 us.
ven en_s 0 0
ren en_s en 1k
vtxen txen_s 0 pwl(0 0 1u 0 1.01u {vdd} 3u {vdd} 3.01u 0)
rtxen txen_s txen 1k
vvset vset_s 0 {vset15}
rvset vset_s vset 1k

* DUT
xdut vdd 0 ibias en txen rfin vset vapc sispac

* RFIN TERMINATED, V_APC LOAD
rterm rfin 0 50
cpad rfin 0 100f
rload vapc 0 10k
cload vapc 0 20p

* Every rppd chain sits at zero bias in shutdown, where the kit's resistor model leaves
* the matrix near singular. With reltol=1e-4 the slow corner's operating point then
* failed every gmin and source step, so the looser tolerance is used here.
.options method=gear reltol=1e-3

.save v(en) v(txen) v(vapc) i(vdd) i(vbsup)

.control
set num_threads=1
tran 2n 4u 0 5n
let en = v(en)
let txen = v(txen)
let vapc = v(vapc)
let idd = -i(vdd)
let ibias = -i(vbsup)
linearize en txen vapc idd ibias
set wr_singlescale
set wr_vecnames
wrdata shutdown.txt en txen vapc idd ibias
.endc
.end
