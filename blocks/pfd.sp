* Seiquad window-limited PFD

* Flops and gates are hand-written transistors, not kit cells, to keep the closed-loop run fast.
.subckt pfd a b sel_pd up upb dn dnb wide vdd vss cw=0.15f

* Set flop a, D tied high, clocked by a
* The first node precharges whenever a is low, even in reset, so an edge is caught as soon as sel_pd rises.
* An input already high when the window opens sets the flop at the opening, which keeps the sign of a large lead.
Nxa_p xa a vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nxa_n xa both vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ clears after both set
Nya_p3 ya a vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7 $ precharge only
Nya_n1 ya a ya_k vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ input next to the output for timing
Nya_n2 ya_k xa ya_j vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7
Nya_n3 ya_j sel_pd vss vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7
Nya_n4 ya_j sd2 vss vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ window held two inverters past close
Nya_pw1 ya sel_pd ya_w vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nya_pw2 ya_w sd2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nya_p4 ya rstb vdd vdd pmos_slvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7 $ reset pull-up
Nqa_p qa ya vdd vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nqa_n qa ya vss vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Set flop b, same as a
Nxb_p xb b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nxb_n xb both vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nyb_p3 yb b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nyb_n1 yb b yb_k vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7
Nyb_n2 yb_k xb yb_j vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7
Nyb_n3 yb_j sel_pd vss vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7
Nyb_n4 yb_j sd2 vss vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7
Nyb_pw1 yb sel_pd yb_w vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nyb_pw2 yb_w sd2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nyb_p4 yb rstb vdd vdd pmos_slvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nqb_p qb yb vdd vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nqb_n qb yb vss vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Drive up and upb from ya
* The pass gate stands in for an inverter so that up and upb switch together.
Nupt_n ya vdd upt vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nupt_p ya vss upt vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nup_p up upt vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7 $ 1.2 fF load
Nup_n up upt vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nupm_p upm ya vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nupm_n upm ya vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nupb_p upb upm vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nupb_n upb upm vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7

* Drive dn and dnb from yb
Ndnt_n yb vdd dnt vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ndnt_p yb vss dnt vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ndn_p dn dnt vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Ndn_n dn dnt vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Ndnm_p dnm yb vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ndnm_n dnm yb vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ndnb_p dnb dnm vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Ndnb_n dnb dnm vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7

* Detect both flops set
* The two stacks swap their input order so that a and b see the same delay.
Nbn_pa both_n qa vdd vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nbn_pb both_n qb vdd vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nbn_na both_n qa both_k vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nbn_nb both_k qb vss vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nbn_nb2 both_n qb both_j vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nbn_na2 both_j qa vss vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nboth_p both both_n vdd vdd pmos_slvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7 $ clocks the sampler
Nboth_n both both_n vss vss nmos_slvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7

* Reset both flops once both are set
* The window's own reset is in the flops, so this path only sets the on-time.
Nrstb_p rstb both vdd vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nrstb_n rstb both vss vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Delay each flop output through an RC
* The RC sets the lock window. The sampler below has as many gates as the path to both, so gate delays
* mostly cancel, and what is left shrinks as the RC grows at the slow corner.
Rda qa qa_rc {27k*rscale} $ lock window near 8 ps
Cda qa_rc vss {0.55f*cscale}
Rdb qb qb_rc {27k*rscale}
Cdb qb_rc vss {0.55f*cscale}

