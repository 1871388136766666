Ring injection sweep

* set the corner here
.lib corners.lib tt

.include ../../blocks/bias.sp
.include ../../blocks/ring.sp
.include ../../blocks/miller_div2.sp
.param miller_wire=1
.csparam supply={vdd}
.option method=trap

* place SEL about the replaced feedback edge as the select generator does
.csparam sel_open=45e-12 sel_close=20e-12 ramp=15e-12

* set the lock band and VCTRL to skip the band sweep and the search (-1 to search)
.csparam lock_band=-1 lock_vctrl=-1

* set the slowest band-0 frequency expected at the corner, which sets the length of each band run
.csparam f_slow=2.0e9

Vdd vdd 0 {vdd}
Vring vdd_ring 0 {vdd}

* bias and ring
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Xring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate vdd_ring 0 ring

* load the ring as the ring bench does
Xmiller ckp ckn m_p m_n vdd 0 miller_div2 wire={miller_wire}
Nload_ckp_p ckp_load ckp vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nload_ckp_n ckp_load ckp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Cload_ckp ckp_load 0 0.5f
Nload_gate_p gate_load sel_gate vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Nload_gate_n gate_load sel_gate 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Cload_gate gate_load 0 1f
Cload_m_p m_p 0 2f
Cload_m_n m_n 0 2f
Cload_inj inj_edge 0 1f
Cload_nat nat_edge 0 1f
Cload_selpd sel_pd 0 1f
Cw_ckp ckp 0 {0.15f*cscale}
Cw_ckn ckn 0 {0.15f*cscale}
Cw_sel_gate sel_gate 0 {0.15f*cscale}
Cw_ref ref 0 {0.15f*cscale}
Cw_sel sel 0 {0.15f*cscale}

* bias consumers that are not in this bench
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* drive VCTRL, the band, REF and SEL through source resistance
Vctl vctl_src 0 dc 0.35
Rctl vctl_src vctrl 100
Vband3 band3_src 0 dc 0
Vband2 band2_src 0 dc 0
Vband1 band1_src 0 dc 0
Vband0 band0_src 0 dc 0
Rband3 band3_src band3 1k
Rband2 band2_src band2 1k
Rband1 band1_src band1 1k
Rband0 band0_src band0 1k
Vref ref_src 0 pwl(0 0 1 0)
Rref ref_src ref 100
Vsel sel_src 0 pwl(0 0 1 0)
Rsel sel_src sel 1k

* start the ring from a kick, because its operating point does not converge at ff_cold
.ic v(xring.ring2)=0 v(xring.feedback)={vdd}

.control
set noaskquit

* keep every figure in the constant plot, because each run's plot is destroyed after it
* Measures go into names starting with m_ in the run's plot and are copied here.
let half = supply / 2
let level_mid = supply / 2
let target = 6.4e9
let step = 1e-12
let freqs = vector(16) * 0
let offsets = vector(16) * 0
let best = -1
let best_miss = 1e12
let b = 0
let moves = 0
let stop = 0
let fa = -1
let fb = -1
let va = 0
let vb = 0
let vlock = 0
let tries = 0
let tp = vector(2) * 0
let side = 0
let slope = 0
let t_fb = -1
let t_nat = -1
let t_natrise = -1
let t_nat4 = -1
let t_free = -1
let half_free = 0
let lock_offset = 0
let supply_ma = 0
let duty = 0
let tfinal = 0
let delay = 25e-12
let t_ref = 0
let targets = vector(9) * 5e-12 - 20e-12
let errors = vector(9) * 0
let shifts = vector(9) * 0
let stretches = vector(9) * 0
let j = 0

