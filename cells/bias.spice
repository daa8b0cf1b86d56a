.subckt bias ibias enh enl vbn vbp vb er ef vdd vss

* INPUT MIRROR AND PMOS LINE
XR_in ibias vbd vss rppd w=1u l=7.5u b=0 ; 2 kohm pin series
XMN_in vbd vbd vss vss sg13_hv_nmos w=2u l=2u ng=1 ; NMOS unit, 10 uA
XMN_en vbd enh vbn vss sg13_hv_nmos w=2u l=0.5u ng=1 ; carries no DC current
XMN_p vbp vbn vss vss sg13_hv_nmos w=2u l=2u ng=1
XMP_p vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ; PMOS unit, 10 uA

* SINK LINE
* Every finger below is one 8u/8u unit. Emitter currents are 5 and 8 units,
* so N = 8/5 is set by finger count alone. N = 1.6 centres the -15 dBm drift
* once R_f gives the adder gain its tempco. The long units hold the ratio to
* about 0.3% sigma and still saturate at 0.3 V.
XMP_s vbs vbp vdd vdd sg13_hv_pmos w=12u l=2u ng=3 ; 3 PMOS units, 30 uA
XMN_s vbs vbs vss vss sg13_hv_nmos w=40u l=8u ng=5 ; 6 uA a unit
XMN_r er vbs vss vss sg13_hv_nmos w=40u l=8u ng=5 ; 30 uA
XMN_f ef vbs vss vss sg13_hv_nmos w=64u l=8u ng=8 ; 48 uA

* VB REPLICA
* 30 uA through a follower replica, one npn13G2 and the 0.45 V drop. The arrays run
* 1.25 and 2 uA a unit, so the emitters sit about phi ln 24 (82 mV at 27 C) above the
* drop, which the sinks take as headroom.
XMP_v vbg vbp vdd vdd sg13_hv_pmos w=12u l=2u ng=3 ; 3 PMOS units, 30 uA
XMN_g vbg vbg vbx vss sg13_hv_nmos w=100u l=1u ng=10 ; 3 uA a finger, weak inversion
XQ_rep vbx vbx xe vss npn13G2 Nx=1
XR_d xe vss vss rppd w=1u l=58.1u b=0 ; 15 kohm

* VB FOLLOWER
* One follower for both arrays, so its offset is common to the two emitters. 26 fingers
* at 78 uA keep the replica's 3 uA a finger.
XMN_v vdd vbg vb vss sg13_hv_nmos w=260u l=1u ng=26

* SHUTDOWN
* The input diode keeps sinking IBIAS when it is applied, while the mirror gates are
* parted from it and held at VSS, so it costs the supply nothing. Every HBT's base and
* collector goes to VSS with the follower's gate, so no npn13G2 is left floating cold.
* Both emitters go to VSS as well. Left floating, the reference side held about 0.3 V
* at the slow corner and woke the adder into its floor, where it took 3 us to recover.
XMN_offn vbn enl vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMP_offp vbp enh vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMN_offs vbs enl vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMN_offg vbg enl vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMN_offx vbx enl vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMN_offb vb enl vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; empties the 16 pF VB decoupling
XMN_offr er enl vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMN_offf ef enl vss vss sg13_hv_nmos w=1u l=0.5u ng=1

.ends bias
