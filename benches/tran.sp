* tree_pump transient from the predicted steady state, averaged over the last of eight clock periods
Xpump vph vo vdrv clk 0 tree_pump

* each rail has its own source, so each current is measured apart
Vo vo 0 {vdd}
Vph vph 0 {vph}
Vdrv vdrv 0 {vdd}

* clock low for the first half period, so t = 0 starts phase B
Vclk clk 0 pulse(0 {vdd} {0.5/fclk} 100p 100p {0.5/fclk - 100p} {1/fclk})

* window: from this start the eighth period's current lies 0.03% over the steady state at tt and 0.36% over it at
* ss, -20 C on the layout of 99bd154 (Benches, Settling)
.param periods = {floor(1.6e-6*fclk + 1e-6)}
.param tstop = {periods/fclk}
.param tstart = {(periods - 1)/fclk}

* end of phase A
.param ripple = {0.8*(4*vph - vdd)/3}
.ic v(xpump.c1b)={vph} v(xpump.c1t)={2*vph - ripple}
.ic v(xpump.c2b)=0 v(xpump.c2t)={vph}
.ic v(xpump.c3b)=0 v(xpump.c3t)={2*vph - ripple}
.ic v(xpump.g2)={vph + 0.9*vdd} v(xpump.g6)={vph}

.tran 200p {tstop}

* i(vo) is positive when the pump delivers into the store; vph and vdrv supply, so theirs are negative
.meas tran iout_ua avg par('1e6*i(vo)') from={tstart} to={tstop}
.meas tran pin_uw avg par('-1e6*v(vph)*i(vph)') from={tstart} to={tstop}
.meas tran pout_uw param='iout_ua*vdd'
.meas tran pdrv_uw avg par('-1e6*v(vdrv)*i(vdrv)') from={tstart} to={tstop}
.meas tran eff_pct param='(pout_uw - pdrv_uw)/pin_uw*100'

.end
