* TSPC divide-by-4 and select pulse
.subckt tspc_div4 i q ckp inj_en sel fb_clk div_state1 div_state0 vdd vss cw=0.15f

* Buffer i and q with equal loads
* The cml2cmos outputs i and q are IP outputs too, so each sees one equal gate here.
Nbi_p ib1 i vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ one light gate on the IP output
Nbi_n ib1 i vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nbq_p qb1 q vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ matches the i load
Nbq_n qb1 q vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Make positive copies for the decode
Ndi_p i2 ib1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ndi_n i2 ib1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ndq_p q2 qb1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ndq_n q2 qb1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* Drive the flop clock
* qb1 carries a dummy of this driver so that the decode sees i and q with equal delay.
Nck_p clk ib1 vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7 $ drives twelve clock gates
Nck_n clk ib1 vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nckd_p qdummy qb1 vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7 $ load match for qb1
Nckd_n qdummy qb1 vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7

* Johnson bit 0, TSPC flop, x0 = not s1 after the edge
Nf0_p1 f0a s1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ two in series for 1.7 GHz at ss_hot
Nf0_p2 f0x clk f0a vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf0_n1 f0x s1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7 $ stage 1 pull-down, unstacked
Nf0_p3 f0y clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf0_n2 f0y f0x f0b vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ evaluate within a quarter i period
Nf0_n3 f0b clk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf0_p4 x0 f0y vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf0_n4 x0 f0y f0c vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf0_n5 f0c clk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Johnson bit 1, TSPC flop, x1 = not s0 after the edge
Nf1_p1 f1a s0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf1_p2 f1x clk f1a vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf1_n1 f1x s0 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nf1_p3 f1y clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf1_n2 f1y f1x f1b vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf1_n3 f1b clk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf1_p4 x1 f1y vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf1_n4 x1 f1y f1c vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf1_n5 f1c clk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Retime inj_en to the i edge, x2 = not inj_en after the edge
* inj_en comes from the reference domain and can change inside a window, so it moves
* on the i edge a ring period before any selectable quadrant opens.
Nf2_p1 f2a inj_en vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ same flop as the counter
Nf2_p2 f2x clk f2a vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf2_n1 f2x inj_en vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nf2_p3 f2y clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf2_n2 f2y f2x f2b vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf2_n3 f2b clk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf2_p4 x2 f2y vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf2_n4 x2 f2y f2c vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf2_n5 f2c clk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nen_p en x2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nen_n en x2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* Restore the state statically
* x0 and x1 float while clk is low, so each drives one inverter and nothing else.
Ns0b_p s0b x0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7 $ only load on the dynamic node
Ns0b_n s0b x0 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ns0_p s0 s0b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ns0_n s0 s0b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ns1_p s1 x1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ns1_n s1 x1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ns1b_p s1b s1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ns1b_n s1b s1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* Drive the state and feedback clock outputs
Nos0_p div_state0 s0b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ one logic input
Nos0_n div_state0 s0b vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nos1_p div_state1 s1b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nos1_n div_state1 s1b vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nofb_p fb_clk s1b vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7 $ about 5 fF of logic
Nofb_n fb_clk s1b vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7

