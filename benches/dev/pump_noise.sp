* Charge pump current noise into vctrl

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

* Hold the steering and logic inputs static
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vt6 trim6 0 0
Vt5 trim5 0 0
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vhold hold 0 0
Vacqup acq_up 0 0
Vacqdn acq_dn 0 0

* Hold vctrl through a noiseless sense resistor, and read its impedance with a bench current
Vvc vcs 0 DC 0.35 AC 0
Rsense vcs vctrl 10k noisy=0
Iprobe 0 vctrl DC 0 AC 0

Xcp up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 hold acq_up acq_dn vddp vmid vref_hi vref_lo ibias_cp vctrl vhi vlo vddp 0 charge_pump

.control
set noaskquit
echo "pump_noise: start"
op
let vmid_ref = v(vmid)
set vmid_s = "$&vmid_ref"
destroy all
alter vvc dc=$vmid_s
echo "pump_noise: vctrl held at vmid $vmid_s through 10 kohm; flicker from the BSIM-CMG defaults"
echo "pump_noise: columns state freq_hz z_ohm in_pump_a_rthz"

* States 1 to 5: idle at code 0, idle at code -64, idle at code 63, UP and DN both on at code 0, hold
let state = 1
while state le 5
  let lup = 0
  let ldn = 0
  let lhold = 0
  let code = 0
  if state = 2
    let code = -64
  end
  if state = 3
    let code = 63
  end
  if state = 4
    let lup = vsup
    let ldn = vsup
  end
  if state = 5
    let lhold = vsup
  end
  let lupb = vsup - lup
  let ldnb = vsup - ldn
  alter vup dc=$&lup
  alter vupb dc=$&lupb
  alter vdn dc=$&ldn
  alter vdnb dc=$&ldnb
  alter vhold dc=$&lhold
  let u = code
  if code < 0
    let u = code + 128
  end
  foreach k 0 1 2 3 4 5 6
    let bit_level = (u - 2*floor(u/2))*vsup
    let u = floor(u/2)
    alter vt$k dc=$&bit_level
  end
  set state_s = "$&state"

  * Take the impedance at vctrl, sense resistor included
  alter iprobe ac=1
  ac dec 1 10k 1g
  let zmag = abs(v(vctrl))
  set zlist = ( )
  let k = 0
  while k < length(zmag)
    let zk = zmag[k]
    set zlist = ( $zlist $&zk )
    let k = k + 1
  end
  destroy all
  alter iprobe ac=0

  * Refer the output noise at vctrl back to a current
  noise v(vctrl) vvc dec 1 10k 1g
  setplot noise1
  let vn = onoise_spectrum
  let fr = frequency
  let k = 0
  foreach z $zlist
    let ipump = vn[k]/$z
    let fk = fr[k]
    echo "pump_noise: $state_s $&fk $z $&ipump"
    let k = k + 1
  end
  destroy all
  let state = state + 1
end
echo "pump_noise: done"
.endc
.end
