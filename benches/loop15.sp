SISPAC closed loop, 15 dBm target, from shutdown
.include ../cells/sispac.spice
.include lib/pa.sp
.include lib/vset.inc
.param vtarget={vset15}

* EN AND TXEN
* The run starts in shutdown. EN rises at 0.2 us and TXEN one datasheet wake time
* (2 us) later, so the loop rows are the rows of a loop after wake-up.
.param t_txen=2.2u t_end=15u t_stop=15u
ven en_s 0 pwl(0 0 0.2u 0 0.21u {vdd})

.include lib/loop.inc
.end
