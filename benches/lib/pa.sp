* Bench PA, coupler, tap and RF source

* PA WITH COUPLER AND TAP
* The envelope node env is the PA output amplitude in volts peak into 50 ohm.
* The board reaches RFIN through 30 dB of coupling and tap loss, from 50 ohm,
* terminated by 50 ohm and loaded by the pad.
.subckt pa_chain vapc rfin env
.param a_sat=11.22 v_th=1.207 v_t=0.14 loss_db=30 f_rf=1.8e9
benv env 0 v = {a_sat}/(1 + exp(-(v(vapc) - {v_th})/{v_t}))
brf emf 0 v = 2*v(env)*{10**(-loss_db/20)}*sin(2*pi*{f_rf}*time)
rsrc emf rfin 50
rterm rfin 0 50
cpad rfin 0 100f
rload vapc 0 10k
cload vapc 0 20p
.ends pa_chain

* RF SOURCE AT A COMMANDED LEVEL
* The level node lvl carries the available power at RFIN in dBm (1 V = 1 dBm).
.subckt rf_source lvl rfin
.param f_rf=1.8e9
brf emf 0 v = 2*sqrt(0.1*pow(10, v(lvl)/10))*sin(2*pi*{f_rf}*time)
rsrc emf rfin 50
rterm rfin 0 50
cpad rfin 0 100f
.ends rf_source

* PA WITHOUT CARRIER
* Same PA, coupler and load as pa_chain for the envelope model. The level node lvl
* carries the available power at RFIN in dBm, as rf_source reads it (1 V = 1 dBm).
.subckt pa_envelope vapc lvl env
.param a_sat=11.22 v_th=1.207 v_t=0.14 loss_db=30
benv env 0 v = {a_sat}/(1 + exp(-(v(vapc) - {v_th})/{v_t}))
blvl lvl 0 v = 20*log10(max(v(env), 1e-9)) + 10 - {loss_db}
rload vapc 0 10k
cload vapc 0 20p
.ends pa_envelope
