* Seiquad ring oscillator

.subckt ring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate vdd vss cw=0.15f

* receive the reference
Nref1n ref_bar ref vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ light load on the bench source
Nref1p ref_bar ref vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nref2n ref_in ref_bar vss vss nmos_lvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07 $ drives the mux reference pair
Nref2p ref_in ref_bar vdd vdd pmos_lvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07

* receive the select
* sel_fb falls about with sel_ref's rise, and when SEL falls it rises a stage before sel_ref
* falls, so the NMOS branches overlap. The select path is slvt from the ring tap to here,
* which shortens its delay and its spread over the corners.
Nselfbn sel_fb sel vss vss nmos_slvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-6 pdej=1.404e-6 $ slow fall, so the feedback branch is released late
Nselfbp sel_fb sel vdd vdd pmos_slvt l=20n nfin=64 asej=9.331e-14 adej=9.331e-14 psej=3.564e-6 pdej=3.564e-6
Nselbarn sel_bar sel vss vss nmos_slvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-6 pdej=1.404e-6
Nselbarp sel_bar sel vdd vdd pmos_slvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-6 pdej=1.404e-6
Nselrefn sel_ref sel_bar vss vss nmos_slvt l=20n nfin=64 asej=9.331e-14 adej=9.331e-14 psej=3.564e-6 pdej=3.564e-6 $ reference selects of mux and copy
Nselrefp sel_ref sel_bar vdd vdd pmos_slvt l=20n nfin=64 asej=9.331e-14 adej=9.331e-14 psej=3.564e-6 pdej=3.564e-6

* terminate the ring bias
* The ring does not use this current, which is small against its milliamperes.
Nbias ibias_ring ibias_ring vss vss nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ 20 uA diode

* inject through the mux stage
* Each branch is a series pair. The reference branch has its enable next to the output, so
* the idle reference never changes the drive or the load of the feedback branch.
Nmuxna1 mux_ref ref_in vss vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.968e-06 pdej=4.968e-06 $ many fins for edge matching
Nmuxna2 inject sel_ref mux_ref vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.968e-06 pdej=4.968e-06
Nmuxnb1 inject feedback mux_fb vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.97e-06 pdej=4.97e-06
Nmuxnb2 mux_fb sel_fb vss vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.97e-06 pdej=4.97e-06
Nmuxpa1 mux_upr ref_in vdd vdd pmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06 $ series pairs keep the drive free of the idle input
Nmuxpa2 inject sel_fb mux_upr vdd pmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06 $ enable at the output hides the idle input
Nmuxpb1 inject feedback mux_upf vdd pmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06
Nmuxpb2 mux_upf sel_ref vdd vdd pmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06

* invert twice to close the ring
Nstg2n ring2 inject ring_foot vss nmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.59e-06 pdej=6.59e-06 $ l=40n for flicker
Nstg2p ring2 inject vdd vdd pmos_lvt l=40n nfin=150 asej=2.187e-13 adej=2.187e-13 psej=8.21e-06 pdej=8.21e-06
Nstg3n feedback ring2 ring_foot vss nmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.59e-06 pdej=6.59e-06
Nstg3p feedback ring2 vdd vdd pmos_lvt l=40n nfin=150 asej=2.187e-13 adej=2.187e-13 psej=8.21e-06 pdej=8.21e-06

* load the ring nodes with gate pairs
* These device loads slow band 15 to its target, and unlike plain capacitors they do not move with the corner scale.
Nldring2n vss ring2 vss vss nmos_lvt l=80n nfin=216 asej=3.149e-13 adej=3.149e-13 psej=1.177e-5 pdej=1.177e-5 $ long gate, more load a fin
Nldring2p vdd ring2 vdd vdd pmos_lvt l=80n nfin=216 asej=3.149e-13 adej=3.149e-13 psej=1.177e-5 pdej=1.177e-5
Nldfeedbackn vss feedback vss vss nmos_lvt l=80n nfin=216 asej=3.149e-13 adej=3.149e-13 psej=1.177e-5 pdej=1.177e-5 $ long gate, more load a fin
Nldfeedbackp vdd feedback vdd vdd pmos_lvt l=80n nfin=216 asej=3.149e-13 adej=3.149e-13 psej=1.177e-5 pdej=1.177e-5

