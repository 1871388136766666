* TSPC divide-by-4 and select pulse
.subckt tspc_div4 i q ckp sel_gate inj_en count_i sel_code3 sel_code2 sel_code1 sel_code0 sel fb_clk
+ div_state1 div_state0 vdd vss cw=0.15f

* buffer i and q with equal loads
* The cml2cmos outputs are IP outputs too, so each sees one equal gate here.
Nbin ib1 i vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ one light gate on the IP output
Nbip ib1 i vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nbqn qb1 q vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ matches the i load
Nbqp qb1 q vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* delay i and q for the decode
* Two inverters move the quadrant windows later, which places the select latch's capture
* between two gate rises over the corners and the band range. At ss_hot and 6.8 GHz the window
* closes only about 25 ps before the next gate rise, and the ring period after an injected edge
* can be 15 ps short, so these are sized up to keep the window from reaching that rise.
Ndlin id2 ib1 vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-7 pdej=4.32e-7
Ndlip id2 ib1 vdd vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-7 pdej=4.32e-7
Ndlqn qd2 qb1 vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-7 pdej=4.32e-7
Ndlqp qd2 qb1 vdd vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-7 pdej=4.32e-7
Ndmin ib3 id2 vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Ndmip ib3 id2 vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Ndmqn qb3 qd2 vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Ndmqp qb3 qd2 vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7

* make equal-delay copies of both senses
* The inverted copy passes an always-on transmission gate, which matches the fourth inverter.
Ndin i4 ib3 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ndip i4 ib3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ndqn q4 qb3 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ndqp q4 qb3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ntib_n ib4 vdd ib3 vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ntib_p ib4 vss ib3 vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ntqb_n qb4 vdd qb3 vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ntqb_p qb4 vss qb3 vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* make the i clock
* qb1 carries a dummy of this driver so that the decode sees i and q with equal delay.
Nckin clk_i ib1 vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7 $ counter clock mux and state latches
Nckip clk_i ib1 vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Nckdn qdummy qb1 vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7 $ load match for qb1
Nckdp qdummy qb1 vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7

* gate ckp into the prescaler while the counter counts it
Nenbn en_b count_i vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nenbp en_b count_i vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Npg_pa pclk_b en_b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ light load on ckp, matched on ckn
Npg_pb pclk_b ckp vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Npg_nb pclk_b ckp pg_n vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Npg_na pg_n en_b vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Npckn pclk pclk_b vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ drives eight clock gates
Npckp pclk pclk_b vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7

* divide ckp by four, Johnson pair
Nfpa_p1 fpaa pre1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ same flop as the counter
Nfpa_p2 fpax pclk fpaa vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfpa_n1 fpax pre1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nfpa_p3 fpay pclk vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfpa_n2 fpay fpax fpab vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfpa_n3 fpab pclk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfpa_p4 xpa fpay vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfpa_n4 xpa fpay fpac vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfpa_n5 fpac pclk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Npan pre0b xpa vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7 $ only load on the dynamic node
Npap pre0b xpa vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nfpb_p1 fpba pre0b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfpb_p2 fpbx pclk fpba vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfpb_n1 fpbx pre0b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nfpb_p3 fpby pclk vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfpb_n2 fpby fpbx fpbb vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfpb_n3 fpbb pclk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfpb_p4 xpb fpby vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfpb_n4 xpb fpby fpbc vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nfpb_n5 fpbc pclk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Npbn pre1b xpb vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7 $ only load on the dynamic node
Npbp pre1b xpb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Npcn pre1 pre1b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Npcp pre1 pre1b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* clock the counter from i or from the prescaler
* count_i switches the mux at any phase. A short clock pulse can shift the count, which leaves
* a legal Johnson state, so the logic neither counts nor samples across a switch.
Ncm_pa1 cm_a count_i vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ AOI22 select
Ncm_pb1 cm_a clk_i vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ncm_pa2 cnt_clk_b en_b cm_a vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ncm_pb2 cnt_clk_b pre1 cm_a vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ncm_na1 cnt_clk_b clk_i cm_n1 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncm_na2 cm_n1 count_i vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncm_nb1 cnt_clk_b pre1 cm_n2 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncm_nb2 cm_n2 en_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ncntn cnt_clk cnt_clk_b vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7 $ drives eight clock gates
Ncntp cnt_clk cnt_clk_b vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7

