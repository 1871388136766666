CML divider and buffers development bench

* Select the corner, 1 tt, 2 ss_hot, 3 ff_cold
.param corner=1
.if (corner == 1)
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.elseif (corner == 2)
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp 125
.else
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.temp -40
.endif

* Set supply and passive spread
* A .param inside .if is not conditional in ngspice, so the corner values are chosen by expression.
.param vdd={corner == 1 ? 0.70 : corner == 2 ? 0.665 : 0.735}
.param rscale={corner == 1 ? 1 : corner == 2 ? 1.15 : 0.85}
.param cscale=rscale

.include ../../blocks/cml_div2.sp
.include ../../blocks/cml2cmos.sp
.option method=trap

* Supplies, split for power
Vdiv vdd_div 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vload vdd_load 0 {vdd}

* Bias current from the bias block
Ibias vdd_div ibias 20u

* Miller outputs, CML through 1 kohm loads
Vckp clock_p 0 SIN(0.45 0.15 3.2g 0 0 0)
Vckn clock_n 0 SIN(0.45 0.15 3.2g 0 0 180)
Rckp clock_p ckp {1k*rscale}
Rckn clock_n ckn {1k*rscale}

* Devices under test
Xdiv ckp ckn ip in qp qn ibias vdd_div 0 cml_div2
Xbuf ip in qp qn i ib q qb vdd_buf 0 cml2cmos

* Load with the TSPC inputs and the IP output load
Nloadin li i 0 0 nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nloadip li i vdd_load vdd_load pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nloadqn lq q 0 0 nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nloadqp lq q vdd_load vdd_load pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Cli li 0 {0.5f*cscale}
Clq lq 0 {0.5f*cscale}
Ci i 0 {2f*cscale}
Cib ib 0 {2f*cscale}
Cq q 0 {2f*cscale}
Cqb qb 0 {2f*cscale}

* Start the master off balance
* A noiseless run can sit at the symmetric point of the divider, so the operating point is pulled to one side.
.ic v(ip)={vdd-0.05} v(in)={vdd-0.3}

.control
let vh = @vdiv[dc]/2
let vlow = @vdiv[dc]*0.1
let vhigh = @vdiv[dc]*0.9
save v(i) v(q) v(ib) v(qb) v(ip) v(in) v(ckp) i(vdiv) i(vbuf)

* Sweep the clock for the division range
echo "Division range: clock common mode, source amplitude, frequency"
foreach drive 1 2 3
  let cm = 0.45
  let amp = 0.15
  if $drive = 2
    let cm = 0.40
    let amp = 0.10
  end
  if $drive = 3
    let cm = 0.55
    let amp = 0.10
  end
  let flow = 0
  let fhigh = 0
  foreach f 1.5e9 1.85e9 2.2e9 2.8e9 3.2e9 3.4e9 4.2e9 5.2e9 6.2e9 7.5e9
    alter @vckp[sin] = [ $&cm $&amp $f 0 0 0 ]
    alter @vckn[sin] = [ $&cm $&amp $f 0 0 180 ]
    let tstop = 24/$f
    let tstart = 12/$f
    tran 0.5p $&tstop 0 1p
    let ti1 = -1
    let ti3 = -1
    let tq1 = -1
    let imax = -1
    let imin = -1
    let tdone = time[length(time) - 1] - 0.999*tstop
    meas tran ti1 when v(i)=$&vh rise=1 td=$&tstart
    meas tran ti3 when v(i)=$&vh rise=3 td=$&tstart
    meas tran tq1 when v(q)=$&vh rise=1 td=$&ti1
    meas tran imax max v(i) from=$&tstart to=$&tstop
    meas tran imin min v(i) from=$&tstart to=$&tstop
    let ratio = 0
    let iq = 999
    if ti3 > 0
      let ratio = (ti3 - ti1)*$f/4
      let iq = ((tq1 - ti1)/(ti3 - ti1)*2 - 0.25)*360
    end
    let pass = 0
    if tdone > 0 & tq1 > 0 & abs(ratio - 1) < 0.005 & abs(iq) < 10 & imax > vhigh & imin < vlow
      let pass = 1
      if flow = 0
        let flow = $f
      end
      let fhigh = $f
    end
    echo "  cm $&cm amp $&amp f $f period_ratio $&ratio iq_deg $&iq pass $&pass"
    destroy all
  end
  echo "Range cm $&cm amp $&amp: lowest $&flow highest $&fhigh (check the list is unbroken)"
