.subckt sispac vdd vss ibias en txen rfin vset vapc

* BLOCKS
xen en txen vbp enh enl txh txl vdd vss enable
xbias ibias enh enl vbn vbp vb er ef vdd vss bias
xcore rfin vb er ef ap an va vss detector_core
xadd ap an va vbp vdd vss opamp
xlf va vset ip in io vbn vbp txh txl enl vdd vss loopfilter
xint ip in io vbp vdd vss integrator_opamp
xbuf io vapc txh txl vbn vdd vss apc_buffer

* ESTIMATED WIRE LOADS
* Plain capacitors to VSS on the wires between blocks. The emitter and VB nets run
* mostly inside the detector core, whose extracted netlist carries them.
cw_rfin rfin vss 60f     ; pad to C_in
cw_ap ap vss 10f
cw_an an vss 10f
cw_va va vss 50f         ; adder to loop filter
cw_ip ip vss 10f
cw_in in vss 10f
cw_io io vss 40f         ; integrator to follower and replica
cw_vapc vapc vss 80f     ; follower to pad
cw_vbn vbn vss 60f
cw_vbp vbp vss 60f
cw_txh txh vss 30f
cw_txl txl vss 30f
cw_enh enh vss 60f        ; enable cell to bias
cw_enl enl vss 80f        ; bias and loop filter

.ends sispac