* count, Johnson bit 0, x0 = not s1 after the edge
Nf0_p1 f0a s1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ two in series for 1.7 GHz at ss_hot
Nf0_p2 f0x cnt_clk f0a vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf0_n1 f0x s1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nf0_p3 f0y cnt_clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf0_n2 f0y f0x f0b vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf0_n3 f0b cnt_clk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf0_p4 x0 f0y vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf0_n4 x0 f0y f0c vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf0_n5 f0c cnt_clk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* count, Johnson bit 1, x1 = not s0 after the edge
Nf1_p1 f1a s0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf1_p2 f1x cnt_clk f1a vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf1_n1 f1x s0 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nf1_p3 f1y cnt_clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf1_n2 f1y f1x f1b vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf1_n3 f1b cnt_clk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf1_p4 x1 f1y vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf1_n4 x1 f1y f1c vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nf1_n5 f1c cnt_clk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* restore the state statically
* x0 and x1 float while the clock is low, so each drives one inverter and nothing else.
Ns0bn s0b x0 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ only load on the dynamic node, fast after the slow x0 rise
Ns0bp s0b x0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nlds0bn vss s0b vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7 $ slows bit 0 to bit 1's extra inverter
Nlds0bp vdd s0b vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7
Ns0n s0 s0b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ns0p s0 s0b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ns1n s1 x1 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ fast after the slow x1 rise
Ns1p s1 x1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Ns1bn s1b s1 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ drives the state and feedback clock outputs
Ns1bp s1b s1 vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7

* drive the state and feedback clock outputs
* Bit 1 reaches its pin through one inverter more than bit 0, and x0 and x1 rise slower than
* they fall. The skewed and loaded drivers above and here bring the four pin edges within 4 ps
* of each other at every corner, because the pins are read at one delay after the ring edge.
Nos0n div_state0 s0b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7 $ one logic input, slow like the bit 1 fall
Nos0p div_state0 s0b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nos1n div_state1 s1b vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7
Nos1p div_state1 s1b vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7
Nofbn fb_clk s1b vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7 $ about 5 fF of logic
Nofbp fb_clk s1b vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-7 pdej=2.7e-7