* Delay ckp for the ring-rate gate
* The gate must open about 37 ps after the quadrant window, which opens a divider delay
* plus four gates after its ckp edge. Tap c15 places SEL across the replaced ring edge
* with the real divider chain and ring clock tap at tt.
* Move the tap two stages (about 15 ps at tt) for each 15 ps of divider delay. Use odd
* taps only, since an even tap gates the other ckp half, which straddles a window edge.
Nc1_p c1 ckp vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7 $ minimum, light load on ckp
Nc1_n c1 ckp vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc2_p c2 c1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc2_n c2 c1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc3_p c3 c2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc3_n c3 c2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc4_p c4 c3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc4_n c4 c3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc5_p c5 c4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc5_n c5 c4 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc6_p c6 c5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc6_n c6 c5 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc7_p c7 c6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc7_n c7 c6 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc8_p c8 c7 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc8_n c8 c7 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc9_p c9 c8 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc9_n c9 c8 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc10_p c10 c9 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc10_n c10 c9 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc11_p c11 c10 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc11_n c11 c10 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc12_p c12 c11 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc12_n c12 c11 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc13_p c13 c12 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc13_n c13 c12 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc14_p c14 c13 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc14_n c14 c13 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc15_p c15 c14 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc15_n c15 c14 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* Decode the quadrant, i and q both high
* Use i2 q2, ib1 q2 or ib1 qb1 to move sel by a ring period. Never i2 qb1, the state
* changes inside that quadrant. ib1 is one inverter ahead of i2, so recheck the margins.
Nqd_p1 nquad i2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nqd_p2 nquad q2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nqd_n1 nquad i2 qdn vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ stacked pull-down doubled
Nqd_n2 qdn q2 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Decode the state, s1 and s0 both high, with the enable
* Any of s1 or s1b with s0 or s0b picks one of the four states.
Nsd_p1 nstate en vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd_p2 nstate s1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd_p3 nstate s0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd_n1 nstate en sda vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ stacked pull-down doubled
Nsd_n2 sda s1 sdb vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsd_n3 sdb s0 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* Combine quadrant and state into the window
Nwn_p1 wna nquad vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ stacked pull-up doubled
Nwn_p2 win nstate wna vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nwn_n1 win nquad vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwn_n2 win nstate vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* Gate the window with the ckp half period
* Both sel edges come from the gate input, so it sits at the output end of the stack.
Nsg_p1 selb win vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsg_p2 selb c15 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsg_n1 selb c15 sgn vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7 $ sets both sel edges
Nsg_n2 sgn win vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7

* Drive sel to the injection stage and its delayed copy
Nso_p sel selb vdd vdd pmos_lvt l=20n nfin=4 asej=5.83e-15 adej=5.83e-15 psej=3.24e-7 pdej=3.24e-7 $ two select gates and a copy
Nso_n sel selb vss vss nmos_lvt l=20n nfin=4 asej=5.83e-15 adej=5.83e-15 psej=3.24e-7 pdej=3.24e-7

* Wire loads
Cib1 ib1 vss {cw*cscale}
Cqb1 qb1 vss {cw*cscale}
Ci2 i2 vss {cw*cscale}
Cq2 q2 vss {cw*cscale}
Cclk clk vss {cw*cscale}
Cqdummy qdummy vss {cw*cscale}
Cf0a f0a vss {cw*cscale}
Cf0x f0x vss {cw*cscale}
Cf0y f0y vss {cw*cscale}
Cf0b f0b vss {cw*cscale}
Cf0c f0c vss {cw*cscale}
Cx0 x0 vss {cw*cscale}
Cf1a f1a vss {cw*cscale}
Cf1x f1x vss {cw*cscale}
Cf1y f1y vss {cw*cscale}
Cf1b f1b vss {cw*cscale}
Cf1c f1c vss {cw*cscale}
Cx1 x1 vss {cw*cscale}
Cf2a f2a vss {cw*cscale}
Cf2x f2x vss {cw*cscale}
Cf2y f2y vss {cw*cscale}
Cf2b f2b vss {cw*cscale}
Cf2c f2c vss {cw*cscale}
Cx2 x2 vss {cw*cscale}
Cen en vss {cw*cscale}
Cs0b s0b vss {cw*cscale}
Cs0 s0 vss {cw*cscale}
Cs1 s1 vss {cw*cscale}
Cs1b s1b vss {cw*cscale}
Cc1 c1 vss {cw*cscale}
Cc2 c2 vss {cw*cscale}
Cc3 c3 vss {cw*cscale}
Cc4 c4 vss {cw*cscale}
Cc5 c5 vss {cw*cscale}
Cc6 c6 vss {cw*cscale}
Cc7 c7 vss {cw*cscale}
Cc8 c8 vss {cw*cscale}
Cc9 c9 vss {cw*cscale}
Cc10 c10 vss {cw*cscale}
Cc11 c11 vss {cw*cscale}
Cc12 c12 vss {cw*cscale}
Cc13 c13 vss {cw*cscale}
Cc14 c14 vss {cw*cscale}
Cc15 c15 vss {cw*cscale}
Cnquad nquad vss {cw*cscale}
Cqdn qdn vss {cw*cscale}
Cnstate nstate vss {cw*cscale}
Csda sda vss {cw*cscale}
Csdb sdb vss {cw*cscale}
Cwna wna vss {cw*cscale}
Cwin win vss {cw*cscale}
Cselb selb vss {cw*cscale}
Csgn sgn vss {cw*cscale}
.ends tspc_div4
