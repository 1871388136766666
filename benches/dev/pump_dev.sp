Seiquad charge pump and bias development bench

* Select the corner here (tt, ss_hot or ff_cold)
.lib corners.lib tt
.csparam vsup={vdd}

.include ../../blocks/bias.sp
.include ../../blocks/charge_pump.sp

* Choose the parts to run
.csparam run_op=1
.csparam run_icp=1
.csparam run_acq=1
.csparam run_hold=1
.csparam run_start=1
.csparam run_comp=1

* Supply the pump and the bias apart
Vddp vddp 0 DC {vdd} PULSE({vdd} {vdd} 0 1n 1n 1 2)
Vddb vddb 0 DC {vdd} PULSE({vdd} {vdd} 0 1n 1n 1 2)

* Bias the pump, and load the other two ports like their consumers
Xbias ibias_cp_b ibias_cml ibias_ring vmid vref_hi vref_lo vddb 0 bias
Vicp ibias_cp_b ibias_cp 0
Vicml ibias_cml icml_d 0
Viring ibias_ring iring_d 0
Nncml icml_d icml_d 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nnring iring_d iring_d 0 0 nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* Drive up, upb, dn, dnb from inverters with 15 ps edges
.subckt drv in out vdd vss
Npd out in vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Nnd out in vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
.ends drv
Vupin upin 0 DC {vdd} PULSE({vdd} {vdd} 300p 15p 15p 1p 10n)
Vupbin upbin 0 DC 0 PULSE(0 0 300p 15p 15p 1p 10n)
Vdnin dnin 0 DC {vdd} PULSE({vdd} {vdd} 300p 15p 15p 1p 10n)
Vdnbin dnbin 0 DC 0 PULSE(0 0 300p 15p 15p 1p 10n)
Xdup upin up vddp 0 drv
Xdupb upbin upb vddp 0 drv
Xddn dnin dn vddp 0 drv
Xddnb dnbin dnb vddp 0 drv

* Drive the logic inputs through 1 kohm
Vt6 t6s 0 0
Vt5 t5s 0 0
Vt4 t4s 0 0
Vt3 t3s 0 0
Vt2 t2s 0 0
Vt1 t1s 0 0
Vt0 t0s 0 0
Rt6 t6s trim6 1k
Rt5 t5s trim5 1k
Rt4 t4s trim4 1k
Rt3 t3s trim3 1k
Rt2 t2s trim2 1k
Rt1 t1s trim1 1k
Rt0 t0s trim0 1k
Vhold holds 0 DC 0 PULSE(0 0 1n 15p 15p 40n 100n)
Rhold holds hold 1k
Vacqup acqups 0 DC 0 PULSE(0 0 1n 15p 15p 2.485n 10n)
Racqup acqups acq_up 1k
Vacqdn acqdns 0 DC 0 PULSE(0 0 1n 15p 15p 2.485n 10n)
Racqdn acqdns acq_dn 1k

* Force vctrl through a bench switch, opened to let it move
Vvc vcs 0 DC 0.35 PULSE(0.35 0.35 0 1n 1n 1 2)
Vivc vcs vcf 0
Sforce vcf vctrl force 0 swforce
Vforce force 0 DC 1 PULSE(1 1 1n 10p 10p 1 2)
.model swforce sw vt=0.5 vh=0.1 ron=1m roff=1e12

Xcp up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 hold acq_up acq_dn vddp vmid vref_hi vref_lo ibias_cp vctrl vhi vlo vddp 0 charge_pump

* Load the comparator outputs with a synchroniser input
Xlhi vhi vhi_l vddp 0 drv
Xllo vlo vlo_l vddp 0 drv

.options method=trap

.control
set noaskquit

* Start each operating point with gmin stepping
* A plain Newton start from zero can make the device model return NaN at ff_cold, and the stepping
* that follows then starts from the NaN and fails as well.
option noopiter
echo "pump_dev: start"

* Read the references of this corner
op
let vlo_ref = v(vref_lo)
let vmid_ref = v(vmid)
let vhi_ref = v(vref_hi)
let icp_bias = i(vicp)
let pwr_bias = -i(vddb)*vsup
echo "pump_dev: vdd $&vsup vref_lo $&vlo_ref vmid $&vmid_ref vref_hi $&vhi_ref ibias_cp $&icp_bias bias_power $&pwr_bias"
set vlo_s = "$&vlo_ref"
set vmid_s = "$&vmid_ref"
set vhi_s = "$&vhi_ref"
destroy all
set vlist = ( $vlo_s $vmid_s $vhi_s )