* sweep the bands at vmid with SEL low
* Each band runs six periods of its slowest expected frequency past 0.3 ns, and the third to
* fifth falls of the mux output are timed. The replica offset is nat_edge less inj_edge at the
* third edge.
if lock_band < 0
  echo "injection_sweep: supply $&supply V, every band at vmid $&level_mid V"
  let b = 0
  while b < 16
    let v0 = supply * (b - 2 * floor(b / 2))
    let v1 = supply * (floor(b / 2) - 2 * floor(b / 4))
    let v2 = supply * (floor(b / 4) - 2 * floor(b / 8))
    let v3 = supply * floor(b / 8)
    alter Vband0 dc = $&v0
    alter Vband1 dc = $&v1
    alter Vband2 dc = $&v2
    alter Vband3 dc = $&v3
    alter Vctl dc = $&level_mid
    let stop = 0.3e-9 + 6 / (f_slow * 1.06 ^ b)
    tran $&step $&stop 0 $&step uic
    let m_a = -1
    let m_b = -1
    let m_i = -1
    let m_n = -1
    meas tran m_a when v(xring.inject)=$&half fall=3
    meas tran m_b when v(xring.inject)=$&half fall=5
    meas tran m_i when v(inj_edge)=$&half rise=3
    let m_from = m_i - 40e-12
    meas tran m_n when v(nat_edge)=$&half rise=1 from=$&m_from
    if m_a > 0 and m_b > m_a and m_i > 0 and m_n > 0
      let freqs[b] = 2 / (m_b - m_a)
      let offsets[b] = m_n - m_i
      let m_ghz = 2 / (m_b - m_a) / 1e9
      let m_ps = (m_n - m_i) * 1e12
      echo "band $&b vctrl $&level_mid f_ghz $&m_ghz replica_offset_ps $&m_ps"
      if abs(freqs[b] - target) < best_miss
        let best_miss = abs(freqs[b] - target)
        let best = b
      end
    else
      echo "error: band $&b did not run at vmid"
    end
    destroy all
    let b = b + 1
  end
  if best < 0
    echo "error: no band ran"
    quit
  end
else
  let best = lock_band
end
* find VCTRL for 6.4 GHz by secant steps from vmid or the given VCTRL, moving to the next band
* when the steps leave the range from 0.15 V to 0.1 V under the supply
let stop = 0.3e-9 + 6 / target
let vb = level_mid
if lock_vctrl > 0
  let vb = lock_vctrl
end
let tries = 0
let moves = 0
while tries < 8
  let v0 = supply * (best - 2 * floor(best / 2))
  let v1 = supply * (floor(best / 2) - 2 * floor(best / 4))
  let v2 = supply * (floor(best / 4) - 2 * floor(best / 8))
  let v3 = supply * floor(best / 8)
  alter Vband0 dc = $&v0
  alter Vband1 dc = $&v1
  alter Vband2 dc = $&v2
  alter Vband3 dc = $&v3
  alter Vctl dc = $&vb
  tran $&step $&stop 0 $&step uic
  let m_a = -1
  let m_b = -1
  meas tran m_a when v(xring.inject)=$&half fall=3
  meas tran m_b when v(xring.inject)=$&half fall=5
  if m_a < 0 or m_b < m_a
    echo "error: the ring did not run at VCTRL $&vb"
    quit
  end
  let fb = 2 / (m_b - m_a)
  destroy all
  let m_ghz = fb / 1e9
  echo "search band $&best vctrl $&vb f_ghz $&m_ghz"
  if abs(fb - target) < 2e-4 * target
    break
  end
  if tries = 0
    let va = vb
    let fa = fb
    let vb = va + 0.03
    if fa > target
      let vb = va - 0.03
    end
  else
    let m_next = vb + (target - fb) * (vb - va) / (fb - fa)
    let va = vb
    let fa = fb
    let vb = m_next
  end
  let tries = tries + 1
  if vb < 0.15 or vb > supply - 0.1
    if moves > 3
      echo "error: no band reaches 6.4 GHz within four moves"
      quit
    end
    if vb < 0.15
      let best = best - 1
    else
      let best = best + 1
    end
    if best < 0 or best > 15
      echo "error: 6.4 GHz lies outside the bands"
      quit
    end
    let moves = moves + 1
    let tries = 0
    let vb = level_mid
  end
end
if abs(fb - target) > 2e-4 * target
  echo "error: no VCTRL within 0.02% of 6.4 GHz"
  quit
end
let vlock = vb

