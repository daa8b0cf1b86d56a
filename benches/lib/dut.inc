* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg

* DUT
* VSET reaches the pin through 1 kohm from the deck's own source on vset_s.
rvset vset_s vset 1k
xdut vdd 0 ibias txen rfin vset vapc sispac

.options method=gear reltol=1e-3
