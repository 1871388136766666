* PFD and arbiter development bench

* Select the corner here, tt shown
* For ss_hot use 7nm_SS at 125 C with vdd 0.665 and scales of 1.15, for ff_cold 7nm_FF at -40 C with vdd 0.735 and 0.85.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1

.include ../../blocks/pfd.sp
.include ../../blocks/arbiter.sp

* Case parameters, changed by the control loop
* off is t_b - t_a. A positive off means a leads, so the PFD should pump UP.
.param off=0 swap_level=0 bmiss=0 wwin=80p tring=156.25p tedge=15p
.param preset_wide=0 preset_early=0

* Supplies, the blocks on their own source for power
Vdut vdd_dut 0 {vdd}
Vaux vdd_aux 0 {vdd}

* Drive a and b as ring-rate edges through 300 ohm
* An a edge crosses mid-rail at 0.5 ns and 3.0 ns minus off/2, in the middle of each window.
Vasrc asrc 0 PULSE(0 {vdd} {31.25p-off/2-tedge/2} {tedge} {tedge} {tring/2-tedge} {tring})
Vbsrc bsrc 0 PULSE(0 {vdd*(1-bmiss)} {31.25p+off/2-tedge/2} {tedge} {tedge} {tring/2-tedge} {tring})
Ra asrc a {300*rscale}
Rb bsrc b {300*rscale}

* Open the window around the edges once a reference period
Vsel selsrc 0 PULSE(0 {vdd} {0.5n-wwin/2-tedge/2} {tedge} {tedge} {wwin-tedge} 2.5n)
Rsel selsrc sel_pd {300*rscale}

* Set swap through 1 kohm
Vswap swapsrc 0 {vdd*swap_level}
Rswap swapsrc swap {1000*rscale}

* Blocks under test
Xpfd a b sel_pd up upb dn dnb wide vdd_dut 0 pfd
Xarb a b sel_pd swap early vdd_dut 0 arbiter

* Load each pump switch line with 1 fF and an nfin=2 switch gate
Cup up 0 {1f*cscale}
Cupb upb 0 {1f*cscale}
Cdn dn 0 {1f*cscale}
Cdnb dnb 0 {1f*cscale}
Nsw_up 0 up 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsw_upb 0 upb 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsw_dn 0 dn 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsw_dnb 0 dnb 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Load wide and early with a synchroniser input
Cwide wide 0 {0.5f*cscale}
Cearly early 0 {0.5f*cscale}
Nsync_wide 0 wide 0 0 nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsync_early 0 early 0 0 nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* Start the held outputs opposite to the expected result, so that an update shows
.ic v(xpfd.ws)={vdd*(1-preset_wide)} v(xarb.cs)={vdd*(1-preset_early)}

.options method=trap

.control

* List the cases
* Linearity in both swap states, the wide threshold scan, a missing b edge, a wide window.
compose offs_ps values (-20) (-5) (-1) 0 1 5 20 (-5) (-1) 1 5 (-12) (-10) (-9) (-8) (-7) (-6) 6 7 8 9 10 12 0 0
compose swaps values 0 0 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose misses values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0
compose windows_ps values 80 80 80 80 80 80 80 80 80 80 80 80 80 80 80 80 80 80 80 80 80 80 80 80 200

echo "case index off_ps swap bmiss wwin_ps up_ps dn_ps updn_ps dly_a_up_ps dly_b_dn_ps skew_up_ps skew_dn_ps wide_pre wide_w1 wide_w2 early_pre early_min early_max power_uw"
let k = 0
while k < length(offs_ps)
  let o = offs_ps[k]*1e-12
  let sw = swaps[k]
  let bm = misses[k]
  let ww = windows_ps[k]*1e-12

  * Preset the held outputs opposite to the expected result
  let pw = 1
  if abs(o) > 8e-12
    let pw = 0
  end
  if bm > 0
    let pw = 0
  end
  let pe = 0
  if sw = 0
    if o < 0
      let pe = 1
    end
  else
    if o > 0
      let pe = 1
    end
  end
  alterparam off = $&o
  alterparam swap_level = $&sw
  alterparam bmiss = $&bm
  alterparam wwin = $&ww
  alterparam preset_wide = $&pw
  alterparam preset_early = $&pe
  reset
  tran 1p 3.3n
  let tend = time[length(time)-1]
  if tend < 3.29e-9
    echo "case $&k FAILED: run stopped at $&tend"
    let k = k + 1
    continue
  end
  let half = 0.5*v(vdd_dut)[0]

  * Measure the pulse widths in the second window
  let upw = -1
  let dnw = -1
  meas tran upw trig v(up) val=$&half rise=1 td=2.8n targ v(up) val=$&half fall=1 td=2.8n
  meas tran dnw trig v(dn) val=$&half rise=1 td=2.8n targ v(dn) val=$&half fall=1 td=2.8n

  * Measure the delay from the input edges to up and dn
  let dla = -1
  let dlb = -1
  meas tran dla trig v(a) val=$&half rise=1 td=2.95n targ v(up) val=$&half rise=1 td=2.8n
  meas tran dlb trig v(b) val=$&half rise=1 td=2.95n targ v(dn) val=$&half rise=1 td=2.8n

  * Measure how far the complements cross from the true edges
  let sku = -1
  let skd = -1
  meas tran sku trig v(up) val=$&half rise=1 td=2.8n targ v(upb) val=$&half fall=1 td=2.8n
  meas tran skd trig v(dn) val=$&half rise=1 td=2.8n targ v(dnb) val=$&half fall=1 td=2.8n

  * Read wide and early before, between and after the windows
  let wp = -1
  let w1 = -1
  let w2 = -1
  let ep = -1
  let emin = -1
  let emax = -1
  meas tran wp find v(wide) at=0.4n
  meas tran w1 find v(wide) at=2.9n
  meas tran w2 find v(wide) at=3.25n
  meas tran ep find v(early) at=0.4n
  meas tran emin min v(early) from=0.7n to=2.95n
  meas tran emax max v(early) from=0.7n to=2.95n

  * Measure supply power over one reference period
  let iavg = 1
  meas tran iavg avg i(vdut) from=0.6n to=3.1n
  let pwr = -iavg*2*half*1e6

  let upps = upw*1e12
  let dnps = dnw*1e12
  let dps = (upw-dnw)*1e12
  let dlaps = dla*1e12
  let dlbps = dlb*1e12
  let skups = sku*1e12
  let skdps = skd*1e12
  let ops = o*1e12
  let wwps = ww*1e12
  echo "case $&k $&ops $&sw $&bm $&wwps $&upps $&dnps $&dps $&dlaps $&dlbps $&skups $&skdps $&wp $&w1 $&w2 $&ep $&emin $&emax $&pwr"
  let k = k + 1
end
echo "bench done"
quit
.endc
.end
