* Arbiter offset over mismatch seeds

* Select the corner here (tt, ss_hot or ff_cold)
.lib corners.lib tt
.csparam vsup={vdd}

.include ../../blocks/pfd.sp
.include ../../blocks/arbiter.sp

.param tring=156.25p tedge=15p wwin=80p

* Supplies
Vdut vdd_dut 0 {vdd}

* Drive a and b as ring-rate edges through 300 ohm
* The control loop rewrites both pulses for each offset, and the window holds the edge at 0.5 ns.
Vasrc asrc 0 PULSE(0 {vdd} {31.25p-tedge/2} {tedge} {tedge} {tring/2-tedge} {tring})
Vbsrc bsrc 0 PULSE(0 {vdd} {31.25p-tedge/2} {tedge} {tedge} {tring/2-tedge} {tring})
Ra asrc a {300*rscale}
Rb bsrc b {300*rscale}

* Open the window around the edges
Vsel selsrc 0 PULSE(0 {vdd} {0.5n-wwin/2-tedge/2} {tedge} {tedge} {wwin-tedge} 2.5n)
Rsel selsrc sel_pd {300*rscale}

* Set swap through 1 kohm
Vswap swapsrc 0 0
Rswap swapsrc swap {1000*rscale}

* Load the inputs with the PFD that shares them
Xpfd a b sel_pd up upb dn dnb wide vdd_dut 0 pfd
Cup up 0 {1f*cscale}
Cupb upb 0 {1f*cscale}
Cdn dn 0 {1f*cscale}
Cdnb dnb 0 {1f*cscale}
Cwide wide 0 {0.5f*cscale}

* Arbiter under test, early loaded with a synchroniser input
Xarb a b sel_pd swap early vdd_dut 0 arbiter
Cearly early 0 {0.5f*cscale}
Nsync_early_p early_s early vdd_dut vdd_dut pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsync_early_n early_s early 0 0 nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Cearly_s early_s 0 {0.15f*cscale}

* Start early low
.ic v(xarb.cs)={vdd}

.options method=trap

.control

* Use KLU at ff_cold, where the default solver's operating point fails for some seeds
* A run that still fails is retried once on the other solver below.
if vsup > 0.72
  option klu
end
let tr = 15e-12
let tper = 156.25e-12
let hw = tper/2 - tr
let tcap = 0.9e-9
set devices = ( n.xarb.nswb_p n.xarb.nswb_n n.xarb.nfa_n n.xarb.nfa_p n.xarb.nfb_n n.xarb.nfb_p n.xarb.nsb_n n.xarb.nsb_p n.xarb.nsa_n n.xarb.nsa_p n.xarb.nsd1_p n.xarb.nsd1_n n.xarb.nsd2_p n.xarb.nsd2_n n.xarb.nsd3_p n.xarb.nsd3_n n.xarb.nsd4_p n.xarb.nsd4_n n.xarb.nsd5_p n.xarb.nsd5_n n.xarb.ngate_p1 n.xarb.ngate_p5 n.xarb.ngate_n1 n.xarb.ngate_n5 n.xarb.nr1b_pi n.xarb.nr1b_pg n.xarb.nr1b_ni n.xarb.nr1b_ph n.xarb.nr1b_nh n.xarb.nr1b_ng n.xarb.nr1_p n.xarb.nr1_n n.xarb.nr2b_pi n.xarb.nr2b_pg n.xarb.nr2b_ni n.xarb.nr2b_ph n.xarb.nr2b_nh n.xarb.nr2b_ng n.xarb.nr2_p n.xarb.nr2_n n.xarb.nl1_pr n.xarb.nl1_po n.xarb.nl1_nr n.xarb.nl1_no n.xarb.nl2_pr n.xarb.nl2_po n.xarb.nl2_nr n.xarb.nl2_no n.xarb.ne1_p n.xarb.ne1_n n.xarb.ne2_p n.xarb.ne2_n n.xarb.ncm_tn n.xarb.ncm_tp n.xarb.ncmb_p n.xarb.ncmb_n n.xarb.ncmf_p1 n.xarb.ncmf_p2 n.xarb.ncmf_n2 n.xarb.ncmf_n1 n.xarb.ncs_tn n.xarb.ncs_tp n.xarb.ncsb_p n.xarb.ncsb_n n.xarb.ncsf_p1 n.xarb.ncsf_p2 n.xarb.ncsf_n2 n.xarb.ncsf_n1 n.xarb.nearly_p n.xarb.nearly_n )