* Operating point, leakage and idle power at each reference
* A positive idle current flows from the pump into vctrl.
if run_op
foreach vx $vlist
  alter vvc dc=$vx
  alter @vvc[pulse] = [ $vx $vx 0 1n 1n 1 2 ]
  let opok = 0
  op
  let opok = length(i(vivc))
  if opok = 0
    echo "pump_dev: FAIL no operating point at vctrl $vx"
  end
  let iidle = -i(vivc)
  let dumperr = 1e3*(v(xcp.dump) - v(vctrl))
  let pwr = -i(vddp)*vsup
  let leak_ps = 1e12*iidle*2.5e-9/200e-6
  echo "pump_dev: op vctrl $vx idle_current $&iidle dump_error_mv $&dumperr pump_power $&pwr pbias $&v(xcp.pbias)"
  destroy all
end
end

* Charge per pulse for UP alone, DN alone and both
* Segments 1 to 5 are UP 30 ps, UP 90 ps, DN 30 ps, DN 90 ps and a 30 ps pair.
* The 30 and 90 ps pulses give the currents without the edge charge, and the pair gives the locked net charge.
if run_icp
echo "pump_dev: columns vctrl icp_up icp_dn mismatch_pct q_pair_fc offset_pair_ps"
foreach vx $vlist
  alter vvc dc=$vx
  alter @vvc[pulse] = [ $vx $vx 0 1n 1n 1 2 ]
  let opok = 0
  op
  let opok = length(i(vivc))
  if opok = 0
    echo "pump_dev: FAIL no operating point at vctrl $vx"
  end
  let iidle = -i(vivc)
  set iidle_s = "$&iidle"
  destroy all
  foreach seg 1 2 3 4 5
    set upw = 0
    set dnw = 0
    if $seg = 1
      set upw = 15e-12
    end
    if $seg = 2
      set upw = 75e-12
    end
    if $seg = 3
      set dnw = 15e-12
    end
    if $seg = 4
      set dnw = 75e-12
    end
    if $seg = 5
      set upw = 15e-12
      set dnw = 15e-12
    end
    let lvl_up = vsup*($upw ne 0)
    let lvl_dn = vsup*($dnw ne 0)
    let lvl_upb = vsup - lvl_up
    let lvl_dnb = vsup - lvl_dn
    alter @vupin[pulse] = [ $&vsup $&lvl_upb 300p 15p 15p $upw 10n ]
    alter @vupbin[pulse] = [ 0 $&lvl_up 300p 15p 15p $upw 10n ]
    alter @vdnin[pulse] = [ $&vsup $&lvl_dnb 300p 15p 15p $dnw 10n ]
    alter @vdnbin[pulse] = [ 0 $&lvl_dn 300p 15p 15p $dnw 10n ]
    let tend = 0
    tran 1p 1.5n 0 1p
    let tend = time[length(time)-1]
    if tend < 1.49e-9
      echo "pump_dev: FAIL tran stopped early at $&tend"
    end
    let qwin = 0
    meas tran qwin integ i(vivc) from=100p to=1.5n
    let qpulse = -qwin - $iidle_s*1.4e-9
    set q_$seg = "$&qpulse"
    destroy all
  end
  let icp_up = ($q_2 - $q_1)/60e-12
  let icp_dn = -($q_4 - $q_3)/60e-12
  let mism = 100*(icp_up - icp_dn)/icp_dn
  let qpair = $q_5*1e15
  let offpair = 1e12*$q_5/icp_dn
  echo "pump_dev: icp $vx $&icp_up $&icp_dn $&mism $&qpair $&offpair"
  alter @vupin[pulse] = [ $&vsup $&vsup 300p 15p 15p 1p 10n ]
  alter @vupbin[pulse] = [ 0 0 300p 15p 15p 1p 10n ]
  alter @vdnin[pulse] = [ $&vsup $&vsup 300p 15p 15p 1p 10n ]
  alter @vdnbin[pulse] = [ 0 0 300p 15p 15p 1p 10n ]
end
end

