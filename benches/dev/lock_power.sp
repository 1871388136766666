Ring and select generator power

* set the corner here and the supply in the control block (ss_hot 7nm_SS.pm 125 C 0.665 V 1.15,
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

* set the band and VCTRL near 6.4 GHz at the corner
.param band=9 vc=0.406 inj=1 ref_on=0 tref=1n
.param b3={floor(band/8)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
.option method=trap

Vdd vdd 0 {vdd}
Vring vdd_ring 0 {vdd}
Vtspc vdd_tspc 0 {vdd}
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Xring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate vdd_ring 0 ring
Xmiller ckp ckn m_p m_n vdd 0 miller_div2
Xcml m_p m_n ip in qp qn ibias_cml vdd 0 cml_div2
Xbuf ip in qp qn i ib q qb vdd 0 cml2cmos
Xtspc i q ckp sel_gate inj_en inj_en sel_code3 sel_code2 sel_code1 sel_code0 sel fb_clk div_state1 div_state0 vdd_tspc 0 tspc_div4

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

* drive the logic inputs through source resistance, code 0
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
Vinj inj_src 0 {vdd*inj}
Rinj inj_src inj_en {1k*rscale}
Cinj inj_en 0 1f
Vref ref_src 0 pulse(0 {vdd*ref_on} {tref} 20p 20p 1.23n 2.5n)
Rref ref_src ref 100

* start the supply at its level and the coupled divider nodes near their operating points
* qp starts below qn, as in the search bench's first start, from which the chain has divided
* by four before the first window at every corner.
.ic v(vdd)={vdd} v(vdd_ring)={vdd} v(vdd_tspc)={vdd}
.ic v(xcml.ckbias)={0.6*vdd} v(xcml.ckpi)={0.6*vdd+0.015} v(xcml.ckni)={0.6*vdd-0.015}
.ic v(m_p)={0.65*vdd+0.015} v(m_n)={0.65*vdd-0.015} v(ip)={vdd-0.14} v(in)={vdd-0.16} v(qp)={vdd-0.16} v(qn)={vdd-0.14}
.ic v(xbuf.ai)={vdd/2+0.01} v(xbuf.aib)={vdd/2-0.01} v(xbuf.aq)={vdd/2+0.01} v(xbuf.aqb)={vdd/2-0.01}
.ic v(xbuf.bi)={vdd/2} v(xbuf.bib)={vdd/2} v(xbuf.bq)={vdd/2} v(xbuf.bqb)={vdd/2}

.control
* Find the replaced edge of the first window with REF low, then place REF so that its
* injected edge falls there. The feedback's own delay through the stage is timed on an
* ordinary cycle, and the receiver delay is the search bench's reference_to_inject.
let supply = 0.7
let half = supply / 2
let receiver = 49.6p
tran 3.1p 3.9n 0 3.1p uic
let edge = -1
let natural = -1
meas tran ts when v(xring.sel_ref)=$&half rise=1 td=1.2n
meas tran edge when v(xring.feedback)=$&half rise=1 td=$&ts
let before = ts - 0.4n
meas tran ordinary when v(xring.feedback)=$&half rise=1 td=$&before
meas tran natural when v(xring.inject)=$&half fall=1 td=$&ordinary
if natural < 0
  echo "no window after 1.2 ns"
  quit
end
let first = edge + natural - ordinary - receiver - 10p
set first = "$&first"
echo "replaced edge $&edge, REF source from $first s"
destroy all

* run three reference periods in lock and average the supplies over the last two
alterparam tref = $first
alterparam ref_on = 1
reset
let tstop = $first + 7.6n
tran 3.1p $&tstop 0 3.1p uic
let from = $first + 2.5n
let iring = 0
let itspc = 0
meas tran iring avg i(Vring) from=$&from to=$&tstop
meas tran itspc avg i(Vtspc) from=$&from to=$&tstop
meas tran period trig v(xring.feedback) val=$&half rise=1 td=$&from targ v(xring.feedback) val=$&half rise=17 td=$&from
let ghz = 16 / period / 1e9
let ring_uw = -iring * supply * 1e6
let tspc_uw = -itspc * supply * 1e6
echo "lock: ring $&ghz GHz, ring $&ring_uw uW, divider and select $&tspc_uw uW"
destroy all

* run with injection off, so that the prescaler counts
alterparam inj = 0
alterparam ref_on = 0
reset
tran 3.1p 5.1n 0 3.1p uic
meas tran iring avg i(Vring) from=2.6n to=5.1n
meas tran itspc avg i(Vtspc) from=2.6n to=5.1n
let ring_uw = -iring * supply * 1e6
let tspc_uw = -itspc * supply * 1e6
echo "search: ring $&ring_uw uW, divider and prescaler $&tspc_uw uW"
echo deck_complete
.endc
.end
