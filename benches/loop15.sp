SISPAC closed loop, 15 dBm target
.include ../cells/sispac.spice
.include lib/pa.sp
.include lib/vset.inc
.param vtarget={vset15}
.include lib/loop.inc
.end