* Sample whether either delayed output is high when the later edge arrives (TSPC)
* The first stage is a NOR that precharges only while both is low and freezes one gate after both rises.
Nsx_pa sx_m qa_rc vdd vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsx_pb sx_n qb_rc sx_m vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsx_pc sx both sx_n vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsx_na sx qa_rc sx_k vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsx_nb sx qb_rc sx_k vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsx_nf sx_k rstb vss vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsy_p sy both vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsy_n1 sy sx sy_k vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsy_n2 sy_k both vss vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsw_p near sy vdd vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsw_n1 near both sw_k vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsw_n2 sw_k sy vss vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Delay sel_pd for the preset and the capture
Nsd1_p sd1 sel_pd vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsd1_n sd1 sel_pd vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsd2_p sd2 sd1 vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ drives the flop windows
Nsd2_n sd2 sd1 vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7
Nsd3_p sd3 sd2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd3_n sd3 sd2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd4_p sd4 sd3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd4_n sd4 sd3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd5_p sd5 sd4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd5_n sd5 sd4 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd6_p sd6 sd5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd6_n sd6 sd5 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd7_p sd7 sd6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd7_n sd7 sd6 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd8_p sd8 sd7 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd8_n sd8 sd7 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd9_p sd9 sd8 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd9_n sd9 sd8 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd10_p sd10 sd9 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd10_n sd10 sd9 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* Preset the sample to wide as the window opens
* A missed edge leaves the preset in place, so a lost edge reads as wide.
Npre_p1 pre_m sd1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Npre_p2 pre sd4 pre_m vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Npre_n1 pre sd1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Npre_n2 pre sd4 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nnear_pre near pre vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* Buffer the dynamic sample before the capture flop
Nnearb_p nearb near vdd vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nnearb_n nearb near vss vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Capture the sample after window close, master
* The capture waits ten inverters past window close, because a late both pulse can outlast the window.
Nwm_tn nearb sd10 wm vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwm_tp nearb sd9 wm vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwmb_p wmb wm vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwmb_n wmb wm vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwmf_p1 wmf_p wmb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwmf_p2 wm sd10 wmf_p vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwmf_n2 wm sd9 wmf_n vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwmf_n1 wmf_n wmb vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* Capture the sample after window close, slave
Nws_tn wmb sd9 ws vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nws_tp wmb sd10 ws vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwsb_p wsb ws vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwsb_n wsb ws vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwsf_p1 wsf_p wsb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwsf_p2 ws sd9 wsf_p vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwsf_n2 ws sd10 wsf_n vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwsf_n1 wsf_n wsb vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwide_p wide ws vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwide_n wide ws vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* Wire loads
Cxa xa vss {cw*cscale}
Cya ya vss {cw*cscale}
Cya_k ya_k vss {cw*cscale}
Cya_j ya_j vss {cw*cscale}
Cya_w ya_w vss {cw*cscale}
Cqa qa vss {cw*cscale}
Cxb xb vss {cw*cscale}
Cyb yb vss {cw*cscale}
Cyb_k yb_k vss {cw*cscale}
Cyb_j yb_j vss {cw*cscale}
Cyb_w yb_w vss {cw*cscale}
Cqb qb vss {cw*cscale}
Cupt upt vss {cw*cscale}
Cupm upm vss {cw*cscale}
Cdnt dnt vss {cw*cscale}
Cdnm dnm vss {cw*cscale}
Cboth_n both_n vss {cw*cscale}
Cboth_k both_k vss {cw*cscale}
Cboth both vss {cw*cscale}
Cboth_j both_j vss {cw*cscale}
Crstb rstb vss {cw*cscale}
Cqa_rc qa_rc vss {cw*cscale}
Cqb_rc qb_rc vss {cw*cscale}
Csx_m sx_m vss {cw*cscale}
Csx_n sx_n vss {cw*cscale}
Csx sx vss {cw*cscale}
Csy sy vss {cw*cscale}
Csy_k sy_k vss {cw*cscale}
Csw_k sw_k vss {cw*cscale}
Cnear near vss {cw*cscale}
Csd1 sd1 vss {cw*cscale}
Csd2 sd2 vss {cw*cscale}
Csd3 sd3 vss {cw*cscale}
Csd4 sd4 vss {cw*cscale}
Csd5 sd5 vss {cw*cscale}
Csd6 sd6 vss {cw*cscale}
Csd7 sd7 vss {cw*cscale}
Csd8 sd8 vss {cw*cscale}
Csd9 sd9 vss {cw*cscale}
Csd10 sd10 vss {cw*cscale}
Csx_k sx_k vss {cw*cscale}
Cnearb nearb vss {cw*cscale}
Cpre pre vss {cw*cscale}
Cpre_m pre_m vss {cw*cscale}
Cwm wm vss {cw*cscale}
Cwmb wmb vss {cw*cscale}
Cwmf_p wmf_p vss {cw*cscale}
Cwmf_n wmf_n vss {cw*cscale}
Cws ws vss {cw*cscale}
Cwsb wsb vss {cw*cscale}
Cwsf_p wsf_p vss {cw*cscale}
Cwsf_n wsf_n vss {cw*cscale}

.ends pfd
