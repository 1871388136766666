Seiquad behavioural MDLL loop
.param vdd=0.7 rscale=1 cscale=1 miller_wire=1
.temp 25
.option method=trap
.param ref_delay=50n vctrl_start=0.3158
.include ../../model/behavioural/behavioural_blocks.sp

* Connect the stand-ins as the top level does. Drop the _model suffix on one
* instance to put a transistor block in its place.
.subckt mdll_top_model ref band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ hold inj_en swap i ib q qb fb_clk div_state1 div_state0 early wide vhi vlo vdd vss
+ cw=0.15f miller_wire=1

* bias
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd vss bias_model cw={cw}

* ring, injection stage, replica and windows
Xring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd
+ vdd vss ring_model cw={cw}

* divider chain
Xmiller ckp ckn m_p m_n vdd vss miller_div2_model cw={cw} wire={miller_wire}
Xcml m_p m_n ip in qp qn ibias_cml vdd vss cml_div2_model cw={cw}
Xbuf ip in qp qn i ib q qb vdd vss cml2cmos_model cw={cw}
Xtspc i q ckp inj_en sel fb_clk div_state1 div_state0 vdd vss tspc_div4_model cw={cw}

* detectors
Xpfd inj_edge nat_edge sel_pd up upb dn dnb wide vdd vss pfd_model cw={cw}
Xarb inj_edge nat_edge sel_pd swap early vdd vss arbiter_model cw={cw}

* pump and loop capacitor
Xcp up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 hold vss vss vdd vmid vref_hi vref_lo
+ ibias_cp vctrl vhi vlo vdd vss charge_pump_model cw={cw}

* wires between blocks
Cw_ibias_cp ibias_cp vss {cw*cscale}
Cw_ibias_cml ibias_cml vss {cw*cscale}
Cw_ibias_ring ibias_ring vss {cw*cscale}
Cw_vmid vmid vss {cw*cscale}
Cw_vref_hi vref_hi vss {cw*cscale}
Cw_vref_lo vref_lo vss {cw*cscale}
Cw_sel sel vss {cw*cscale}
Cw_vctrl vctrl vss {cw*cscale}
Cw_ckp ckp vss {cw*cscale}
Cw_ckn ckn vss {cw*cscale}
Cw_inj_edge inj_edge vss {cw*cscale}
Cw_nat_edge nat_edge vss {cw*cscale}
Cw_sel_pd sel_pd vss {cw*cscale}
Cw_m_p m_p vss {cw*miller_wire*cscale}
Cw_m_n m_n vss {cw*miller_wire*cscale}
Cw_ip ip vss {cw*cscale}
Cw_in in vss {cw*cscale}
Cw_qp qp vss {cw*cscale}
Cw_qn qn vss {cw*cscale}
Cw_up up vss {cw*cscale}
Cw_upb upb vss {cw*cscale}
Cw_dn dn vss {cw*cscale}
Cw_dnb dnb vss {cw*cscale}
.ends mdll_top_model

Xtop ref band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ hold inj_en swap i ib q qb fb_clk div_state1 div_state0 early wide vhi vlo vdd 0
+ mdll_top_model miller_wire={miller_wire}

* supply
Vdd vdd 0 {vdd}

* Hold the reference low until its first rising edge at ref_delay
Vref ref_source 0 PULSE(0 {vdd} {ref_delay} 20p 20p {1.25n-20p} 2.5n)
Rref ref_source ref {1k*rscale}

* band 8, trim 0, loop closed, injection on, no swap
Vhigh high 0 {vdd}
Vlow low 0 0
Rb3 high band3 {1k*rscale}
Rb2 low band2 {1k*rscale}
Rb1 low band1 {1k*rscale}
Rb0 low band0 {1k*rscale}
Rt6 low trim6 {1k*rscale}
Rt5 low trim5 {1k*rscale}
Rt4 low trim4 {1k*rscale}
Rt3 low trim3 {1k*rscale}
Rt2 low trim2 {1k*rscale}
Rt1 low trim1 {1k*rscale}
Rt0 low trim0 {1k*rscale}
Rhold low hold {1k*rscale}
Rinj high inj_en {1k*rscale}
Rswap low swap {1k*rscale}

* output loads
Ci i 0 {1f*cscale}
Cib ib 0 {1f*cscale}
Cq q 0 {1f*cscale}
Cqb qb 0 {1f*cscale}
Cfb fb_clk 0 {1f*cscale}
Cst1 div_state1 0 {1f*cscale}
Cst0 div_state0 0 {1f*cscale}
Cearly early 0 {1f*cscale}
Cwide wide 0 {1f*cscale}
Cvhi vhi 0 {1f*cscale}
Cvlo vlo 0 {1f*cscale}

* Preset VCTRL for a 20 ps injected error and start the ring from a fixed state
.ic v(xtop.vctrl)={vctrl_start} v(xtop.xring.s1)=0.7 v(xtop.xring.s2)=0 v(xtop.xring.s3)=0.35