* hold the state through the i-high quadrants
* The counter changes state inside the quadrant that follows the i rise, 50 to 140 ps after it
* over the corners. For codes in quadrants 0 and 1 these copies change only where i falls and
* hold the old state while i is high. For quadrants 2 and 3 they stay transparent, so the
* compare never sees a state step at the edge of the wanted quadrant. The hold is taken from
* id2, two gates ahead of i4, to close the copies about 20 ps before the counter steps at ff_cold.
Nhd_pa hold_b id2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nhd_pb hold_b c1b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nhd_na hold_b id2 hd_n vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nhd_nb hd_n c1b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nhdn hold hold_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nhdp hold hold_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nqddn qd2dummy qd2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7 $ load match for id2
Nqddp qd2dummy qd2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nls1_p1 ls1_p s1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nls1_p2 sd1_x hold ls1_p vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nls1_n2 sd1_x hold_b ls1_n vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nls1_n1 ls1_n s1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd1n sd1 sd1_x vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7 $ only load on the dynamic node
Nsd1p sd1 sd1_x vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd1bn sd1b sd1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd1bp sd1b sd1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nls0_p1 ls0_p s0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nls0_p2 sd0_x hold ls0_p vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nls0_n2 sd0_x hold_b ls0_n vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nls0_n1 ls0_n s0 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd0n sd0 sd0_x vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7 $ only load on the dynamic node
Nsd0p sd0 sd0_x vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd0bn sd0b sd0 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nsd0bp sd0b sd0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* decode the code into the wanted quadrant and held state
* Quadrant m (0 to 3 from the i rise) has i = not c1 and q = c1 xor c0. The state k is Gray,
* (s1, s0) = (c3, c3 xor c2), and in quadrants 0 and 1 the held state is the one before it.
Nc0bn c0b sel_code0 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc0bp c0b sel_code0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc1bn c1b sel_code1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc1bp c1b sel_code1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc2bn c2b sel_code2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc2bp c2b sel_code2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc3bn c3b sel_code3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nc3bp c3b sel_code3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxq_n1 xq_m sel_code0 c1b vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxq_p1 xq_m c0b c1b vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxq_n0 xq_m c0b sel_code1 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxq_p0 xq_m sel_code0 sel_code1 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxqbn xqb xq_m vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxqbp xqb xq_m vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxqn xq xqb vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxqp xq xqb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxk_n1 xk_m sel_code2 c3b vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxk_p1 xk_m c2b c3b vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxk_n0 xk_m c2b sel_code3 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxk_p0 xk_m sel_code2 sel_code3 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxkbn xkb xk_m vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxkbp xkb xk_m vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxkn xk xkb vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nxkp xk xkb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw1_n1 w1_m sel_code1 sel_code3 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw1_p1 w1_m c1b sel_code3 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw1_n0 w1_m c1b xkb vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw1_p0 w1_m sel_code1 xkb vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw1bn w1b w1_m vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw1bp w1b w1_m vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw1n w1 w1b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw1p w1 w1b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw0_n1 w0_m sel_code1 xk vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw0_p1 w0_m c1b xk vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw0_n0 w0_m c1b sel_code3 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw0_p0 w0_m sel_code1 sel_code3 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw0bn w0b w0_m vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw0bp w0b w0_m vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw0n w0 w0b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nw0p w0 w0b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* compare the state and the enable
Nms1_n1 m_s1 w1 sd1 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nms1_p1 m_s1 w1b sd1 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nms1_n0 m_s1 w1b sd1b vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nms1_p0 m_s1 w1 sd1b vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nms0_n1 m_s0 w0 sd0 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nms0_p1 m_s0 w0b sd0 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nms0_n0 m_s0 w0b sd0b vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nms0_p0 m_s0 w0 sd0b vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nst_pa state_nok m_s1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nst_pb state_nok m_s0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nst_pc state_nok inj_en vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nst_nc state_nok inj_en st_n1 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nst_nb st_n1 m_s0 st_n2 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nst_na st_n2 m_s1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nstokn state_ok state_nok vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nstokp state_ok state_nok vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* compare the quadrant
Nmi_n1 m_i sel_code1 ib4 vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nmi_p1 m_i c1b ib4 vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nmi_n0 m_i c1b i4 vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nmi_p0 m_i sel_code1 i4 vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nmq_n1 m_q xq q4 vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nmq_p1 m_q xqb q4 vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nmq_n0 m_q xqb qb4 vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nmq_p0 m_q xq qb4 vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nwn_pa nwin state_ok vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nwn_pb nwin m_q vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nwn_pc nwin m_i vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nwn_nc nwin m_i wn_n1 vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-7 pdej=4.32e-7
Nwn_nb wn_n1 m_q wn_n2 vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-7 pdej=4.32e-7
Nwn_na wn_n2 state_ok vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-7 pdej=4.32e-7

* hold the window while the gate is high
* The latch closes as sel_gate rises and opens as it falls, so a window edge never cuts a
* select pulse, and the window only has to be settled when the gate rises.
Ngbn gate_b sel_gate vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ngbp gate_b sel_gate vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nlw_p1 lw_p nwin vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Nlw_p2 win_held sel_gate lw_p vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Nlw_n2 win_held gate_b lw_n vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Nlw_n1 lw_n nwin vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7

