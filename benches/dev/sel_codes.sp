Select code check

* set the corner here and vdd in the control block (ss_hot 7nm_SS.pm 125 C 0.665 V 1.15,
* ff_cold 7nm_FF.pm -40 C 0.735 V 0.85)
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1

.include ../../blocks/bias.sp
.include ../../blocks/ring.sp
.include ../../blocks/miller_div2.sp
.include ../../blocks/cml_div2.sp
.include ../../blocks/cml2cmos.sp
.include ../../blocks/tspc_div4.sp

* set the band and VCTRL near 6.4 GHz at the corner (ss_hot band 14 at 0.368 V, ff_cold band 3
* at 0.374 V)
.param band=9 vc=0.406
.param b3={floor(band/8)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
.option method=trap

Vdd vdd 0 {vdd}
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Xring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate vdd 0 ring
Xmiller ckp ckn m_p m_n vdd 0 miller_div2
Xcml m_p m_n ip in qp qn ibias_cml vdd 0 cml_div2
Xbuf ip in qp qn i ib q qb vdd 0 cml2cmos
Xtspc i q ckp sel_gate inj_en inj_en sel_code3 sel_code2 sel_code1 sel_code0 sel fb_clk div_state1 div_state0 vdd 0 tspc_div4

* load the wires and the IP's outputs
Cw_sel sel 0 {0.15f*cscale}
Cw_sel_gate sel_gate 0 {0.15f*cscale}
Cw_ckp ckp 0 {0.15f*cscale}
Cw_ckn ckn 0 {0.15f*cscale}
Cw_ref ref 0 {0.15f*cscale}
Cload_i i 0 2f
Cload_ib ib 0 2f
Cload_q q 0 2f
Cload_qb qb 0 2f
Cload_fb fb_clk 0 2f
Cload_ds1 div_state1 0 1f
Cload_ds0 div_state0 0 1f
Cload_inj inj_edge 0 1f
Cload_nat nat_edge 0 1f
Cload_selpd sel_pd 0 1f
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7

* drive the logic inputs through source resistance, reference low, injection on
Vctl vctl_src 0 {vc}
Rctl vctl_src vctrl 100
Vb3 b3_src 0 {b3*vdd}
Vb2 b2_src 0 {b2*vdd}
Vb1 b1_src 0 {b1*vdd}
Vb0 b0_src 0 {b0*vdd}
Rb3 b3_src band3 {1k*rscale}
Rb2 b2_src band2 {1k*rscale}
Rb1 b1_src band1 {1k*rscale}
Rb0 b0_src band0 {1k*rscale}
Vcode3 c3_src 0 0
Vcode2 c2_src 0 0
Vcode1 c1_src 0 0
Vcode0 c0_src 0 0
Rc3 c3_src sel_code3 {1k*rscale}
Rc2 c2_src sel_code2 {1k*rscale}
Rc1 c1_src sel_code1 {1k*rscale}
Rc0 c0_src sel_code0 {1k*rscale}
Cc3 sel_code3 0 1f
Cc2 sel_code2 0 1f
Cc1 sel_code1 0 1f
Cc0 sel_code0 0 1f
Vinj inj_src 0 {vdd}
Rinj inj_src inj_en {1k*rscale}
Cinj inj_en 0 1f
Vref ref_src 0 0
Rref ref_src ref 100

* start the supply at its level and the coupled divider nodes near their operating points
* qp starts below qn, as in the search bench's first start, from which the chain has divided
* by four before the first window at every corner.
.ic v(vdd)={vdd}
.ic v(xcml.ckbias)={0.6*vdd} v(xcml.ckpi)={0.6*vdd+0.015} v(xcml.ckni)={0.6*vdd-0.015}
.ic v(m_p)={0.65*vdd+0.015} v(m_n)={0.65*vdd-0.015} v(ip)={vdd-0.14} v(in)={vdd-0.16} v(qp)={vdd-0.16} v(qn)={vdd-0.14}
.ic v(xbuf.ai)={vdd/2+0.01} v(xbuf.aib)={vdd/2-0.01} v(xbuf.aq)={vdd/2+0.01} v(xbuf.aqb)={vdd/2-0.01}
.ic v(xbuf.bi)={vdd/2} v(xbuf.bib)={vdd/2} v(xbuf.bq)={vdd/2} v(xbuf.bqb)={vdd/2}

.control
* Each code runs from the same start, about 30 s each. The REF shift is reference_to_inject
* minus feedback_to_inject from the search bench at the corner (tt 32 ps, ss_hot 41.5 ps,
* ff_cold 25.4 ps).
* With the divider sampled where REF arrives in lock (index 4k + m), code c replaces the ring
* edge made by that REF when index = c + 1 at tt and ff_cold and index = c at ss_hot, so codes
* step one ring period each. REF lies 33 to 38 ps into its quadrant at tt, 60 to 62 ps at
* ff_cold and 2 to 5 ps before the next quadrant at ss_hot. A sample in quadrant 0 reads k one
* behind, because the state steps later in that quadrant.
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
let vdd = 0.7
let half = vdd / 2
let ref_shift = 32p
foreach code $codes
  let c = $code
  let v0 = vdd * (c - 2 * floor(c / 2))
  let v1 = vdd * (floor(c / 2) - 2 * floor(c / 4))
  let v2 = vdd * (floor(c / 4) - 2 * floor(c / 8))
  let v3 = vdd * floor(c / 8)
  alter Vcode0 dc = $&v0
  alter Vcode1 dc = $&v1
  alter Vcode2 dc = $&v2
  alter Vcode3 dc = $&v3
  tran 3.1p 4.6n 0 3.1p uic

  * find the first select pulse after the divider has settled and the edge it replaces
  let ts = -1
  let t0 = -1
  meas tran ts when v(xring.sel_ref)=$&half rise=1 td=2n
  if ts > 0
    meas tran t0 when v(xring.feedback)=$&half rise=1 td=$&ts
  end
  if t0 > 0
    * time two natural periods away from the stretched one
    let tp = t0 - 0.6n
    meas tran tp1 when v(xring.feedback)=$&half rise=1 td=$&tp
    meas tran tp3 when v(xring.feedback)=$&half rise=3 td=$&tp
    let period = (tp3 - tp1) / 2

    * sample the divider where REF sits in lock and find the quadrant edge before it
    let tref = t0 - ref_shift
    let twin = tref - period
    meas tran vi find v(i) at=$&tref
    meas tran vq find v(q) at=$&tref
    meas tran vs1 find v(div_state1) at=$&tref
    meas tran vs0 find v(div_state0) at=$&tref
    meas tran ti when v(i)=$&half cross=1 td=$&twin
    meas tran tq when v(q)=$&half cross=1 td=$&twin
    let edge = ti
    if tq > ti and tq < tref
      let edge = tq
    end
    if ti > tref
      let edge = tq
    end
    let bi = vi gt half
    let bq = vq gt half
    let bs1 = vs1 gt half
    let bs0 = vs0 gt half
    let k = bs1 * (3 - bs0) + (1 - bs1) * bs0
    let m = bi * bq + 2 * (1 - bi) * bq + 3 * (1 - bi) * (1 - bq)
    let index = 4 * k + m
    let offset = c - index + 16
    let offset = offset - 16 * floor(offset / 16)
    let edge_ns = t0 * 1e9
    let period_ps = period * 1e12
    let into_ps = (tref - edge) * 1e12
    echo "code $code replaced_edge_ns $&edge_ns period_ps $&period_ps index $&index offset $&offset ref_into_quadrant_ps $&into_ps"
  else
    echo "code $code no_window"
  end
  destroy all
end
echo deck_complete
.endc
.end
