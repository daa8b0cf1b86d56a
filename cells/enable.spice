.subckt enable en txen vbp enh enl txh txl vdd vss

* EN INPUT INVERTERS
xmep1 enl en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xmen1 enl en vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xmep2 enh enl vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1   ; drives the bias switches
xmen2 enh enl vss vss sg13_hv_nmos w=2u l=0.5u ng=1

* READY DELAY
* A quarter PMOS unit charges C_rdy from the bias line, so the delay only starts once
* the bias is up, and it lasts C V_sw / I. It is longer than the slowest wake at every
* corner, so TXEN never reaches the switches before the pedestal is on C_int.
* C_rdy is reset to VSS while EN is low.
xmrdy rdc vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1     ; about 2.5 uA
xcrdy rdc vss cap_cmim w=46u l=46u                    ; 3.2 pF
xmrst rdc enl vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* Long first inverter, so its crossover current on the slow ramp stays small.
xmrp1 rdb rdc vdd vdd sg13_hv_pmos w=1u l=2u ng=1
xmrn1 rdb rdc vss vss sg13_hv_nmos w=1u l=2u ng=1
xmrp2 ready rdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xmrn2 ready rdb vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* TXEN QUALIFIED BY READY
* txl = NAND(TXEN, ready), so EN low or a wake still under way holds TXEN low.
xmtp1 txl txen vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xmtp2 txl ready vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xmtn1 txl txen tn vss sg13_hv_nmos w=2u l=0.5u ng=1
xmtn2 tn ready vss vss sg13_hv_nmos w=2u l=0.5u ng=1
xmtp3 txh txl vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1   ; drives the switch gates of both cells
xmtn3 txh txl vss vss sg13_hv_nmos w=2u l=0.5u ng=1

.ends enable