* starve the ring lightly
Nfootctrl ring_foot vctrl vss vss nmos_lvt l=40n nfin=220 asej=3.208e-13 adej=3.208e-13 psej=1.199e-5 pdej=1.199e-5 $ tuning
Nfooton ring_foot vdd vss vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.97e-06 pdej=4.97e-06 $ floor

* make the natural edge in the replica
Nrepna1 natural vss rep_ref vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.97e-06 pdej=4.97e-06
Nrepna2 rep_ref vss vss vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.97e-06 pdej=4.97e-06
Nrepnb1 natural feedback rep_fb vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.97e-06 pdej=4.97e-06
Nrepnb2 rep_fb vdd vss vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.97e-06 pdej=4.97e-06
Nreppa1 natural vdd rep_upr vdd pmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06
Nreppa2 rep_upr vss vdd vdd pmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06
Nreppb1 natural feedback rep_upf vdd pmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06
Nreppb2 rep_upf vss vdd vdd pmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06
Nrepln natural_load natural rep_foot vss nmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.59e-06 pdej=6.59e-06 $ copy of stage 2
Nreplp natural_load natural vdd vdd pmos_lvt l=40n nfin=150 asej=2.187e-13 adej=2.187e-13 psej=8.21e-06 pdej=8.21e-06

* load the replica like the clock tap on the mux output
Ntapdn natural_tap natural vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-7 pdej=4.32e-7
Ntapdp natural_tap natural vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7
Ntapln vss natural_tap vss vss nmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-7 pdej=9.72e-7 $ gate load of the clock buffer
Ntaplp vdd natural_tap vdd vdd pmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-7 pdej=9.72e-7

* delay the select through a mux copy
* The copy takes sel_ref and sel_fb as the mux does, so SEL_PD lies about the gated edges as
* the selects lie about the replaced edge.
Nsdlna1 sel_copy vdd sdl_ref vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.97e-06 pdej=4.97e-06
Nsdlna2 sdl_ref sel_ref vss vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.97e-06 pdej=4.97e-06
Nsdlnb1 sel_copy vss sdl_fb vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.97e-06 pdej=4.97e-06
Nsdlnb2 sdl_fb sel_fb vss vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.97e-06 pdej=4.97e-06
Nsdlpa1 sel_copy vdd sdl_upr vdd pmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06
Nsdlpa2 sdl_upr sel_fb vdd vdd pmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06
Nsdlpb1 sel_copy vss sdl_upf vdd pmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06
Nsdlpb2 sdl_upf sel_ref vdd vdd pmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.588e-06 pdej=6.588e-06
Nsdlln sel_copy_load sel_copy rep_foot vss nmos_lvt l=40n nfin=120 asej=1.75e-13 adej=1.75e-13 psej=6.59e-06 pdej=6.59e-06 $ copy of stage 2
Nsdllp sel_copy_load sel_copy vdd vdd pmos_lvt l=40n nfin=150 asej=2.187e-13 adej=2.187e-13 psej=8.21e-06 pdej=8.21e-06

* starve the replica and copy loads apart from the ring
* The copy switches once a reference period, so on the ring's foot it would stretch one ring period in sixteen.
Nrepfootctrl rep_foot vctrl vss vss nmos_lvt l=40n nfin=220 asej=3.208e-13 adej=3.208e-13 psej=1.199e-5 pdej=1.199e-5 $ copy of the ring foot
Nrepfooton rep_foot vdd vss vss nmos_lvt l=40n nfin=90 asej=1.312e-13 adej=1.312e-13 psej=4.968e-6 pdej=4.968e-6