* Acquisition rate and release, acq_up as 1 and acq_dn as -1
* vctrl is let go at 0.5 ns, acq is asserted from 1 ns for one reference period, and read again 1 ns after release.
if run_acq
echo "pump_dev: columns input vctrl_start rate_mv_per_period step_at_release_mv drift_after_mv"
foreach inp 1 -1
  foreach vx $vlist
    alter vvc dc=$vx
    alter @vvc[pulse] = [ $vx $vx 0 1n 1n 1 2 ]
    alter @vforce[pulse] = [ 1 0 0.5n 10p 10p 1 2 ]
    if $inp > 0
      alter @vacqup[pulse] = [ 0 $&vsup 1n 15p 15p 2.485n 10n ]
    else
      alter @vacqdn[pulse] = [ 0 $&vsup 1n 15p 15p 2.485n 10n ]
    end
    let tend = 0
    tran 2p 5n 0 5p
    let tend = time[length(time)-1]
    if tend < 4.99e-9
      echo "pump_dev: FAIL acquisition run stopped early at $&tend"
    end
    let v0 = 0
    let v1 = 0
    let v2 = 0
    let v3 = 0
    meas tran v0 find v(vctrl) at=0.95n
    meas tran v1 find v(vctrl) at=3.45n
    meas tran v2 find v(vctrl) at=3.65n
    meas tran v3 find v(vctrl) at=4.95n
    let rate = 1e3*(v1 - v0)
    let relstep = 1e3*(v2 - v1)
    let drift = 1e3*(v3 - v2)
    echo "pump_dev: acq $inp $vx $&rate $&relstep $&drift"
    destroy all
    alter @vacqup[pulse] = [ 0 0 1n 15p 15p 2.485n 10n ]
    alter @vacqdn[pulse] = [ 0 0 1n 15p 15p 2.485n 10n ]
  end
end
alter @vforce[pulse] = [ 1 1 0.5n 10p 10p 1 2 ]

* Hold blocks acquisition
alter vvc dc=$vmid_s
alter @vvc[pulse] = [ $vmid_s $vmid_s 0 1n 1n 1 2 ]
alter @vforce[pulse] = [ 1 0 0.5n 10p 10p 1 2 ]
alter vhold dc=$&vsup
alter @vhold[pulse] = [ $&vsup $&vsup 1n 15p 15p 40n 100n ]
alter @vacqup[pulse] = [ 0 $&vsup 1n 15p 15p 2.485n 10n ]
tran 2p 5n 0 5p
let v0 = 0
let v1 = 0
meas tran v0 find v(vctrl) at=0.95n
meas tran v1 find v(vctrl) at=3.45n
let moved = 1e3*(v1 - v0)
echo "pump_dev: acq_up under hold moved vctrl by $&moved mV"
destroy all
alter vhold dc=0
alter @vhold[pulse] = [ 0 0 1n 15p 15p 40n 100n ]
alter @vacqup[pulse] = [ 0 0 1n 15p 15p 2.485n 10n ]
alter @vforce[pulse] = [ 1 1 0.5n 10p 10p 1 2 ]
end

* Hold settling from each end of the range, then release
* vctrl starts at vref_lo or vref_hi, hold rises at 1 ns and falls at 41 ns.
if run_hold
echo "pump_dev: columns vctrl_start settle_1mv_ns error_at_20ns_mv pbias_settle_1mv_ns dump_error_at_release_mv pbias_step_after_release_mv"
foreach vx $vlo_s $vhi_s
  alter vvc dc=$vx
  alter @vvc[pulse] = [ $vx $vx 0 1n 1n 1 2 ]
  alter @vforce[pulse] = [ 1 0 1n 10p 10p 1 2 ]
  alter @vhold[pulse] = [ 0 $&vsup 1n 15p 15p 40n 100n ]
  let tend = 0
  tran 10p 60n 0 20p
  let tend = time[length(time)-1]
  if tend < 59.9e-9
    echo "pump_dev: FAIL hold run stopped early at $&tend"
  end
  let vfin = 0
  let pfin = 0
  let verr20 = 0
  let pbrel = 0
  let pbend = 0
  let drel = 0
  meas tran vfin find v(vctrl) at=40n
  meas tran pfin find v(xcp.pbias) at=40n
  meas tran verr20 find v(vctrl) at=21n
  meas tran pbrel find v(xcp.pbias) at=41n
  meas tran pbend find v(xcp.pbias) at=59n
  meas tran drel find v(xcp.dump) at=41n
  let e20 = 1e3*(verr20 - vfin)
  let dumperr = 1e3*(drel - vfin)
  let pstep = 1e3*(pbend - pbrel)
  let vdev = abs(v(vctrl) - vfin)
  let pdev = abs(v(xcp.pbias) - pfin)
  let tv = -1
  let tp = -1
  meas tran tv when vdev=1m fall=last from=1n to=40n
  meas tran tp when pdev=1m fall=last from=1n to=40n
  let tvns = 1e9*(tv - 1n)
  let tpns = 1e9*(tp - 1n)
  echo "pump_dev: hold $vx $&tvns $&e20 $&tpns $&dumperr $&pstep"

  * Time from the release of hold until pbias and the dump node's tracking stay within 1 mV
  * A deviation that never reaches 1 mV after the release counts as settled at once.
  let dtrack = v(xcp.dump) - v(vctrl)
  let dtend = 0
  meas tran dtend find dtrack at=59n
  let rdev = abs(v(xcp.pbias) - pbend)
  let ddev = abs(dtrack - dtend)
  let rmax = 0
  let dmax = 0
  meas tran rmax max rdev from=41n to=60n
  meas tran dmax max ddev from=41n to=60n
  let trp = 41n
  let trd = 41n
  if rmax > 1m
    meas tran trp when rdev=1m fall=last from=41n to=60n
  end
  if dmax > 1m
    meas tran trd when ddev=1m fall=last from=41n to=60n
  end
  let trpns = 1e9*(trp - 41n)
  let trdns = 1e9*(trd - 41n)
  let rmaxmv = 1e3*rmax
  let dmaxmv = 1e3*dmax
  echo "pump_dev: release $vx pbias_1mv_ns $&trpns dump_tracking_1mv_ns $&trdns pbias_max_dev_mv $&rmaxmv dump_max_dev_mv $&dmaxmv"
  destroy all
