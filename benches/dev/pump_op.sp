* Charge pump operating point at every trim code

* Select the corner here (tt, ss_hot or ff_cold)
.lib corners.lib tt
.csparam vsup={vdd}

.include ../../blocks/bias.sp
.include ../../blocks/charge_pump.sp

* Supplies
Vddp vddp 0 {vdd}
Vddb vddb 0 {vdd}

* Bias the pump and load the other bias ports
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vddb 0 bias
Nncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nnring ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* Park the steering inputs idle, as the PFD leaves them between windows
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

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
Vhold holds 0 0
Rhold holds hold 1k
Vacqup acqups 0 0
Racqup acqups acq_up 1k
Vacqdn acqdns 0 0
Racqdn acqdns acq_dn 1k

* Hold vctrl with a bench source, which collects the steady current
Vvc vctrl_f 0 0.35
Vivc vctrl_f vctrl 0

* Start from plain Newton (1) or from gmin stepping (0)
.csparam plain_newton=0

Xcp up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 hold acq_up acq_dn vddp vmid vref_hi vref_lo ibias_cp vctrl vhi vlo vddp 0 charge_pump

.control
set noaskquit
let nfail = 0
let nfirst = 0

* Skip the plain Newton start unless asked for
* A plain Newton start from zero can make the device model return NaN at ff_cold, and the stepping
* that follows then starts from the NaN and fails as well.
if plain_newton = 0
  option noopiter
end
echo "pump_op: start"

* Read the references of this corner
op
let vlo_ref = v(vref_lo)
let vmid_ref = v(vmid)
let vhi_ref = v(vref_hi)
echo "pump_op: vdd $&vsup vref_lo $&vlo_ref vmid $&vmid_ref vref_hi $&vhi_ref"
set vlo_s = "$&vlo_ref"
set vmid_s = "$&vmid_ref"
set vhi_s = "$&vhi_ref"
destroy all
set vlist = ( $vlo_s $vmid_s $vhi_s )

* Solve every code at each reference
* A positive current flows from the pump into vctrl. A code that does not converge is a failure.
echo "pump_op: columns vctrl code pump_current_na step_na dump_error_mv"
foreach vx $vlist
  alter vvc dc=$vx
  let nonmono = 0
  let minstep = 1e9
  let maxstep = -1e9
  let first = 0
  let last = 0
  let prev = 0
  let nok = 0
  let n = 0
  while n < 128
    let code = n - 64
    let u = n + 64
    if n ge 64
      let u = n - 64
    end
    foreach k 0 1 2 3 4 5 6
      let bit_level = (u - 2*floor(u/2))*vsup
      let u = floor(u/2)
      alter vt$k dc=$&bit_level
    end
    let opok = 0
    op
    let opok = length(i(vivc))
    set opok_s = "$&opok"
    if $opok_s > 0
      let ipump = -1e9*i(vivc)
      let derr = 1e3*(v(xcp.dump) - v(vctrl))
      set ipump_s = "$&ipump"
      set derr_s = "$&derr"
    end
    destroy all

    * Retry a failed point once with gmin at 1e-11, and count it apart
    if $opok_s = 0
      option gmin=1e-11
      let opok = 0
      op
      let opok = length(i(vivc))
      set opok_s = "$&opok"
      if $opok_s > 0
        let ipump = -1e9*i(vivc)
        let derr = 1e3*(v(xcp.dump) - v(vctrl))
        set ipump_s = "$&ipump"
        set derr_s = "$&derr"
      end
      destroy all
      option gmin=1e-12
      echo "pump_op: first try failed at vctrl $vx code $&code"
      let nfirst = nfirst + 1
    end
    if $opok_s = 0
      echo "pump_op: FAIL no operating point at vctrl $vx code $&code"
      let nfail = nfail + 1
    else
      let ipump = $ipump_s
      let nok = nok + 1
      if nok = 1
        let first = ipump
        echo "pump_op: code $vx $&code $&ipump - $derr_s"
      else
        let step = ipump - prev
        if step < minstep
          let minstep = step
        end
        if step > maxstep
          let maxstep = step
        end
        if step le 0
          let nonmono = nonmono + 1
        end
        echo "pump_op: code $vx $&code $&ipump $&step $derr_s"
      end
      let prev = ipump
      let last = ipump
    end
    let n = n + 1
  end
  let mean = (last - first)/127
  echo "pump_op: vctrl $vx converged $&nok of 128 range_na $&first to $&last step_na min $&minstep mean $&mean max $&maxstep non_monotonic $&nonmono"
end

* Solve under hold, and with both acquisition inputs high, at the end codes and zero
* Hold leaves the steering and acquisition gates with inputs that are off together.
alter vvc dc=$vmid_s
foreach state 1 2
  foreach code -64 0 63
    let u = $code
    if $code < 0
      let u = $code + 128
    end
    foreach k 0 1 2 3 4 5 6
      let bit_level = (u - 2*floor(u/2))*vsup
      let u = floor(u/2)
      alter vt$k dc=$&bit_level
    end
    if $state = 1
      alter vhold dc=$&vsup
      set state_s = "hold"
    else
      alter vacqup dc=$&vsup
      alter vacqdn dc=$&vsup
      set state_s = "acq_both"
    end
    let opok = 0
    op
    let opok = length(i(vivc))
    set opok_s = "$&opok"
    if $opok_s > 0
      let ipump = -1e9*i(vivc)
      set ipump_s = "$&ipump"
    end
    destroy all
    if $opok_s = 0
      echo "pump_op: FAIL no operating point under $state_s at code $code"
      let nfail = nfail + 1
    else
      echo "pump_op: $state_s code $code pump_current_na $ipump_s"
    end
    alter vhold dc=0
    alter vacqup dc=0
    alter vacqdn dc=0
  end
end

echo "pump_op: $&nfirst operating points failed at the first try"
if nfail > 0
  echo "pump_op: FAIL $&nfail operating points did not converge"
end
echo "pump_op: done"
.endc
.end