* buffer the edges
Ninjbn inj_edge inject vss vss nmos_lvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07 $ wide for matching
Ninjbp inj_edge inject vdd vdd pmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nnatbn nat_edge natural vss vss nmos_lvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07
Nnatbp nat_edge natural vdd vdd pmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nsdlbn sel_pd sel_copy vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7 $ weak pull-down and strong pull-up widen the window
Nsdlbp sel_pd sel_copy vdd vdd pmos_lvt l=20n nfin=20 asej=2.916e-14 adej=2.916e-14 psej=1.188e-6 pdej=1.188e-6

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
Cunit1a ring2 unit1a {35.900f*cscale}
Nsw1a unit1a cap_on1 vss vss nmos_lvt l=20n nfin=54 asej=7.873e-14 adej=7.873e-14 psej=3.02e-06 pdej=3.02e-06 $ on RC near 3 ps
Cunit1b feedback unit1b {35.900f*cscale}
Nsw1b unit1b cap_on1 vss vss nmos_lvt l=20n nfin=54 asej=7.873e-14 adej=7.873e-14 psej=3.02e-06 pdej=3.02e-06
Cunit2a ring2 unit2a {33.400f*cscale}
Nsw2a unit2a cap_on2 vss vss nmos_lvt l=20n nfin=50 asej=7.29e-14 adej=7.29e-14 psej=2.81e-06 pdej=2.81e-06
Cunit2b feedback unit2b {33.400f*cscale}
Nsw2b unit2b cap_on2 vss vss nmos_lvt l=20n nfin=50 asej=7.29e-14 adej=7.29e-14 psej=2.81e-06 pdej=2.81e-06
Cunit3a ring2 unit3a {31.100f*cscale}
Nsw3a unit3a cap_on3 vss vss nmos_lvt l=20n nfin=47 asej=6.853e-14 adej=6.853e-14 psej=2.65e-06 pdej=2.65e-06
Cunit3b feedback unit3b {31.100f*cscale}
Nsw3b unit3b cap_on3 vss vss nmos_lvt l=20n nfin=47 asej=6.853e-14 adej=6.853e-14 psej=2.65e-06 pdej=2.65e-06
Cunit4a ring2 unit4a {28.900f*cscale}
Nsw4a unit4a cap_on4 vss vss nmos_lvt l=20n nfin=43 asej=6.269e-14 adej=6.269e-14 psej=2.43e-06 pdej=2.43e-06
Cunit4b feedback unit4b {28.900f*cscale}
Nsw4b unit4b cap_on4 vss vss nmos_lvt l=20n nfin=43 asej=6.269e-14 adej=6.269e-14 psej=2.43e-06 pdej=2.43e-06
Cunit5a ring2 unit5a {27.000f*cscale}
Nsw5a unit5a cap_on5 vss vss nmos_lvt l=20n nfin=40 asej=5.832e-14 adej=5.832e-14 psej=2.27e-06 pdej=2.27e-06
Cunit5b feedback unit5b {27.000f*cscale}
Nsw5b unit5b cap_on5 vss vss nmos_lvt l=20n nfin=40 asej=5.832e-14 adej=5.832e-14 psej=2.27e-06 pdej=2.27e-06
Cunit6a ring2 unit6a {25.100f*cscale}
Nsw6a unit6a cap_on6 vss vss nmos_lvt l=20n nfin=38 asej=5.54e-14 adej=5.54e-14 psej=2.16e-06 pdej=2.16e-06
Cunit6b feedback unit6b {25.100f*cscale}
Nsw6b unit6b cap_on6 vss vss nmos_lvt l=20n nfin=38 asej=5.54e-14 adej=5.54e-14 psej=2.16e-06 pdej=2.16e-06
Cunit7a ring2 unit7a {23.400f*cscale}
Nsw7a unit7a cap_on7 vss vss nmos_lvt l=20n nfin=35 asej=5.103e-14 adej=5.103e-14 psej=2e-06 pdej=2e-06
Cunit7b feedback unit7b {23.400f*cscale}
Nsw7b unit7b cap_on7 vss vss nmos_lvt l=20n nfin=35 asej=5.103e-14 adej=5.103e-14 psej=2e-06 pdej=2e-06
Cunit8a ring2 unit8a {21.800f*cscale}
Nsw8a unit8a cap_on8 vss vss nmos_lvt l=20n nfin=33 asej=4.811e-14 adej=4.811e-14 psej=1.89e-06 pdej=1.89e-06
Cunit8b feedback unit8b {21.800f*cscale}
Nsw8b unit8b cap_on8 vss vss nmos_lvt l=20n nfin=33 asej=4.811e-14 adej=4.811e-14 psej=1.89e-06 pdej=1.89e-06
Cunit9a ring2 unit9a {20.300f*cscale}
Nsw9a unit9a cap_on9 vss vss nmos_lvt l=20n nfin=30 asej=4.374e-14 adej=4.374e-14 psej=1.73e-06 pdej=1.73e-06
Cunit9b feedback unit9b {20.300f*cscale}
Nsw9b unit9b cap_on9 vss vss nmos_lvt l=20n nfin=30 asej=4.374e-14 adej=4.374e-14 psej=1.73e-06 pdej=1.73e-06
Cunit10a ring2 unit10a {18.900f*cscale}
Nsw10a unit10a cap_on10 vss vss nmos_lvt l=20n nfin=28 asej=4.082e-14 adej=4.082e-14 psej=1.62e-06 pdej=1.62e-06
Cunit10b feedback unit10b {18.900f*cscale}
Nsw10b unit10b cap_on10 vss vss nmos_lvt l=20n nfin=28 asej=4.082e-14 adej=4.082e-14 psej=1.62e-06 pdej=1.62e-06
Cunit11a ring2 unit11a {17.600f*cscale}
Nsw11a unit11a cap_on11 vss vss nmos_lvt l=20n nfin=26 asej=3.791e-14 adej=3.791e-14 psej=1.51e-06 pdej=1.51e-06
Cunit11b feedback unit11b {17.600f*cscale}
Nsw11b unit11b cap_on11 vss vss nmos_lvt l=20n nfin=26 asej=3.791e-14 adej=3.791e-14 psej=1.51e-06 pdej=1.51e-06
Cunit12a ring2 unit12a {16.400f*cscale}
Nsw12a unit12a cap_on12 vss vss nmos_lvt l=20n nfin=25 asej=3.645e-14 adej=3.645e-14 psej=1.46e-06 pdej=1.46e-06
Cunit12b feedback unit12b {16.400f*cscale}
Nsw12b unit12b cap_on12 vss vss nmos_lvt l=20n nfin=25 asej=3.645e-14 adej=3.645e-14 psej=1.46e-06 pdej=1.46e-06
Cunit13a ring2 unit13a {15.200f*cscale}
Nsw13a unit13a cap_on13 vss vss nmos_lvt l=20n nfin=23 asej=3.353e-14 adej=3.353e-14 psej=1.35e-06 pdej=1.35e-06
Cunit13b feedback unit13b {15.200f*cscale}
Nsw13b unit13b cap_on13 vss vss nmos_lvt l=20n nfin=23 asej=3.353e-14 adej=3.353e-14 psej=1.35e-06 pdej=1.35e-06
Cunit14a ring2 unit14a {14.200f*cscale}
Nsw14a unit14a cap_on14 vss vss nmos_lvt l=20n nfin=21 asej=3.062e-14 adej=3.062e-14 psej=1.24e-06 pdej=1.24e-06
Cunit14b feedback unit14b {14.200f*cscale}
Nsw14b unit14b cap_on14 vss vss nmos_lvt l=20n nfin=21 asej=3.062e-14 adej=3.062e-14 psej=1.24e-06 pdej=1.24e-06
Cunit15a ring2 unit15a {13.200f*cscale}
Nsw15a unit15a cap_on15 vss vss nmos_lvt l=20n nfin=20 asej=2.916e-14 adej=2.916e-14 psej=1.19e-06 pdej=1.19e-06
Cunit15b feedback unit15b {13.200f*cscale}
Nsw15b unit15b cap_on15 vss vss nmos_lvt l=20n nfin=20 asej=2.916e-14 adej=2.916e-14 psej=1.19e-06 pdej=1.19e-06

