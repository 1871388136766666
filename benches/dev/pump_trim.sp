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

* Set the trim code from one source
* ncode runs from 0 to 127 for codes -64 to 63 (64 is code 0). Each bit adds to its logic source in series.
Vncode ncode 0 64
Bt0 tb0 0 V = {vdd}*(floor((V(ncode)+64.5)/1) - 2*floor((V(ncode)+64.5)/2))
Bt1 tb1 0 V = {vdd}*(floor((V(ncode)+64.5)/2) - 2*floor((V(ncode)+64.5)/4))
Bt2 tb2 0 V = {vdd}*(floor((V(ncode)+64.5)/4) - 2*floor((V(ncode)+64.5)/8))
Bt3 tb3 0 V = {vdd}*(floor((V(ncode)+64.5)/8) - 2*floor((V(ncode)+64.5)/16))
Bt4 tb4 0 V = {vdd}*(floor((V(ncode)+64.5)/16) - 2*floor((V(ncode)+64.5)/32))
Bt5 tb5 0 V = {vdd}*(floor((V(ncode)+64.5)/32) - 2*floor((V(ncode)+64.5)/64))
Bt6 tb6 0 V = {vdd}*(floor((V(ncode)+64.5)/64) - 2*floor((V(ncode)+64.5)/128))

* Drive the logic inputs through 1 kohm
Vt6 t6s tb6 DC 0 PWL(0 0 1 0)
Vt5 t5s tb5 DC 0 PWL(0 0 1 0)
Vt4 t4s tb4 DC 0 PWL(0 0 1 0)
Vt3 t3s tb3 DC 0 PWL(0 0 1 0)
Vt2 t2s tb2 DC 0 PWL(0 0 1 0)
Vt1 t1s tb1 DC 0 PWL(0 0 1 0)
Vt0 t0s tb0 DC 0 PWL(0 0 1 0)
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

Xcp up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 hold acq_up acq_dn vddp vmid vref_hi vref_lo ibias_cp vctrl vhi vlo vddp 0 charge_pump

.options method=trap

.control
set noaskquit

* Start each operating point with gmin stepping, and shunt every node with 1 Tohm
* With the PFD in the deck the operating point at ff_cold fails for some codes without the shunts, on nodes
* that are held only by leakage there. The shunts move the measured currents by picoamperes.
option noopiter
option rshunt=1e12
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
let nretry = 0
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
  if $vx = $vlo_s
    set slope_lo = "$&slope"
    set q0_lo = "$q_0"
  end
  if $vx = $vmid_s
    set slope_mid = "$&slope"
    set q0_mid = "$q_0"
  end
  if $vx = $vhi_s
    set slope_hi = "$&slope"
    set q0_hi = "$q_0"
  end
end
end

* Every trim code at each reference
* The offset DAC is a steady current, so each code needs only its operating point, which also shows that
* the DC solution converges. A DC sweep over the codes stops part way, because many decode nodes flip at
* once. The pulse charge and slope at each vctrl come from the runs at trim 0.
if run_codes
if run_vctrl = 0
  echo "pump_trim: FAIL the code sweep needs the vctrl part for its slope"
  quit
end
echo "pump_trim: columns vctrl code pump_current_na offset_ps step_na step_ps"
foreach vx $vlist
  if $vx = $vlo_s
    set slope_s = "$slope_lo"
    set q0_s = "$q0_lo"
  end
  if $vx = $vmid_s
    set slope_s = "$slope_mid"
    set q0_s = "$q0_mid"
  end
  if $vx = $vhi_s
    set slope_s = "$slope_hi"
    set q0_s = "$q0_hi"
  end
  alter vvc dc=$vx
  let nonmono = 0
  set nonmono_codes = ""
  let minstep = 1
  let maxstep = -1
  let nok = 0
  let inow = 0
  let iprev = 0
  let ifirst = 0
  let ilast = 0
  let offfirst = 0
  let offlast = 0
  let n = 0
  while n < 128
    let code = n - 64
    alter vncode dc=$&n
    let opok = 0
    op
    let opok = length(i(vivc))
    set opok_s = "$&opok"
    if $opok_s > 0
      let ipump = -i(vivc)
      set ipump_s = "$&ipump"
    end
    destroy all

    * Retry a failed point with gmin at 1e-11, then 1 mV inside the vctrl range
    * The failures come and go with the Newton path. At vref_lo and vref_hi a comparator sits exactly at
    * its trip point, where the operating point is hardest. The gmin change moves the current by picoamperes
    * and the 1 mV shift by under 0.5 nA.
    if $opok_s = 0
      option gmin=1e-11
      let opok = 0
      op
      let opok = length(i(vivc))
      set opok_s = "$&opok"
      if $opok_s > 0
        let ipump = -i(vivc)
        set ipump_s = "$&ipump"
      end
      destroy all
      option gmin=1e-12
      if $opok_s > 0
        echo "pump_trim: retry vctrl $vx code $&code converged with gmin 1e-11"
        let nretry = nretry + 1
      end
    end
    if $opok_s = 0
      let vin = $vx + 1e-3
      if $vx > $vmid_s
        let vin = $vx - 1e-3
      end
      alter vvc dc=$&vin
      let opok = 0
      op
      let opok = length(i(vivc))
      set opok_s = "$&opok"
      if $opok_s > 0
        let ipump = -i(vivc)
        set ipump_s = "$&ipump"
      end
      destroy all
      alter vvc dc=$vx
      if $opok_s > 0
        echo "pump_trim: retry vctrl $vx code $&code converged 1 mV inside the range"
        let nretry = nretry + 1
      end
    end
    if $opok_s = 0
      echo "pump_trim: FAIL no operating point at vctrl $vx code $&code"
      let nfail = nfail + 1
    else
      let inow = $ipump_s
      let ina = 1e9*inow
      let off = -($q0_s + inow*tref)/$slope_s*1e12
      let nok = nok + 1
      if nok = 1
        let ifirst = inow
        let offfirst = off
        echo "pump_trim: code $vx $&code $&ina $&off"
      else
        let step = inow - iprev
        let stepna = 1e9*step
        let stepps = step*tref/$slope_s*1e12
        if step < minstep
          let minstep = step
        end
        if step > maxstep
          let maxstep = step
        end
        if step le 0
          let nonmono = nonmono + 1
          set nonmono_codes = "$nonmono_codes $&code"
        end
        echo "pump_trim: code $vx $&code $&ina $&off $&stepna $&stepps"
      end
      let iprev = inow
      let ilast = inow
      let offlast = off
    end
    let n = n + 1
  end
  let meanstep = (ilast - ifirst)/127
  let minna = 1e9*minstep
  let meanna = 1e9*meanstep
  let maxna = 1e9*maxstep
  let minps = minstep*tref/$slope_s*1e12
  let meanps = meanstep*tref/$slope_s*1e12
  let maxps = maxstep*tref/$slope_s*1e12
  echo "pump_trim: steps vctrl $vx converged $&nok of 128 step_na min $&minna mean $&meanna max $&maxna step_ps min $&minps mean $&meanps max $&maxps range_ps $&offfirst to $&offlast non_monotonic $&nonmono at codes:$nonmono_codes"
end
alter vncode dc=64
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

* Build the code steps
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

if nretry > 0
  echo "pump_trim: $&nretry operating points converged only on the retry"
end
if nfail > 0
  echo "pump_trim: FAIL $&nfail runs stopped early"
end
echo "pump_trim: done"
.endc
.end