end
alter @vforce[pulse] = [ 1 1 1n 10p 10p 1 2 ]
alter @vhold[pulse] = [ 0 0 1n 15p 15p 40n 100n ]
end

* Start from a dead supply with hold asserted
* Every node starts at zero and the supplies ramp in 1 ns. The replica has settled when pbias stays within 1 mV of its final value.
if run_start
alter vvc dc=0
alter @vvc[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vforce[pulse] = [ 0 0 1n 10p 10p 1 2 ]
alter @vhold[pulse] = [ 0 $&vsup 0 1n 1n 1 2 ]
alter @vddp[pulse] = [ 0 $&vsup 0 1n 1n 1 2 ]
alter @vddb[pulse] = [ 0 $&vsup 0 1n 1n 1 2 ]
let tend = 0
tran 10p 150n 0 20p uic
let tend = time[length(time)-1]
if tend < 149.9e-9
  echo "pump_dev: FAIL start-up run stopped early at $&tend"
end
let pfin = 0
let dfin = 0
let vfin = 0
meas tran pfin find v(xcp.pbias) at=149n
meas tran dfin find v(xcp.dump) at=149n
meas tran vfin find v(vctrl) at=149n
let pdev = abs(v(xcp.pbias) - pfin)
let ddev = abs(v(xcp.dump) - v(vctrl) - dfin + vfin)
let vdev = abs(v(vctrl) - vfin)
let tp = -1
let tp4 = -1
let td = -1
let tv = -1
meas tran tp when pdev=1m fall=last
meas tran tp4 when pdev=0.25m fall=last
meas tran td when ddev=1m fall=last
meas tran tv when vdev=1m fall=last
let tpns = tp*1e9
let tp4ns = tp4*1e9
let tdns = td*1e9
let tvns = tv*1e9
echo "pump_dev: startup pbias_1mv_ns $&tpns pbias_0.25mv_ns $&tp4ns dump_tracking_1mv_ns $&tdns vctrl_1mv_ns $&tvns final_pbias $&pfin final_vctrl $&vfin"
destroy all
end

* Ramp vctrl up and down across both thresholds
if run_comp
alter vvc dc=0.1
alter @vvc[pulse] = [ 0.1 0.6 1n 200n 200n 1p 500n ]
alter @vddp[pulse] = [ $&vsup $&vsup 0 1n 1n 1 2 ]
alter @vddb[pulse] = [ $&vsup $&vsup 0 1n 1n 1 2 ]
alter @vhold[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vforce[pulse] = [ 1 1 1n 10p 10p 1 2 ]
let tend = 0
* Keep the step at 20 ps: with 50 ps steps the run stops where a comparator output switches
* (timestep too small), at a time that moves with any change of the bias.
tran 20p 402n 0 20p
let tend = time[length(time)-1]
if tend < 401e-9
  echo "pump_dev: FAIL comparator run stopped early at $&tend"
end
let hi_rise = 0
let hi_fall = 0
let lo_fall = 0
let lo_rise = 0
let half = 0.5*vsup
meas tran hi_rise find v(vctrl) when v(vhi)=$&half rise=1
meas tran hi_fall find v(vctrl) when v(vhi)=$&half fall=1
meas tran lo_fall find v(vctrl) when v(vlo)=$&half fall=1
meas tran lo_rise find v(vctrl) when v(vlo)=$&half rise=1
let vrefhi = v(vref_hi)[0]
let vreflo = v(vref_lo)[0]
if hi_rise = 0 or hi_fall = 0 or lo_fall = 0 or lo_rise = 0
  echo "pump_dev: FAIL a comparator did not switch"
end
echo "pump_dev: vhi trips at $&hi_rise rising and $&hi_fall falling, vref_hi $&vrefhi"
echo "pump_dev: vlo trips at $&lo_fall rising and $&lo_rise falling, vref_lo $&vreflo"
destroy all
end
echo "pump_dev: done"
.endc
.end