* end a window that REF holds open
* REF high at the opening stops the ring with sel_gate high, so the window would last until
* REF falls. wd_b discharges through the RC while SEL is high and clears the held window after
* about 0.6 ns at tt, three times the widest normal window or more at every corner.
Nwd_p wd_b sel vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ recharges wd_b before the next window
Nwd_n wd_r sel vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7 $ light load on sel
Rwd wd_b wd_r {60k*rscale}
Cwd wd_b vss {10f*cscale}
Nwc_n wd_clear wd_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwc_p wd_clear wd_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Nwd_clr win_held wd_clear vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ the latch is closed while it acts

* gate the held window with the ring
* Both sel edges come from the gate input, so it sits at the output end of the stack.
Nsg_pa selb win_held vdd vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nsg_pb selb sel_gate vdd vdd pmos_slvt l=20n nfin=10 asej=1.458e-14 adej=1.458e-14 psej=6.48e-7 pdej=6.48e-7
Nsg_nb selb sel_gate sg_n vss nmos_slvt l=20n nfin=10 asej=1.458e-14 adej=1.458e-14 psej=6.48e-7 pdej=6.48e-7 $ sets both sel edges
Nsg_na sg_n win_held vss vss nmos_slvt l=20n nfin=10 asej=1.458e-14 adej=1.458e-14 psej=6.48e-7 pdej=6.48e-7

* drive sel to the injection stage and its delayed copy
Nson sel selb vss vss nmos_slvt l=20n nfin=28 asej=4.082e-14 adej=4.082e-14 psej=1.62e-6 pdej=1.62e-6 $ the ring puts 77 fins on sel
Nsop sel selb vdd vdd pmos_slvt l=20n nfin=28 asej=4.082e-14 adej=4.082e-14 psej=1.62e-6 pdej=1.62e-6