* buffer the clock outputs
* ckp follows the mux output through the swapped drivers. The tap sets where the I and Q
* quadrants fall against the ring, which the divider's window latch needs, and its low
* threshold holds ckp high for about 60% of the period, without which the Miller divider's
* output is too small to clock the CML divider at ss_hot.
Ntapn clk_a inject vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-7 pdej=4.32e-7 $ sets the ckp duty
Ntapp clk_a inject vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7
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
* Its high half is feedback's low half, which ends at the replaced edge. The selects follow
* it by about a quarter period through the divider's gate and this block's receiver.
Ngaten sel_gate feedback vss vss nmos_slvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=3.78e-7 pdej=3.78e-7 $ light load on feedback
Ngatep sel_gate feedback vdd vdd pmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7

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
Cw_feedback feedback vss {cw*cscale}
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
Cw_mux_upr mux_upr vss {cw*cscale}
Cw_mux_upf mux_upf vss {cw*cscale}
Cw_natural natural vss {cw*cscale}
Cw_natural_load natural_load vss {cw*cscale}
Cw_natural_tap natural_tap vss {cw*cscale}
Cw_ref_bar ref_bar vss {cw*cscale}
Cw_ref_in ref_in vss {cw*cscale}
Cw_rep_fb rep_fb vss {cw*cscale}
Cw_rep_ref rep_ref vss {cw*cscale}
Cw_rep_upr rep_upr vss {cw*cscale}
Cw_rep_upf rep_upf vss {cw*cscale}
Cw_ring2 ring2 vss {cw*cscale}
Cw_rep_foot rep_foot vss {cw*cscale}
Cw_ring_foot ring_foot vss {cw*cscale}
Cw_sdl_fb sdl_fb vss {cw*cscale}
Cw_sdl_ref sdl_ref vss {cw*cscale}
Cw_sdl_upr sdl_upr vss {cw*cscale}
Cw_sdl_upf sdl_upf vss {cw*cscale}
Cw_sel_bar sel_bar vss {cw*cscale}
Cw_sel_copy sel_copy vss {cw*cscale}
Cw_sel_copy_load sel_copy_load vss {cw*cscale}
Cw_sel_fb sel_fb vss {cw*cscale}
Cw_sel_ref sel_ref vss {cw*cscale}
Cw_unit10a unit10a vss {cw*cscale}
Cw_unit10b unit10b vss {cw*cscale}
Cw_unit11a unit11a vss {cw*cscale}
Cw_unit11b unit11b vss {cw*cscale}
Cw_unit12a unit12a vss {cw*cscale}
Cw_unit12b unit12b vss {cw*cscale}
Cw_unit13a unit13a vss {cw*cscale}
Cw_unit13b unit13b vss {cw*cscale}
Cw_unit14a unit14a vss {cw*cscale}
Cw_unit14b unit14b vss {cw*cscale}
Cw_unit15a unit15a vss {cw*cscale}
Cw_unit15b unit15b vss {cw*cscale}
Cw_unit1a unit1a vss {cw*cscale}
Cw_unit1b unit1b vss {cw*cscale}
Cw_unit2a unit2a vss {cw*cscale}
Cw_unit2b unit2b vss {cw*cscale}
Cw_unit3a unit3a vss {cw*cscale}
Cw_unit3b unit3b vss {cw*cscale}
Cw_unit4a unit4a vss {cw*cscale}
Cw_unit4b unit4b vss {cw*cscale}
Cw_unit5a unit5a vss {cw*cscale}
Cw_unit5b unit5b vss {cw*cscale}
Cw_unit6a unit6a vss {cw*cscale}
Cw_unit6b unit6b vss {cw*cscale}
Cw_unit7a unit7a vss {cw*cscale}
Cw_unit7b unit7b vss {cw*cscale}
Cw_unit8a unit8a vss {cw*cscale}
Cw_unit8b unit8b vss {cw*cscale}
Cw_unit9a unit9a vss {cw*cscale}
Cw_unit9b unit9b vss {cw*cscale}

.ends ring
