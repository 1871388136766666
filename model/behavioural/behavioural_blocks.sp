* Seiquad behavioural blocks

* Logic levels inside the stand-ins are fractions of the supply (0 to 1), so the
* bridges switch at mid-rail at every supply value.
.model seiquad_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model seiquad_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise=10e-12 t_fall=10e-12)
.model seiquad_one d_pullup(load=1e-15)


* bias
.subckt bias_model ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd vss cw=0.15f

* mirror outputs
Icp vdd ibias_cp 20u
Icml vdd ibias_cml 20u
Iring vdd ibias_ring 20u

* reference voltages
Bmid mid_drive vss V = 0.5*v(vdd,vss)
Bhi hi_drive vss V = (0.5/0.7)*v(vdd,vss)
Blo lo_drive vss V = (0.2/0.7)*v(vdd,vss)
Rmid mid_drive vmid {1k*rscale}
Rhi hi_drive vref_hi {1k*rscale}
Rlo lo_drive vref_lo {1k*rscale}
.ends bias_model


* inverting ring stage
.subckt seiquad_ring_stage in out speed vdd vss stage_c=10f stage_i=100u
.param sharp=30 slew=20 reset_g=5m out_g=2.5m
.func level(x) {0.5*(1 + tanh(sharp*(x/v(vdd,vss) - 0.5)))}

* Start a fresh ramp for each edge. A ramp charges while the input calls for its
* edge and is emptied at once otherwise, so that the delay does not depend on how
* long ago the stage last switched, as it would for a slow RC node.
Brise vss rise I = stage_i*v(speed,vss)*(1 - level(v(in,vss)))*tanh(slew*v(vdd,rise)/v(vdd,vss))
+ - reset_g*level(v(in,vss))*v(rise,vss)
Bfall vss fall I = stage_i*v(speed,vss)*level(v(in,vss))*tanh(slew*v(vdd,fall)/v(vdd,vss))
+ - reset_g*(1 - level(v(in,vss)))*v(fall,vss)
Crise rise vss {stage_c*cscale}
Cfall fall vss {stage_c*cscale}

* keep the nodes defined at DC, where both ramps can be off
Rrise rise vss 1e9
Rfall fall vss 1e9

* drive the output once a ramp passes mid-rail, hold it in between
Bout vss out I = out_g*v(speed,vss)*(level(v(rise,vss))*v(vdd,out) - level(v(fall,vss))*v(out,vss))
Cout out vss {stage_c*cscale}
Rout out vss 1e9
.ends seiquad_ring_stage


* ring, injection stage, replica and windows
.subckt ring_model ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate vdd vss cw=0.15f
+ mux_rise_delay=5e-12 mux_fall_delay=5e-12 pd_rise_delay=20e-12 pd_fall_delay=20e-12
.param sharp=30 stage_i=150.52u buffer_c=10f buffer_g=1.25m band_ratio=1.042
+ vctrl_lock=0.35 period_slope=-35.9p fit_band=8 speed_trim=1
.func norm(x) {x/v(vdd,vss)}
.func inv(x) {v(vss) + 0.5*v(vdd,vss)*(1 - tanh(sharp*(x - 0.5)))}
.func buf(x) {v(vss) + 0.5*v(vdd,vss)*(1 + tanh(sharp*(x - 0.5)))}

* input loads and bias termination
Cref ref vss {1f*cscale}
Csel sel vss {1f*cscale}
Rbias ibias_ring vss {15k*rscale}

* band code and speed
* The period falls linearly with VCTRL through 156.25 ps at vctrl_lock in band
* fit_band, and speed_trim scales the stage currents to land exactly there. The
* defaults are the tt fit of band 8.
Bcode code vss V = 8*u(norm(v(band3,vss)) - 0.5) + 4*u(norm(v(band2,vss)) - 0.5)
+ + 2*u(norm(v(band1,vss)) - 0.5) + u(norm(v(band0,vss)) - 0.5)
Bspeed speed vss V = speed_trim*156.25e-12/max(156.25e-12 + period_slope*(v(vctrl,vss) - vctrl_lock), 50e-12)
+ * exp((v(code,vss) - fit_band)*ln(band_ratio))

