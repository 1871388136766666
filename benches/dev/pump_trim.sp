* Offset DAC and static offset of the PFD and pump

* Select the corner here (tt, ss_hot or ff_cold)
.lib corners.lib tt
.csparam vsup={vdd}

.include ../../blocks/bias.sp
.include ../../blocks/pfd.sp
.include ../../blocks/charge_pump.sp

* Window and edge placement as in the PFD bench, one window per run
.param topen=150p wwin=78p tnat=187p tring=156.25p tedge=15p
.csparam topen_c={topen}
.csparam tnat_c={tnat}
.csparam tring_c={tring}
.csparam tedge_c={tedge}

* Choose the parts to run
.csparam run_vctrl=1
.csparam run_codes=1
.csparam run_steps=0

* Supplies
Vddp vddp 0 {vdd}
Vddb vddb 0 {vdd}

* Bias the pump and load the other bias ports
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vddb 0 bias
Nncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nnring ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* Drive a and b through 300 ohm, one ring cycle of history before the window
Vasrc asrc 0 PWL(0 0 1n 0)
Vbsrc bsrc 0 PULSE(0 {vdd} {tnat-tring-tedge/2} {tedge} {tedge} {tring/2-tedge} {tring})
Ra asrc a {300*rscale}
Rb bsrc b {300*rscale}
Vsel selsrc 0 PULSE(0 {vdd} {topen-tedge/2} {tedge} {tedge} {wwin-tedge} 10n)
Rsel selsrc sel_pd {300*rscale}

* PFD driving the pump as in the top level
Xpfd a b sel_pd up upb dn dnb wide vddp 0 pfd
Cw_up up 0 {0.15f*cscale}
Cw_upb upb 0 {0.15f*cscale}
Cw_dn dn 0 {0.15f*cscale}
Cw_dnb dnb 0 {0.15f*cscale}
Cwide wide 0 {0.5f*cscale}

* Drive the logic inputs through 1 kohm
Vt6 t6s 0 DC 0 PWL(0 0 1 0)
Vt5 t5s 0 DC 0 PWL(0 0 1 0)
Vt4 t4s 0 DC 0 PWL(0 0 1 0)
Vt3 t3s 0 DC 0 PWL(0 0 1 0)
Vt2 t2s 0 DC 0 PWL(0 0 1 0)
Vt1 t1s 0 DC 0 PWL(0 0 1 0)
Vt0 t0s 0 DC 0 PWL(0 0 1 0)
Rt6 t6s trim6 1k
Rt5 t5s trim5 1k
Rt4 t4s trim4 1k
Rt3 t3s trim3 1k
Rt2 t2s trim2 1k
Rt1 t1s trim1 1k
Rt0 t0s trim0 1k
Vhold holds 0 0
Rhold holds hold 1k
Vacqup acqups 0 0
Racqup acqups acq_up 1k
Vacqdn acqdns 0 0
Racqdn acqdns acq_dn 1k

* Hold vctrl with a bench source, which collects the pumped charge
Vvc vctrl_f 0 0.35
Vivc vctrl_f vctrl 0

Xcp up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 hold acq_up acq_dn vmid vref_hi vref_lo ibias_cp vctrl vhi vlo vddp 0 charge_pump

.options method=trap

.control
set noaskquit

* Use KLU at ff_cold only
* There the default solver's operating point fails for some trim codes, while KLU converges. At the other
* corners KLU stalls on singular internal device nodes, so they keep the default.
if vsup > 0.72
  option klu
end
let tstop = 550e-12
let tref = 2.5e-9
let half = vsup/2
let tr = tedge_c
let tb = tnat_c
let ap1 = tb - tring_c - tr/2
let ap2 = ap1 + tr
let ap3 = ap1 + tring_c/2 - tr
let ap4 = ap3 + tr
let nfail = 0
echo "pump_trim: start"

