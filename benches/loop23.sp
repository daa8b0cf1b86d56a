SISPAC closed loop, 23 dBm target, EN and TXEN together
.include ../cells/sispac.spice
.include lib/pa.sp
.include lib/vset.inc
.param vtarget={vset23}

* EN AND TXEN
* Both rise at 1 us from shutdown. TXEN reaches the integrator once the ready delay has
* run, so settling from TXEN includes the wake-up.
.param t_txen=1u t_end=15u t_stop=15u
ven en_s 0 pwl(0 0 1u 0 1.01u {vdd})

.include lib/loop.inc
.end
