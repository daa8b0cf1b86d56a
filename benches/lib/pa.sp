* Bench PA, coupler, tap and RF source

* PA AND ITS LOAD
* Logistic control curve in output amplitude, volts peak into 50 ohm, and the PA's
* 10 kohm || 20 pF control input. pa_chain and pa_envelope share it.
.param pa_a_sat=11.22 pa_v_th=1.207 pa_v_t=0.14 pa_loss_db=30
.subckt pa_curve vapc env
benv env 0 v = {pa_a_sat}/(1 + exp(-(v(vapc) - {pa_v_th})/{pa_v_t}))
rload vapc 0 10k
cload vapc 0 20p
.ends pa_curve

* PA WITH COUPLER AND TAP
* The envelope node env is the PA output amplitude in volts peak into 50 ohm.
* The board reaches RFIN through 30 dB of coupling and tap loss, from 50 ohm,
* terminated by 50 ohm and loaded by the pad.
.subckt pa_chain vapc rfin env
.param f_rf=1.8e9
xcurve vapc env pa_curve
brf emf 0 v = 2*v(env)*{10**(-pa_loss_db/20)}*sin(2*pi*{f_rf}*time)
rsrc emf rfin 50
rterm rfin 0 50
cpad rfin 0 100f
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
* For the envelope model. The level node lvl carries the available power at RFIN
* in dBm, as rf_source reads it (1 V = 1 dBm).
.subckt pa_envelope vapc lvl env
xcurve vapc env pa_curve
blvl lvl 0 v = 20*log10(max(v(env), 1e-9)) + 10 - {pa_loss_db}
.ends pa_envelope
