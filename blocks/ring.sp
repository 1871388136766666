* Seiquad ring oscillator

.subckt ring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate vdd vss cw=0.15f

* receive the reference
Nref1n ref_bar ref vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07 $ drives the receiver and the feedback pull-up's gate
Nref1p ref_bar ref vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nref2n ref_in ref_bar vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07 $ slope of ref_in near feedback's, so the injected edge has the natural one's shape
Nref2p ref_in ref_bar vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nref3n ref_in_bar ref_in vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nref3p ref_in_bar ref_in vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07

* receive the select
Nlate1n sel_d1 sel vss vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nlate1p sel_d1 sel vdd vdd pmos_slvt l=40n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nlate2n sel_d2 sel_d1 vss vss nmos_slvt l=40n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nlate2p sel_d2 sel_d1 vdd vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nlate3n sel_d3 sel_d2 vss vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nlate3p sel_d3 sel_d2 vdd vdd pmos_slvt l=40n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nlate4n sel_late sel_d3 vss vss nmos_slvt l=40n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nlate4p sel_late sel_d3 vdd vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nwinpa win_p sel vdd vdd pmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nwinpb win_bar sel_late win_p vdd pmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nwinna win_bar sel vss vss nmos_slvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nwinnb win_bar sel_late vss vss nmos_slvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nwinin win win_bar vss vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Nwinip win win_bar vdd vdd pmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Ndonea done_bar inj_edge done_a vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07 $ off inject, whose load must not follow the latch
Ndoneb done_a feedback done_b vss nmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Ndonec done_b win vss vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Ndoner done_bar win vdd vdd pmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Ndonen done done_bar vss vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Ndonep done done_bar vdd vdd pmos_slvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07
Nkeepn done_bar done vss vss nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nkeepp done_bar done vdd vdd pmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nupp1 up_p sel_fb vdd vdd pmos_slvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06 $ feedback pull-up off while REF injects
Nupp2 sel_up ref_bar up_p vdd pmos_slvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nupn1 sel_up sel_fb vss vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nupn2 sel_up ref_bar vss vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nselrefn sel_ref sel_fb vss vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nselrefp sel_ref sel_fb vdd vdd pmos_slvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06
Nselfbpa sel_fb done_bar vdd vdd pmos_slvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06
Nselfbpb sel_fb sel selfb_p vdd pmos_slvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06
Nselfbpc selfb_p sel_late vdd vdd pmos_slvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06
Nselfbnb sel_fb sel selfb_n vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nselfbnc sel_fb sel_late selfb_n vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nselfbna selfb_n done_bar vss vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Ncpfbpa copy_fb vdd vdd vdd pmos_slvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Ncpfbpb copy_fb sel cpfb_p vdd pmos_slvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Ncpfbpc cpfb_p vss vdd vdd pmos_slvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Ncpfbnb copy_fb sel cpfb_n vss nmos_slvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=3.78e-07 pdej=3.78e-07
Ncpfbnc copy_fb vss cpfb_n vss nmos_slvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=3.78e-07 pdej=3.78e-07
Ncpfbna cpfb_n vdd vss vss nmos_slvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=3.78e-07 pdej=3.78e-07
Ncprefn copy_ref copy_fb vss vss nmos_slvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=3.78e-07 pdej=3.78e-07
Ncprefp copy_ref copy_fb vdd vdd pmos_slvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07

* terminate the ring bias
* The ring does not use this current, which is small against its milliamperes.
Nbias ibias_ring ibias_ring vss vss nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ 20 uA diode

* inject through the mux stage
Nmuxna1 mux_ref ref_in ring_foot vss nmos_lvt l=40n nfin=84 asej=1.225e-13 adej=1.225e-13 psej=4.644e-06 pdej=4.644e-06 $ as the feedback branch's data device, so both edges have one shape
Nmuxnd ref_dummy ref_in_bar ring_foot vss nmos_lvt l=40n nfin=84 asej=1.225e-13 adej=1.225e-13 psej=4.644e-06 pdej=4.644e-06 $ opposite gate cancels REF's kick on the foot and loads it alike with REF high or low
Nmuxna2 inject sel_ref mux_ref vss nmos_lvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nmuxnb1 mux_fb feedback ring_foot vss nmos_lvt l=40n nfin=84 asej=1.225e-13 adej=1.225e-13 psej=4.644e-06 pdej=4.644e-06
Nmuxnb2 inject sel_fb mux_fb vss nmos_lvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nmuxpa1 mux_upr ref_in vdd vdd pmos_lvt l=40n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nmuxpa2 inject sel_fb mux_upr vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nmuxpb1 inject feedback mux_upf vdd pmos_lvt l=40n nfin=180 asej=2.624e-13 adej=2.624e-13 psej=9.828e-06 pdej=9.828e-06 $ data beside the output here, so its inner node sits at vdd whatever the enable did
Nmuxpb2 mux_upf sel_up vdd vdd pmos_lvt l=20n nfin=64 asej=9.331e-14 adej=9.331e-14 psej=3.564e-06 pdej=3.564e-06

* invert twice to close the ring
Nstg2n ring2 inject ring_foot vss nmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06
Nstg2p ring2 inject vdd vdd pmos_lvt l=40n nfin=240 asej=3.499e-13 adej=3.499e-13 psej=1.307e-05 pdej=1.307e-05
Nstg3n feedback ring2 ring_foot vss nmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06
Nstg3p feedback ring2 vdd vdd pmos_lvt l=40n nfin=240 asej=3.499e-13 adej=3.499e-13 psej=1.307e-05 pdej=1.307e-05

* load the ring nodes with gate pairs
Nldring2n vss ring2 vss vss nmos_lvt l=80n nfin=60 asej=8.748e-14 adej=8.748e-14 psej=3.348e-06 pdej=3.348e-06
Nldring2p vdd ring2 vdd vdd pmos_lvt l=80n nfin=60 asej=8.748e-14 adej=8.748e-14 psej=3.348e-06 pdej=3.348e-06
Nldfeedbackn vss feedback vss vss nmos_lvt l=80n nfin=60 asej=8.748e-14 adej=8.748e-14 psej=3.348e-06 pdej=3.348e-06
Nldfeedbackp vdd feedback vdd vdd pmos_lvt l=80n nfin=60 asej=8.748e-14 adej=8.748e-14 psej=3.348e-06 pdej=3.348e-06

* starve the ring lightly
Nfootctrl ring_foot vctrl vss vss nmos_lvt l=40n nfin=220 asej=3.208e-13 adej=3.208e-13 psej=1.199e-05 pdej=1.199e-05
Nfooton ring_foot vdd vss vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.968e-06 pdej=4.968e-06

