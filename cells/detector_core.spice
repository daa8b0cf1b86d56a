.subckt detector_core rfin vb er ef inp inn va vss

* RECTIFIER AND REFERENCE ARRAYS
* 24 separate npn13G2 units a side, 1.25 and 2 uA each. The kit draws one area
* factor per instance whatever its Nx, so only separate units average the V_BE
* spread (3.7 mV for a pair of single devices, 0.75 mV here). Never m=.
XQ_rect1 vb vb er vss npn13G2 Nx=1
XQ_rect2 vb vb er vss npn13G2 Nx=1
XQ_rect3 vb vb er vss npn13G2 Nx=1
XQ_rect4 vb vb er vss npn13G2 Nx=1
XQ_rect5 vb vb er vss npn13G2 Nx=1
XQ_rect6 vb vb er vss npn13G2 Nx=1
XQ_rect7 vb vb er vss npn13G2 Nx=1
XQ_rect8 vb vb er vss npn13G2 Nx=1
XQ_rect9 vb vb er vss npn13G2 Nx=1
XQ_rect10 vb vb er vss npn13G2 Nx=1
XQ_rect11 vb vb er vss npn13G2 Nx=1
XQ_rect12 vb vb er vss npn13G2 Nx=1
XQ_rect13 vb vb er vss npn13G2 Nx=1
XQ_rect14 vb vb er vss npn13G2 Nx=1
XQ_rect15 vb vb er vss npn13G2 Nx=1
XQ_rect16 vb vb er vss npn13G2 Nx=1
XQ_rect17 vb vb er vss npn13G2 Nx=1
XQ_rect18 vb vb er vss npn13G2 Nx=1
XQ_rect19 vb vb er vss npn13G2 Nx=1
XQ_rect20 vb vb er vss npn13G2 Nx=1
XQ_rect21 vb vb er vss npn13G2 Nx=1
XQ_rect22 vb vb er vss npn13G2 Nx=1
XQ_rect23 vb vb er vss npn13G2 Nx=1
XQ_rect24 vb vb er vss npn13G2 Nx=1
XQ_ref1 vb vb ef vss npn13G2 Nx=1
XQ_ref2 vb vb ef vss npn13G2 Nx=1
XQ_ref3 vb vb ef vss npn13G2 Nx=1
XQ_ref4 vb vb ef vss npn13G2 Nx=1
XQ_ref5 vb vb ef vss npn13G2 Nx=1
XQ_ref6 vb vb ef vss npn13G2 Nx=1
XQ_ref7 vb vb ef vss npn13G2 Nx=1
XQ_ref8 vb vb ef vss npn13G2 Nx=1
XQ_ref9 vb vb ef vss npn13G2 Nx=1
XQ_ref10 vb vb ef vss npn13G2 Nx=1
XQ_ref11 vb vb ef vss npn13G2 Nx=1
XQ_ref12 vb vb ef vss npn13G2 Nx=1
XQ_ref13 vb vb ef vss npn13G2 Nx=1
XQ_ref14 vb vb ef vss npn13G2 Nx=1
XQ_ref15 vb vb ef vss npn13G2 Nx=1
XQ_ref16 vb vb ef vss npn13G2 Nx=1
XQ_ref17 vb vb ef vss npn13G2 Nx=1
XQ_ref18 vb vb ef vss npn13G2 Nx=1
XQ_ref19 vb vb ef vss npn13G2 Nx=1
XQ_ref20 vb vb ef vss npn13G2 Nx=1
XQ_ref21 vb vb ef vss npn13G2 Nx=1
XQ_ref22 vb vb ef vss npn13G2 Nx=1
XQ_ref23 vb vb ef vss npn13G2 Nx=1
XQ_ref24 vb vb ef vss npn13G2 Nx=1

* RF INPUT
XC_in rfin er cap_cmim w=50u l=50u ; 3.8 pF, 24 ohm at 1.8 GHz

* VB DECOUPLING
* One VB node for both arrays, so no follower mismatch reaches V_DET - V_REF.
* The RF left on VB is common to base and collector of Q_ref and is not rectified.
XC_b1 vb vss cap_cmim w=60u l=60u ; 3 x 5.4 pF
XC_b2 vb vss cap_cmim w=60u l=60u
XC_b3 vb vss cap_cmim w=60u l=60u

* HOLD FILTERS
* R_f is rhigh, whose -2300 ppm/K against the adder's +170 ppm/K gives G a tempco of
* about +500 ppm/K. That cancels the rectified term's fall with temperature at 0 dBm,
* which the PTAT phi ln N alone cannot do without overshooting at -15 dBm.
* Two 20 kohm units in parallel a side, four times the area of one 10 kohm unit,
* because R_f is part of the adder's input resistance and its mismatch reads as
* common-mode gain at the 0.5 V emitters.
XR_fd1 er vdet vss rhigh w=2u l=28.6u b=0 ; 2 x 20 kohm
XR_fd2 er vdet vss rhigh w=2u l=28.6u b=0
XR_fr1 ef vref vss rhigh w=2u l=28.6u b=0
XR_fr2 ef vref vss rhigh w=2u l=28.6u b=0
XC_hd vdet vss cap_cmim w=58u l=58u ; 5 pF
XC_hr vref vss cap_cmim w=58u l=58u

* ADDER RESISTORS
* 40 kohm rppd units: R_in' is one unit and R_fb five, so G = 200k/(10k + 40k) = 4.
XR_id vdet inp vss rppd w=2u l=309.1u b=0
XR_ir vref inn vss rppd w=2u l=309.1u b=0
XR_gd1 inp gd1 vss rppd w=2u l=309.1u b=0
XR_gd2 gd1 gd2 vss rppd w=2u l=309.1u b=0
XR_gd3 gd2 gd3 vss rppd w=2u l=309.1u b=0
XR_gd4 gd3 gd4 vss rppd w=2u l=309.1u b=0
XR_gd5 gd4 vss vss rppd w=2u l=309.1u b=0
XR_gr1 inn gr1 vss rppd w=2u l=309.1u b=0
XR_gr2 gr1 gr2 vss rppd w=2u l=309.1u b=0
XR_gr3 gr2 gr3 vss rppd w=2u l=309.1u b=0
XR_gr4 gr3 gr4 vss rppd w=2u l=309.1u b=0
XR_gr5 gr4 va vss rppd w=2u l=309.1u b=0

* FEEDBACK LEAD
* The adder op-amp's large input pair puts about 1.4 pF on inn, a pole near 3 MHz in the
* feedback path, which left V_A 8 mV high and drooping 0.4 us after a 2 dB step. C_f
* across R_fb cancels it (R_fb C_f = R_in' C_in). Top plate on inn, bottom plate on va.
XC_f inn va cap_cmim w=13.5u l=13.5u ; 0.27 pF

.ends detector_core
