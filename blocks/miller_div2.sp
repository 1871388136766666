* Miller divide-by-2
.subckt miller_div2 inp inn outp outn vdd vss cw=0.15f wire=1

* switching pair
Nswitchp hold_source inp vss vss nmos_slvt l=20n nfin=80 asej=1.166e-13 adej=1.166e-13 psej=4.428e-6 pdej=4.428e-6 $ whole 1.4 mA in triode
Nswitchn flip_source inn vss vss nmos_slvt l=20n nfin=80 asej=1.166e-13 adej=1.166e-13 psej=4.428e-6 pdej=4.428e-6 $ same as its partner

* hold pair, cross-coupled on the outputs
Nholdp outp outn hold_source vss nmos_slvt l=20n nfin=96 asej=1.4e-13 adej=1.4e-13 psej=5.292e-6 pdej=5.292e-6 $ latch gain above one at 0.7 V
Nholdn outn outp hold_source vss nmos_slvt l=20n nfin=96 asej=1.4e-13 adej=1.4e-13 psej=5.292e-6 pdej=5.292e-6 $ same as its partner

* flip pair, driven by the delayed outputs
Nflipp outp delay_p flip_source vss nmos_slvt l=20n nfin=96 asej=1.4e-13 adej=1.4e-13 psej=5.292e-6 pdej=5.292e-6 $ matches the hold pair
Nflipn outn delay_n flip_source vss nmos_slvt l=20n nfin=96 asej=1.4e-13 adej=1.4e-13 psej=5.292e-6 pdej=5.292e-6 $ same as its partner

* loads
Rloadp vdd outp {340*rscale}
Rloadn vdd outn {340*rscale}

* Feed the flip pair through an RC delay.
* Tied straight to the outputs, the quad leaves the output pair as the cell's only
* differential state, which can never change sign, so the cell does not divide. The
* 20 kohm resistors against the flip pair's gate capacitance give the second state.
Rdelayp outp delay_p {20k*rscale}
Rdelayn outn delay_n {20k*rscale}

* wire loads
Cwire1 hold_source vss {cw*wire*cscale}
Cwire2 flip_source vss {cw*wire*cscale}
Cwire3 delay_p vss {cw*wire*cscale}
Cwire4 delay_n vss {cw*wire*cscale}
.ends miller_div2
