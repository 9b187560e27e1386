* the tree pump with ideal switches and 10 pF flying capacitors at 0.4 V, 1.2 V and 5 MHz, so that every
* capacitor swings by d = (4*0.4 - 1.2)/3 a cycle; 100 ohm switches settle each phase and keep the steps coarse
.param f = 5e6 t = {1/f}
Vph vph 0 0.4
Vo vo 0 1.2
Va a 0 pulse(0 1 1n 0.1n 0.1n {t/2 - 2.2n} {t})
Vb b 0 pulse(0 1 {t/2 + 1n} 0.1n 0.1n {t/2 - 2.2n} {t})
.model switch sw vt=0.5 ron=100 roff=1e12
C1 c1t c1b 10p
C2 c2t c2b 10p
C3 c3t c3b 10p
S1 c1t vph b 0 switch
S3 c1b 0 b 0 switch
S4 c1b vph a 0 switch
S2 c1t c3t a 0 switch
S5 c2t vph a 0 switch
S7 c2b 0 a 0 switch
S8 c2b vph b 0 switch
S6 c2t c3b b 0 switch
S9 c3b 0 a 0 switch
S10 c3t vo b 0 switch
.tran 0.1n {60*t}
.meas tran iout avg i(vo) from={50*t} to={60*t}
.meas tran pin avg par('-v(vph)*i(vph)') from={50*t} to={60*t}
