Ring and divider chain with the select path probed

* set the corner, lock band and VCTRL here (model bench lock points: ss_hot band 13 at
* 0.39985 V), and inj_en low to run the ring free with the same loads
.lib corners.lib ss_hot
.param vctrl_set=0.39985 b3=1 b2=1 b1=0 b0=1 inj=1
.param cw=0.15f miller_wire=1

.include ../../blocks/bias.sp
.include ../../blocks/ring.sp
.include ../../blocks/miller_div2.sp
.include ../../blocks/cml_div2.sp
.include ../../blocks/cml2cmos.sp
.include ../../blocks/tspc_div4.sp
.option method=trap

Vdd vdd 0 {vdd}

* bias, ring and divider chain
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Xring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate vdd 0 ring
Xmiller ckp ckn m_p m_n vdd 0 miller_div2 wire={miller_wire}
Xcml m_p m_n ip in qp qn ibias_cml vdd 0 cml_div2
Xbuf ip in qp qn i ib q qb vdd 0 cml2cmos
Xtspc i q ckp sel_gate inj_en inj_en sel_code3 sel_code2 sel_code1 sel_code0 sel fb_clk div_state1 div_state0 vdd 0 tspc_div4
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07

* wires between blocks
Cw_ckp ckp 0 {cw*cscale}
Cw_ckn ckn 0 {cw*cscale}
Cw_m_p m_p 0 {cw*miller_wire*cscale}
Cw_m_n m_n 0 {cw*miller_wire*cscale}
Cw_ip ip 0 {cw*cscale}
Cw_in in 0 {cw*cscale}
Cw_qp qp 0 {cw*cscale}
Cw_qn qn 0 {cw*cscale}
Cw_sel sel 0 {cw*cscale}
Cw_sel_gate sel_gate 0 {cw*cscale}
Cw_inj_edge inj_edge 0 {cw*cscale}
Cw_nat_edge nat_edge 0 {cw*cscale}
Cw_sel_pd sel_pd 0 {cw*cscale}
Cw_vctrl vctrl 0 {cw*cscale}

* detector inputs and divider outputs loaded as in the IP
Cload_inj inj_edge 0 1f
Cload_nat nat_edge 0 1f
Cload_selpd sel_pd 0 1f
Cload_i i 0 2f
Cload_ib ib 0 2f
Cload_q q 0 2f
Cload_qb qb 0 2f
Cload_fb fb_clk 0 2f
Cload_ds1 div_state1 0 1f
Cload_ds0 div_state0 0 1f

* control voltage, band, reference and logic inputs
Vctl vctl_src 0 dc {vctrl_set}
Rctl vctl_src vctrl 100
Vband3 band3_src 0 dc {b3*vdd}
Rband3 band3_src band3 1k
Vband2 band2_src 0 dc {b2*vdd}
Rband2 band2_src band2 1k
Vband1 band1_src 0 dc {b1*vdd}
Rband1 band1_src band1 1k
Vband0 band0_src 0 dc {b0*vdd}
Rband0 band0_src band0 1k
Vref ref_src 0 dc 0
Rref ref_src ref 100
Vinj inj_src 0 dc {inj*vdd}
Rinj inj_src inj_en 1k
Vcode3 code3_src 0 dc 0
Rcode3 code3_src sel_code3 1k
Vcode2 code2_src 0 dc 0
Rcode2 code2_src sel_code2 1k
Vcode1 code1_src 0 dc 0
Rcode1 code1_src sel_code1 1k
Vcode0 code0_src 0 dc 0
Rcode0 code0_src sel_code0 1k

* start the ring and the coupled divider nodes at their levels
.ic v(vdd)={vdd}
.ic v(xring.inject)=0 v(xring.ring2)=0 v(xring.feedback)={vdd}
.ic v(xcml.ckbias)={0.6*vdd} v(xcml.ckpi)={0.6*vdd+0.015} v(xcml.ckni)={0.6*vdd-0.015}
.ic v(m_p)={0.65*vdd+0.015} v(m_n)={0.65*vdd-0.015} v(ip)={vdd-0.14} v(in)={vdd-0.16}
.ic v(qp)={vdd-0.14} v(qn)={vdd-0.16}
.ic v(xbuf.ai)={vdd/2+0.01} v(xbuf.aib)={vdd/2-0.01} v(xbuf.aq)={vdd/2+0.01} v(xbuf.aqb)={vdd/2-0.01}
.ic v(xbuf.bi)={vdd/2} v(xbuf.bib)={vdd/2} v(xbuf.bq)={vdd/2} v(xbuf.bqb)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
option klu
tran 10p 4n 0 3p uic
let reached = time[length(time) - 1]
echo "chain_end = $&reached"
wrdata chain_select.txt v(sel) v(inj_edge) v(nat_edge) v(i) v(q) v(div_state1) v(div_state0) v(sel_gate) v(ckp) v(xring.inject) v(xring.feedback) v(xtspc.nwin) v(xtspc.win_held) v(xtspc.state_ok) v(xtspc.m_i) v(xtspc.m_q) v(xtspc.hold) v(xtspc.sd1) v(xtspc.sd0) v(xtspc.i4) v(xtspc.q4)
echo deck_complete
.endc
.end
