* PFD and arbiter development bench

* Select the corner here (tt, ss_hot or ff_cold)
.lib corners.lib tt
.csparam vsup={vdd}

.include ../../blocks/pfd.sp
.include ../../blocks/arbiter.sp

* Window and edge placement
* SEL_PD opens at topen and is 78 ps wide. The natural edge b sits 37 ps into the window, as the ring places it.
.param topen=400p wwin=78p tnat=437p tring=156.25p tedge=15p preset_wide=0

* Choose the parts to run
.csparam run_sweep=1
.csparam run_wide=1
.csparam run_early=1
.csparam topen_c={topen}
.csparam tclose_c={topen+wwin}
.csparam tnat_c={tnat}
.csparam tring_c={tring}
.csparam tedge_c={tedge}

* Supply the blocks on their own source for power
Vdut vdd_dut 0 {vdd}

* Drive a and b through 300 ohm
* b runs at the ring rate. a follows the ring until half a period before the replaced edge, then waits
* for its own edge and stays high past the window, as the injected edge does while the mux holds the reference.
Vasrc asrc 0 PWL(0 0 1n 0)
Vbsrc bsrc 0 PULSE(0 {vdd} {tnat-2*tring-tedge/2} {tedge} {tedge} {tring/2-tedge} {tring})
Ra asrc a {300*rscale}
Rb bsrc b {300*rscale}

* Open the window once
Vsel selsrc 0 PULSE(0 {vdd} {topen-tedge/2} {tedge} {tedge} {wwin-tedge} 10n)
Rsel selsrc sel_pd {300*rscale}

* Hold swap low through 1 kohm
Vswap swapsrc 0 0
Rswap swapsrc swap {1000*rscale}

* Blocks under test
Xpfd a b sel_pd up upb dn dnb wide vdd_dut 0 pfd
Xarb a b sel_pd swap early vdd_dut 0 arbiter

* Load each pump line with 1 fF and the input of a 2-fin gate, and wide and early with a synchroniser input
.subckt gate_load in vdd vss fins=2
Np out in vdd vdd pmos_lvt l=20n nfin={fins} asej={fins*1.458e-15} adej={fins*1.458e-15} psej=1.62e-7 pdej=1.62e-7
Nn out in vss vss nmos_lvt l=20n nfin={fins} asej={fins*1.458e-15} adej={fins*1.458e-15} psej=1.62e-7 pdej=1.62e-7
Cout out vss {0.15f*cscale}
.ends gate_load
Cup up 0 {1f*cscale}
Cupb upb 0 {1f*cscale}
Cdn dn 0 {1f*cscale}
Cdnb dnb 0 {1f*cscale}
Xlup up vdd_load 0 gate_load fins=2
Xlupb upb vdd_load 0 gate_load fins=2
Xldn dn vdd_load 0 gate_load fins=2
Xldnb dnb vdd_load 0 gate_load fins=2
Cwide wide 0 {0.5f*cscale}
Cearly early 0 {0.5f*cscale}
Xlwide wide vdd_load 0 gate_load fins=1
Xlearly early vdd_load 0 gate_load fins=1
Vload vdd_load 0 {vdd}

* Start the held wide output at a preset
.ic v(xpfd.ws)={vdd*(1-preset_wide)}

.options method=trap

.control
let half = vsup/2
let tstop = tclose_c + 200e-12
let tfrom = topen_c - 60e-12
let twin0 = topen_c - 30e-12
let nfail = 0
let tr = tedge_c
echo "pfd_dev: vdd $&vsup window $&topen_c to $&tclose_c, b edge at $&tnat_c"

* Place the a edge
* Two ring cycles, then low from half a period before the b edge until ta, then high for half a period.
let tb = tnat_c
let ap1 = tb - 2*tring_c - tr/2
let ap2 = ap1 + tr
let ap3 = ap1 + tring_c/2 - tr
let ap4 = ap3 + tr
let ap5 = ap1 + tring_c
let ap6 = ap5 + tr
let ap7 = ap5 + tring_c/2 - tr
let ap8 = ap7 + tr