* make the natural edge in the replica
Nrepna1 rep_ref vss rep_foot vss nmos_lvt l=40n nfin=84 asej=1.225e-13 adej=1.225e-13 psej=4.644e-06 pdej=4.644e-06
Nrepna2 natural vss rep_ref vss nmos_lvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nrepnb1 rep_fb feedback rep_foot vss nmos_lvt l=40n nfin=84 asej=1.225e-13 adej=1.225e-13 psej=4.644e-06 pdej=4.644e-06
Nrepnb2 natural vdd rep_fb vss nmos_lvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nreppa1 rep_upr vdd vdd vdd pmos_lvt l=40n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nreppa2 natural vdd rep_upr vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nreppb1 natural feedback rep_upf vdd pmos_lvt l=40n nfin=180 asej=2.624e-13 adej=2.624e-13 psej=9.828e-06 pdej=9.828e-06
Nreppb2 rep_upf vss vdd vdd pmos_lvt l=20n nfin=64 asej=9.331e-14 adej=9.331e-14 psej=3.564e-06 pdej=3.564e-06
Nrepln natural_load natural rep_foot vss nmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06
Nreplp natural_load natural vdd vdd pmos_lvt l=40n nfin=240 asej=3.499e-13 adej=3.499e-13 psej=1.307e-05 pdej=1.307e-05
Nrepld2n vss natural_load vss vss nmos_lvt l=80n nfin=60 asej=8.748e-14 adej=8.748e-14 psej=3.348e-06 pdej=3.348e-06
Nrepld2p vdd natural_load vdd vdd pmos_lvt l=80n nfin=60 asej=8.748e-14 adej=8.748e-14 psej=3.348e-06 pdej=3.348e-06
Nrep3n natural_load3 natural_load rep_foot vss nmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06
Nrep3p natural_load3 natural_load vdd vdd pmos_lvt l=40n nfin=240 asej=3.499e-13 adej=3.499e-13 psej=1.307e-05 pdej=1.307e-05
Nrepld3n vss natural_load3 vss vss nmos_lvt l=80n nfin=60 asej=8.748e-14 adej=8.748e-14 psej=3.348e-06 pdej=3.348e-06
Nrepld3p vdd natural_load3 vdd vdd pmos_lvt l=80n nfin=60 asej=8.748e-14 adej=8.748e-14 psej=3.348e-06 pdej=3.348e-06

* load the replica like the clock tap and release inverter on the mux output
Ntapdn natural_tap natural vss vss nmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=3.78e-07 pdej=3.78e-07
Ntapdp natural_tap natural vdd vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=3.78e-07 pdej=3.78e-07
Ntapln vss natural_tap vss vss nmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Ntaplp vdd natural_tap vdd vdd pmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nnatldn vss nat_edge vss vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07 $ matches the latch's gate on inj_edge
Nnattrim vss natural vss vss nmos_lvt l=20n nfin=10 asej=1.458e-14 adej=1.458e-14 psej=6.48e-07 pdej=6.48e-07 $ trims the natural edge onto the injected one

* delay the select through a mux copy
Nsdlna1 sdl_ref vdd copy_foot vss nmos_lvt l=40n nfin=43 asej=6.269e-14 adej=6.269e-14 psej=2.43e-06 pdej=2.43e-06
Nsdlna2 sel_copy copy_ref sdl_ref vss nmos_lvt l=20n nfin=11 asej=1.604e-14 adej=1.604e-14 psej=7.02e-07 pdej=7.02e-07
Nsdlnb1 sdl_fb vss copy_foot vss nmos_lvt l=40n nfin=28 asej=4.082e-14 adej=4.082e-14 psej=1.62e-06 pdej=1.62e-06
Nsdlnb2 sel_copy copy_fb sdl_fb vss nmos_lvt l=20n nfin=11 asej=1.604e-14 adej=1.604e-14 psej=7.02e-07 pdej=7.02e-07
Nsdlpa1 sdl_upr vdd vdd vdd pmos_lvt l=40n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-07 pdej=2.7e-07
Nsdlpa2 sel_copy copy_fb sdl_upr vdd pmos_lvt l=20n nfin=21 asej=3.062e-14 adej=3.062e-14 psej=1.242e-06 pdej=1.242e-06
Nsdlpb1 sdl_upf vss vdd vdd pmos_lvt l=40n nfin=60 asej=8.748e-14 adej=8.748e-14 psej=3.348e-06 pdej=3.348e-06
Nsdlpb2 sel_copy copy_ref sdl_upf vdd pmos_lvt l=20n nfin=21 asej=3.062e-14 adej=3.062e-14 psej=1.242e-06 pdej=1.242e-06
Nsdlln sel_copy_load sel_copy copy_foot vss nmos_lvt l=40n nfin=40 asej=5.832e-14 adej=5.832e-14 psej=2.268e-06 pdej=2.268e-06
Nsdllp sel_copy_load sel_copy vdd vdd pmos_lvt l=40n nfin=80 asej=1.166e-13 adej=1.166e-13 psej=4.428e-06 pdej=4.428e-06

* starve the replica and copy loads apart from the ring
Nrepfootctrl rep_foot vctrl vss vss nmos_lvt l=40n nfin=220 asej=3.208e-13 adej=3.208e-13 psej=1.199e-05 pdej=1.199e-05
Nrepfooton rep_foot vdd vss vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.968e-06 pdej=4.968e-06
Ncopyfootctrl copy_foot vctrl vss vss nmos_lvt l=40n nfin=73 asej=1.064e-13 adej=1.064e-13 psej=4.05e-06 pdej=4.05e-06 $ a third of the ring foot, as the copy is a third of the mux
Ncopyfooton copy_foot vdd vss vss nmos_lvt l=40n nfin=30 asej=4.374e-14 adej=4.374e-14 psej=1.728e-06 pdej=1.728e-06

* buffer the edges
Ninjbn inj_edge inject vss vss nmos_lvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07
Ninjbp inj_edge inject vdd vdd pmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nnatbn2 nat_edge natural vss vss nmos_lvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07
Nnatbp2 nat_edge natural vdd vdd pmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nfbpdn feedback_pd feedback vss vss nmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07 $ own tap, so the release latch keeps its timing
Nfbpdp feedback_pd feedback vdd vdd pmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nsdlbpa sel_pd_p feedback_pd vdd vdd pmos_lvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06 $ closes with feedback's fall
Nsdlbpb sel_pd sel_copy sel_pd_p vdd pmos_lvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06 $ opens with the copy
Nsdlbpc sel_pd sel_pd_bar sel_pd_p vdd pmos_lvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07 $ holds the window open after the copy releases
Nsdlbna sel_pd feedback_pd vss vss nmos_lvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06
Nsdlbnb sel_pd sel_copy sel_pd_n vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nsdlbnc sel_pd_n sel_pd_bar vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nsdlkn sel_pd_bar sel_pd vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nsdlkp sel_pd_bar sel_pd vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07