* Read the references of this corner
op
let vlo_ref = v(vref_lo)
let vmid_ref = v(vmid)
let vhi_ref = v(vref_hi)
echo "pump_trim: vdd $&vsup vref_lo $&vlo_ref vmid $&vmid_ref vref_hi $&vhi_ref"
set vlo_s = "$&vlo_ref"
set vmid_s = "$&vmid_ref"
set vhi_s = "$&vhi_ref"
destroy all
set vlist = ( $vlo_s $vmid_s $vhi_s )

* Take the idle current at the operating point out of each window's charge
* q is the charge that the pulses of one window put on vctrl.
* Offset against vctrl at trim 0
* The balance point takes the window's pulse charge and the steady current of one reference period.
if run_vctrl
echo "pump_trim: columns vctrl icp_eff_ua q0_fc idle_na offset_ps up_ps dn_ps"
foreach vx $vlist
  alter vvc dc=$vx
  foreach eps 0 -5 5
    let ta = tb - $eps*1e-12 - tr/2
    let ta2 = ta + tr
    let ta3 = ta + tring_c/2 - tr
    let ta4 = ta3 + tr
    alter @vasrc[pwl] = [ 0 0 $&ap1 0 $&ap2 $&vsup $&ap3 $&vsup $&ap4 0 $&ta 0 $&ta2 $&vsup $&ta3 $&vsup $&ta4 0 ]
    let opok = 0
    op
    let opok = length(i(vivc))
    let iidle = i(vivc)
    set opok_s = "$&opok"
    set iidle_s = "$&iidle"
    destroy all
    if $opok_s = 0
      echo "pump_trim: FAIL no operating point at vctrl $vx"
      let nfail = nfail + 1
    end
    let tend = 0
    tran 1p $&tstop 0 1p
    let tend = time[length(time)-1]
    if tend < tstop - 1e-12
      echo "pump_trim: FAIL run stopped early at $&tend"
      let nfail = nfail + 1
    end
    let qwin = 0
    let upw = 0
    let dnw = 0
    meas tran qwin integ i(vivc) from=0 to=$&tstop
    meas tran upw trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
    meas tran dnw trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
    let q = $iidle_s*tstop - qwin
    set q_$eps = "$&q"
    if $eps = 0
      let upps = upw*1e12
      let dnps = dnw*1e12
      set widths = "$&upps $&dnps"
      set idle0 = "$iidle_s"
    end
    destroy all
  end
  let slope = ($q_5 - $q_-5)/10e-12
  let ipump = -$idle0
  let off = -($q_0 + ipump*tref)/slope*1e12
  let icp_ua = slope*1e6
  let q0fc = $q_0*1e15
  let idle_na = ipump*1e9
  echo "pump_trim: vctrl $vx $&icp_ua $&q0fc $&idle_na $&off $widths"
  if $vx = $vmid_s
    set slope_mid = "$&slope"
    set q0_mid = "$q_0"
  end
end
end

* Every trim code at vmid
* The offset DAC is a steady current, so each code needs only its operating point, which also shows that
* the DC solution converges. The pulse charge and slope come from the run at trim 0.
if run_codes
if run_vctrl = 0
  echo "pump_trim: FAIL the code sweep needs the vctrl part for its slope"
  quit
end
alter vvc dc=$vmid_s
echo "pump_trim: columns code pump_current_a offset_ps step_ps"
set prev = "none"
let nonmono = 0
let minstep = 1
let maxstep = -1
let firstoff = 0
let lastoff = 0
set izero = "none"
foreach code -64 -63 -62 -61 -60 -59 -58 -57 -56 -55 -54 -53 -52 -51 -50 -49 -48 -47 -46 -45 -44 -43 -42 -41 -40 -39 -38 -37 -36 -35 -34 -33 -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let u = $code
  if $code < 0
    let u = $code + 128
  end
  foreach k 0 1 2 3 4 5 6
    let bit_level = (u - 2*floor(u/2))*vsup
    let u = floor(u/2)
    alter vt$k dc=$&bit_level
  end
  let opok = 0
  op
  let opok = length(i(vivc))
  let ipump = -i(vivc)
  set opok_s = "$&opok"
  set ipump_s = "$&ipump"
  destroy all
  if $opok_s = 0
    echo "pump_trim: FAIL no operating point at code $code"
    let nfail = nfail + 1
  end
  let off = -($q0_mid + $ipump_s*tref)/$slope_mid*1e12
  set off_s = "$&off"
  if $code = 0
    set izero = "$ipump_s"
  end
  if $code = -64
    let firstoff = $off_s
    echo "pump_trim: code $code $ipump_s $off_s"
  else
    let step = $off_s - $prev
    if step < minstep
      let minstep = step
    end
    if step > maxstep
      let maxstep = step
    end
    if step ge 0
      let nonmono = nonmono + 1
    end
    echo "pump_trim: code $code $ipump_s $off_s $&step"
  end
  set prev = "$off_s"
  let lastoff = $off_s
