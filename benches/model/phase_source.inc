* chopper phase: phase = 0 holds PH low, phase = 1 high
.param phase=0
vph ph 0 {phase*dvdd}
