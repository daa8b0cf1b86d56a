.subckt detector_core rfin vbr vbf er ef inp inn va vss

* RECTIFIER AND REFERENCE
XC_in rfin er cap_cmim w=50u l=50u ; 3.8 pF, 24 ohm at 1.8 GHz
XQ_rect vbr vbr er vss npn13G2 Nx=1
XQ_ref vbf vbf ef vss npn13G2 Nx=1

* VB DECOUPLING
XC_br1 vbr vss cap_cmim w=60u l=60u ; 2 x 5.4 pF, rectifier RF return
XC_br2 vbr vss cap_cmim w=60u l=60u
XC_bf vbf vss cap_cmim w=60u l=60u

* HOLD FILTERS
* R_f is rhigh, whose -2300 ppm/K against the adder's +170 ppm/K gives G a tempco of
* about +500 ppm/K. That cancels the rectified term's fall with temperature at 0 dBm,
* which the PTAT phi ln N alone cannot do without overshooting at -15 dBm.
XR_fd er vdet vss rhigh w=2u l=14.3u b=0 ; 10 kohm
XR_fr ef vref vss rhigh w=2u l=14.3u b=0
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

.ends detector_core
