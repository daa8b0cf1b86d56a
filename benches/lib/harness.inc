* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg

* TXEN
vtxen txen_s 0 pwl(0 0 1u 0 1.01u {vdd})
rtxen txen_s txen 1k

* DUT AND PA
* VSET reaches the pin through 1 kohm from the deck's own source on vset_s.
rvset vset_s vset 1k
xdut vdd 0 ibias txen rfin vset vapc sispac
xpa vapc rfin env pa_chain

.options method=gear reltol=1e-3
