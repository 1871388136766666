Ring frequency near 6.4 GHz

* set the corner here with its vmid from the bias block (ss_hot 7nm_SS.pm 125 C 0.665 V 1.15
* vmid 0.3325, ff_cold 7nm_FF.pm -40 C 0.735 V 0.85 vmid 0.3675), and vdd and vmid in the
* control block
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1

.include ../../blocks/bias.sp
.include ../../blocks/ring.sp
.include ../../blocks/miller_div2.sp
.option method=trap

Vdd vdd 0 {vdd}

* bias and ring
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Xring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate vdd 0 ring

* load the ring with the Miller divider and copies of the TSPC divider's inputs
Xmiller ckp ckn m_p m_n vdd 0 miller_div2
Nload_ckp_p ckp_load ckp vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nload_ckp_n ckp_load ckp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Cload_ckp ckp_load 0 0.5f
Nload_gate_p gate_load sel_gate vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Nload_gate_n gate_load sel_gate 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Cload_gate gate_load 0 1f
Cload_m_p m_p 0 2f
Cload_m_n m_n 0 2f
Cload_inj inj_edge 0 1f
Cload_nat nat_edge 0 1f
Cload_selpd sel_pd 0 1f
Cw_ckp ckp 0 {0.15f*cscale}
Cw_ckn ckn 0 {0.15f*cscale}
Cw_sel_gate sel_gate 0 {0.15f*cscale}
Cw_ref ref 0 {0.15f*cscale}

* bias consumers that are not in this bench
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* control voltage and logic inputs through source resistance
Vctl vctl_src 0 dc 0.35
Rctl vctl_src vctrl 100
Vband3 band3_src 0 dc 0
Vband2 band2_src 0 dc 0
Vband1 band1_src 0 dc 0
Vband0 band0_src 0 dc 0
Rband3 band3_src band3 1k
Rband2 band2_src band2 1k
Rband1 band1_src band1 1k
Rband0 band0_src band0 1k
Vref ref_src 0 dc 0
Rref ref_src ref 100
Vsel sel_src 0 dc 0
Rsel sel_src sel 1k

.control
* The band sweep takes a 2.5 ps step and seven periods of the slowest band at ss_hot, so it
* runs unchanged at every corner. The fits take 50 steps a cycle.
let vdd = 0.7
let half = vdd / 2
let vmid = 0.35
let target = 6.4e9
set best = -1
set best_error = 1e12

* find the band nearest the target at vmid
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let band = $b
  let v0 = vdd * (band - 2 * floor(band / 2))
  let v1 = vdd * (floor(band / 2) - 2 * floor(band / 4))
  let v2 = vdd * (floor(band / 4) - 2 * floor(band / 8))
  let v3 = vdd * floor(band / 8)
  alter Vband0 dc = $&v0
  alter Vband1 dc = $&v1
  alter Vband2 dc = $&v2
  alter Vband3 dc = $&v3
  alter Vctl dc = $&vmid
  tran 2.5p 3.6n 0 2.5p uic
  let ta = -1
  let tb = -1
  meas tran ta when v(ckp)=$&half rise=3
  meas tran tb when v(ckp)=$&half rise=7
  if ta > 0 and tb > ta
    let freq = 4 / (tb - ta)
    let freq_ghz = freq / 1e9
    echo "band $b at vmid: $&freq_ghz GHz"
    let error = abs(freq - target)
    if error < $best_error
      set best = $b
      set best_error = "$&error"
    end
  else
    echo "band $b at vmid: no oscillation"
  end
  setplot const
  destroy all
end
if $best < 0
  echo "no band ran"
  quit
end

* time the nearest band either side of vmid, then either side of the first estimate
let band = $best
let v0 = vdd * (band - 2 * floor(band / 2))
let v1 = vdd * (floor(band / 2) - 2 * floor(band / 4))
let v2 = vdd * (floor(band / 4) - 2 * floor(band / 8))
let v3 = vdd * floor(band / 8)
alter Vband0 dc = $&v0
alter Vband1 dc = $&v1
alter Vband2 dc = $&v2
alter Vband3 dc = $&v3
let step = 1 / (50 * target)
let stop = 0.2n + 8 / target
set centre = "$&vmid"
set spread = 0.02
foreach pass 1 2
  let vlow = $centre - $spread
  let vhigh = $centre + $spread
  alter Vctl dc = $&vlow
  tran $&step $&stop 0 $&step uic
  meas tran ta when v(ckp)=$&half rise=3
  meas tran tb when v(ckp)=$&half rise=7
  let period = (tb - ta) / 4
  set period_low = "$&period"
  setplot const
  destroy all
  alter Vctl dc = $&vhigh
  tran $&step $&stop 0 $&step uic
  meas tran ta when v(ckp)=$&half rise=3
  meas tran tb when v(ckp)=$&half rise=7
  let period = (tb - ta) / 4
  set period_high = "$&period"
  setplot const
  destroy all
  let slope = ($period_high - $period_low) / (vhigh - vlow)
  let vctrl = vlow + (1 / target - $period_low) / slope
  let slope_ps = slope * 1e12
  echo "pass $pass: band $best, 6.4 GHz at VCTRL $&vctrl V, dT/dV $&slope_ps ps/V"
  set centre = "$&vctrl"
  set spread = 0.01
end
echo deck_complete
.endc
.end