end
let lsb = (firstoff - lastoff)/127
let dnl_hi = -minstep/lsb - 1
let dnl_lo = -maxstep/lsb - 1
echo "pump_trim: lsb_ps $&lsb range_ps $&firstoff to $&lastoff dnl_lsb $&dnl_lo to $&dnl_hi non_monotonic_steps $&nonmono idle_at_code0 $izero"
end

* Every trim code at vmid in one transient
* This replaces the operating points where they are slow (KLU at ff_cold). The code steps every 2 ns, after
* 2 ns at the first code, and the current is read over the last 0.5 ns of each step.
if run_steps
if run_vctrl = 0
  echo "pump_trim: FAIL the code steps need the vctrl part for its slope"
  quit
end
alter vvc dc=$vmid_s

* Step on the default solver, since the long transient stops early at ff_cold under KLU
option sparse
foreach k 0 1 2 3 4 5 6
  let first_level = vsup*($k = 6)
  set pw = ( 0 $&first_level )
  let prev_level = first_level
  let n = 0
  while n < 128
    let code = n - 64
    let u = code
    if code < 0
      let u = code + 128
    end
    let u = floor(u/(2^$k))
    let level = (u - 2*floor(u/2))*vsup
    let t0 = (n + 1)*2e-9 + 10e-12
    let t1 = t0 + 50e-12
    set pw = ( $pw $&t0 $&prev_level $&t1 $&level )
    let prev_level = level
    let n = n + 1
  end
  alter @vt{$k}[pwl] = [ $pw ]
  alter vt$k dc=$&first_level
end

* Keep the window shut, so only the steady current flows
alter @vsel[pulse] = [ 0 0 1n 15p 15p 1n 10n ]
let tend = 0
tran 20p 258n 0 50p
let tend = time[length(time)-1]
if tend < 257.9e-9
  echo "pump_trim: FAIL code step run stopped early at $&tend"
  let nfail = nfail + 1
end
echo "pump_trim: columns code pump_current_a offset_ps step_ps"
let n = 0
let nonmono = 0
let minstep = 1
let maxstep = -1
let prevoff = 0
let firstoff = 0
let lastoff = 0
while n < 128
  let ta = (n + 1)*2e-9 + 1.5e-9
  let tb2 = ta + 0.5e-9
  let qavg = 0
  meas tran qavg avg i(vivc) from=$&ta to=$&tb2
  let ipump = -qavg
  let off = -($q0_mid + ipump*tref)/$slope_mid*1e12
  let code = n - 64
  if n = 0
    let firstoff = off
    echo "pump_trim: code $&code $&ipump $&off"
  else
    let step = off - prevoff
    if step < minstep
      let minstep = step
    end
    if step > maxstep
      let maxstep = step
    end
    if step ge 0
      let nonmono = nonmono + 1
    end
    echo "pump_trim: code $&code $&ipump $&off $&step"
  end
  let prevoff = off
  let lastoff = off
  let n = n + 1
end
let lsb = (firstoff - lastoff)/127
let dnl_hi = -minstep/lsb - 1
let dnl_lo = -maxstep/lsb - 1
echo "pump_trim: lsb_ps $&lsb range_ps $&firstoff to $&lastoff dnl_lsb $&dnl_lo to $&dnl_hi non_monotonic_steps $&nonmono"
destroy all
end

if nfail > 0
  echo "pump_trim: FAIL $&nfail runs stopped early"
end
echo "pump_trim: done"
.endc
.end
