Seiquad charge pump and bias development bench

* Swap these three lines for ss_hot and ff_cold
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1

.include ../../blocks/bias.sp
.include ../../blocks/charge_pump.sp

.param tedge=15p tpulse=25p tper=2.5n

* Supply the pump and the bias apart
Vddp vddp 0 {vdd}
Vddb vddb 0 {vdd}

* Bias the pump, and load the other two ports like their consumers
Xbias ibias_cp_b ibias_cml ibias_ring vmid vref_hi vref_lo vddb 0 bias
Vicp ibias_cp_b ibias_cp 0
Vicml ibias_cml icml_d 0
Viring ibias_ring iring_d 0
Nncml icml_d icml_d 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnring iring_d iring_d 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07

* Drive up, upb, dn, dnb from inverters with 15 ps edges
.subckt drv in out vdd vss
Npd out in vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Nnd out in vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
.ends drv
Vupin upin 0 PULSE({vdd} {vdd} 1n {tedge} {tedge} {tpulse} {tper})
Vupbin upbin 0 PULSE(0 0 1n {tedge} {tedge} {tpulse} {tper})
Vdnin dnin 0 PULSE({vdd} {vdd} 1n {tedge} {tedge} {tpulse} {tper})
Vdnbin dnbin 0 PULSE(0 0 1n {tedge} {tedge} {tpulse} {tper})
Xdup upin up vddp 0 drv
Xdupb upbin upb vddp 0 drv
Xddn dnin dn vddp 0 drv
Xddnb dnbin dnb vddp 0 drv

* Drive the static controls through 1 kohm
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
Vhold holds 0 DC 0 PULSE(0 0 0 15p 15p 1 2)
Rhold holds hold 1k

* Force vctrl through a bench switch, opened for the hold test
Vvc vcs 0 DC 0.35 PULSE(0.35 0.35 0 1n 1n 1 2)
Vivc vcs vcf 0
Sforce vcf vctrl force 0 swforce
Vforce force 0 DC 1 PULSE(1 1 0 10p 10p 1 2)
.model swforce sw vt=0.5 vh=0.1 ron=1m roff=1e12

Xcp up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 hold vmid vref_hi vref_lo ibias_cp vctrl vhi vlo vddp 0 charge_pump

* Load the comparator outputs with a synchroniser input
Xlhi vhi vhi_l vddp 0 drv
Xllo vlo vlo_l vddp 0 drv

.control
set noaskquit
option klu
echo "pump_dev: start"

* Report bias currents, references and idle power
op
let vdd_op = v(vddp)
set vddv = $&vdd_op
let icp_bias = i(vicp)
let icml_bias = i(vicml)
let iring_bias = i(viring)
let pwr_bias = -i(vddb)*vdd_op
let pwr_pump_idle = -i(vddp)*vdd_op
print icp_bias icml_bias iring_bias v(vref_lo) v(vmid) v(vref_hi) pwr_bias pwr_pump_idle
destroy all
echo "pump_dev: op done"

* Sweep vctrl and measure charge per pulse for UP alone, DN alone and both
* Segments 0 to 4 are UP 40 ps, DN 40 ps, both 100 ps, DN 100 ps and both 40 ps.
* The 100 ps pulses give the currents without edge charge. With both switches on the dump node floats, so their net current is the UP/DN mismatch. DN alone gives ICP, since the OTA trims only the PMOS.
foreach vx 0.2 0.35 0.5
  alter vvc dc=$vx
  alter @vvc[pulse] = [ $vx $vx 0 1n 1n 1 2 ]
  op
  let iidle_op = -i(vivc)
  let dumperr_op = 1e3*(v(xcp.dump) - v(vctrl))
  set iidle = $&iidle_op
  set dumperr = $&dumperr_op
  destroy all
  foreach seg 0 1 2 3 4
    set pw = 25p
    set upv = $vddv
    set dnv = $vddv
    if $seg = 2
      set pw = 85p
    end
    if $seg = 3
      set pw = 85p
    end
    if $seg = 1
      set upv = 0
    end
    if $seg = 3
      set upv = 0
    end
    if $seg = 0
      set dnv = 0
    end
    let upb_level = $vddv - $upv
    let dnb_level = $vddv - $dnv
    set upbv = $&upb_level
    set dnbv = $&dnb_level
    alter @vupin[pulse] = [ $vddv $upbv 2.013n 15p 15p $pw 2.5n ]
    alter @vupbin[pulse] = [ 0 $upv 2.013n 15p 15p $pw 2.5n ]
    alter @vdnin[pulse] = [ $vddv $dnbv 2.013n 15p 15p $pw 2.5n ]
    alter @vdnbin[pulse] = [ 0 $dnv 2.013n 15p 15p $pw 2.5n ]
    tran 1p 9.4n 0 2.1p
    let qwin = 0
    let tend = 0
    meas tran qwin integ i(vivc) from=4.4n to=9.4n
    let tend = time[length(time)-1]
    let tend_ok = tend
    if tend_ok < 9.39n
      echo "pump_dev: FAIL tran stopped early at vctrl $vx segment $seg"
    end
    let qpulse = (-qwin - $iidle*5n)/2
    set q$seg = $&qpulse
    if $seg = 4
      let pwr_avg = 0
      meas tran pwr_avg avg i(vddp) from=4.4n to=9.4n
      let pwr_lock = -pwr_avg*$vddv
      set pwr_pump_locked_$vx = $&pwr_lock
    end
    destroy all
  end
  let icp_dn = -($q3 - $q1)/60p
  let inet = ($q2 - $q4)/60p
  let icp_avg = icp_dn
  let mism_pct = 100*inet/icp_dn
  let off_alone_ps = 1e12*($q0 + $q1)/icp_avg
  let off_locked_ps = 1e12*$q4/icp_avg
  let leak_ps = 1e12*$iidle*2.5n/icp_avg
  let q_up40 = $q0
  let q_dn40 = $q1
  echo "pump_dev: vctrl $vx icp $&icp_dn up_minus_dn $&inet mismatch_pct $&mism_pct"
  echo "pump_dev: vctrl $vx q_up40 $&q_up40 q_dn40 $&q_dn40 offset_alone_ps $&off_alone_ps offset_locked_ps $&off_locked_ps"
  echo "pump_dev: vctrl $vx idle_current $iidle leak_offset_ps $&leak_ps dump_error_mv $dumperr"
  if $vx = 0.35
    set icp_mid = $&icp_avg
  end
  destroy all
