Divider state pin delays

* set the corner here
.lib corners.lib ss_hot
.param fring=6.4g tring={1/fring} tedge=20p tstart=100p
.param cw=0.15f

.include ../../blocks/tspc_div4.sp

Vsup vdd 0 {vdd}

* drive i and q a quarter of their period apart, and ckp and sel_gate at the ring rate
Vck ckp_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tring/2-tedge} {tring})
Vi i_src 0 pulse(0 {vdd} {tstart+80p} {tedge} {tedge} {2*tring-tedge} {4*tring})
Vq q_src 0 pulse(0 {vdd} {tstart+80p+tring} {tedge} {tedge} {2*tring-tedge} {4*tring})
Vg gate_src 0 pulse(0 {vdd} {tstart+125p+tring/2} {tedge} {tedge} {tring/2-tedge} {tring})
Rck ckp_src ckp {200*rscale}
Ri i_src i {200*rscale}
Rq q_src q {200*rscale}
Rg gate_src sel_gate {200*rscale}

* injection on with select code 0
Ven en_src 0 {vdd}
Ren en_src inj_en {1k*rscale}
Vc3 sel_code3 0 0
Vc2 sel_code2 0 0
Vc1 sel_code1 0 0
Vc0 sel_code0 0 0

Xdut i q ckp sel_gate inj_en inj_en sel_code3 sel_code2 sel_code1 sel_code0 sel fb_clk div_state1 div_state0 vdd 0 tspc_div4

* load the outputs as in the IP
Cload_fb fb_clk 0 2f
Cload_ds1 div_state1 0 1f
Cload_ds0 div_state0 0 1f
Cload_sel sel 0 1f

.ic v(xdut.x0)=0 v(xdut.x1)=0
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2p 8n 0 2p uic
let reached = time[length(time) - 1]
echo "tspc_end = $&reached"
wrdata tspc_state.txt v(i) v(div_state1) v(div_state0) v(fb_clk) v(sel) v(xdut.s1) v(xdut.s0) v(xdut.hold) v(xdut.sd1) v(xdut.sd0)
echo deck_complete
.endc
.end
