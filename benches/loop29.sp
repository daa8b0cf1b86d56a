SISPAC closed loop, 29 dBm target
.include ../cells/sispac.spice
.include lib/pa.sp
.include lib/vset.inc
.param vtarget={vset29}
.include lib/loop.inc
.end
