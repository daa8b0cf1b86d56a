* EN AND TXEN
* 10 ns edges through 1 kohm. Each deck sets t_txen and its own EN source on en_s.
vtxen txen_s 0 pwl(0 0 {t_txen} 0 {t_txen + 10n} {vdd})
rtxen txen_s txen 1k

.include dut.inc

* PA
xpa vapc rfin env pa_chain
