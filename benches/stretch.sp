* tree_pump stretch rows: current at twice the clock over the current at the clock, and the store's current with the clock stopped
Xpump vph vo vdrv clk 0 tree_pump
Xfast fvph fvo fvdrv fclk2 0 tree_pump

Vo vo 0 {vdd}
Vph vph 0 {vph}
Vdrv vdrv 0 {vdd}
Vfo fvo 0 {vdd}
Vfph fvph 0 {vph}
Vfdrv fvdrv 0 {vdd}

* the dc value is the stopped clock's level for the operating points
Vclk clk 0 dc 0 pulse(0 {vdd} {0.5/fclk} 100p 100p {0.5/fclk - 100p} {1/fclk})
Vclk2 fclk2 0 pulse(0 {vdd} {0.25/fclk} 100p 100p {0.25/fclk - 100p} {0.5/fclk})

* end of phase A, as the tran bench starts
.param ripple = {0.8*(4*vph - vdd)/3}
.ic v(xpump.c1b)={vph} v(xpump.c1t)={2*vph - ripple} v(xpump.c2b)=0 v(xpump.c2t)={vph}
.ic v(xpump.c3b)=0 v(xpump.c3t)={2*vph - ripple} v(xpump.g2)={vph + 0.9*vdd} v(xpump.g6)={vph}
.ic v(xfast.c1b)={vph} v(xfast.c1t)={2*vph - ripple/2} v(xfast.c2b)=0 v(xfast.c2t)={vph}
.ic v(xfast.c3b)=0 v(xfast.c3t)={2*vph - ripple/2} v(xfast.g2)={vph + 0.9*vdd} v(xfast.g6)={vph}

.control
* current that the store pays with the clock stopped, out of V_o and VDRV together, with the clock held low and then high
op
let low_o = -1e9*i(vo)
let low_drv = -1e9*i(vdrv)
let low = low_o + low_drv
set held_low = "$&low"
echo "clock held low: $&low_o nA from V_o, $&low_drv nA from VDRV"
let high = @vdrv[dc]
alter vclk dc = $&high
op
let high_o = -1e9*i(vo)
let high_drv = -1e9*i(vdrv)
echo "clock held high: $&high_o nA from V_o, $&high_drv nA from VDRV"
let both = vector(2)
let both[0] = $held_low
let both[1] = high_o + high_drv
let leak_na = vecmax(both)
print leak_na
alter vclk dc = 0

* both pumps over 1.6 us, each averaged over the last 0.2 us: the eighth period at 5 MHz, the 15th and 16th at 10 MHz
tran 200p 1.6u
meas tran iout_5 avg i(vo) from=1.4u to=1.6u
meas tran iout_10 avg i(vfo) from=1.4u to=1.6u
* a ratio of two reverse currents means nothing, so the figure is left out and the row fails
if iout_5 > 0
  let iout_ratio_10m = iout_10/iout_5
  print iout_ratio_10m
else
  echo "no iout_ratio_10m: the current at the clock is not positive"
end
.endc

.end
