SISPAC closed loop, 29 dBm target, EN falling at the end
.include ../cells/sispac.spice
.include lib/pa.sp
.include lib/vset.inc
.param vtarget={vset29}

* EN AND TXEN
* EN is high from the start and falls at 15 us with TXEN still high, after the
* measurement windows, to show V_APC switched off from full power.
.param t_txen=1u t_end=15u t_stop=16u
ven en_s 0 pwl(0 {vdd} 15u {vdd} 15.01u 0)

.include lib/loop.inc
.end
