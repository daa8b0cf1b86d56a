.subckt integrator_opamp inp inn out vbp vdd vss

* TAIL
XMT tail vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 ; two unit fingers, 20 uA

* INPUT PAIR
* Small on purpose. With TXEN low both inputs sit on the 0.80 V pedestal, and at the
* TXEN edge their gate charge is shared with C_set and the summing plate of C_int. A pair
* of the adder op-amp's size put about 0.1 V on V_P at 15 dBm. The op-amp's offset enters
* V_A one to one, 1.4 mV sigma (about 0.09 dB at 15 dBm), most of it from this pair.
* The bulk is tied to VDD. Body effect raises |V_GS| to about 1.3 V, which keeps
* the pair saturated with its inputs at 0 V and still leaves the tail its headroom at 1.7 V.
XM1 mirror inn tail vdd sg13_hv_pmos w=40u l=1u ng=4 ; wide for gm, moderate inversion at 10 uA
XM2 first inp tail vdd sg13_hv_pmos w=40u l=1u ng=4 ; matched to XM1

* MIRROR
* Long, so it sits near strong inversion and its threshold spread counts about half at
* the input. At 40u/1u, in weak inversion, it counted 1.5 times and set most of the
* op-amp's 2.6 mV offset sigma. Its length costs the integrator about 20 deg of margin.
XM3 mirror mirror vss vss sg13_hv_nmos w=10u l=4u ng=2
XM4 first mirror vss vss sg13_hv_nmos w=10u l=4u ng=2 ; matched to XM3

* OUTPUT STAGE
* XM5 is eight mirror fingers at eight times their current, so its V_GS equals the
* mirror's and the systematic offset cancels. The output never comes below the pedestal
* gate voltage, so XM5 needs no weak-inversion gain near the floor. Current sources are
* unit fingers in one device to keep the transient benches short.
XM5 out first vss vss sg13_hv_nmos w=80u l=4u ng=16 ; 8 x XM3 at 80 uA
XMP out vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=8 ; eight unit fingers, 80 uA

* COMPENSATION
XRZ first zero vss rppd w=1u l=12u b=0 ; about 3 kohm, zero into the left half plane
XCC zero out cap_cmim w=30u l=30u ; about 1.35 pF, GBW near 13 MHz
.ends integrator_opamp
