Ring development bench

* set the corner here (ss_hot 7nm_SS.pm 125 C 0.665 V 1.15, ff_cold 7nm_FF.pm -40 C 0.735 V 0.85)
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1

.include ../../blocks/ring.sp

.param band=8 vc=0.35 sel_on=0 ref_on=0
.param b3={floor(band/8)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}

* supply the ring apart from the bench
Vring vdd_ring 0 {vdd}
Vbench vdd 0 {vdd}

* bias and control
Ibias vdd ibias 20u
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

Xring ref sel vctrl band3 band2 band1 band0 ibias ckp ckn inj_edge nat_edge sel_pd vdd_ring 0 ring

* load the clocks like the Miller pair and the flop
Nmilp 0 ckp 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Nmiln 0 ckn 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Cmilp ckp 0 {0.5f*cscale}
Cmiln ckn 0 {0.5f*cscale}
Nflopn flop_clk ckp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nflopp flop_clk ckp vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Cflop flop_clk 0 {0.3f*cscale}

* load the edges like the PFD and arbiter inputs
Xpfda 0 vdd inj_edge pfd_a INVx1_ASAP7_75t_R
Xarba 0 vdd inj_edge arb_a INVx1_ASAP7_75t_R
Xpfdb 0 vdd nat_edge pfd_b INVx1_ASAP7_75t_R
Xarbb 0 vdd nat_edge arb_b INVx1_ASAP7_75t_R
Xpfds 0 vdd sel_pd pfd_s INVx1_ASAP7_75t_R
Xarbs 0 vdd sel_pd arb_s INVx1_ASAP7_75t_R

* start the ring from a kick
* Every run uses uic from these initial conditions, because the operating point does not converge at ff_cold.
.ic v(xring.ring2)=0 v(xring.feedback)=0.7
.options method=trap

.control
set noaskquit
* Set fslow to the slowest band-0 frequency expected at the corner (Hz) so that every run holds ten periods.
set fslow = 2.2e9
echo "ring_dev: tuning sweep with sel low"
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach v 0.2 0.35 0.5
    alterparam band = $b
    alterparam vc = $v
    reset
    let tstop = 0.6e-9 + 11/($fslow*1.06^$b)
    tran 1p $&tstop 0 2p uic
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
set inj_band = 10
set inj_vc = 0.26
echo "ring_dev: injection run, band $inj_band vctrl $inj_vc, ref 400 MHz"
foreach on 0 1
  alterparam band = $inj_band
  alterparam vc = $inj_vc
  alterparam sel_on = $on
  alterparam ref_on = 1
  reset
  tran 1p 13.6n 0 2p uic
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
