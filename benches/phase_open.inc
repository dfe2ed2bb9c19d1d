* as phase.inc, for a deck whose xcore is akeno_core_open
.param phase=0
vph ph 0 {phase*dvdd}
.nodeset v(xcore.xamp.pa)={vdd*(1-phase)} v(xcore.xamp.pan)={vdd*phase}
.nodeset v(xcore.xamp.pb)={vdd*phase} v(xcore.xamp.pbn)={vdd*(1-phase)}
.nodeset v(xcore.xamp.pa0)={vdd*(1-phase)} v(xcore.xamp.pb0)={vdd*phase}
.nodeset v(xcore.xamp.g1)={vp0} v(xcore.xamp.g2)={vp0}
.nodeset v(ibias)=1.0
.option rshunt=1e12
