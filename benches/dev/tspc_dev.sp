TSPC divider and select development bench

* set the corner here and the supply in the control block (ss_hot 7nm_SS.pm 125 C 0.665 V 1.15,
* ff_cold 7nm_FF.pm -40 C 0.735 V 0.85)
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1

* set the ring rate, the delay from ckp to i and the phase of sel_gate
.param fring=6.4g tring={1/fring} tdiv=80p tgate={tdiv+45p+tring/2} tedge=15p
.param tstart=100p code=0
.param c3={floor(code/8)} c2={floor(code/4)-2*floor(code/8)}
.param c1={floor(code/2)-2*floor(code/4)} c0={code-2*floor(code/2)}

.include ../../blocks/tspc_div4.sp

* supply the block apart from the bench
Vsup vdd 0 {vdd}
Vblk vblk 0 {vdd}

* drive ckp, i, q and sel_gate with the ring's edges
* q lags i by one ring period, a quarter of the i period.
Vck ckp_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tring/2-tedge} {tring})
Vi i_src 0 pulse(0 {vdd} {tstart+tdiv} {tedge} {tedge} {2*tring-tedge} {4*tring})
Vq q_src 0 pulse(0 {vdd} {tstart+tdiv+tring} {tedge} {tedge} {2*tring-tedge} {4*tring})
Vg gate_src 0 pulse(0 {vdd} {tstart+tgate} {tedge} {tedge} {tring/2-tedge} {tring})
Rck ckp_src ckp {200*rscale}
Ri i_src i {200*rscale}
Rq q_src q {200*rscale}
Rg gate_src sel_gate {200*rscale}

* search for 64 ring periods, lock for 64, search again
.param ton={tstart+64*tring} toff={tstart+128*tring}
Ven en_src 0 pwl(0 0 {ton} 0 {ton+20p} {vdd} {toff} {vdd} {toff+20p} 0)
Ren en_src inj_en {1k*rscale}
Cen inj_en 0 1f
V3 c3_src 0 {c3*vdd}
V2 c2_src 0 {c2*vdd}
V1 c1_src 0 {c1*vdd}
V0 c0_src 0 {c0*vdd}
R3 c3_src sel_code3 {1k*rscale}
R2 c2_src sel_code2 {1k*rscale}
R1 c1_src sel_code1 {1k*rscale}
R0 c0_src sel_code0 {1k*rscale}
Cc3 sel_code3 0 1f
Cc2 sel_code2 0 1f
Cc1 sel_code1 0 1f
Cc0 sel_code0 0 1f

Xdut i q ckp sel_gate inj_en inj_en sel_code3 sel_code2 sel_code1 sel_code0 sel fb_clk div_state1 div_state0 vblk 0 tspc_div4

* load sel with the ring's select receiver
Nselp sel_b sel vdd vdd pmos_slvt l=20n nfin=64 asej=9.331e-14 adej=9.331e-14 psej=3.6e-6 pdej=3.6e-6
Nseln sel_b sel 0 0 nmos_slvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.35e-6 pdej=1.35e-6
Csel_b sel_b 0 2f

* load the logic outputs
Cfb fb_clk 0 {2f*cscale}
Cst1 div_state1 0 {1f*cscale}
Cst0 div_state0 0 {1f*cscale}

.ic v(vdd)={vdd} v(vblk)={vdd}
.options method=trap
.control
* set the supply and the ring period as above
let supply = 0.7
let tring = 156.25p
let half = supply / 2
let t_search = 0.1n + 8 * tring
let t_lock = 0.1n + 72 * tring
let t_again = 0.1n + 136 * tring
let t_stop = 0.2n + 192 * tring

* The stack nodes ring under trap with steps much over 5 ps, so the step stays at 3 ps.
tran 3p $&t_stop 0 3p uic

* time fb_clk in each mode over two of its periods
meas tran fb_search trig v(fb_clk) val=$&half rise=1 td=$&t_search targ v(fb_clk) val=$&half rise=3 td=$&t_search
meas tran fb_lock trig v(fb_clk) val=$&half rise=1 td=$&t_lock targ v(fb_clk) val=$&half rise=3 td=$&t_lock
meas tran fb_again trig v(fb_clk) val=$&half rise=1 td=$&t_again targ v(fb_clk) val=$&half rise=3 td=$&t_again
let ratio_search = fb_search / 2 / tring
let ratio_lock = fb_lock / 2 / tring
let ratio_again = fb_again / 2 / tring
echo "ckp cycles an fb_clk period: search $&ratio_search, lock $&ratio_lock, search again $&ratio_again"

* time the select pulses in lock
meas tran sel_first when v(sel)=$&half rise=1 td=$&t_lock
meas tran sel_next when v(sel)=$&half rise=2 td=$&t_lock
meas tran sel_width trig v(sel) val=$&half rise=1 td=$&t_lock targ v(sel) val=$&half fall=1 td=$&t_lock
let sel_repeat = (sel_next - sel_first) / tring
let width_ps = sel_width * 1e12
echo "select pulse every $&sel_repeat ckp cycles, $&width_ps ps wide"

* check that a normal window leaves the select watchdog far from its trip
let t_lock_end = t_again - 8 * tring
meas tran wd_low min v(xdut.wd_b) from=$&t_lock to=$&t_lock_end
meas tran clear_high max v(xdut.wd_clear) from=$&t_lock to=$&t_lock_end
echo "select watchdog in lock: wd_b down to $&wd_low V, wd_clear up to $&clear_high V"

* average the block's supply current in each mode
let p_from = t_search + 8 * tring
let p_to = t_lock - 8 * tring
let l_from = t_lock + 8 * tring
meas tran i_search avg i(Vblk) from=$&p_from to=$&p_to
meas tran i_lock avg i(Vblk) from=$&l_from to=$&t_lock_end
let p_search = -i_search * supply * 1e6
let p_lock = -i_lock * supply * 1e6
echo "power: search $&p_search uW, lock $&p_lock uW"
echo deck_complete
.endc
.end
