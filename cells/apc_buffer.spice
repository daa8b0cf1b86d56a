.subckt apc_buffer opo vapc txh txl vbn vdd vss

* GATE SWITCHES
xmgn opo txh gate vss sg13_hv_nmos w=4u l=0.5u ng=1
xmgp opo txl gate vdd sg13_hv_pmos w=8u l=0.5u ng=1   ; passes the 2.5 V gate at VDD = 3.0 V
xmoff gate txl vss vss sg13_hv_nmos w=2u l=0.5u ng=1  ; V_APC off with TXEN low

* FOLLOWER
* Seven times the replica device, finger for finger. At V_APC = 1.45 V and 205 uA the gate
* needs 2.51 V at ss, 3.0 V, -40 C, 0.29 V inside the op-amp's VDD - 0.2 V.
xmf vdd gate vapc vss sg13_hv_nmos w=140u l=0.5u ng=14

* BIAS SINK
xms vapc vbn vss vss sg13_hv_nmos w=12u l=2u ng=6   ; six NMOS unit fingers, 60 uA

.ends apc_buffer
