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
XR_fd er vdet vss rppd w=2u l=77.1u b=0 ; 10 kohm unit
XR_fr ef vref vss rppd w=2u l=77.1u b=0
XC_hd vdet vss cap_cmim w=58u l=58u ; 5 pF
XC_hr vref vss cap_cmim w=58u l=58u

* ADDER INPUT RESISTORS, 4 UNITS EACH
XR_id1 vdet nd1 vss rppd w=2u l=77.1u b=0
XR_id2 nd1 nd2 vss rppd w=2u l=77.1u b=0
XR_id3 nd2 nd3 vss rppd w=2u l=77.1u b=0
XR_id4 nd3 inp vss rppd w=2u l=77.1u b=0
XR_ir1 vref nr1 vss rppd w=2u l=77.1u b=0
XR_ir2 nr1 nr2 vss rppd w=2u l=77.1u b=0
XR_ir3 nr2 nr3 vss rppd w=2u l=77.1u b=0
XR_ir4 nr3 inn vss rppd w=2u l=77.1u b=0

* ADDER FEEDBACK RESISTORS, 20 UNITS EACH
XR_gd1 inp gd1 vss rppd w=2u l=77.1u b=0
XR_gd2 gd1 gd2 vss rppd w=2u l=77.1u b=0
XR_gd3 gd2 gd3 vss rppd w=2u l=77.1u b=0
XR_gd4 gd3 gd4 vss rppd w=2u l=77.1u b=0
XR_gd5 gd4 gd5 vss rppd w=2u l=77.1u b=0
XR_gd6 gd5 gd6 vss rppd w=2u l=77.1u b=0
XR_gd7 gd6 gd7 vss rppd w=2u l=77.1u b=0
XR_gd8 gd7 gd8 vss rppd w=2u l=77.1u b=0
XR_gd9 gd8 gd9 vss rppd w=2u l=77.1u b=0
XR_gd10 gd9 gd10 vss rppd w=2u l=77.1u b=0
XR_gd11 gd10 gd11 vss rppd w=2u l=77.1u b=0
XR_gd12 gd11 gd12 vss rppd w=2u l=77.1u b=0
XR_gd13 gd12 gd13 vss rppd w=2u l=77.1u b=0
XR_gd14 gd13 gd14 vss rppd w=2u l=77.1u b=0
XR_gd15 gd14 gd15 vss rppd w=2u l=77.1u b=0
XR_gd16 gd15 gd16 vss rppd w=2u l=77.1u b=0
XR_gd17 gd16 gd17 vss rppd w=2u l=77.1u b=0
XR_gd18 gd17 gd18 vss rppd w=2u l=77.1u b=0
XR_gd19 gd18 gd19 vss rppd w=2u l=77.1u b=0
XR_gd20 gd19 vss vss rppd w=2u l=77.1u b=0
XR_gr1 inn gr1 vss rppd w=2u l=77.1u b=0
XR_gr2 gr1 gr2 vss rppd w=2u l=77.1u b=0
XR_gr3 gr2 gr3 vss rppd w=2u l=77.1u b=0
XR_gr4 gr3 gr4 vss rppd w=2u l=77.1u b=0
XR_gr5 gr4 gr5 vss rppd w=2u l=77.1u b=0
XR_gr6 gr5 gr6 vss rppd w=2u l=77.1u b=0
XR_gr7 gr6 gr7 vss rppd w=2u l=77.1u b=0
XR_gr8 gr7 gr8 vss rppd w=2u l=77.1u b=0
XR_gr9 gr8 gr9 vss rppd w=2u l=77.1u b=0
XR_gr10 gr9 gr10 vss rppd w=2u l=77.1u b=0
XR_gr11 gr10 gr11 vss rppd w=2u l=77.1u b=0
XR_gr12 gr11 gr12 vss rppd w=2u l=77.1u b=0
XR_gr13 gr12 gr13 vss rppd w=2u l=77.1u b=0
XR_gr14 gr13 gr14 vss rppd w=2u l=77.1u b=0
XR_gr15 gr14 gr15 vss rppd w=2u l=77.1u b=0
XR_gr16 gr15 gr16 vss rppd w=2u l=77.1u b=0
XR_gr17 gr16 gr17 vss rppd w=2u l=77.1u b=0
XR_gr18 gr17 gr18 vss rppd w=2u l=77.1u b=0
XR_gr19 gr18 gr19 vss rppd w=2u l=77.1u b=0
XR_gr20 gr19 va vss rppd w=2u l=77.1u b=0

.ends detector_core