* reference receiver
Brx vss rx I = buffer_g*(buf(norm(v(ref,vss))) - v(rx))
Crx rx vss {buffer_c*cscale}

* Delay sel to the mux select and to SEL_PD by the delays fitted to the transistor ring.
* Digital delays place the window edges at exact times, whatever the time step.
Bsel sel_level vss V = norm(v(sel,vss))
Asel [sel_level] [sel_state] seiquad_adc
Amux_delay sel_state mux_state ring_mux_delay
Apd_delay sel_state pd_state ring_pd_delay
.model ring_mux_delay d_buffer(rise_delay={mux_rise_delay} fall_delay={mux_fall_delay} input_load=1e-15)
.model ring_pd_delay d_buffer(rise_delay={pd_rise_delay} fall_delay={pd_fall_delay} input_load=1e-15)
Awindows [mux_state pd_state] [mux_level pd_level] ring_select_dac
.model ring_select_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise=2e-12 t_fall=2e-12)

* Blend the two mux inputs by the mux select. The blend cannot glitch while the reference
* and the feedback agree, which is the only time the select pulse may move.
Bmux mux_in vss V = v(mux_level)*v(rx,vss) + (1 - v(mux_level))*v(s3,vss)

* injection stage and two inverters
Xs1 mux_in s1 speed vdd vss seiquad_ring_stage stage_i={stage_i}
Xs2 s1 s2 speed vdd vss seiquad_ring_stage stage_i={stage_i}
Xs3 s2 s3 speed vdd vss seiquad_ring_stage stage_i={stage_i}

* replica stage
Xrep s3 rep speed vdd vss seiquad_ring_stage stage_i={stage_i}

* output buffers
Binj vss inj_edge I = buffer_g*(inv(norm(v(s1,vss))) - v(inj_edge))
Bnat vss nat_edge I = buffer_g*(inv(norm(v(rep,vss))) - v(nat_edge))
Bselpd vss sel_pd I = buffer_g*(v(vss) + v(vdd,vss)*v(pd_level) - v(sel_pd))
Bckp vss ckp I = buffer_g*(buf(norm(v(s3,vss))) - v(ckp))
Bckn vss ckn I = buffer_g*(inv(norm(v(s3,vss))) - v(ckn))
Bgate vss sel_gate I = buffer_g*(inv(norm(v(s3,vss))) - v(sel_gate))
Cinj inj_edge vss {buffer_c*cscale}
Cnat nat_edge vss {buffer_c*cscale}
Cselpd sel_pd vss {buffer_c*cscale}
Cckp ckp vss {buffer_c*cscale}
Cckn ckn vss {buffer_c*cscale}
Cgate sel_gate vss {buffer_c*cscale}
.ends ring_model


* Miller divide-by-2
.subckt miller_div2_model inp inn outp outn vdd vss cw=0.15f wire=1

* differential input to a logic level
Bin clk_level vss V = 0.5*(1 + tanh(20*v(inp,inn)/v(vdd,vss)))
Aclk [clk_level] [clk] seiquad_adc

* toggle stage
Aff state clk null null out state miller_ff
.model miller_ff d_dff(clk_delay=10e-12 set_delay=5e-12 reset_delay=5e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)

* CML outputs, low level at 57% of the supply
Aout [out state] [out_level state_level] seiquad_dac
Boutp outp vss V = v(vdd,vss)*(1 - 0.43*(1 - v(out_level)))
Boutn outn vss V = v(vdd,vss)*(1 - 0.43*(1 - v(state_level)))
.ends miller_div2_model


* CML master-slave divide-by-2
.subckt cml_div2_model ckp ckn ip in qp qn ibias_cml vdd vss cw=0.15f

* bias termination
Rbias ibias_cml vss {15k*rscale}

