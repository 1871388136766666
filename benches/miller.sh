#!/usr/bin/env bash
# Miller divider sensitivity bench
source benches/common.sh
source benches/ring_drive.sh
need_signoff

run=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
wire=${SIGNOFF_MILLER_WIRE:-1}
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
frequencies=${MILLER_FREQS_GHZ:-"5.6 6.2 6.8"}
write_spiceinit "$run"

# Drive the Miller as the ring does, through a copy of the ring's clock buffer
# The copy's last drivers and their keepers sit between rails about mid-supply, so the rails
# set the drive's amplitude while its edges and source impedance stay those of the ring.
ring_clock_copy "$run/ring_clock_copy.sp"
echo "Miller wire loads x$wire at $SIGNOFF_CORNER; frequencies $frequencies GHz"

deck=$run/miller.sp
cat > "$deck" <<DECK
Miller divider sensitivity and rest
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ring_clock_copy.sp
.param miller_wire=$wire
.option method=trap

Vdd vdd 0 {vdd}
Vhi rail_hi 0 {vdd}
Vlo rail_lo 0 0

* ring-like edges on the copy's mux-output node, and the ring's feedback node for the gate tap
Vinject inject 0 pulse(0 {vdd} 40p $ring_edge_s $ring_edge_s 48p 156p)
Vfeedback feedback 0 pulse({vdd} 0 40p $ring_edge_s $ring_edge_s 48p 156p)
Xdrive inject feedback ckp ckn sel_gate vdd 0 rail_hi rail_lo ring_clock_copy
$(wire_loads ckp ckn sel_gate)
* the TSPC divider's clock gate on ckp, whose copy the ring's buffer carries on ckn
Npg_pb pclk_b ckp vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Npg_nb pclk_b ckp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Cpclk pclk_b 0 {0.15f*cscale}

* device under test and its load, the CML divider with its bias
Xmiller ckp ckn m_p m_n vdd 0 miller_div2 wire={miller_wire}
$(wire_loads m_p m_n)
$(bias_block)
Xcml m_p m_n ip in qp qn ibias_cml vdd 0 cml_div2
$(wire_loads ip in qp qn)
Cload_ip ip 0 1f
Cload_in in 0 1f
Cload_qp qp 0 1f
Cload_qn qn 0 1f

* start the Miller off balance, since a noiseless run can rest at its symmetric point
* The CML clock's coupling capacitors start balanced to within 30 mV, since a larger offset
* there takes several ns to leak away and stops the CML divider dividing meanwhile.
.ic v(m_p)={0.65*vdd+0.015} v(m_n)={0.65*vdd-0.015} v(xmiller.delay_p)={0.65*vdd+0.015} v(xmiller.delay_n)={0.65*vdd-0.015}
.ic v(xcml.ckbias)={0.6*vdd} v(xcml.ckpi)={0.6*vdd+0.015} v(xcml.ckni)={0.6*vdd-0.015}

.control
set frequencies = ( $frequencies )
set worst = 1e9

