* relax_osc from rest, both rails rising from 0 in 1 us
Xosc vph vo 0 t0 t1 t2 clk relax_osc

Vo vo 0 pwl(0 0 1u {vdd})
Vph vph 0 pwl(0 0 1u {vph})
Vt0 t0 0 pwl(0 0 1u {vdd})
Vt1 t1 0 pwl(0 0 1u {vdd})
Vt2 t2 0 0

.tran 0.5n 12u uic

.meas tran first when v(clk)={vdd/2} rise=1
.meas tran first_us param='first*1e6'
.meas tran fifth when v(clk)={vdd/2} rise=5
.meas tran ninth when v(clk)={vdd/2} rise=9
.meas tran first_mhz param='4e-6/(ninth - fifth)'