* clock and its inverse as logic levels
Bclk clk_level vss V = 0.5*(1 + tanh(20*v(ckp,ckn)/v(vdd,vss)))
Bclkb clkb_level vss V = 1 - v(clk_level)
Aclk [clk_level clkb_level] [clk clkb] seiquad_adc

* I toggles on the rising clock, Q copies I on the falling clock
Ai qb clk null null i_state ib_state cml_ff
Aq i_state clkb null null q_state qb cml_ff
.model cml_ff d_dff(clk_delay=10e-12 set_delay=5e-12 reset_delay=5e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)

* CML outputs
Aout [i_state ib_state q_state qb] [i_level ib_level q_level qb_level] seiquad_dac
Bip ip vss V = v(vdd,vss)*(1 - 0.43*(1 - v(i_level)))
Bin in vss V = v(vdd,vss)*(1 - 0.43*(1 - v(ib_level)))
Bqp qp vss V = v(vdd,vss)*(1 - 0.43*(1 - v(q_level)))
Bqn qn vss V = v(vdd,vss)*(1 - 0.43*(1 - v(qb_level)))
.ends cml_div2_model


* CML-to-CMOS buffers
.subckt cml2cmos_model ip in qp qn i ib q qb vdd vss cw=0.15f
.param sharp=20 buffer_c=10f buffer_g=1.25m
.func rail(x) {v(vss) + 0.5*v(vdd,vss)*(1 + tanh(sharp*x/v(vdd,vss)))}

* four buffers
Bi vss i I = buffer_g*(rail(v(ip,in)) - v(i))
Bib vss ib I = buffer_g*(rail(v(in,ip)) - v(ib))
Bq vss q I = buffer_g*(rail(v(qp,qn)) - v(q))
Bqb vss qb I = buffer_g*(rail(v(qn,qp)) - v(qb))
Ci i vss {buffer_c*cscale}
Cib ib vss {buffer_c*cscale}
Cq q vss {buffer_c*cscale}
Cqb qb vss {buffer_c*cscale}
.ends cml2cmos_model


* TSPC divide-by-4, prescaler and select-pulse generator
.subckt tspc_div4_model i q ckp sel_gate inj_en sel_code3 sel_code2 sel_code1 sel_code0 sel fb_clk div_state1 div_state0
+ vdd vss cw=0.15f sel_rise_delay=15e-12 sel_fall_delay=15e-12

