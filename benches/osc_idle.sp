* relax_osc in lockout, current from V_o with V_ph at 0 and just under the lower trip
Xosc vph vo 0 t0 t1 t2 clk relax_osc

* from rest, as the other benches start; the lockout's power-up kick is over by 10 us
Vo vo 0 pwl(0 0 1u {vdd})
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 0

* V_ph rises from 0 to 5 mV under the lower string's tap at 5/17 of V_o, below the upper trip, so the
* lockout stays locked on the way
Vph vph 0 pwl(0 0 25u 0 30u {5/17*vdd - 0.005} 60u {5/17*vdd - 0.005})

.tran 20n 60u uic

.meas tran zero_na avg par('-1e9*i(vo)') from=15u to=25u
.meas tran trip_na avg par('-1e9*i(vo)') from=45u to=60u
.meas tran idle_na param='max(zero_na, trip_na)'
.meas tran clk_high_v max v(clk) from=12u to=60u
