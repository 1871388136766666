* Seiquad ring and dividers in the phase domain

.subckt ring_phase_model ref vctrl band3 band2 band1 band0 ibias_ring ibias_cml inj_en
+ inj_edge nat_edge sel_pd sel sel_gate ckp ckn m_p m_n ip in qp qn i ib q qb fb_clk
+ div_state1 div_state0 vdd vss cw=0.15f
+ vctrl_lock=0.35 period_slope=-35.9p fit_band=8 band_ratio=1.042
+ sel_open=27p sel_close=16p mux_open=-46p mux_close=21p pd_open=-53p pd_close=22p
* t0: the ring period at lock; stage: the injection stage's and the replica's delay, one of
* the six stage delays of a period; edge: the width of a turn inside, in periods (about 1.6 ps),
* and out_edge at the outputs (about 5 ps from 10 to 90%, before the output buffers);
* cph and gclear: an integrator and its clearing conductance (2 ps), and hold_on, how long an
* integrator keeps counting after the injection that ends its turn. Every turn is a smooth
* function of a count that rises linearly in time, so the simulator times each crossing by
* its truncation error control, whatever its step before the turn.
.param t0=156.25p stage={t0/6} edge=0.01 out_edge=0.015 cph=1p gclear=0.5 hold_on=200p
+ buffer_c=5f buffer_g=1.25m rx_c=10f
.func norm(x) {x/v(vdd,vss)}
.func level(x) {0.5*(1 + tanh(x/edge))}
.func box(x, a, b) {level(x - a) - level(x - b)}
.func out_box(x, a, b) {0.5*(tanh((x - a)/out_edge) - tanh((x - b)/out_edge))}
.func buf(x) {v(vss) + 0.5*v(vdd,vss)*(1 + tanh(30*(x - 0.5)))}

* input loads and bias terminations, as the transistor blocks load them
Cref ref vss {1f*cscale}
Rbias ibias_ring vss {15k*rscale}
Rbias_cml ibias_cml vss {15k*rscale}

* band code and speed in periods per period at lock
* The period falls linearly with VCTRL through t0 at vctrl_lock in band fit_band. The delay
* with which an integrator starts is the same at every injection, so it leaves the injected
* error alone.
Bcode code vss V = 8*u(norm(v(band3,vss)) - 0.5) + 4*u(norm(v(band2,vss)) - 0.5)
+ + 2*u(norm(v(band1,vss)) - 0.5) + u(norm(v(band0,vss)) - 0.5)
Bspeed speed vss V = t0/max(t0 + period_slope*(v(vctrl,vss) - vctrl_lock), 50p)
+ * exp((v(code,vss) - fit_band)*ln(band_ratio))

* Count ring periods on two integrators that take turns, 1 V a period. Each injected edge
* releases one from zero, and the window comes 16 periods on. The other keeps counting for
* hold_on after that edge, so that a natural edge after an early injected edge still comes
* where the ring's old wavefront puts it, and is then cleared for its next turn. Every window
* and edge below is a function of a count between about 15 and 17 periods, where only one
* integrator can be at a time, and is seen only while its integrator counts.
Ba vss pa I = cph/t0*v(speed,vss)*v(run_a) - gclear*v(clearing_a)*(1 - v(run_a))*v(pa,vss)
Ca pa vss {cph}
Ra pa vss 1e12
Bb vss pb I = cph/t0*v(speed,vss)*v(run_b) - gclear*v(clearing_b)*(1 - v(run_b))*v(pb,vss)
Cb pb vss {cph}
Rb pb vss 1e12

* Shift the ring after each injection by s(e), which the deck gives as .func injection_shift(e),
* both in seconds. Once the released integrator runs beside the old one, their counts differ by
* the old one's count at the release, which gives the injection error e = t_natural - t_injected.
* Its shift, in periods, is held on a capacitor for the whole turn, and every window and edge of
* the turn after the injected edge is taken at the count less that shift.
.func shift_periods(error) {injection_shift(error)*v(speed,vss)/t0}
Btrack_a track_a vss V = v(counting_a)*v(counting_b)*box(v(pa,vss), 0.3, 1)
Btrack_b track_b vss V = v(counting_a)*v(counting_b)*box(v(pb,vss), 0.3, 1)
Bshift_a vss shift_a I = gclear*v(track_a)*(shift_periods((16 - v(shifted_b,vss) + v(pa,vss))*t0/v(speed,vss)) - v(shift_a,vss))
Cshift_a shift_a vss {cph}
Rshift_a shift_a vss 1e12
Bshift_b vss shift_b I = gclear*v(track_b)*(shift_periods((16 - v(shifted_a,vss) + v(pb,vss))*t0/v(speed,vss)) - v(shift_b,vss))
Cshift_b shift_b vss {cph}
Rshift_b shift_b vss 1e12
Bshifted_a shifted_a vss V = v(pa,vss) - v(shift_a,vss)
Bshifted_b shifted_b vss V = v(pb,vss) - v(shift_b,vss)

* reference receiver, as the ring's stand-in has it (8 ps)
Brx vss rx I = buffer_g*(buf(norm(v(ref,vss))) - v(rx,vss))
Crx rx vss {rx_c*cscale}

