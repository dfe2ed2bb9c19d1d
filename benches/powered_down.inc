* level-shifter inputs held in power-down
xtie0 s0 dvdd 0 sg13g2_tielo
xtie1 s1 dvdd 0 sg13g2_tielo
xtie2 s2 dvdd 0 sg13g2_tielo
xtie3 s3 dvdd 0 sg13g2_tielo
xtiepd pdb dvdd 0 sg13g2_tielo
* PHASE high at its level shifter's input, the worst case: the controller holds it low in power-down
xtieph ph dvdd 0 sg13g2_tiehi
