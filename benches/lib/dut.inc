* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg

* DUT
* VSET and EN reach their pins through 1 kohm from the deck's own sources on vset_s
* and en_s.
rvset vset_s vset 1k
ren en_s en 1k
xdut vdd 0 ibias en txen rfin vset vapc sispac

* Trapezoidal steps of at most 60 ps (9 a carrier period): the detector's plateaus lie
* within 0.9 mV of a 12.5 ps run from -16 to +1 dBm, where gear steps of 50 ps read up
* to 8.5 mV low, and the runs take 14 to 22% less CPU time.
.options method=trap reltol=1e-3