* Find the least drive that divides at each frequency
* The first run at full rails gives the ring's drive; the span then halves in decibels between
* a half and an eighth of the supply (3 steps, 1.5 dB). A run divides when, over 8 input
* periods near its end, the outputs make 4 periods of exactly 2 input periods (0.2%) with equal
* halves and a fixed phase to the input, and swing at least 100 mV. Whether the CML divider
* divides is printed and not judged here, since its own range is the chain bench's. Amplitudes
* are differential peaks at the Miller's input pins. Values that outlive a run are variables,
* since each run's plot is destroyed.
foreach fghz \$frequencies
  let f = \$fghz*1e9
  let period = 1/f
  let pw = period/2 - $ring_edge_s
  let tstop = 32*period
  let tmax = period/50
  let t0 = tstop - 16*period
  set period = "\$&period"
  set tstop = "\$&tstop"
  set tmax = "\$&tmax"
  set t0 = "\$&t0"
  alter @vinject[pulse] = [ 0 $vdd 40e-12 $ring_edge_s $ring_edge_s \$&pw \$&period ]
  alter @vfeedback[pulse] = [ $vdd 0 40e-12 $ring_edge_s $ring_edge_s \$&pw \$&period ]

  * the first run at full rails is the ring's drive; then halve the span in decibels
  set step = -1
  set failed = 0
  set pass_span = $(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
  set fail_span = $(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 8 }')
  while \$step < 3
    if \$step < 0
      let span = $vdd
    else
      let span = sqrt(\$fail_span*\$pass_span)
    end
    let rhi = $vdd/2 + span/2
    let rlo = $vdd/2 - span/2
    alter vhi dc = \$&rhi
    alter vlo dc = \$&rlo
    set span = "\$&span"
    tran \$tmax \$tstop 0 \$tmax
    let vin = v(ckp) - v(ckn)
    let vout = v(m_p) - v(m_n)
    let amp = -1
    let swing = -1
    let o1 = -1
    let o3 = -1
    let o5 = -1
    let c1 = -1
    let c3 = -1
    let i1 = -1
    let i5 = -1
    meas tran amp pp vin from=\$t0
    meas tran swing pp vout from=\$t0
    meas tran o1 when vout=0 rise=1 from=\$t0
    meas tran o3 when vout=0 rise=3 from=\$t0
    meas tran o5 when vout=0 rise=5 from=\$t0
    let vcml = v(ip) - v(in)
    meas tran c1 when vcml=0 rise=1 from=\$t0
    meas tran c3 when vcml=0 rise=3 from=\$t0
    let tlast = time[length(time) - 1]
    let divides = 0
    if o5 > 0 and swing > 0.1 and tlast > 0.999*\$tstop
      let back1 = o1 - 2*\$period
      let back5 = o5 - 2*\$period
      meas tran i1 when vin=0 rise=1 from=\$&back1
      meas tran i5 when vin=0 rise=1 from=\$&back5
      let ratio = (o5 - o1)/(8*\$period)
      let halves = (o3 - o1)/(o5 - o3)
      let drift = ((o5 - i5) - (o1 - i1))/\$period
      let drift = drift - floor(drift + 0.5)
      if i1 > 0 and i5 > 0 and abs(ratio - 1) < 0.002 and abs(halves - 1) < 0.02 and abs(drift) < 0.02
        let divides = 1
      end
    end
    let load_divides = 0
    if c3 > 0 and abs((c3 - c1)/(8*\$period) - 1) < 0.002
      let load_divides = 1
    end
    let amp = amp/2
    echo "point f_ghz \$fghz span_v \$span amplitude_v \$&amp out_swing_v \$&swing divides \$&divides cml_divides \$&load_divides"
    if \$step < 0
      set full = "\$&divides"
      set drive = "\$&amp"
      set sensitivity = "\$&amp"
    else
      if divides = 1
        set pass_span = "\$span"
        set sensitivity = "\$&amp"
      else
        set fail_span = "\$span"
        set failed = 1
      end
    end
    let next = \$step + 1
    if \$full = 0
      let next = 9
    end
    set step = "\$&next"
    destroy all
  end
  if \$full = 0
    echo "note: no division at full drive at \$fghz GHz"
    if \$fghz >= 5.6 and \$fghz <= 6.8
      echo "note: the ring's drive does not divide inside the specification's range, so the margin is at most 0 dB"
      set worst = 0
    end
  else
    let margin = 20*log10(\$drive/\$sensitivity)
    if \$failed = 0
      echo "note: at \$fghz GHz every span tried divides, so the sensitivity is a bound and the margin is at least this"
    end
    echo "sensitivity f_ghz \$fghz drive_v \$drive sensitivity_v \$sensitivity margin_db \$&margin"
    if \$fghz >= 5.6 and \$fghz <= 6.8 and margin < \$worst
      set worst = "\$&margin"
    end
  end
end
echo "margin_db = \$worst"

* input at rest: both rails at mid-supply, the drivers' devices holding the inputs there
alter vhi dc = $half
alter vlo dc = $half
tran 2p 6n 0 2p
let vout = v(m_p) - v(m_n)
let swing = -1
let r2 = -1
let r6 = -1
meas tran swing pp vout from=3n
meas tran r2 when vout=0 rise=2 from=3n
meas tran r6 when vout=0 rise=6 from=3n
let tlast = time[length(time) - 1]
let free = 0
if tlast < 5.99e-9
  echo "error: the rest run stopped at \$&tlast s"
else
  if swing > 0.05 and r6 > 0
    let free = 4e-9/(r6 - r2)
  end
  echo "rest_swing_v = \$&swing"
  echo "free_running_ghz = \$&free"
end
echo deck_complete
.endc
.end
DECK

start=$(cpu_seconds)
run_deck "$run" miller.sp
check_finished "$run" miller.sp
log=$run/miller.log
! grep -q '^error:' "$log" || fail "$(grep '^error:' "$log" | head -n 1 | sed 's/^error: //') (see $log)"
points=$(grep -c '^sensitivity f_ghz\|^note: no division' "$log" || true)
[ "$points" -eq "$(echo $frequencies | wc -w)" ] || fail "only $points of the frequencies measured (see $log)"
grep '^point \|^sensitivity \|^note: ' "$log"
margin=$(figure margin_db "$log")
awk -v m="$margin" 'BEGIN { exit !(m < 1e8) }' || fail "no frequency from 5.6 to 6.8 GHz in $frequencies"
figure free_running_ghz "$log" > /dev/null
grep '^margin_db = \|^free_running_ghz = \|^rest_swing_v = ' "$log"
echo "miller bench CPU: $(awk -v a="$(cpu_seconds)" -v b="$start" 'BEGIN { printf "%.1f", a - b }') s"