* The mux passes the reference while its window is open and the feedback otherwise, and
* switches within about 2 ps of the reference's mid-rail. The feedback's edge is at 16
* periods; the mux window is fitted to the transistor's about it.
Bmuxlevel mux_level vss V = norm(v(inj_en,vss))*(v(counting_a)*box(v(shifted_a,vss), 16 + mux_open/t0, 16 + mux_close/t0)
+ + v(counting_b)*box(v(shifted_b,vss), 16 + mux_open/t0, 16 + mux_close/t0))
Bmux mux_out vss V = v(mux_level)*0.5*(1 + tanh((norm(v(rx,vss)) - 0.5)/0.02))
+ + (1 - v(mux_level))*(v(counting_a)*box(v(shifted_a,vss), 16, 16.5) + v(counting_b)*box(v(shifted_b,vss), 16, 16.5))

* Each rising edge out of the mux is the injected edge. It releases the waiting integrator
* through the mux's own analog level, so that the release is timed by the analog solution and
* not by the time point at which a bridge sees the edge; the logic then hands the count to that
* integrator (turn), and the one whose turn ends runs on for hold_on before it is cleared and
* waits again.
Amux [mux_out] [inject] phase_adc
.model phase_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-13 fall_delay=1e-13)
Aturn turn_b inject null null turn turn_b phase_turn
.model phase_turn d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 ic=1
+ rise_delay=1e-13 fall_delay=1e-13)
Along_a turn turn_a_late phase_hold
Along_b turn_b turn_b_late phase_hold
.model phase_hold d_buffer(rise_delay=1e-13 fall_delay={hold_on} input_load=1e-15)
Arun_a [turn turn_a_late] count_a phase_or
Arun_b [turn_b turn_b_late] count_b phase_or
.model phase_or d_or(rise_delay=1e-13 fall_delay=1e-13 input_load=1e-15)
* An integrator is cleared only from 5 ps after its count ends, when its windows are off.
Aclear_a count_a clear_a phase_clear
Aclear_b count_b clear_b phase_clear
.model phase_clear d_inverter(rise_delay=5e-12 fall_delay=1e-13 input_load=1e-15)
Acounts [count_a count_b clear_a clear_b] [counting_a counting_b clearing_a clearing_b] phase_dac
.model phase_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise=1e-12 t_fall=1e-12)
Brun_a run_a vss V = v(counting_a) + (1 - v(counting_a))*min(max(v(mux_out), 0), 1)
Brun_b run_b vss V = v(counting_b) + (1 - v(counting_b))*min(max(v(mux_out), 0), 1)

* outputs through buffers of 4 ps, which also let the simulator's truncation error control
* time each edge
* the injected edge, a stage after the release, and the natural edge, a stage after the
* feedback's, each high for half a period
Binj vss inj_edge I = buffer_g*(v(vss) + v(vdd,vss)*(v(counting_a)*out_box(v(pa,vss), stage/t0, 0.5 + stage/t0)
+ + v(counting_b)*out_box(v(pb,vss), stage/t0, 0.5 + stage/t0)) - v(inj_edge))
Bnat vss nat_edge I = buffer_g*(v(vss) + v(vdd,vss)*(v(counting_a)*out_box(v(shifted_a,vss), 16 + stage/t0, 16.5 + stage/t0)
+ + v(counting_b)*out_box(v(shifted_b,vss), 16 + stage/t0, 16.5 + stage/t0)) - v(nat_edge))
* SEL_PD about the natural edge, and SEL after the feedback's fall at 15.5 periods
Bselpd vss sel_pd I = buffer_g*(v(vss) + v(vdd,vss)*(v(counting_a)*out_box(v(shifted_a,vss), 16 + (stage + pd_open)/t0, 16 + (stage + pd_close)/t0)
+ + v(counting_b)*out_box(v(shifted_b,vss), 16 + (stage + pd_open)/t0, 16 + (stage + pd_close)/t0)) - v(sel_pd))
Bsel vss sel I = buffer_g*(v(vss) + v(vdd,vss)*(v(counting_a)*out_box(v(shifted_a,vss), 15.5 + sel_open/t0, 16 + sel_close/t0)
+ + v(counting_b)*out_box(v(shifted_b,vss), 15.5 + sel_open/t0, 16 + sel_close/t0)) - v(sel))
Bfb vss fb_clk I = buffer_g*(v(vss) + v(vdd,vss)*(v(counting_a)*out_box(v(pa,vss), 0.5, 8.5)
+ + v(counting_b)*out_box(v(pb,vss), 0.5, 8.5)) - v(fb_clk))
Cinj inj_edge vss {buffer_c*cscale}
Cnat nat_edge vss {buffer_c*cscale}
Cselpd sel_pd vss {buffer_c*cscale}
Csel sel vss {buffer_c*cscale}
Cfb fb_clk vss {buffer_c*cscale}

* the feedback node about the window, for the bench's window fit: its fall at 15.5 periods and
* its rise at 16
Bfeedback feedback vss V = v(vss) + v(vdd,vss)*(v(counting_a)*box(v(shifted_a,vss), 15, 15.5) + v(counting_b)*box(v(shifted_b,vss), 15, 15.5)
+ + v(counting_a)*box(v(shifted_a,vss), 16, 16.5) + v(counting_b)*box(v(shifted_b,vss), 16, 16.5))

* hold the ring-rate and divider outputs low
* The settling run needs only the windows. The stand-in carries nothing across an injection
* but its shift, and serves select code 0 alone.
Rckp ckp vss 10k
Rckn ckn vss 10k
Rgate sel_gate vss 10k
Rm_p m_p vss 10k
Rm_n m_n vss 10k
Rip ip vss 10k
Rin in vss 10k
Rqp qp vss 10k
Rqn qn vss 10k
Ri i vss 10k
Rib ib vss 10k
Rq q vss 10k
Rqb qb vss 10k
Rst1 div_state1 vss 10k
Rst0 div_state0 vss 10k
.ends ring_phase_model
