Ring development bench

* set the corner here (ss_hot 7nm_SS.pm 125 C 0.665 V 1.15, ff_cold 7nm_FF.pm -40 C 0.735 V 0.85)
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1

.include ../../blocks/bias.sp
.include ../../blocks/ring.sp
.include ../../blocks/miller_div2.sp

.param band=8 vc=0.35 sel_on=0 ref_on=0
.param b3={floor(band/8)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}

* supply the ring apart from the bench
Vring vdd_ring 0 {vdd}
Vbench vdd 0 {vdd}

* bias and control
Xbias ibias_cp ibias_cml ibias vmid vref_hi vref_lo vdd 0 bias
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Vctrl vctrl_src 0 {vc}
Rctrl vctrl_src vctrl {1k*rscale}
Vb3 b3_src 0 {b3*vdd}
Vb2 b2_src 0 {b2*vdd}
Vb1 b1_src 0 {b1*vdd}
Vb0 b0_src 0 {b0*vdd}
Rb3 b3_src band3 {1k*rscale}
Rb2 b2_src band2 {1k*rscale}
Rb1 b1_src band1 {1k*rscale}
Rb0 b0_src band0 {1k*rscale}

* drive reference and select with real edges
Vref ref_src 0 pulse(0 {vdd*ref_on} 1.0n 15p 15p 1.235n 2.5n)
Rref ref_src ref {1k*rscale}
Vsel sel_src 0 pulse(0 {vdd*sel_on} 0.95n 15p 15p 63p 2.5n)
Rsel sel_src sel {1k*rscale}

Xring ref sel vctrl band3 band2 band1 band0 ibias ckp ckn inj_edge nat_edge sel_pd sel_gate vdd_ring 0 ring

* load the clocks with the Miller divider and the TSPC divider's ckp and sel_gate inputs
Xmiller ckp ckn m_p m_n vdd 0 miller_div2
Cm_p m_p 0 {2f*cscale}
Cm_n m_n 0 {2f*cscale}
Nckp_p ckp_load ckp vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nckp_n ckp_load ckp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Cckp_load ckp_load 0 {0.5f*cscale}
Ngate_p gate_load sel_gate vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Ngate_n gate_load sel_gate 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Cgate_load gate_load 0 {1f*cscale}

* load the edges like the PFD and arbiter inputs
Cinj inj_edge 0 {1f*cscale}
Cnat nat_edge 0 {1f*cscale}
Cselpd sel_pd 0 {1f*cscale}

* start the ring from a kick
* Every run uses uic from these initial conditions, because the operating point does not converge at ff_cold.
.ic v(xring.ring2)=0 v(xring.feedback)=0.7
.options method=trap

.control
set noaskquit
* Set fslow to the slowest band-0 frequency expected at the corner (Hz) so that every run holds
* ten periods, and ffast to the fastest band-15 frequency for a step of 50 a cycle.
set fslow = 2.2e9
set ffast = 13e9
echo "ring_dev: tuning sweep with sel low"
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach v 0.2 0.35 0.5
    alterparam band = $b
    alterparam vc = $v
    reset
    let tstop = 0.6e-9 + 11/($fslow*1.06^$b)
    let tstep = 1.065^(15-$b)/(50*$ffast)
    tran $&tstep $&tstop 0 $&tstep uic
    let half = mean(v(vdd))/2
    let tp = -1
    meas tran tp trig v(ckp) val=$&half rise=1 td=0.5n targ v(ckp) val=$&half rise=11 td=0.5n
    let iav = 0
    meas tran iav avg i(Vring) from=0.5n to=$&tstop
    if tp > 0
      let f = 10/tp/1e9
      let pw = -iav*2*half*1e3
      echo "band $b vctrl $v f_ghz $&f power_mw $&pw"
    else
      echo "band $b vctrl $v FAILED (fewer than ten periods)"
    end
  end
end

* Set inj_band and inj_vc near 6.4 GHz and slightly slow, so that the reference leads the free-running ring.
set inj_band = 9
set inj_vc = 0.37
echo "ring_dev: injection run, band $inj_band vctrl $inj_vc, ref 400 MHz"
foreach on 0 1
  alterparam band = $inj_band
  alterparam vc = $inj_vc
  alterparam sel_on = $on
  alterparam ref_on = 1
  reset
  tran 3p 13.6n 0 3p uic
  let half = mean(v(vdd))/2
  foreach k 0 1 2 3 4
    let tref = 1.0e-9 + $k*2.5e-9
    let tck = -1
    meas tran tck when v(ckp)=$&half rise=1 td=$&tref
    let lag = (tck-tref)*1e12
    echo "sel_on $on ref cycle $k ckp rise after ref edge lag_ps $&lag"
  end
end
.endc

.end
