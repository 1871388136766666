Seiquad mirror bias and pump current core

* Select the corner here (tt, ss_hot or ff_cold)
.lib corners.lib tt
.csparam vsup={vdd}

.include ../../blocks/bias.sp

* Supply, ramped from zero for the start-up run
Vddb vddb 0 DC {vdd} PWL(0 0 1n {vdd})

* Load every bias port like its consumer
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vddb 0 bias
Vicp ibias_cp icp_d 0
Vicml ibias_cml icml_d 0
Viring ibias_ring iring_d 0
Nncp icp_d icp_d 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nncml icml_d icml_d 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnring iring_d iring_d 0 0 nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

.options method=trap

* Start the operating point from the core at rest
* The start-up device must leave no solution with the core off.
.nodeset v(xbias.ptp)={vdd} v(xbias.ptn)=0 v(xbias.ptr)=0

.control
set noaskquit
option noopiter
echo "bias_dev: start"

* Read the operating point
op
let icp = i(vicp)
let icml = i(vicml)
let iring = i(viring)
let isup = -i(vddb)
echo "bias_dev: vdd $&vsup ibias_cp $&icp ibias_cml $&icml ibias_ring $&iring supply $&isup"
echo "bias_dev: core ptr $&v(xbias.ptr) ptn $&v(xbias.ptn) ptp $&v(xbias.ptp) kick $&v(xbias.kick)"
if icp < 1e-6
  echo "bias_dev: FAIL the core stayed at rest"
end
set icp_s = "$&icp"
destroy all

* Ramp the supply from zero and time the pump current to 1%
let tend = 0
tran 10p 300n 0 50p uic
let tend = time[length(time)-1]
if tend < 299e-9
  echo "bias_dev: FAIL start-up run stopped early at $&tend"
end
let icp_op = $icp_s
let idev = abs(i(vicp) - icp_op)
let tol = 0.01*icp_op
let t1pct = 0
meas tran t1pct when idev=$&tol fall=last from=1n to=300n
let ifinal = i(vicp)[length(time)-1]
if abs(ifinal - icp_op) > 1e-3*icp_op
  echo "bias_dev: FAIL the start-up run settles at $&ifinal, not at the operating point"
end
if t1pct = 0
  echo "bias_dev: FAIL the pump current never came within 1%"
end
echo "bias_dev: start-up ibias_cp within 1% after $&t1pct s, final $&ifinal"
echo "bias_dev: done"
.endc
.end
