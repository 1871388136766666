Select window with REF stopped high

* set the corner, the band, VCTRL and REF here (tt lock point band 1010 at 0.307 V, ss_hot
* lock point band 1110 at 0.363 V, ff_cold lock point band 0011 at 0.373 V, slowest band 0000
* at vref_lo, which is 0.175 V at tt, 0.19 V at ss_hot and 0.18375 V at ff_cold)
.lib corners.lib tt
.param band3=1 band2=0 band1=1 band0=0 vctl=0.30734 refhigh=1

.include ../../blocks/bias.sp
.include ../../blocks/ring.sp
.include ../../blocks/miller_div2.sp
.include ../../blocks/cml_div2.sp
.include ../../blocks/cml2cmos.sp
.include ../../blocks/tspc_div4.sp
.param cw=0.15f miller_wire=1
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

* load the wires between blocks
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

* load the detector inputs and divider outputs as in the IP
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

* drive VCTRL, the band, REF and the logic inputs through source resistance
Vctl vctl_src 0 dc {vctl}
Rctl vctl_src vctrl 100
Vband3 band3_src 0 dc {band3*vdd}
Rband3 band3_src band3 1k
Vband2 band2_src 0 dc {band2*vdd}
Rband2 band2_src band2 1k
Vband1 band1_src 0 dc {band1*vdd}
Rband1 band1_src band1 1k
Vband0 band0_src 0 dc {band0*vdd}
Rband0 band0_src band0 1k
Vref ref_src 0 dc {refhigh*vdd}
Rref ref_src ref 100
Vinj inj_src 0 dc {vdd}
Rinj inj_src inj_en 1k
Vcode3 code3_src 0 dc {vdd}
Rcode3 code3_src sel_code3 1k
Vcode2 code2_src 0 dc 0
Rcode2 code2_src sel_code2 1k
Vcode1 code1_src 0 dc 0
Rcode1 code1_src sel_code1 1k
Vcode0 code0_src 0 dc 0
Rcode0 code0_src sel_code0 1k

* start the supply, the ring and the coupled divider nodes at their levels
.ic v(vdd)={vdd}
.ic v(xring.ring2)=0 v(xring.feedback)={vdd} v(xring.unit1a)=0 v(xring.unit1b)={vdd} v(xring.unit2a)=0 v(xring.unit2b)={vdd}
.ic v(xring.unit3a)=0 v(xring.unit3b)={vdd} v(xring.unit4a)=0 v(xring.unit4b)={vdd} v(xring.unit5a)=0 v(xring.unit5b)={vdd}
.ic v(xring.unit6a)=0 v(xring.unit6b)={vdd} v(xring.unit7a)=0 v(xring.unit7b)={vdd} v(xring.unit8a)=0 v(xring.unit8b)={vdd}
.ic v(xring.unit9a)=0 v(xring.unit9b)={vdd} v(xring.unit10a)=0 v(xring.unit10b)={vdd} v(xring.unit11a)=0 v(xring.unit11b)={vdd}
.ic v(xring.unit12a)=0 v(xring.unit12b)={vdd} v(xring.unit13a)=0 v(xring.unit13b)={vdd} v(xring.unit14a)=0 v(xring.unit14b)={vdd}
.ic v(xring.unit15a)=0 v(xring.unit15b)={vdd}
.ic v(xcml.ckbias)={0.6*vdd} v(xcml.ckpi)={0.6*vdd+0.015} v(xcml.ckni)={0.6*vdd-0.015}
.ic v(m_p)={0.65*vdd+0.015} v(m_n)={0.65*vdd-0.015} v(ip)={vdd-0.14} v(in)={vdd-0.16}
.ic v(qp)={vdd-0.14} v(qn)={vdd-0.16}
.ic v(xbuf.ai)={vdd/2+0.01} v(xbuf.aib)={vdd/2-0.01} v(xbuf.aq)={vdd/2+0.01} v(xbuf.aqb)={vdd/2-0.01}
.ic v(xbuf.bi)={vdd/2} v(xbuf.bib)={vdd/2} v(xbuf.bq)={vdd/2} v(xbuf.bqb)={vdd/2}

.control
option numdgt=12
option klu
tran 10p 9n 0 3p uic
let half = v(vdd)[0] / 2

* time the select pulses from 1 ns, when the chain has settled
let k = 1
while k le 3
  let width = -1
  let start = -1
  meas tran start when v(sel)=$&half rise=$&k td=1n
  meas tran width trig v(sel) val=$&half rise=$&k td=1n targ v(sel) val=$&half fall=$&k td=1n
  let width_ps = width * 1e12
  let start_ns = start * 1e9
  echo "select pulse $&k at $&start_ns ns, $&width_ps ps wide"
  let k = k + 1
end

* count fb_clk edges from 1 ns
let fb_count = 0
let n = 1
while n le 20
  let at = -1
  meas tran at when v(fb_clk)=$&half rise=$&n td=1n
  if at gt 0
    let fb_count = n
  end
  let n = n + 1
end
echo "fb_clk rises after 1 ns: $&fb_count"
wrdata ref_stall.txt v(sel) v(fb_clk) v(xtspc.wd_b) v(xtspc.wd_clear) v(sel_gate) v(ref)
echo deck_complete
.endc
.end
