* Seiquad chopped arbiter

* Gates and the capture flop are hand-written transistors, not kit cells, to keep the closed-loop run fast.
.subckt arbiter a b sel_pd swap early vdd vss cw=0.15f

* Invert swap
Nswb_p swapb swap vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nswb_n swapb swap vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* Select the first input
Nfa_n a swapb first vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfa_p a swap first vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfb_n b swap first vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfb_p b swapb first vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Select the second input
Nsb_n b swapb second vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsb_p b swap second vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsa_n a swap second vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsa_p a swapb second vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Delay sel_pd
Nsd1_p sd1 sel_pd vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsd1_n sd1 sel_pd vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsd2_p sd2 sd1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsd2_n sd2 sd1 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsd3_p sd3 sd2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd3_n sd3 sd2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd4_p sd4 sd3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd4_n sd4 sd3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd5_p sd5 sd4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd5_n sd5 sd4 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* Open the gate with sel_pd and close it after the capture
* The gate closes five inverters after window close, one past the capture, so the latch still holds when the flop samples it.
Ngate_p1 gate sd1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ngate_p5 gate sd5 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ngate_n1 gate sd1 gate_k vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ngate_n5 gate_k sd5 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Gate the first input and hold it until the gate closes
* The input holds itself, so the decision outlasts the ring's falling edge at every corner.
Nr1b_pi r1b_m first vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7 $ low offset
Nr1b_pg r1b gate vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nr1b_ni r1b first r1b_k vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nr1b_ph r1b r1 r1b_m vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nr1b_nh r1b r1 r1b_k vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nr1b_ng r1b_k gate vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nr1_p r1 r1b vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nr1_n r1 r1b vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7

* Gate the second input and hold it until the gate closes
Nr2b_pi r2b_m second vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nr2b_pg r2b gate vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nr2b_ni r2b second r2b_k vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nr2b_ph r2b r2 r2b_m vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nr2b_nh r2b r2 r2b_k vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nr2b_ng r2b_k gate vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nr2_p r2 r2b vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nr2_n r2 r2b vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7

* Latch the first arrival
Nl1_pr o1 r1 vdd vdd pmos_lvt l=20n nfin=4 asej=5.83e-15 adej=5.83e-15 psej=3.24e-7 pdej=3.24e-7 $ low offset
Nl1_po o1 o2 vdd vdd pmos_lvt l=20n nfin=4 asej=5.83e-15 adej=5.83e-15 psej=3.24e-7 pdej=3.24e-7
Nl1_nr o1 r1 l1_k vss nmos_lvt l=20n nfin=4 asej=5.83e-15 adej=5.83e-15 psej=3.24e-7 pdej=3.24e-7
Nl1_no l1_k o2 vss vss nmos_lvt l=20n nfin=4 asej=5.83e-15 adej=5.83e-15 psej=3.24e-7 pdej=3.24e-7
Nl2_pr o2 r2 vdd vdd pmos_lvt l=20n nfin=4 asej=5.83e-15 adej=5.83e-15 psej=3.24e-7 pdej=3.24e-7
Nl2_po o2 o1 vdd vdd pmos_lvt l=20n nfin=4 asej=5.83e-15 adej=5.83e-15 psej=3.24e-7 pdej=3.24e-7
Nl2_nr o2 r2 l2_k vss nmos_lvt l=20n nfin=4 asej=5.83e-15 adej=5.83e-15 psej=3.24e-7 pdej=3.24e-7
Nl2_no l2_k o1 vss vss nmos_lvt l=20n nfin=4 asej=5.83e-15 adej=5.83e-15 psej=3.24e-7 pdej=3.24e-7

* Read both latch outputs alike
Ne1_p e1 o1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ne1_n e1 o1 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ne2_p e2 o2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ balances the latch load
Ne2_n e2 o2 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Capture the decision after window close, master
* The master closes four inverters after window close, when the latch has settled and still holds.
* At window open it opens on sd4, one inverter after the slave has closed on sd3.
Ncm_tn e1 sd4 cm vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ settles cm before sd4 falls
Ncm_tp e1 sd5 cm vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ncmb_p cmb cm vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncmb_n cmb cm vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncmf_p1 cmf_p cmb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncmf_p2 cm sd4 cmf_p vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncmf_n2 cm sd5 cmf_n vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncmf_n1 cmf_n cmb vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* Capture the decision after window close, slave
Ncs_tn cmb sd3 cs vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncs_tp cmb sd2 cs vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncsb_p csb cs vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncsb_n csb cs vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncsf_p1 csf_p csb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncsf_p2 cs sd3 csf_p vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncsf_n2 cs sd2 csf_n vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncsf_n1 csf_n csb vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nearly_p early cs vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nearly_n early cs vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* Wire loads
Cswapb swapb vss {cw*cscale}
Cfirst first vss {cw*cscale}
Csecond second vss {cw*cscale}
Csd1 sd1 vss {cw*cscale}
Csd2 sd2 vss {cw*cscale}
Csd3 sd3 vss {cw*cscale}
Csd4 sd4 vss {cw*cscale}
Csd5 sd5 vss {cw*cscale}
Cgate gate vss {cw*cscale}
Cgate_k gate_k vss {cw*cscale}
Cr1b r1b vss {cw*cscale}
Cr1b_k r1b_k vss {cw*cscale}
Cr1b_m r1b_m vss {cw*cscale}
Cr1 r1 vss {cw*cscale}
Cr2b r2b vss {cw*cscale}
Cr2b_k r2b_k vss {cw*cscale}
Cr2b_m r2b_m vss {cw*cscale}
Cr2 r2 vss {cw*cscale}
Co1 o1 vss {cw*cscale}
Co2 o2 vss {cw*cscale}
Cl1_k l1_k vss {cw*cscale}
Cl2_k l2_k vss {cw*cscale}
Ce1 e1 vss {cw*cscale}
Ce2 e2 vss {cw*cscale}
Ccm cm vss {cw*cscale}
Ccmb cmb vss {cw*cscale}
Ccmf_p cmf_p vss {cw*cscale}
Ccmf_n cmf_n vss {cw*cscale}
Ccs cs vss {cw*cscale}
Ccsb csb vss {cw*cscale}
Ccsf_p csf_p vss {cw*cscale}
Ccsf_n csf_n vss {cw*cscale}

.ends arbiter
