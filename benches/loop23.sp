SISPAC closed loop, 23 dBm target
.include ../cells/sispac.spice
.include lib/pa.sp
.include lib/vset.inc
.param vtarget={vset23}
.include lib/loop.inc
.end