* decode the band
Ndec1n band3_bar band3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec1p band3_bar band3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec2n high2 band3_bar vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec2p high2 band3_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec3n band1_bar band1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec3p band1_bar band1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec4n low2 band1_bar vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec4p low2 band1_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec5pa high1_bar band3 dec5_mid vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec5pb dec5_mid band2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec5na high1_bar band3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec5nb high1_bar band2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec6n high1 high1_bar vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec6p high1 high1_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec7na high3_bar band3 dec7_mid vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec7nb dec7_mid band2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec7pa high3_bar band3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec7pb high3_bar band2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec8n high3 high3_bar vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec8p high3 high3_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec9pa low1_bar band1 dec9_mid vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec9pb dec9_mid band0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec9na low1_bar band1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec9nb low1_bar band0 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec10n low1 low1_bar vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec10p low1 low1_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec11na low3_bar band1 dec11_mid vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec11nb dec11_mid band0 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec11pa low3_bar band1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec11pb low3_bar band0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec12n low3 low3_bar vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec12p low3 low3_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* unit k is on while the band is below k
Ndec1upa cap_on1 high1 dec1u_mid vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec1upb dec1u_mid low1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec1una cap_on1 high1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec1unb cap_on1 low1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec2upa cap_on2 high1 dec2u_mid vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec2upb dec2u_mid low2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec2una cap_on2 high1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec2unb cap_on2 low2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec3upa cap_on3 high1 dec3u_mid vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec3upb dec3u_mid low3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec3una cap_on3 high1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec3unb cap_on3 low3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* cap_on4, 8, 12 are the high thermometer lines inverted
Ndec14n cap_on4 high1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec14p cap_on4 high1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec15n cap_on8 high2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec15p cap_on8 high2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec16n cap_on12 high3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec16p cap_on12 high3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec5una1 cap_on5 high1 dec5u_n vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec5una2 dec5u_n low1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec5unb cap_on5 high2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec5upb cap_on5 high2 dec5u_p vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec5upa1 dec5u_p high1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec5upa2 dec5u_p low1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec6una1 cap_on6 high1 dec6u_n vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec6una2 dec6u_n low2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec6unb cap_on6 high2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec6upb cap_on6 high2 dec6u_p vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec6upa1 dec6u_p high1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec6upa2 dec6u_p low2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec7una1 cap_on7 high1 dec7u_n vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec7una2 dec7u_n low3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec7unb cap_on7 high2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec7upb cap_on7 high2 dec7u_p vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec7upa1 dec7u_p high1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec7upa2 dec7u_p low3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec9una1 cap_on9 high2 dec9u_n vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec9una2 dec9u_n low1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec9unb cap_on9 high3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec9upb cap_on9 high3 dec9u_p vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec9upa1 dec9u_p high2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec9upa2 dec9u_p low1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec10una1 cap_on10 high2 dec10u_n vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec10una2 dec10u_n low2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec10unb cap_on10 high3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec10upb cap_on10 high3 dec10u_p vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec10upa1 dec10u_p high2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec10upa2 dec10u_p low2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec11una1 cap_on11 high2 dec11u_n vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec11una2 dec11u_n low3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec11unb cap_on11 high3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec11upb cap_on11 high3 dec11u_p vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec11upa1 dec11u_p high2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec11upa2 dec11u_p low3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndec13una cap_on13 high3 dec13u_mid vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec13unb dec13u_mid low1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec13upa cap_on13 high3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec13upb cap_on13 low1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec14una cap_on14 high3 dec14u_mid vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec14unb dec14u_mid low2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec14upa cap_on14 high3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec14upb cap_on14 low2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec15una cap_on15 high3 dec15u_mid vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec15unb dec15u_mid low3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec15upa cap_on15 high3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndec15upb cap_on15 low3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* switch the band capacitors
Cunit1a inject unit1a {16.761f*cscale}
Nsw1a unit1a cap_on1 vss vss nmos_lvt l=20n nfin=54 asej=7.873e-14 adej=7.873e-14 psej=3.024e-06 pdej=3.024e-06
Cunit1b ring2 unit1b {16.761f*cscale}
Nsw1b unit1b cap_on1 vss vss nmos_lvt l=20n nfin=54 asej=7.873e-14 adej=7.873e-14 psej=3.024e-06 pdej=3.024e-06
Cunit1c feedback unit1c {16.761f*cscale}
Nsw1c unit1c cap_on1 vss vss nmos_lvt l=20n nfin=54 asej=7.873e-14 adej=7.873e-14 psej=3.024e-06 pdej=3.024e-06
Cunit1d natural unit1d {17.166f*cscale}
Nsw1d unit1d cap_on1 vss vss nmos_lvt l=20n nfin=54 asej=7.873e-14 adej=7.873e-14 psej=3.024e-06 pdej=3.024e-06
Cunit1e natural_load unit1e {16.761f*cscale}
Nsw1e unit1e cap_on1 vss vss nmos_lvt l=20n nfin=54 asej=7.873e-14 adej=7.873e-14 psej=3.024e-06 pdej=3.024e-06
Cunit1f sel_copy unit1f {2.793f*cscale}
Nsw1f unit1f cap_on1 vss vss nmos_lvt l=20n nfin=9 asej=1.312e-14 adej=1.312e-14 psej=5.94e-07 pdej=5.94e-07
Cunit2a inject unit2a {15.360f*cscale}
Nsw2a unit2a cap_on2 vss vss nmos_lvt l=20n nfin=50 asej=7.29e-14 adej=7.29e-14 psej=2.808e-06 pdej=2.808e-06
Cunit2b ring2 unit2b {15.360f*cscale}
Nsw2b unit2b cap_on2 vss vss nmos_lvt l=20n nfin=50 asej=7.29e-14 adej=7.29e-14 psej=2.808e-06 pdej=2.808e-06
Cunit2c feedback unit2c {15.360f*cscale}
Nsw2c unit2c cap_on2 vss vss nmos_lvt l=20n nfin=50 asej=7.29e-14 adej=7.29e-14 psej=2.808e-06 pdej=2.808e-06
Cunit2d natural unit2d {15.731f*cscale}
Nsw2d unit2d cap_on2 vss vss nmos_lvt l=20n nfin=50 asej=7.29e-14 adej=7.29e-14 psej=2.808e-06 pdej=2.808e-06
Cunit2e natural_load unit2e {15.360f*cscale}
Nsw2e unit2e cap_on2 vss vss nmos_lvt l=20n nfin=50 asej=7.29e-14 adej=7.29e-14 psej=2.808e-06 pdej=2.808e-06
Cunit2f sel_copy unit2f {2.560f*cscale}
Nsw2f unit2f cap_on2 vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Cunit3a inject unit3a {14.087f*cscale}
Nsw3a unit3a cap_on3 vss vss nmos_lvt l=20n nfin=47 asej=6.853e-14 adej=6.853e-14 psej=2.646e-06 pdej=2.646e-06
Cunit3b ring2 unit3b {14.087f*cscale}
Nsw3b unit3b cap_on3 vss vss nmos_lvt l=20n nfin=47 asej=6.853e-14 adej=6.853e-14 psej=2.646e-06 pdej=2.646e-06
Cunit3c feedback unit3c {14.087f*cscale}
Nsw3c unit3c cap_on3 vss vss nmos_lvt l=20n nfin=47 asej=6.853e-14 adej=6.853e-14 psej=2.646e-06 pdej=2.646e-06
Cunit3d natural unit3d {14.427f*cscale}
Nsw3d unit3d cap_on3 vss vss nmos_lvt l=20n nfin=47 asej=6.853e-14 adej=6.853e-14 psej=2.646e-06 pdej=2.646e-06
Cunit3e natural_load unit3e {14.087f*cscale}
Nsw3e unit3e cap_on3 vss vss nmos_lvt l=20n nfin=47 asej=6.853e-14 adej=6.853e-14 psej=2.646e-06 pdej=2.646e-06
Cunit3f sel_copy unit3f {2.348f*cscale}
Nsw3f unit3f cap_on3 vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Cunit4a inject unit4a {12.894f*cscale}
Nsw4a unit4a cap_on4 vss vss nmos_lvt l=20n nfin=43 asej=6.269e-14 adej=6.269e-14 psej=2.43e-06 pdej=2.43e-06
Cunit4b ring2 unit4b {12.894f*cscale}
Nsw4b unit4b cap_on4 vss vss nmos_lvt l=20n nfin=43 asej=6.269e-14 adej=6.269e-14 psej=2.43e-06 pdej=2.43e-06
Cunit4c feedback unit4c {12.894f*cscale}
Nsw4c unit4c cap_on4 vss vss nmos_lvt l=20n nfin=43 asej=6.269e-14 adej=6.269e-14 psej=2.43e-06 pdej=2.43e-06
Cunit4d natural unit4d {13.206f*cscale}
Nsw4d unit4d cap_on4 vss vss nmos_lvt l=20n nfin=43 asej=6.269e-14 adej=6.269e-14 psej=2.43e-06 pdej=2.43e-06
Cunit4e natural_load unit4e {12.894f*cscale}
Nsw4e unit4e cap_on4 vss vss nmos_lvt l=20n nfin=43 asej=6.269e-14 adej=6.269e-14 psej=2.43e-06 pdej=2.43e-06
Cunit4f sel_copy unit4f {2.149f*cscale}
Nsw4f unit4f cap_on4 vss vss nmos_lvt l=20n nfin=7 asej=1.021e-14 adej=1.021e-14 psej=4.86e-07 pdej=4.86e-07
Cunit5a inject unit5a {11.866f*cscale}
Nsw5a unit5a cap_on5 vss vss nmos_lvt l=20n nfin=40 asej=5.832e-14 adej=5.832e-14 psej=2.268e-06 pdej=2.268e-06
Cunit5b ring2 unit5b {11.866f*cscale}
Nsw5b unit5b cap_on5 vss vss nmos_lvt l=20n nfin=40 asej=5.832e-14 adej=5.832e-14 psej=2.268e-06 pdej=2.268e-06
Cunit5c feedback unit5c {11.866f*cscale}
Nsw5c unit5c cap_on5 vss vss nmos_lvt l=20n nfin=40 asej=5.832e-14 adej=5.832e-14 psej=2.268e-06 pdej=2.268e-06
Cunit5d natural unit5d {12.152f*cscale}
Nsw5d unit5d cap_on5 vss vss nmos_lvt l=20n nfin=40 asej=5.832e-14 adej=5.832e-14 psej=2.268e-06 pdej=2.268e-06
Cunit5e natural_load unit5e {11.866f*cscale}
Nsw5e unit5e cap_on5 vss vss nmos_lvt l=20n nfin=40 asej=5.832e-14 adej=5.832e-14 psej=2.268e-06 pdej=2.268e-06
Cunit5f sel_copy unit5f {1.978f*cscale}
Nsw5f unit5f cap_on5 vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-07 pdej=4.32e-07
Cunit6a inject unit6a {10.866f*cscale}
Nsw6a unit6a cap_on6 vss vss nmos_lvt l=20n nfin=38 asej=5.54e-14 adej=5.54e-14 psej=2.16e-06 pdej=2.16e-06
Cunit6b ring2 unit6b {10.866f*cscale}
Nsw6b unit6b cap_on6 vss vss nmos_lvt l=20n nfin=38 asej=5.54e-14 adej=5.54e-14 psej=2.16e-06 pdej=2.16e-06
Cunit6c feedback unit6c {10.866f*cscale}
Nsw6c unit6c cap_on6 vss vss nmos_lvt l=20n nfin=38 asej=5.54e-14 adej=5.54e-14 psej=2.16e-06 pdej=2.16e-06
Cunit6d natural unit6d {11.128f*cscale}
Nsw6d unit6d cap_on6 vss vss nmos_lvt l=20n nfin=38 asej=5.54e-14 adej=5.54e-14 psej=2.16e-06 pdej=2.16e-06
Cunit6e natural_load unit6e {10.866f*cscale}
Nsw6e unit6e cap_on6 vss vss nmos_lvt l=20n nfin=38 asej=5.54e-14 adej=5.54e-14 psej=2.16e-06 pdej=2.16e-06
Cunit6f sel_copy unit6f {1.811f*cscale}
Nsw6f unit6f cap_on6 vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-07 pdej=4.32e-07
Cunit7a inject unit7a {9.978f*cscale}
Nsw7a unit7a cap_on7 vss vss nmos_lvt l=20n nfin=35 asej=5.103e-14 adej=5.103e-14 psej=1.998e-06 pdej=1.998e-06
Cunit7b ring2 unit7b {9.978f*cscale}
Nsw7b unit7b cap_on7 vss vss nmos_lvt l=20n nfin=35 asej=5.103e-14 adej=5.103e-14 psej=1.998e-06 pdej=1.998e-06
Cunit7c feedback unit7c {9.978f*cscale}
Nsw7c unit7c cap_on7 vss vss nmos_lvt l=20n nfin=35 asej=5.103e-14 adej=5.103e-14 psej=1.998e-06 pdej=1.998e-06
Cunit7d natural unit7d {10.219f*cscale}
Nsw7d unit7d cap_on7 vss vss nmos_lvt l=20n nfin=35 asej=5.103e-14 adej=5.103e-14 psej=1.998e-06 pdej=1.998e-06
Cunit7e natural_load unit7e {9.978f*cscale}
Nsw7e unit7e cap_on7 vss vss nmos_lvt l=20n nfin=35 asej=5.103e-14 adej=5.103e-14 psej=1.998e-06 pdej=1.998e-06
Cunit7f sel_copy unit7f {1.663f*cscale}
Nsw7f unit7f cap_on7 vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-07 pdej=4.32e-07
Cunit8a inject unit8a {9.156f*cscale}
Nsw8a unit8a cap_on8 vss vss nmos_lvt l=20n nfin=33 asej=4.811e-14 adej=4.811e-14 psej=1.89e-06 pdej=1.89e-06
Cunit8b ring2 unit8b {9.156f*cscale}
Nsw8b unit8b cap_on8 vss vss nmos_lvt l=20n nfin=33 asej=4.811e-14 adej=4.811e-14 psej=1.89e-06 pdej=1.89e-06
Cunit8c feedback unit8c {9.156f*cscale}
Nsw8c unit8c cap_on8 vss vss nmos_lvt l=20n nfin=33 asej=4.811e-14 adej=4.811e-14 psej=1.89e-06 pdej=1.89e-06
Cunit8d natural unit8d {9.377f*cscale}
Nsw8d unit8d cap_on8 vss vss nmos_lvt l=20n nfin=33 asej=4.811e-14 adej=4.811e-14 psej=1.89e-06 pdej=1.89e-06
Cunit8e natural_load unit8e {9.156f*cscale}
Nsw8e unit8e cap_on8 vss vss nmos_lvt l=20n nfin=33 asej=4.811e-14 adej=4.811e-14 psej=1.89e-06 pdej=1.89e-06
Cunit8f sel_copy unit8f {1.526f*cscale}
Nsw8f unit8f cap_on8 vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-07 pdej=4.32e-07
Cunit9a inject unit9a {8.398f*cscale}
Nsw9a unit9a cap_on9 vss vss nmos_lvt l=20n nfin=30 asej=4.374e-14 adej=4.374e-14 psej=1.728e-06 pdej=1.728e-06
Cunit9b ring2 unit9b {8.398f*cscale}
Nsw9b unit9b cap_on9 vss vss nmos_lvt l=20n nfin=30 asej=4.374e-14 adej=4.374e-14 psej=1.728e-06 pdej=1.728e-06
Cunit9c feedback unit9c {8.398f*cscale}
Nsw9c unit9c cap_on9 vss vss nmos_lvt l=20n nfin=30 asej=4.374e-14 adej=4.374e-14 psej=1.728e-06 pdej=1.728e-06
Cunit9d natural unit9d {8.601f*cscale}
Nsw9d unit9d cap_on9 vss vss nmos_lvt l=20n nfin=30 asej=4.374e-14 adej=4.374e-14 psej=1.728e-06 pdej=1.728e-06
Cunit9e natural_load unit9e {8.398f*cscale}
Nsw9e unit9e cap_on9 vss vss nmos_lvt l=20n nfin=30 asej=4.374e-14 adej=4.374e-14 psej=1.728e-06 pdej=1.728e-06
Cunit9f sel_copy unit9f {1.399f*cscale}
Nsw9f unit9f cap_on9 vss vss nmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=3.78e-07 pdej=3.78e-07
Cunit10a inject unit10a {7.702f*cscale}
Nsw10a unit10a cap_on10 vss vss nmos_lvt l=20n nfin=28 asej=4.082e-14 adej=4.082e-14 psej=1.62e-06 pdej=1.62e-06
Cunit10b ring2 unit10b {7.702f*cscale}
Nsw10b unit10b cap_on10 vss vss nmos_lvt l=20n nfin=28 asej=4.082e-14 adej=4.082e-14 psej=1.62e-06 pdej=1.62e-06
Cunit10c feedback unit10c {7.702f*cscale}
Nsw10c unit10c cap_on10 vss vss nmos_lvt l=20n nfin=28 asej=4.082e-14 adej=4.082e-14 psej=1.62e-06 pdej=1.62e-06
Cunit10d natural unit10d {7.888f*cscale}
Nsw10d unit10d cap_on10 vss vss nmos_lvt l=20n nfin=28 asej=4.082e-14 adej=4.082e-14 psej=1.62e-06 pdej=1.62e-06
Cunit10e natural_load unit10e {7.702f*cscale}
Nsw10e unit10e cap_on10 vss vss nmos_lvt l=20n nfin=28 asej=4.082e-14 adej=4.082e-14 psej=1.62e-06 pdej=1.62e-06
Cunit10f sel_copy unit10f {1.284f*cscale}
Nsw10f unit10f cap_on10 vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Cunit11a inject unit11a {7.064f*cscale}
Nsw11a unit11a cap_on11 vss vss nmos_lvt l=20n nfin=26 asej=3.791e-14 adej=3.791e-14 psej=1.512e-06 pdej=1.512e-06
Cunit11b ring2 unit11b {7.064f*cscale}
Nsw11b unit11b cap_on11 vss vss nmos_lvt l=20n nfin=26 asej=3.791e-14 adej=3.791e-14 psej=1.512e-06 pdej=1.512e-06
Cunit11c feedback unit11c {7.064f*cscale}
Nsw11c unit11c cap_on11 vss vss nmos_lvt l=20n nfin=26 asej=3.791e-14 adej=3.791e-14 psej=1.512e-06 pdej=1.512e-06
Cunit11d natural unit11d {7.235f*cscale}
Nsw11d unit11d cap_on11 vss vss nmos_lvt l=20n nfin=26 asej=3.791e-14 adej=3.791e-14 psej=1.512e-06 pdej=1.512e-06
Cunit11e natural_load unit11e {7.064f*cscale}
Nsw11e unit11e cap_on11 vss vss nmos_lvt l=20n nfin=26 asej=3.791e-14 adej=3.791e-14 psej=1.512e-06 pdej=1.512e-06
Cunit11f sel_copy unit11f {1.177f*cscale}
Nsw11f unit11f cap_on11 vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Cunit12a inject unit12a {6.484f*cscale}
Nsw12a unit12a cap_on12 vss vss nmos_lvt l=20n nfin=25 asej=3.645e-14 adej=3.645e-14 psej=1.458e-06 pdej=1.458e-06
Cunit12b ring2 unit12b {6.484f*cscale}
Nsw12b unit12b cap_on12 vss vss nmos_lvt l=20n nfin=25 asej=3.645e-14 adej=3.645e-14 psej=1.458e-06 pdej=1.458e-06
Cunit12c feedback unit12c {6.484f*cscale}
Nsw12c unit12c cap_on12 vss vss nmos_lvt l=20n nfin=25 asej=3.645e-14 adej=3.645e-14 psej=1.458e-06 pdej=1.458e-06
Cunit12d natural unit12d {6.641f*cscale}
Nsw12d unit12d cap_on12 vss vss nmos_lvt l=20n nfin=25 asej=3.645e-14 adej=3.645e-14 psej=1.458e-06 pdej=1.458e-06
Cunit12e natural_load unit12e {6.484f*cscale}
Nsw12e unit12e cap_on12 vss vss nmos_lvt l=20n nfin=25 asej=3.645e-14 adej=3.645e-14 psej=1.458e-06 pdej=1.458e-06
Cunit12f sel_copy unit12f {1.081f*cscale}
Nsw12f unit12f cap_on12 vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Cunit13a inject unit13a {5.919f*cscale}
Nsw13a unit13a cap_on13 vss vss nmos_lvt l=20n nfin=23 asej=3.353e-14 adej=3.353e-14 psej=1.35e-06 pdej=1.35e-06
Cunit13b ring2 unit13b {5.919f*cscale}
Nsw13b unit13b cap_on13 vss vss nmos_lvt l=20n nfin=23 asej=3.353e-14 adej=3.353e-14 psej=1.35e-06 pdej=1.35e-06
Cunit13c feedback unit13c {5.919f*cscale}
Nsw13c unit13c cap_on13 vss vss nmos_lvt l=20n nfin=23 asej=3.353e-14 adej=3.353e-14 psej=1.35e-06 pdej=1.35e-06
Cunit13d natural unit13d {6.062f*cscale}
Nsw13d unit13d cap_on13 vss vss nmos_lvt l=20n nfin=23 asej=3.353e-14 adej=3.353e-14 psej=1.35e-06 pdej=1.35e-06
Cunit13e natural_load unit13e {5.919f*cscale}
Nsw13e unit13e cap_on13 vss vss nmos_lvt l=20n nfin=23 asej=3.353e-14 adej=3.353e-14 psej=1.35e-06 pdej=1.35e-06
Cunit13f sel_copy unit13f {0.987f*cscale}
Nsw13f unit13f cap_on13 vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Cunit14a inject unit14a {5.447f*cscale}
Nsw14a unit14a cap_on14 vss vss nmos_lvt l=20n nfin=21 asej=3.062e-14 adej=3.062e-14 psej=1.242e-06 pdej=1.242e-06
Cunit14b ring2 unit14b {5.447f*cscale}
Nsw14b unit14b cap_on14 vss vss nmos_lvt l=20n nfin=21 asej=3.062e-14 adej=3.062e-14 psej=1.242e-06 pdej=1.242e-06
Cunit14c feedback unit14c {5.447f*cscale}
Nsw14c unit14c cap_on14 vss vss nmos_lvt l=20n nfin=21 asej=3.062e-14 adej=3.062e-14 psej=1.242e-06 pdej=1.242e-06
Cunit14d natural unit14d {5.578f*cscale}
Nsw14d unit14d cap_on14 vss vss nmos_lvt l=20n nfin=21 asej=3.062e-14 adej=3.062e-14 psej=1.242e-06 pdej=1.242e-06
Cunit14e natural_load unit14e {5.447f*cscale}
Nsw14e unit14e cap_on14 vss vss nmos_lvt l=20n nfin=21 asej=3.062e-14 adej=3.062e-14 psej=1.242e-06 pdej=1.242e-06
Cunit14f sel_copy unit14f {0.908f*cscale}
Nsw14f unit14f cap_on14 vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Cunit15a inject unit15a {4.987f*cscale}
Nsw15a unit15a cap_on15 vss vss nmos_lvt l=20n nfin=20 asej=2.916e-14 adej=2.916e-14 psej=1.188e-06 pdej=1.188e-06
Cunit15b ring2 unit15b {4.987f*cscale}
Nsw15b unit15b cap_on15 vss vss nmos_lvt l=20n nfin=20 asej=2.916e-14 adej=2.916e-14 psej=1.188e-06 pdej=1.188e-06
Cunit15c feedback unit15c {4.987f*cscale}
Nsw15c unit15c cap_on15 vss vss nmos_lvt l=20n nfin=20 asej=2.916e-14 adej=2.916e-14 psej=1.188e-06 pdej=1.188e-06
Cunit15d natural unit15d {5.108f*cscale}
Nsw15d unit15d cap_on15 vss vss nmos_lvt l=20n nfin=20 asej=2.916e-14 adej=2.916e-14 psej=1.188e-06 pdej=1.188e-06
Cunit15e natural_load unit15e {4.987f*cscale}
Nsw15e unit15e cap_on15 vss vss nmos_lvt l=20n nfin=20 asej=2.916e-14 adej=2.916e-14 psej=1.188e-06 pdej=1.188e-06
Cunit15f sel_copy unit15f {0.831f*cscale}
Nsw15f unit15f cap_on15 vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07