end

* Measure quadrature, duty and power at 3.2 GHz
alter @vckp[sin] = [ 0.45 0.15 3.2e9 0 0 0 ]
alter @vckn[sin] = [ 0.45 0.15 3.2e9 0 0 180 ]
let tstop = 15n
let tstart = 10n
echo "Quadrature at 3.2 GHz, seed, iq_deg, duty_i, duty_q, ib and qb skew"
foreach seed 0 1 2 3 4 5 1
  if $seed = 0
    echo "  no mismatch"
  else
    setseed $seed
  end
  foreach dev n.xdiv.nbias n.xdiv.nmtail n.xdiv.nstail n.xdiv.nmck1 n.xdiv.nmck2 n.xdiv.nmd1 n.xdiv.nmd2 n.xdiv.nml1 n.xdiv.nml2 n.xdiv.nsck1 n.xdiv.nsck2 n.xdiv.nsd1 n.xdiv.nsd2 n.xdiv.nsl1 n.xdiv.nsl2 n.xbuf.nn1i n.xbuf.np1i n.xbuf.nn1ib n.xbuf.np1ib n.xbuf.nn1q n.xbuf.np1q n.xbuf.nn1qb n.xbuf.np1qb n.xbuf.nn2i n.xbuf.np2i n.xbuf.nn2ib n.xbuf.np2ib n.xbuf.nn2q n.xbuf.np2q n.xbuf.nn2qb n.xbuf.np2qb n.xbuf.nndib n.xbuf.npdib n.xbuf.nndqb n.xbuf.npdqb
    let dv = 0
    if $seed > 0
      let dv = 0.02/sqrt(@{$dev}[nfin])*sgauss(0)
    end
    alter @{$dev}[delvtrand] = $&dv
  end
  echo "  seed $seed: first draw on the master track switch $&@n.xdiv.nmck1[delvtrand]"
  tran 0.5p $&tstop 0 1p
  let ti1 = -1
  let ti5 = -1
  let tif = -1
  let tq1 = -1
  let tqf = -1
  let tib = -1
  let tqb = -1
  let idiv = 0
  let ibuf = 0
  let tdone = time[length(time) - 1] - 0.999*tstop
  meas tran ti1 when v(i)=$&vh rise=1 td=$&tstart
  meas tran ti5 when v(i)=$&vh rise=5 td=$&tstart
  meas tran tif when v(i)=$&vh fall=1 td=$&ti1
  meas tran tq1 when v(q)=$&vh rise=1 td=$&ti1
  meas tran tqf when v(q)=$&vh fall=1 td=$&tq1
  meas tran tib when v(ib)=$&vh rise=1 td=$&ti1
  meas tran tqb when v(qb)=$&vh rise=1 td=$&tq1
  meas tran idiv avg i(vdiv) from=$&tstart to=$&tstop
  meas tran ibuf avg i(vbuf) from=$&tstart to=$&tstop
  if tdone > 0 & ti5 > 0 & tif > 0 & tq1 > 0 & tqf > 0 & tib > 0 & tqb > 0
    let period = (ti5 - ti1)/4
    let iq = ((tq1 - ti1)/period - 0.25)*360
    let duty_i = (tif - ti1)/period*100
    let duty_q = (tqf - tq1)/period*100
    let skew_ib = ((tib - ti1)/period - 0.5)*360
    let skew_qb = ((tqb - tq1)/period - 0.5)*360
    let pdiv = -idiv*@vdiv[dc]*1e3
    let pbuf = -ibuf*@vbuf[dc]*1e3
    echo "  seed $seed iq_deg $&iq duty_i $&duty_i duty_q $&duty_q skew_ib_deg $&skew_ib skew_qb_deg $&skew_qb p_div_mw $&pdiv p_buf_mw $&pbuf"
  else
    echo "  seed $seed FAILED: a measure did not complete"
  end
  destroy all
end
.endc

.end