echo "Arbiter offset at vdd $&vsup: seed, threshold swap 0 and swap 1 (t_b - t_a where early flips, ps), mean, half difference"
echo "Seed 0 has no mismatch, the last seed repeats the first."
let worst = 0
let worst_unchopped = 0
let ninvalid = 0
foreach seed 0 1 2 3 4 5 6 7 8 9 10 1

  * Draw delvtrand on every arbiter device
  if $seed > 0
    setseed $seed
  end
  foreach dev $devices
    let dv = 0
    if $seed > 0
      let dv = 0.02/sqrt(@{$dev}[nfin])*sgauss(0)
    end
    alter @{$dev}[delvtrand] = $&dv
  end
  echo "  seed $seed: draws on the latch pull-downs nl1_nr $&@n.xarb.nl1_nr[delvtrand] nl2_nr $&@n.xarb.nl2_nr[delvtrand]"

  foreach sw 0 1
    let vsw = vsup*$sw
    alter @vswap[dc] = $&vsw

    * Bisect the offset where early flips, from -6.4 ps to +6.4 ps in 0.1 ps
    let lo = -6.4e-12
    let hi = 6.4e-12
    let ok = 1
    let step = 0
    while step < 9
      if step = 0
        let o = lo
      end
      if step = 1
        let o = hi
      end
      if step > 1
        let o = (lo + hi)/2
      end
      let ta = 31.25e-12 - o/2 - tr/2
      let tb = 31.25e-12 + o/2 - tr/2
      alter @vasrc[pulse] = [ 0 $&vsup $&ta $&tr $&tr $&hw $&tper ]
      alter @vbsrc[pulse] = [ 0 $&vsup $&tb $&tr $&tr $&hw $&tper ]
      let tend = 0
      tran 1p 0.92n 0 1p
      let tend = time[length(time)-1]

      * Retry a run whose operating point failed on the other solver
      if tend < 0.919e-9
        if vsup > 0.72
          option sparse
        else
          option klu
        end
        let tend = 0
        tran 1p 0.92n 0 1p
        let tend = time[length(time)-1]
        if vsup > 0.72
          option klu
        else
          option sparse
        end
      end
      let ve = -1
      meas tran ve find v(early) at=$&tcap
      let dec = 0
      if ve > vsup/2
        let dec = 1
      end
      if tend < 0.919e-9 | (ve > 0.1*vsup & ve < 0.9*vsup)
        echo "    FAILED at seed $seed swap $sw offset $&o: end $&tend early $&ve"
        let ok = 0
      end

      * Keep the bracket where early differs at its ends
      * With swap 0 early is high for large positive offsets, with swap 1 for large negative ones.
      let high_side = dec
      if $sw = 1
        let high_side = 1 - dec
      end
      if step = 0 & high_side = 1
        echo "    FAILED: bracket low end already reads the high side"
        let ok = 0
      end
      if step = 1 & high_side = 0
        echo "    FAILED: bracket high end still reads the low side"
        let ok = 0
      end
      if step > 1
        if high_side = 1
          let hi = o
        else
          let lo = o
        end
      end
      destroy all
      let step = step + 1
    end
    let thr{$sw} = (lo + hi)/2*1e12
    let good{$sw} = ok
  end
  let mean = (thr0 + thr1)/2
  let half = (thr0 - thr1)/2
  if good0 = 0 | good1 = 0
    let ninvalid = ninvalid + 1
  end
  if $seed > 0 & good0 & good1 & abs(mean) > worst
    let worst = abs(mean)
  end
  if $seed > 0 & good0 & abs(thr0) > worst_unchopped
    let worst_unchopped = abs(thr0)
  end
  if $seed > 0 & good1 & abs(thr1) > worst_unchopped
    let worst_unchopped = abs(thr1)
  end
  echo "seed $seed thr0_ps $&thr0 thr1_ps $&thr1 mean_ps $&mean half_diff_ps $&half valid $&good0 $&good1"
end
if ninvalid > 0
  echo "FAIL: $&ninvalid seeds have an invalid threshold and are left out of the worst figures"
end
echo "worst unchopped threshold over seeds 1 to 10: $&worst_unchopped ps"
echo "worst mean offset over seeds 1 to 10: $&worst ps"
echo "bench done"
quit
.endc
.end