* buffer the clock outputs
* ckp follows the mux output through the swapped drivers. The tap sets where the I and Q
* quadrants fall against the ring, which the divider's window latch needs. The mux output falls
* only to the starved foot, a quarter of the supply, so the tap's threshold sets the ckp duty,
* 63 to 74% over the corners from 5.5 to 6.8 GHz. With 4 n-fins and 6 p-fins (57 to 61%) the CML
* divider followed its clock below 5.7 GHz at ss_hot, and with 6 and 4 ckp stayed high there at 5.6 GHz.
Ntapn clk_a inject vss vss nmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=3.78e-07 pdej=3.78e-07 $ sets the ckp duty
Ntapp clk_a inject vdd vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=3.78e-07 pdej=3.78e-07
Nbufbn clk_b clk_a vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nbufbp clk_b clk_a vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Ntgn clk_c vdd clk_a vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Ntgp clk_c vss clk_a vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nxcbn clk_c clk_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nxcbp clk_c clk_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nxccn clk_b clk_c vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nxccp clk_b clk_c vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nckpn ckp clk_c vss vss nmos_lvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07
Nckpp ckp clk_c vdd vdd pmos_lvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07
Ncknn ckn clk_b vss vss nmos_lvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07
Ncknp ckn clk_b vdd vdd pmos_lvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07
Nxcpn ckn ckp vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nxcpp ckn ckp vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nxcnn ckp ckn vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nxcnp ckp ckn vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* match the prescaler gate on ckp
Nckdn vss ckn vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nckdp vdd ckn vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07

