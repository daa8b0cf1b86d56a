* TXEN
vtxen txen_s 0 pwl(0 0 1u 0 1.01u {vdd})
rtxen txen_s txen 1k

.include dut.inc

* PA
xpa vapc rfin env pa_chain