* load every internal net
Cw_id2 id2 vss {cw*cscale}
Cw_qd2 qd2 vss {cw*cscale}
Cw_ib3 ib3 vss {cw*cscale}
Cw_qb3 qb3 vss {cw*cscale}
Cw_i4 i4 vss {cw*cscale}
Cw_q4 q4 vss {cw*cscale}
Cw_ib4 ib4 vss {cw*cscale}
Cw_qb4 qb4 vss {cw*cscale}
Cw_ib1 ib1 vss {cw*cscale}
Cw_qb1 qb1 vss {cw*cscale}
Cw_clk_i clk_i vss {cw*cscale}
Cw_qdummy qdummy vss {cw*cscale}
Cw_pg_n pg_n vss {cw*cscale}
Cw_en_b en_b vss {cw*cscale}
Cw_pclk_b pclk_b vss {cw*cscale}
Cw_pclk pclk vss {cw*cscale}
Cw_fpaa fpaa vss {cw*cscale}
Cw_fpax fpax vss {cw*cscale}
Cw_fpay fpay vss {cw*cscale}
Cw_fpab fpab vss {cw*cscale}
Cw_fpac fpac vss {cw*cscale}
Cw_fpba fpba vss {cw*cscale}
Cw_fpbx fpbx vss {cw*cscale}
Cw_fpby fpby vss {cw*cscale}
Cw_fpbb fpbb vss {cw*cscale}
Cw_fpbc fpbc vss {cw*cscale}
Cw_xpa xpa vss {cw*cscale}
Cw_pre0b pre0b vss {cw*cscale}
Cw_xpb xpb vss {cw*cscale}
Cw_pre1b pre1b vss {cw*cscale}
Cw_pre1 pre1 vss {cw*cscale}
Cw_cm_a cm_a vss {cw*cscale}
Cw_cm_n1 cm_n1 vss {cw*cscale}
Cw_cm_n2 cm_n2 vss {cw*cscale}
Cw_cnt_clk_b cnt_clk_b vss {cw*cscale}
Cw_cnt_clk cnt_clk vss {cw*cscale}
Cw_f0a f0a vss {cw*cscale}
Cw_f0x f0x vss {cw*cscale}
Cw_f0y f0y vss {cw*cscale}
Cw_f0b f0b vss {cw*cscale}
Cw_f0c f0c vss {cw*cscale}
Cw_f1a f1a vss {cw*cscale}
Cw_f1x f1x vss {cw*cscale}
Cw_f1y f1y vss {cw*cscale}
Cw_f1b f1b vss {cw*cscale}
Cw_f1c f1c vss {cw*cscale}
Cw_x0 x0 vss {cw*cscale}
Cw_x1 x1 vss {cw*cscale}
Cw_s0b s0b vss {cw*cscale}
Cw_s0 s0 vss {cw*cscale}
Cw_s1 s1 vss {cw*cscale}
Cw_s1b s1b vss {cw*cscale}
Cw_hold_b hold_b vss {cw*cscale}
Cw_hd_n hd_n vss {cw*cscale}
Cw_hold hold vss {cw*cscale}
Cw_qd2dummy qd2dummy vss {cw*cscale}
Cw_ls1_p ls1_p vss {cw*cscale}
Cw_ls1_n ls1_n vss {cw*cscale}
Cw_ls0_p ls0_p vss {cw*cscale}
Cw_ls0_n ls0_n vss {cw*cscale}
Cw_sd1_x sd1_x vss {cw*cscale}
Cw_sd1 sd1 vss {cw*cscale}
Cw_sd1b sd1b vss {cw*cscale}
Cw_sd0_x sd0_x vss {cw*cscale}
Cw_sd0 sd0 vss {cw*cscale}
Cw_sd0b sd0b vss {cw*cscale}
Cw_c0b c0b vss {cw*cscale}
Cw_c1b c1b vss {cw*cscale}
Cw_c2b c2b vss {cw*cscale}
Cw_c3b c3b vss {cw*cscale}
Cw_xq_m xq_m vss {cw*cscale}
Cw_xqb xqb vss {cw*cscale}
Cw_xq xq vss {cw*cscale}
Cw_xk_m xk_m vss {cw*cscale}
Cw_xkb xkb vss {cw*cscale}
Cw_xk xk vss {cw*cscale}
Cw_w1_m w1_m vss {cw*cscale}
Cw_w1b w1b vss {cw*cscale}
Cw_w1 w1 vss {cw*cscale}
Cw_w0_m w0_m vss {cw*cscale}
Cw_w0b w0b vss {cw*cscale}
Cw_w0 w0 vss {cw*cscale}
Cw_st_n1 st_n1 vss {cw*cscale}
Cw_st_n2 st_n2 vss {cw*cscale}
Cw_m_s1 m_s1 vss {cw*cscale}
Cw_m_s0 m_s0 vss {cw*cscale}
Cw_state_nok state_nok vss {cw*cscale}
Cw_state_ok state_ok vss {cw*cscale}
Cw_wn_n1 wn_n1 vss {cw*cscale}
Cw_wn_n2 wn_n2 vss {cw*cscale}
Cw_m_i m_i vss {cw*cscale}
Cw_m_q m_q vss {cw*cscale}
Cw_nwin nwin vss {cw*cscale}
Cw_lw_p lw_p vss {cw*cscale}
Cw_lw_n lw_n vss {cw*cscale}
Cw_gate_b gate_b vss {cw*cscale}
Cw_win_held win_held vss {cw*cscale}
Cw_sg_n sg_n vss {cw*cscale}
Cw_selb selb vss {cw*cscale}
Cw_wd_r wd_r vss {cw*cscale}
Cw_wd_clear wd_clear vss {cw*cscale}
.ends tspc_div4