.control
set wr_singlescale
set wr_vecnames
let mid = 0.35
let target_error = 20e-12
let cycles = 40

* pump, loop capacitor and the ring stand-in's gain at 0.35 V, band 8
let icp_design = 200e-6
let c_design = 1e-12
let dtdv_design = 35.9e-12

* Run free to find the first select window and its natural edge
echo "step 1: free run to the first select window"
tran 0.5p 6n 0 0.5p
let sel_rise = 0
let sel_fall = 0
let window_open = 0
let nat_first = 0
meas tran sel_rise when v(xtop.sel)=$&mid rise=1
meas tran sel_fall when v(xtop.sel)=$&mid fall=1
meas tran window_open when v(xtop.sel_pd)=$&mid rise=1
meas tran nat_first when v(xtop.nat_edge)=$&mid rise=1 from=$&window_open
if sel_rise = 0 or sel_fall <= sel_rise or window_open = 0 or nat_first <= window_open
  echo "error: no select window in the free run"
  quit 1
end
echo "first sel window $&sel_rise to $&sel_fall, natural edge at $&nat_first"

* Place the reference's 50% point target_error before the window centre. The
* source's 50% point lies 10 ps after its delay.
let delay_guess = (sel_rise + sel_fall)/2 - target_error - 10p
let stop_short = nat_first + 0.5n
set delay_guess = "$&delay_guess"
set window_open = "$&window_open"
echo "step 2: reference delay $delay_guess from the window centre"
alterparam ref_delay = $delay_guess
reset
tran 0.5p $&stop_short 0 0.5p
let inj_first = 0
let nat_check = 0
meas tran inj_first when v(xtop.inj_edge)=$&mid rise=1 from=$window_open
meas tran nat_check when v(xtop.nat_edge)=$&mid rise=1 from=$window_open
if inj_first = 0 or nat_check = 0
  echo "error: no injected edge in the first window"
  quit 1
end
let first_error = nat_check - inj_first
echo "first injected error $&first_error s"

* Move the reference by the remaining offset, which the ring before injection
* does not see
let ref_start = $delay_guess + first_error - target_error
set ref_start = "$&ref_start"
echo "step 3: reference delay $ref_start, full run"
alterparam ref_delay = $ref_start
reset
tran 0.5p 102n 0 0.5p
rusage time

* Measure the injected error in every select window
echo "cycle error_ps vctrl_v wide_v early_v"
let error = vector(cycles)
let last_close = 0
let k = 1
while k <= cycles
  let open = 0
  let close = 0
  let t_inj = 0
  let t_nat = 0
  let v_at = 0
  let wide_at = -1
  let early_at = -1
  meas tran open when v(xtop.sel_pd)=$&mid rise=$&k
  meas tran close when v(xtop.sel_pd)=$&mid fall=$&k
  meas tran t_inj when v(xtop.inj_edge)=$&mid rise=1 from=$&open
  meas tran t_nat when v(xtop.nat_edge)=$&mid rise=1 from=$&open
  meas tran v_at find v(xtop.vctrl) at=$&open
  let after = close + 100p
  meas tran wide_at find v(wide) at=$&after
  meas tran early_at find v(early) at=$&after
  if open <= last_close or close <= open
    echo "error: window $&k not found"
    quit 1
  end
  if t_inj <= open or t_inj >= close or t_nat <= open or t_nat >= close
    echo "error: an edge fell outside window $&k"
    quit 1
  end
  let last_close = close
  let e_now = (t_nat - t_inj)*1e12
  let error[k-1] = e_now
  echo "$&k $&e_now $&v_at $&wide_at $&early_at"
  let k = k + 1
end

* Fit the decay of cycles 2 to 16. The first error is set by where the bench
* placed the reference, the later ones by VCTRL.
let fit_cycle = vector(15)
let fit_log = ln(abs(error[1,15]))
let slope = mean((fit_cycle - mean(fit_cycle))*(fit_log - mean(fit_log)))/mean((fit_cycle - mean(fit_cycle))^2)
let gain = 1 - exp(slope)
let gain_design = 16*icp_design*dtdv_design/c_design
let tail_max = 0
let k = cycles - 10
while k < cycles
  if abs(error[k]) > tail_max
    let tail_max = abs(error[k])
  end
  let k = k + 1
end
echo "loop_gain_design = $&gain_design"
echo "loop_gain = $&gain"
echo "tail_max_ps = $&tail_max"
if tail_max < 5
  echo "lock: held for the last 10 cycles"
else
  echo "lock: LOST, tail error over 5 ps"
end

wrdata behavioural_loop.txt time v(xtop.inj_edge) v(xtop.nat_edge) v(xtop.sel_pd) v(xtop.sel) v(ref) v(xtop.ckp) v(xtop.vctrl) v(xtop.up) v(xtop.dn)
echo "deck_complete"
.endc
.end
