.subckt opamp inp inn out vbp vdd vss

* TAIL
XMT tail vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 ; two unit fingers, 20 uA

* INPUT PAIR
* The bulk is tied to VDD. Body effect raises |V_GS| to about 1.3 V, which keeps
* the pair saturated with its inputs at 0.12 V and still leaves the tail its headroom at 1.7 V.
* The pair and the mirror are sized for 0.4 mV input offset sigma, because the adder
* multiplies it by 5 at V_A.
XM1 mirror inn tail vdd sg13_hv_pmos w=180u l=3u ng=18 ; 540 um2, 0.27 mV pair sigma
XM2 first inp tail vdd sg13_hv_pmos w=180u l=3u ng=18

* MIRROR
* Long and in strong inversion, so its gm is about 0.3 of the pair's and its
* threshold spread counts for 0.18 mV at the input.
XM3 mirror mirror vss vss sg13_hv_nmos w=16u l=16u ng=2 ; V_GS about 1.05 V
XM4 first mirror vss vss sg13_hv_nmos w=16u l=16u ng=2

* OUTPUT STAGE
* XM5 stays in weak inversion, which keeps some gain with the output at 30 mV. Its
* V_GS sits about 0.4 V below the mirror's, and the first stage's gain turns that into
* a systematic offset of about -0.35 mV. Current sources are unit fingers in one device
* to keep the transient benches short.
XM5 out first vss vss sg13_hv_nmos w=320u l=1u ng=32 ; 80 uA
XMP out vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=8 ; eight unit fingers, 80 uA

* COMPENSATION
* The adder's closed loop lies inside the power loop, so its lag at the loop's 450 kHz
* crossover is paid in step overshoot. A small Miller capacitor keeps that lag to 5 to 8 deg,
* and the large nulling resistor puts its zero near the long mirror's pole, about 4 MHz.
XRZ first zero vss rppd w=1u l=190u b=0 ; about 49 kohm
XCC zero out cap_cmim w=24u l=24u ; about 0.86 pF, GBW near 25 MHz
.ends opamp