* take the period slope 10 mV either side of the lock point
let side = 0
while side < 2
  let m_v = vlock - 0.01 + 0.02 * side
  alter Vctl dc = $&m_v
  tran $&step $&stop 0 $&step uic
  let m_a = -1
  let m_b = -1
  meas tran m_a when v(xring.inject)=$&half fall=3
  meas tran m_b when v(xring.inject)=$&half fall=5
  if m_a < 0 or m_b < m_a
    echo "error: the ring did not run at VCTRL $&m_v"
    quit
  end
  let tp[side] = (m_b - m_a) / 2
  destroy all
  let side = side + 1
end
let slope = (tp[1] - tp[0]) / 0.02 * 1e12
echo "lock point band $&best vctrl $&vlock dT/dV $&slope ps/V"
alter Vctl dc = $&vlock

* run free with SEL low as the reference for every injected run
* The window is placed about the first feedback rise after 1.3 ns, which leaves about eight
* periods for the start-up to settle, and the run ends six periods later.
let tfinal = 1.3e-9 + 7 / target
tran $&step $&tfinal 0 $&step uic
let m_fb = -1
let m_nat = -1
let m_natrise = -1
let m_nat4 = -1
let m_nedge = -1
let m_iedge = -1
let m_q = -1
let m_r = -1
let m_cr = -1
let m_cf = -1
let m_cr2 = -1
meas tran m_fb when v(xring.feedback)=$&half rise=1 from=1.3n
let m_from = m_fb - 50e-12
meas tran m_nat when v(xring.inject)=$&half fall=1 from=$&m_from
meas tran m_natrise when v(xring.inject)=$&half rise=1 from=$&m_nat
meas tran m_nat4 when v(xring.inject)=$&half fall=5 from=$&m_from
meas tran m_iedge when v(inj_edge)=$&half rise=1 from=$&m_from
let m_from = m_iedge - 40e-12
meas tran m_nedge when v(nat_edge)=$&half rise=1 from=$&m_from
let m_from = m_nat - 4 / target
meas tran m_q when v(xring.inject)=$&half fall=1 from=$&m_from
meas tran m_r when v(xring.inject)=$&half fall=5 from=$&m_from
let m_current = 0
meas tran m_current avg i(Vring) from=$&m_q to=$&m_r
meas tran m_cr when v(ckp)=$&half rise=1 from=$&m_q
meas tran m_cf when v(ckp)=$&half fall=1 from=$&m_cr
meas tran m_cr2 when v(ckp)=$&half rise=1 from=$&m_cf
if m_fb < 0 or m_nat < 0 or m_natrise < 0 or m_nat4 < 0 or m_nedge < 0 or m_q < 0 or m_r < m_q or m_cr < 0 or m_cf < 0 or m_cr2 < 0
  echo "error: the free-running reference run has no window"
  quit
end
let t_fb = m_fb
let t_nat = m_nat
let t_natrise = m_natrise
let t_nat4 = m_nat4
let t_free = (m_nat4 - m_nat) / 4
let half_free = (m_natrise - m_nat) * 1e12
let lock_offset = (m_nedge - m_iedge) * 1e12
let supply_ma = -m_current * 1e3
let duty = (m_cf - m_cr) / (m_cr2 - m_cr) * 100
destroy all
let m_ghz = 1 / t_free / 1e9
let m_ps = (t_nat - t_fb) * 1e12
echo "free run: period $&t_free s ($&m_ghz GHz), low half $&half_free ps, ckp duty $&duty %"
echo "free run: feedback rise to mux fall $&m_ps ps, replica offset $&lock_offset ps, ring supply $&supply_ma mA"

* place SEL about the replaced edge
let m_s1 = t_fb - sel_open - ramp / 2
let m_s2 = t_fb - sel_open + ramp / 2
let m_s3 = t_fb + sel_close - ramp / 2
let m_s4 = t_fb + sel_close + ramp / 2
alter @vsel[pwl] = [ 0 0 $&m_s1 0 $&m_s2 $&supply $&m_s3 $&supply $&m_s4 0 ]

