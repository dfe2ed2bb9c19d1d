.param vp0=0.7 vp1=1.7 vp2=1.0 vp3=1.4
.param ta=10n td=1.5u

* supplies ramp in 1 us each, starting at ta (AVDD) and td (DVDD); EN stays low
* order 1 brings AVDD up first, order 2 DVDD
vavdd avdd 0 pwl(0 0 {ta} 0 {ta+1u} {vdd})
vdvdd dvdd 0 pwl(0 0 {td} 0 {td+1u} {dvdd})
.include pads.inc

* reset follows the core supply, enable low
xbrst rst_n dvdd dvdd 0 sg13g2_buf_1
xten en dvdd 0 sg13g2_tielo
xtsel0 sel0 dvdd 0 sg13g2_tielo
xtsel1 sel1 dvdd 0 sg13g2_tielo
xtphase phase dvdd 0 sg13g2_tielo
xdut pad0 pad1 pad2 pad3 out ibias clk rst_n en sel0 sel1 phase rdy avdd 0 dvdd akeno

* reset re-reads the deck and drops what an option command in the control section set, so KLU
* stands as a netlist option; the integration stays ngspice's default (trapezoidal), because gear
* stopped with 'timestep too small' at the clock tie at ss_cold (doc/failures.rst, failure 18).
* Only the nodes that the rows read are kept.
.options klu
.save v(avdd) v(xdut.xcore.xopen.pd_a) v(xdut.xcore.xopen.s0_a) v(xdut.xcore.xopen.s1_a)
+ v(xdut.xcore.xopen.s2_a) v(xdut.xcore.xopen.s3_a)

* once AVDD is above 1 V, a switch counts as closed when its gate passes half of AVDD,
* and power-down as released when pd_a falls below half of it
.control
let closed = 0
let released = 0
foreach order 1 2
  if $order = 1
    alterparam ta = 10n
    alterparam td = 1.5u
  else
    alterparam ta = 1.5u
    alterparam td = 10n
  end
  reset
  tran 5n 3u 0 1n
  let half = v(avdd)/2
  let powered = v(avdd) gt 1
  let pd_low = vecmax((half - v(xdut.xcore.xopen.pd_a))*powered)
  let s0 = vecmax((v(xdut.xcore.xopen.s0_a) - half)*powered)
  let s1 = vecmax((v(xdut.xcore.xopen.s1_a) - half)*powered)
  let s2 = vecmax((v(xdut.xcore.xopen.s2_a) - half)*powered)
  let s3 = vecmax((v(xdut.xcore.xopen.s3_a) - half)*powered)
  let count = (s0 gt 0) + (s1 gt 0) + (s2 gt 0) + (s3 gt 0)
  echo order $order switches $&count pd_low $&pd_low
  if count > closed
    let closed = count
  end
  if pd_low > 0
    let released = 1
  end
  destroy all
end
echo closed_switches = $&closed
echo pd_released = $&released
.endc
