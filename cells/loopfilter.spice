.subckt loopfilter va vset opp opn opo vbn vbp txh txl enl vdd vss

* INTEGRATOR R_INT AND C_INT
* R_int is two 100 kohm units, so R_int C_int = 200 kohm x 3.5 pF = 0.70 us. That brings
* 15 dBm, the target of lowest loop gain, within 3.5 us of TXEN and puts the crossover at
* 25 dBm near 450 kHz, well below the R_f C_hold and adder poles.
xri1 va ri1 vss rppd w=1u l=389u b=0
xri2 ri1 rin vss rppd w=1u l=389u b=0
xcint opo sum cap_cmim w=48.25u l=48.25u            ; 3.5 pF
xmrn rin txh sum vss sg13_hv_nmos w=1u l=0.5u ng=1   ; R_int open with TXEN low

* SET-POINT FILTER R_SET AND C_SET
* Copies of R_int and C_int, so the set-point zero of the integrator cancels.
* The always-on switch below copies the R_int switch resistance.
xrs1 vset rs1 vss rppd w=1u l=389u b=0
xrs2 rs1 rsn vss rppd w=1u l=389u b=0
xmsn rsn vdd vp vss sg13_hv_nmos w=1u l=0.5u ng=1
xcset vp vss cap_cmim w=48.25u l=48.25u             ; 3.5 pF

* R_SET SHORTED WITH TXEN LOW
* The replica loop's step of the gate at wake-up reaches C_set through C_int and the
* hold switch. Shorting R_set puts V_P back on VSET within tens of ns, not R_set C_set.
xmsetn vset txl vp vss sg13_hv_nmos w=1u l=0.5u ng=1

* SWITCHES, TXEN HIGH
* NMOS alone, because every switched node stays below 1.2 V with 3.0 V on the gates.
xmsumn sum txh opn vss sg13_hv_nmos w=1u l=0.5u ng=1  ; summing node to (-)
xmvpn vp txh opp vss sg13_hv_nmos w=1u l=0.5u ng=1    ; set point to (+)

* SWITCHES, TXEN LOW
xmpedn ped txl opp vss sg13_hv_nmos w=1u l=0.5u ng=1  ; pedestal to (+)
xmrepn reps txl opn vss sg13_hv_nmos w=1u l=0.5u ng=1 ; replica source to (-)
xmholdn sum txl vp vss sg13_hv_nmos w=1u l=0.5u ng=1  ; summing plate held at V_P

* PEDESTAL REFERENCE
* 10 uA into 72 kohm. V_APC settles about 30 mV above this reference, because the PMOS unit
* runs at a larger V_DS than its diode, and the integrator adds about 12 mV in the first
* 0.5 us, so the pedestal lands near 0.80 V, 10 dB below the lowest target. The spread
* over corners follows the rppd sheet, highest with wcs resistors at 85 C.
xmped ped vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1     ; PMOS unit, 10 uA
xrp1 ped rp1 vss rppd w=1u l=93.3u b=0
xrp2 rp1 rp2 vss rppd w=1u l=93.3u b=0
xrp3 rp2 vss vss rppd w=1u l=93.3u b=0

* PEDESTAL REPLICA FOLLOWER
* One seventh of the V_APC follower at 20 uA, the follower's current density at
* the 0.80 V pedestal (60 uA sink plus 80 uA into 10 kohm).
xmrep vdd opo reps vss sg13_hv_nmos w=20u l=0.5u ng=2
xmrs reps vbn vss vss sg13_hv_nmos w=4u l=2u ng=2    ; two NMOS unit fingers, 20 uA

* SHUTDOWN
xmoffo opo enl vss vss sg13_hv_nmos w=1u l=0.5u ng=1  ; integrator output to VSS with EN low
xmoffr reps enl vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; replica source, else it floats

.ends loopfilter