* time REF to the mux output by two injected runs aimed at zero error
* The second run starts from the delay that the first measured, because the delay moves a
* little with the place of the edge in the window.
let m_pass = 0
while m_pass < 2
  let t_ref = t_nat - delay
  let m_r1 = t_ref - ramp / 2
  let m_r2 = t_ref + ramp / 2
  alter @vref[pwl] = [ 0 0 $&m_r1 0 $&m_r2 $&supply $&tfinal $&supply ]
  tran $&step $&tfinal 0 $&step uic
  let m_inj = -1
  let m_from = t_fb - 60e-12
  meas tran m_inj when v(xring.inject)=$&half fall=1 from=$&m_from
  if m_inj < 0
    echo "error: no injected edge in the timing run"
    quit
  end
  let delay = m_inj - t_ref
  destroy all
  let m_pass = m_pass + 1
end
echo "REF to mux output $&delay s"

* sweep the reference edge from 20 ps early to 20 ps late
echo "point target_ps e_ps stretch_ps shift_ps feedback_v ring2_v open_ps release_ps pfd_ps window_ps"
let j = 0
while j < 9
  let t_ref = t_nat - targets[j] - delay
  let m_r1 = t_ref - ramp / 2
  let m_r2 = t_ref + ramp / 2
  alter @vref[pwl] = [ 0 0 $&m_r1 0 $&m_r2 $&supply $&tfinal $&supply ]
  tran $&step $&tfinal 0 $&step uic
  let m_inj = -1
  let m_rise = -1
  let m_inj4 = -1
  let m_rel = -1
  let m_open = -1
  let m_ie = -1
  let m_ne = -1
  let m_vfb = -1
  let m_vr2 = -1
  let m_fbw = -1
  let m_from = t_fb - 60e-12
  meas tran m_fbw when v(xring.feedback)=$&half rise=1 from=$&m_from
  meas tran m_inj when v(xring.inject)=$&half fall=1 from=$&m_from
  meas tran m_rise when v(xring.inject)=$&half rise=1 from=$&m_inj
  meas tran m_inj4 when v(xring.inject)=$&half fall=5 from=$&m_from
  meas tran m_open when v(xring.sel_ref)=$&half rise=1 from=$&m_s1
  meas tran m_rel when v(xring.sel_ref)=$&half fall=1 from=$&m_from
  meas tran m_ie when v(inj_edge)=$&half rise=1 from=$&m_from
  meas tran m_ne when v(nat_edge)=$&half rise=1 from=$&m_from
  meas tran m_vfb find v(xring.feedback) at=$&m_inj
  meas tran m_vr2 find v(xring.ring2) at=$&m_inj
  if m_inj < 0 or m_rise < 0 or m_inj4 < 0 or m_open < 0 or m_rel < 0 or m_ie < 0 or m_ne < 0 or m_vfb < -0.5 or m_vr2 < -0.5 or m_fbw < 0
    echo "error: injected run $&j has an edge missing"
    quit
  end
  let errors[j] = t_nat - m_inj
  let stretches[j] = (m_rise - m_inj) * 1e12 - half_free
  let shifts[j] = ((m_inj4 - m_inj) - (t_nat4 - t_nat)) * 1e12
  let m_e = errors[j] * 1e12
  let m_tg = targets[j] * 1e12
  let m_st = stretches[j]
  let m_sh = shifts[j]
  let m_rl = (m_rel - m_inj) * 1e12
  let m_op = (m_open - t_fb) * 1e12
  let m_pfd = (m_ne - m_ie) * 1e12
  let m_win = (m_fbw - t_fb) * 1e12
  echo "point $&j $&m_tg $&m_e $&m_st $&m_sh $&m_vfb $&m_vr2 $&m_op $&m_rl $&m_pfd $&m_win"
  destroy all
  let j = j + 1
end

* take k as minus the slope of the shift between neighbouring points
echo "k e_mid_ps k"
let j = 0
while j < 8
  let m_mid = (errors[j] + errors[j + 1]) / 2 * 1e12
  let m_k = -(shifts[j + 1] - shifts[j]) / ((errors[j + 1] - errors[j]) * 1e12)
  echo "k $&m_mid $&m_k"
  let j = j + 1
end
let m_k = -(shifts[8] - shifts[0]) / ((errors[8] - errors[0]) * 1e12)
echo "k over the sweep $&m_k"
echo deck_complete
.endc

.end