* tap the ring for the select gate
Ngaten sel_gate feedback vss vss nmos_slvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=3.78e-07 pdej=3.78e-07
Ngatep sel_gate feedback vdd vdd pmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07

* load every internal net
Cw_band1_bar band1_bar vss {cw*cscale}
Cw_band3_bar band3_bar vss {cw*cscale}
Cw_cap_on1 cap_on1 vss {cw*cscale}
Cw_cap_on10 cap_on10 vss {cw*cscale}
Cw_cap_on11 cap_on11 vss {cw*cscale}
Cw_cap_on12 cap_on12 vss {cw*cscale}
Cw_cap_on13 cap_on13 vss {cw*cscale}
Cw_cap_on14 cap_on14 vss {cw*cscale}
Cw_cap_on15 cap_on15 vss {cw*cscale}
Cw_cap_on2 cap_on2 vss {cw*cscale}
Cw_cap_on3 cap_on3 vss {cw*cscale}
Cw_cap_on4 cap_on4 vss {cw*cscale}
Cw_cap_on5 cap_on5 vss {cw*cscale}
Cw_cap_on6 cap_on6 vss {cw*cscale}
Cw_cap_on7 cap_on7 vss {cw*cscale}
Cw_cap_on8 cap_on8 vss {cw*cscale}
Cw_cap_on9 cap_on9 vss {cw*cscale}
Cw_clk_a clk_a vss {cw*cscale}
Cw_clk_b clk_b vss {cw*cscale}
Cw_clk_c clk_c vss {cw*cscale}
Cw_copy_fb copy_fb vss {cw*cscale}
Cw_copy_ref copy_ref vss {cw*cscale}
Cw_cpfb_n cpfb_n vss {cw*cscale}
Cw_cpfb_p cpfb_p vss {cw*cscale}
Cw_copy_foot copy_foot vss {cw*cscale}
Cw_dec10u_n dec10u_n vss {cw*cscale}
Cw_dec10u_p dec10u_p vss {cw*cscale}
Cw_dec11_mid dec11_mid vss {cw*cscale}
Cw_dec11u_n dec11u_n vss {cw*cscale}
Cw_dec11u_p dec11u_p vss {cw*cscale}
Cw_dec13u_mid dec13u_mid vss {cw*cscale}
Cw_dec14u_mid dec14u_mid vss {cw*cscale}
Cw_dec15u_mid dec15u_mid vss {cw*cscale}
Cw_dec1u_mid dec1u_mid vss {cw*cscale}
Cw_dec2u_mid dec2u_mid vss {cw*cscale}
Cw_dec3u_mid dec3u_mid vss {cw*cscale}
Cw_dec5_mid dec5_mid vss {cw*cscale}
Cw_dec5u_n dec5u_n vss {cw*cscale}
Cw_dec5u_p dec5u_p vss {cw*cscale}
Cw_dec6u_n dec6u_n vss {cw*cscale}
Cw_dec6u_p dec6u_p vss {cw*cscale}
Cw_dec7_mid dec7_mid vss {cw*cscale}
Cw_dec7u_n dec7u_n vss {cw*cscale}
Cw_dec7u_p dec7u_p vss {cw*cscale}
Cw_dec9_mid dec9_mid vss {cw*cscale}
Cw_dec9u_n dec9u_n vss {cw*cscale}
Cw_dec9u_p dec9u_p vss {cw*cscale}
Cw_done done vss {cw*cscale}
Cw_done_a done_a vss {cw*cscale}
Cw_done_b done_b vss {cw*cscale}
Cw_done_bar done_bar vss {cw*cscale}
Cw_feedback feedback vss {cw*cscale}
Cw_feedback_pd feedback_pd vss {cw*cscale}
Cw_high1 high1 vss {cw*cscale}
Cw_high1_bar high1_bar vss {cw*cscale}
Cw_high2 high2 vss {cw*cscale}
Cw_high3 high3 vss {cw*cscale}
Cw_high3_bar high3_bar vss {cw*cscale}
Cw_inject inject vss {cw*cscale}
Cw_low1 low1 vss {cw*cscale}
Cw_low1_bar low1_bar vss {cw*cscale}
Cw_low2 low2 vss {cw*cscale}
Cw_low3 low3 vss {cw*cscale}
Cw_low3_bar low3_bar vss {cw*cscale}
Cw_mux_fb mux_fb vss {cw*cscale}
Cw_mux_ref mux_ref vss {cw*cscale}
Cw_mux_upf mux_upf vss {cw*cscale}
Cw_mux_upr mux_upr vss {cw*cscale}
Cw_natural natural vss {cw*cscale}
Cw_natural_load natural_load vss {cw*cscale}
Cw_natural_load3 natural_load3 vss {cw*cscale}
Cw_natural_tap natural_tap vss {cw*cscale}
Cw_ref_bar ref_bar vss {cw*cscale}
Cw_ref_dummy ref_dummy vss {cw*cscale}
Cw_ref_in ref_in vss {cw*cscale}
Cw_ref_in_bar ref_in_bar vss {cw*cscale}
Cw_rep_fb rep_fb vss {cw*cscale}
Cw_rep_foot rep_foot vss {cw*cscale}
Cw_rep_ref rep_ref vss {cw*cscale}
Cw_rep_upf rep_upf vss {cw*cscale}
Cw_rep_upr rep_upr vss {cw*cscale}
Cw_ring2 ring2 vss {cw*cscale}
Cw_ring_foot ring_foot vss {cw*cscale}
Cw_sdl_fb sdl_fb vss {cw*cscale}
Cw_sdl_ref sdl_ref vss {cw*cscale}
Cw_sdl_upf sdl_upf vss {cw*cscale}
Cw_sdl_upr sdl_upr vss {cw*cscale}
Cw_sel_copy sel_copy vss {cw*cscale}
Cw_sel_copy_load sel_copy_load vss {cw*cscale}
Cw_sel_d1 sel_d1 vss {cw*cscale}
Cw_sel_d2 sel_d2 vss {cw*cscale}
Cw_sel_d3 sel_d3 vss {cw*cscale}
Cw_sel_fb sel_fb vss {cw*cscale}
Cw_sel_pd_bar sel_pd_bar vss {cw*cscale}
Cw_sel_pd_n sel_pd_n vss {cw*cscale}
Cw_sel_pd_p sel_pd_p vss {cw*cscale}
Cw_sel_late sel_late vss {cw*cscale}
Cw_sel_ref sel_ref vss {cw*cscale}
Cw_sel_up sel_up vss {cw*cscale}
Cw_up_p up_p vss {cw*cscale}
Cw_selfb_n selfb_n vss {cw*cscale}
Cw_selfb_p selfb_p vss {cw*cscale}
Cw_win win vss {cw*cscale}
Cw_unit10a unit10a vss {cw*cscale}
Cw_unit10b unit10b vss {cw*cscale}
Cw_unit10c unit10c vss {cw*cscale}
Cw_unit10d unit10d vss {cw*cscale}
Cw_unit10e unit10e vss {cw*cscale}
Cw_unit10f unit10f vss {cw*cscale}
Cw_unit11a unit11a vss {cw*cscale}
Cw_unit11b unit11b vss {cw*cscale}
Cw_unit11c unit11c vss {cw*cscale}
Cw_unit11d unit11d vss {cw*cscale}
Cw_unit11e unit11e vss {cw*cscale}
Cw_unit11f unit11f vss {cw*cscale}
Cw_unit12a unit12a vss {cw*cscale}
Cw_unit12b unit12b vss {cw*cscale}
Cw_unit12c unit12c vss {cw*cscale}
Cw_unit12d unit12d vss {cw*cscale}
Cw_unit12e unit12e vss {cw*cscale}
Cw_unit12f unit12f vss {cw*cscale}
Cw_unit13a unit13a vss {cw*cscale}
Cw_unit13b unit13b vss {cw*cscale}
Cw_unit13c unit13c vss {cw*cscale}
Cw_unit13d unit13d vss {cw*cscale}
Cw_unit13e unit13e vss {cw*cscale}
Cw_unit13f unit13f vss {cw*cscale}
Cw_unit14a unit14a vss {cw*cscale}
Cw_unit14b unit14b vss {cw*cscale}
Cw_unit14c unit14c vss {cw*cscale}
Cw_unit14d unit14d vss {cw*cscale}
Cw_unit14e unit14e vss {cw*cscale}
Cw_unit14f unit14f vss {cw*cscale}
Cw_unit15a unit15a vss {cw*cscale}
Cw_unit15b unit15b vss {cw*cscale}
Cw_unit15c unit15c vss {cw*cscale}
Cw_unit15d unit15d vss {cw*cscale}
Cw_unit15e unit15e vss {cw*cscale}
Cw_unit15f unit15f vss {cw*cscale}
Cw_unit1a unit1a vss {cw*cscale}
Cw_unit1b unit1b vss {cw*cscale}
Cw_unit1c unit1c vss {cw*cscale}
Cw_unit1d unit1d vss {cw*cscale}
Cw_unit1e unit1e vss {cw*cscale}
Cw_unit1f unit1f vss {cw*cscale}
Cw_unit2a unit2a vss {cw*cscale}
Cw_unit2b unit2b vss {cw*cscale}
Cw_unit2c unit2c vss {cw*cscale}
Cw_unit2d unit2d vss {cw*cscale}
Cw_unit2e unit2e vss {cw*cscale}
Cw_unit2f unit2f vss {cw*cscale}
Cw_unit3a unit3a vss {cw*cscale}
Cw_unit3b unit3b vss {cw*cscale}
Cw_unit3c unit3c vss {cw*cscale}
Cw_unit3d unit3d vss {cw*cscale}
Cw_unit3e unit3e vss {cw*cscale}
Cw_unit3f unit3f vss {cw*cscale}
Cw_unit4a unit4a vss {cw*cscale}
Cw_unit4b unit4b vss {cw*cscale}
Cw_unit4c unit4c vss {cw*cscale}
Cw_unit4d unit4d vss {cw*cscale}
Cw_unit4e unit4e vss {cw*cscale}
Cw_unit4f unit4f vss {cw*cscale}
Cw_unit5a unit5a vss {cw*cscale}
Cw_unit5b unit5b vss {cw*cscale}
Cw_unit5c unit5c vss {cw*cscale}
Cw_unit5d unit5d vss {cw*cscale}
Cw_unit5e unit5e vss {cw*cscale}
Cw_unit5f unit5f vss {cw*cscale}
Cw_unit6a unit6a vss {cw*cscale}
Cw_unit6b unit6b vss {cw*cscale}
Cw_unit6c unit6c vss {cw*cscale}
Cw_unit6d unit6d vss {cw*cscale}
Cw_unit6e unit6e vss {cw*cscale}
Cw_unit6f unit6f vss {cw*cscale}
Cw_unit7a unit7a vss {cw*cscale}
Cw_unit7b unit7b vss {cw*cscale}
Cw_unit7c unit7c vss {cw*cscale}
Cw_unit7d unit7d vss {cw*cscale}
Cw_unit7e unit7e vss {cw*cscale}
Cw_unit7f unit7f vss {cw*cscale}
Cw_unit8a unit8a vss {cw*cscale}
Cw_unit8b unit8b vss {cw*cscale}
Cw_unit8c unit8c vss {cw*cscale}
Cw_unit8d unit8d vss {cw*cscale}
Cw_unit8e unit8e vss {cw*cscale}
Cw_unit8f unit8f vss {cw*cscale}
Cw_unit9a unit9a vss {cw*cscale}
Cw_unit9b unit9b vss {cw*cscale}
Cw_unit9c unit9c vss {cw*cscale}
Cw_unit9d unit9d vss {cw*cscale}
Cw_unit9e unit9e vss {cw*cscale}
Cw_unit9f unit9f vss {cw*cscale}
Cw_win_bar win_bar vss {cw*cscale}
Cw_win_p win_p vss {cw*cscale}

.ends ring