* inputs as logic levels
Bi i_level vss V = v(i,vss)/v(vdd,vss)
Bq q_level vss V = v(q,vss)/v(vdd,vss)
Bck ck_level vss V = v(ckp,vss)/v(vdd,vss)
Bgate gate_level vss V = v(sel_gate,vss)/v(vdd,vss)
Ben en_level vss V = v(inj_en,vss)/v(vdd,vss)
Bc3 c3_level vss V = v(sel_code3,vss)/v(vdd,vss)
Bc2 c2_level vss V = v(sel_code2,vss)/v(vdd,vss)
Bc1 c1_level vss V = v(sel_code1,vss)/v(vdd,vss)
Bc0 c0_level vss V = v(sel_code0,vss)/v(vdd,vss)
Ain [i_level q_level ck_level gate_level en_level c3_level c2_level c1_level c0_level]
+ [id qd ck gate en_in c3 c2 c1 c0] seiquad_adc
.model tspc_ff d_dff(clk_delay=10e-12 set_delay=5e-12 reset_delay=5e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model tspc_gate d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model tspc_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model tspc_not d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model tspc_xor d_xor(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model tspc_xnor d_xnor(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)

* retime the enable on I
Aen en_in id null null en enb tspc_ff

* divide ckp by four while injection is off
Ap0 p1b ck null null p0 p0b tspc_ff
Ap1 p0 ck null null p1 p1b tspc_ff

* clock the counter from I with injection on, from the prescaler with it off
Aon [en id] clock_on tspc_gate
Aoff [enb p1] clock_off tspc_gate
Aclock [clock_on clock_off] count_clock tspc_or

* Johnson counter, states 00 01 11 10
As0 s1b count_clock null null s0 s0b tspc_ff
As1 s0 count_clock null null s1 s1b tspc_ff

* hold the state where I falls, so it is steady through the I-high quadrants
Aib id idb tspc_not
Ah0 s0 idb null null h0 h0b tspc_ff
Ah1 s1 idb null null h1 h1b tspc_ff

* Match quadrant (i = not c1, q = c1 xor c0) and held state (c3, c3 xor c2) to the code
Acq [c1 c0] code_q tspc_xor
Ack [c3 c2] code_k tspc_xor
Ami [id c1] match_i tspc_xor
Amq [qd code_q] match_q tspc_xnor
Am1 [h1 c3] match_1 tspc_xnor
Am0 [h0 code_k] match_0 tspc_xnor
Awin [en match_i match_q match_1 match_0] window tspc_gate

* hold the window while the gate is high, then gate it with the ring
Agb gate gate_b tspc_not
Alatch window gate_b null null window_held window_held_b tspc_latch
.model tspc_latch d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
Asel [window_held gate] sel_state sel_and
.model sel_and d_and(rise_delay={sel_rise_delay} fall_delay={sel_fall_delay} input_load=1e-15)

* Switch SEL in 1 ps, so that the ring's select delays start where its ramp crosses mid-rail
* and not a time step later.
Asel_out [sel_state] [sel_level] tspc_sel_dac
.model tspc_sel_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise=1e-12 t_fall=1e-12)

* outputs
Aout [s1 s1 s0] [fb_level state1_level state0_level] seiquad_dac
Bsel sel vss V = v(vdd,vss)*v(sel_level)
Bfb fb_clk vss V = v(vdd,vss)*v(fb_level)
Bst1 div_state1 vss V = v(vdd,vss)*v(state1_level)
Bst0 div_state0 vss V = v(vdd,vss)*v(state0_level)
.ends tspc_div4_model


* tri-state PFD with window reset
.subckt pfd_model a b sel_pd up upb dn dnb wide vdd vss cw=0.15f

* inputs as logic levels
Ba a_level vss V = v(a,vss)/v(vdd,vss)
Bb b_level vss V = v(b,vss)/v(vdd,vss)
Bw w_level vss V = v(sel_pd,vss)/v(vdd,vss)
Bwb wb_level vss V = 1 - v(sel_pd,vss)/v(vdd,vss)
Ain [a_level b_level w_level wb_level] [ad bd window window_b] seiquad_adc
Aone one seiquad_one

* UP and DN flops, reset by both high after the reset delay or by the closed window
Aup one ad null reset up_state upb_state pfd_ff
Adn one bd null reset dn_state dnb_state pfd_ff
Aboth [up_state dn_state] both pfd_delay
Areset [both window_b] reset pfd_or
.model pfd_ff d_dff(clk_delay=2e-12 set_delay=2e-12 reset_delay=2e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model pfd_delay d_and(rise_delay=37e-12 fall_delay=1e-12 input_load=1e-15)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)

* Flag an edge gap over the 8 ps lock window
Aup_late up_state up_late pfd_wide_delay
Adn_late dn_state dn_late pfd_wide_delay
Aup_long [up_state up_late dnb_state] up_long pfd_and
Adn_long [dn_state dn_late upb_state] dn_long pfd_and
Along [up_long dn_long] long pfd_or
.model pfd_wide_delay d_buffer(rise_delay=8e-12 fall_delay=1e-12 input_load=1e-15)
.model pfd_and d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)

* Hold the flag from the window's end for one reference period. The seen flop
* clears 20 ps after the window closes so that the capture flop reads it first.
Awin_late window window_late pfd_clear_delay
Aseen one long null window_late_b seen seen_b pfd_ff
Awin_late_b window_late window_late_b pfd_not
Awide seen window_b null null wide_state wide_b pfd_ff
.model pfd_clear_delay d_buffer(rise_delay=20e-12 fall_delay=20e-12 input_load=1e-15)
.model pfd_not d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)

