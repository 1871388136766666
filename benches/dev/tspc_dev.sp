TSPC divide-by-4 development bench

* Set the corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1

* Set the ring rate and the divider delay from ckp to i
.param fring=6.4g tring={1/fring} tdiv=80p tedge=15p
.param tstart=100p tstop=15.1n

.include ../../blocks/tspc_div4.sp

* Supplies, the block on its own rail for power
Vsup vdd 0 {vdd}
Vblk vblk 0 {vdd}

* Drive ckp as the ring buffer does
Vck ckp_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tring/2-tedge} {tring})
Rck ckp_src ckp {1k*rscale}

* Drive i and q from the same ckp edges after the divider delay
* q lags i by one ring period, a quarter of the i period.
Vi i_src 0 pulse(0 {vdd} {tstart+tdiv} {tedge} {tedge} {2*tring-tedge} {4*tring})
Vq q_src 0 pulse(0 {vdd} {tstart+tdiv+tring} {tedge} {tedge} {2*tring-tedge} {4*tring})
Ri i_src i {1k*rscale}
Rq q_src q {1k*rscale}

* Enable injection after two reference periods, or at ten
.param ten={32*tring}
Ven en_src 0 pwl(0 0 {tstart+ten} 0 {tstart+ten+20p} {vdd})
Ren en_src inj_en {1k*rscale}

Xdut i q ckp inj_en sel fb_clk div_state1 div_state0 vblk 0 tspc_div4

* Load sel with the injection stage select and its delayed copy
Csel sel 0 {1f*cscale}
Xsel_copy 0 vdd sel sel_copy INVx1_ASAP7_75t_R
Csel_copy sel_copy 0 {0.5f*cscale}

* Load the logic outputs
Cfb fb_clk 0 {5f*cscale}
Xst1 0 vdd div_state1 st1_load INVx1_ASAP7_75t_R
Xst0 0 vdd div_state0 st0_load INVx1_ASAP7_75t_R
Cst1 st1_load 0 {0.5f*cscale}
Cst0 st0_load 0 {0.5f*cscale}

* Measure the feedback clock and the power
.meas tran fb_t1 when v(fb_clk)={vdd/2} rise=3
.meas tran fb_t2 when v(fb_clk)={vdd/2} rise=5
.meas tran fb_freq param='2/(fb_t2-fb_t1)'
.meas tran fb_hi trig v(fb_clk) val={vdd/2} rise=3 targ v(fb_clk) val={vdd/2} fall=3
.meas tran fb_duty param='fb_hi*fb_freq'
.meas tran iblk avg i(Vblk) from={tstart+32*tring} to={tstart+80*tring}
.meas tran power param='-iblk*vdd'

* Measure the width of the second sel pulse
.meas tran sel_width trig v(sel) val={vdd/2} rise=2 targ v(sel) val={vdd/2} fall=2

* Start the counter from arbitrary node voltages
* The operating point has floating dynamic nodes, so the run starts with uic.
.param ic_x0=0.35 ic_x1=0.35 ic_s0=0.35 ic_s1=0.35 ic_f0x=0.35 ic_f0y=0.35 ic_f1x=0.35 ic_f1y=0.35
.ic v(xdut.x0)={ic_x0} v(xdut.x1)={ic_x1} v(xdut.s0)={ic_s0} v(xdut.s1)={ic_s1}
.ic v(xdut.f0x)={ic_f0x} v(xdut.f0y)={ic_f0y} v(xdut.f1x)={ic_f1x} v(xdut.f1y)={ic_f1y}

.options method=trap maxstep=1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata tspc_dev.dat v(ckp) v(i) v(q) v(inj_en) v(sel) v(fb_clk) v(div_state1) v(div_state0) v(xdut.win) v(xdut.c11) v(xdut.clk)
echo "tspc_dev done"
quit
.endc

.tran 0.5p {tstop} uic
.end