* Sweep the error
* Positive errors put a ahead of b and must give UP, negative ones DN.
if run_sweep
echo "pfd_dev: columns error_ps up_ps dn_ps net_ps up_start_ps dn_start_ps wide early"
foreach eps -150 -120 -90 -70 -55 -45 -41 -35 -30 -25 -20 -15 -10 -5 -2 -1 0 1 2 5 10 15 20 25 30 33 35 37 39 41 45 55 70
  let ta = tb - $eps*1e-12 - tr/2
  let ta2 = ta + tr
  let ta3 = ta + tring_c/2 - tr
  if ta3 < tclose_c + 40e-12
    let ta3 = tclose_c + 40e-12
  end
  let ta4 = ta3 + tr
  if ta < ap8 + 1e-12
    let ta = ap8 + 1e-12
    let ta2 = ta + tr
  end
  alter @vasrc[pwl] = [ 0 0 $&ap1 0 $&ap2 $&vsup $&ap3 $&vsup $&ap4 0 $&ap5 0 $&ap6 $&vsup $&ap7 $&vsup $&ap8 0 $&ta 0 $&ta2 $&vsup $&ta3 $&vsup $&ta4 0 ]
  let tend = 0
  tran 1p $&tstop 0 1p
  let tend = time[length(time)-1]
  if tend < tstop - 1e-12
    echo "pfd_dev: FAIL run stopped early at $&tend"
    let nfail = nfail + 1
  end
  let upw = 0
  let dnw = 0
  let ups = -1
  let dns = -1
  let wend = -1
  let earl = -1
  meas tran upw trig v(up) val=$&half rise=1 td=$&tfrom targ v(up) val=$&half fall=1 td=$&tfrom
  meas tran dnw trig v(dn) val=$&half rise=1 td=$&tfrom targ v(dn) val=$&half fall=1 td=$&tfrom
  meas tran ups when v(up)=$&half rise=1 td=$&tfrom
  meas tran dns when v(dn)=$&half rise=1 td=$&tfrom
  meas tran wend find v(wide) at=$&tstop
  meas tran earl find v(early) at=$&tstop
  let upps = upw*1e12*(ups gt 0)
  let dnps = dnw*1e12*(dns gt 0)
  let netps = upps - dnps
  let upst = (ups - topen_c)*1e12
  let dnst = (dns - topen_c)*1e12
  let widev = wend/vsup
  let earlyv = earl/vsup
  echo "pfd_dev: case $eps $&upps $&dnps $&netps $&upst $&dnst $&widev $&earlyv"

  * Split the supply energy into idle and window parts at zero error
  if $eps = 0
    let eidle = 0
    let eall = 0
    meas tran eidle integ i(vdut) from=50e-12 to=$&twin0
    meas tran eall integ i(vdut) from=$&twin0 to=$&tstop
    let pidle = -eidle*vsup/(twin0 - 50e-12)
    let ewin = -eall*vsup - pidle*(tstop - twin0)
    let ptotal = pidle + ewin/2.5e-9
    set zero_row = "$&netps ps, pulse width $&upps ps"
    set power_row = "$&ptotal W (idle $&pidle W)"
  end
  destroy all
end
echo "pfd_dev: offset at zero error (up minus dn) $zero_row"
echo "pfd_dev: power at a 400 MHz window rate $power_row"
end

* Scan the wide flag in 1 ps steps on each side
* The held output starts at the opposite reading each time, so every reading is a fresh capture.
if run_wide
echo "pfd_dev: columns error_ps wide_from_wide wide_from_narrow"
foreach eps -30 -26 -22 -20 -18 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 0 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 18 20 22 26 30
  let ta = tb - $eps*1e-12 - tr/2
  let ta2 = ta + tr
  let ta3 = ta + tring_c/2 - tr
  let ta4 = ta3 + tr
  set wrow = ""
  foreach start 1 0
    alterparam preset_wide = $start
    reset
    alter @vasrc[pwl] = [ 0 0 $&ap1 0 $&ap2 $&vsup $&ap3 $&vsup $&ap4 0 $&ap5 0 $&ap6 $&vsup $&ap7 $&vsup $&ap8 0 $&ta 0 $&ta2 $&vsup $&ta3 $&vsup $&ta4 0 ]
    let tend = 0
    tran 1p $&tstop 0 1p
    let tend = time[length(time)-1]
    if tend < tstop - 1e-12
      echo "pfd_dev: FAIL run stopped early at $&tend"
      let nfail = nfail + 1
    end
    let wend = -1
    meas tran wend find v(wide) at=$&tstop
    let widev = wend/vsup
    set wrow = "$wrow $&widev"
    destroy all
  end
  echo "pfd_dev: wide $eps $wrow"
end
end

alterparam preset_wide = 0
reset

* Sweep an a edge early in the window with b in place
* UP should start one flop delay after the a edge, wherever the edge falls.
if run_early
echo "pfd_dev: columns delay_after_open_ps up_start_after_edge_ps up_ps net_ps"
foreach dly -10 -5 -2 0 2 4 6 8 10 12 15 20 25 30
  let ta = topen_c + $dly*1e-12 - tr/2
  let ta2 = ta + tr
  let ta3 = ta + tring_c/2 - tr
  let ta4 = ta3 + tr
  alter @vasrc[pwl] = [ 0 0 $&ap1 0 $&ap2 $&vsup $&ap3 $&vsup $&ap4 0 $&ap5 0 $&ap6 $&vsup $&ap7 $&vsup $&ap8 0 $&ta 0 $&ta2 $&vsup $&ta3 $&vsup $&ta4 0 ]
  let tend = 0
  tran 1p $&tstop 0 1p
  let tend = time[length(time)-1]
  if tend < tstop - 1e-12
    echo "pfd_dev: FAIL run stopped early at $&tend"
    let nfail = nfail + 1
  end
  let upw = 0
  let dnw = 0
  let ups = -1
  meas tran upw trig v(up) val=$&half rise=1 td=$&tfrom targ v(up) val=$&half fall=1 td=$&tfrom
  meas tran dnw trig v(dn) val=$&half rise=1 td=$&tfrom targ v(dn) val=$&half fall=1 td=$&tfrom
  meas tran ups when v(up)=$&half rise=1 td=$&tfrom
  let lag = (ups - ta - tr/2)*1e12
  let upps = upw*1e12*(ups gt 0)
  let netps = (upw*(ups gt 0) - dnw)*1e12
  echo "pfd_dev: early $dly $&lag $&upps $&netps"
  destroy all
end
end

if nfail > 0
  echo "pfd_dev: FAIL $&nfail runs stopped early"
end
echo "pfd_dev: done"
quit
.endc
.end
