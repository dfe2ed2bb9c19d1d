* chopper phase at the PHASE level shifter's input: phase = 0 holds PHASE low, phase = 1 high
.param phase=0
vph ph 0 {phase*dvdd}

* the chopper's phase nets as the phase sets them, the pair's gates at the input, the bias input
* near its diode's voltage, and 1 Tohm from every node to ground; without them the operating point
* search failed now and then (three of 30 offset samples at tt, and six runs at ss_cold with PHASE
* high), passing through the drivers' dead state, where the pair's drains have no dc path, or
* charging IBIAS's 100 Mohm far past the bias diode
.nodeset v(xcore.xopen.xamp.pa)={vdd*(1-phase)} v(xcore.xopen.xamp.pan)={vdd*phase}
.nodeset v(xcore.xopen.xamp.pb)={vdd*phase} v(xcore.xopen.xamp.pbn)={vdd*(1-phase)}
.nodeset v(xcore.xopen.xamp.pa0)={vdd*(1-phase)} v(xcore.xopen.xamp.pb0)={vdd*phase}
.nodeset v(xcore.xopen.xamp.g1)={vp0} v(xcore.xopen.xamp.g2)={vp0}
.nodeset v(ibias)=1.0
.option rshunt=1e12
