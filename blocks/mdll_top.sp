* Seiquad MDLL top level
.subckt mdll_top ref band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ hold acq_up acq_dn pump_en inj_en count_i swap sel_code3 sel_code2 sel_code1 sel_code0
+ i ib q qb fb_clk div_state1 div_state0 early wide vhi vlo vdd vss
+ cw=0.15f miller_wire=1

* bias
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd vss bias cw={cw}

* ring, injection stage, replica and windows
Xring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd
+ sel_gate vdd vss ring cw={cw}

* divider chain
Xmiller ckp ckn m_p m_n vdd vss miller_div2 cw={cw} wire={miller_wire}
Xcml m_p m_n ip in qp qn ibias_cml vdd vss cml_div2 cw={cw}
Xbuf ip in qp qn i ib q qb vdd vss cml2cmos cw={cw}
Xtspc i q ckp sel_gate inj_en count_i sel_code3 sel_code2 sel_code1 sel_code0 sel fb_clk div_state1 div_state0
+ vdd vss tspc_div4 cw={cw}

* detectors
Xpfd inj_edge nat_edge sel_pd up upb dn dnb wide vdd vss pfd cw={cw}
Xarb inj_edge nat_edge sel_pd swap early vdd vss arbiter cw={cw}

* pump and loop capacitor
Xcp up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 hold acq_up acq_dn pump_en vmid vref_hi vref_lo
+ ibias_cp vctrl vhi vlo vdd vss charge_pump cw={cw}

* wires between blocks
Cw_ibias_cp ibias_cp vss {cw*cscale}
Cw_ibias_cml ibias_cml vss {cw*cscale}
Cw_ibias_ring ibias_ring vss {cw*cscale}
Cw_vmid vmid vss {cw*cscale}
Cw_vref_hi vref_hi vss {cw*cscale}
Cw_vref_lo vref_lo vss {cw*cscale}
Cw_sel sel vss {cw*cscale}
Cw_sel_gate sel_gate vss {cw*cscale}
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
.ends mdll_top