* outputs
Aout [up_state upb_state dn_state dnb_state wide_state] [up_level upb_level dn_level dnb_level wide_level] seiquad_dac
Bup up vss V = v(vdd,vss)*v(up_level)
Bupb upb vss V = v(vdd,vss)*v(upb_level)
Bdn dn vss V = v(vdd,vss)*v(dn_level)
Bdnb dnb vss V = v(vdd,vss)*v(dnb_level)
Bwide wide vss V = v(vdd,vss)*v(wide_level)
.ends pfd_model


* arbiter
.subckt arbiter_model a b sel_pd swap early vdd vss cw=0.15f

* inputs as logic levels
Ba a_level vss V = v(a,vss)/v(vdd,vss)
Bb b_level vss V = v(b,vss)/v(vdd,vss)
Bw w_level vss V = v(sel_pd,vss)/v(vdd,vss)
Bwb wb_level vss V = 1 - v(sel_pd,vss)/v(vdd,vss)
Bs swap_level vss V = v(swap,vss)/v(vdd,vss)
Ain [a_level b_level w_level wb_level swap_level] [ad bd window window_b swap_state] seiquad_adc
Aone one seiquad_one

* window the edges
Aa [ad window] a_win arb_and
Ab [bd window] b_win arb_and
.model arb_and d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)

* Record b, then let a read whether b came first
Abseen one b_win null window_b b_seen b_seen_b arb_ff
Aafirst b_seen_b a_win null null a_first a_first_b arb_ff
.model arb_ff d_dff(clk_delay=2e-12 set_delay=2e-12 reset_delay=2e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)

* capture at the window's end, first input chosen by swap
Aorder [a_first swap_state] first_won arb_xor
Acap first_won window_b null null early_state early_b arb_ff
.model arb_xor d_xor(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)

Aout [early_state] [early_level] seiquad_dac
Bearly early vss V = v(vdd,vss)*v(early_level)
.ends arbiter_model


* charge pump and loop capacitor
.subckt charge_pump_model up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 hold acq_up acq_dn pump_en vmid vref_hi vref_lo
+ ibias_cp vctrl vhi vlo vdd vss
+ cw=0.15f
.param icp=200u trim_lsb=1u hold_g=10m acq_i=1.5u
.func norm(x) {x/v(vdd,vss)}
.func bit(x) {u(x/v(vdd,vss) - 0.5)}

* bias termination
Rbias ibias_cp vss {15k*rscale}

* trim code, two's complement
Btrim code vss V = -64*bit(v(trim6,vss)) + 32*bit(v(trim5,vss)) + 16*bit(v(trim4,vss))
+ + 8*bit(v(trim3,vss)) + 4*bit(v(trim2,vss)) + 2*bit(v(trim1,vss)) + bit(v(trim0,vss))

* Add the trim current to UP for a positive code and to DN for a negative one, with pump_en
Bpump vss vctrl I = bit(v(pump_en,vss))*(icp*(norm(v(up,vss)) - norm(v(dn,vss)))
+ + trim_lsb*(max(v(code,vss), 0)*norm(v(up,vss)) + min(v(code,vss), 0)*norm(v(dn,vss))))
Cloop vctrl vss {2.5p*cscale}

* acquisition current, blocked by hold
Bacq vss vctrl I = acq_i*(norm(v(acq_up,vss)) - norm(v(acq_dn,vss)))*(1 - norm(v(hold,vss)))

* hold switch to vmid
Bhold vss vctrl I = hold_g*norm(v(hold,vss))*v(vmid,vctrl)

* VCTRL comparators
Bhi vhi vss V = 0.5*v(vdd,vss)*(1 + tanh(100*v(vctrl,vref_hi)))
Blo vlo vss V = 0.5*v(vdd,vss)*(1 + tanh(100*v(vref_lo,vctrl)))
.ends charge_pump_model