end
echo "pump_dev: pump power during locked pulses at vmid $pwr_pump_locked_0.35"

* Step the trim code with locked 40 ps pulses at vmid
alter vvc dc=0.35
alter @vvc[pulse] = [ 0.35 0.35 0 1n 1n 1 2 ]
alter @vupin[pulse] = [ $vddv 0 2.013n 15p 15p 25p 2.5n ]
alter @vupbin[pulse] = [ 0 $vddv 2.013n 15p 15p 25p 2.5n ]
alter @vdnin[pulse] = [ $vddv 0 2.013n 15p 15p 25p 2.5n ]
alter @vdnbin[pulse] = [ 0 $vddv 2.013n 15p 15p 25p 2.5n ]
foreach code 0 1 -1 63 -64
  let u = $code
  if $code < 0
    let u = $code + 128
  end
  foreach k 0 1 2 3 4 5 6
    let bit_level = (u - 2*floor(u/2))*$vddv
    let u = floor(u/2)
    set b$k = $&bit_level
  end
  alter vt0 dc=$b0
  alter vt1 dc=$b1
  alter vt2 dc=$b2
  alter vt3 dc=$b3
  alter vt4 dc=$b4
  alter vt5 dc=$b5
  alter vt6 dc=$b6
  op
  let iidle_op = -i(vivc)
  set iidle = $&iidle_op
  destroy all
  tran 1p 9.4n 0 2.1p
  let qwin = 0
  meas tran qwin integ i(vivc) from=4.4n to=9.4n
  let off_trim_ps = 1e12*((-qwin - $iidle*5n)/2)/$icp_mid
  echo "pump_dev: trim code $code locked_offset_ps $&off_trim_ps"
  destroy all
end
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=0
alter vt4 dc=0
alter vt5 dc=0
alter vt6 dc=0

* Settle vctrl onto vmid from each rail with UP pulses still arriving
alter @vdnin[pulse] = [ $vddv $vddv 2.013n 15p 15p 25p 2.5n ]
alter @vdnbin[pulse] = [ 0 0 2.013n 15p 15p 25p 2.5n ]
alter @vforce[pulse] = [ 1 0 1n 10p 10p 1 2 ]
alter @vhold[pulse] = [ 0 $vddv 1n 15p 15p 1 2 ]
foreach vstart 0 0.7
  alter @vvc[pulse] = [ $vstart $vstart 0 1n 1n 1 2 ]
  tran 2p 23n 0 5p
  let herr = 0
  let vmidv = 0
  let tset = 0
  meas tran herr find v(vctrl) at=21n
  meas tran vmidv find v(vmid) at=21n
  let herr_mv = 1e3*(herr - vmidv)
  let lo_band = vmidv - 2m
  let hi_band = vmidv + 2m
  if $vstart < 0.35
    meas tran tset when v(vctrl)=lo_band rise=last
  else
    meas tran tset when v(vctrl)=hi_band fall=last
  end
  let tset_ns = 1e9*(tset - 1n)
  if tset = 0
    echo "pump_dev: FAIL hold settling not measured from $vstart"
  end
  echo "pump_dev: hold from $vstart error_at_20ns_mv $&herr_mv settle_2mv_ns $&tset_ns"
  destroy all
end
alter @vforce[pulse] = [ 1 1 1n 10p 10p 1 2 ]
alter @vhold[pulse] = [ 0 0 1n 15p 15p 1 2 ]
alter @vupin[pulse] = [ $vddv $vddv 2.013n 15p 15p 25p 2.5n ]
alter @vupbin[pulse] = [ 0 0 2.013n 15p 15p 25p 2.5n ]

* Ramp vctrl up and down across both thresholds
alter @vvc[pulse] = [ 0.1 0.6 1n 200n 200n 1p 500n ]
tran 20p 402n 0 50p
let hi_rise = 0
let hi_fall = 0
let lo_fall = 0
let lo_rise = 0
let half = 0.5*$vddv
meas tran hi_rise find v(vctrl) when v(vhi)=half rise=1
meas tran hi_fall find v(vctrl) when v(vhi)=half fall=1
meas tran lo_fall find v(vctrl) when v(vlo)=half fall=1
meas tran lo_rise find v(vctrl) when v(vlo)=half rise=1
let vrefhi = v(vref_hi)[0]
let vreflo = v(vref_lo)[0]
if hi_rise = 0 or hi_fall = 0 or lo_fall = 0 or lo_rise = 0
  echo "pump_dev: FAIL a comparator did not switch"
end
echo "pump_dev: vhi trips at $&hi_rise rising and $&hi_fall falling, vref_hi $&vrefhi"
echo "pump_dev: vlo trips at $&lo_fall rising and $&lo_rise falling, vref_lo $&vreflo"
echo "pump_dev: done"
.endc
.end
