* CML master-slave divide-by-2

.subckt cml_div2 ckp ckn ip in qp qn ibias_cml vdd vss cw=0.15f

* Terminate bias current
Nbias ibias_cml ibias_cml vss vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ 10 uA a fin

* Re-bias the clock at 0.6 vdd
* The Miller output common mode may reach 0.55 V, which lifts the tails until the latch pairs leave saturation at ss_hot.
Rbtop vdd ckbias {40k*rscale}
Rbbot ckbias vss {60k*rscale}
Cbias ckbias vss {200f*cscale}
Ccp ckp ckpi {100f*cscale}
Ccn ckn ckni {100f*cscale}
Rbp ckbias ckpi {50k*rscale}
Rbn ckbias ckni {50k*rscale}

* Mirror tails
Nmtail mtail ibias_cml vss vss nmos_slvt l=20n nfin=30 asej=4.374e-14 adej=4.374e-14 psej=1.728e-6 pdej=1.728e-6 $ 15x, 300 uA
Nstail stail ibias_cml vss vss nmos_slvt l=20n nfin=30 asej=4.374e-14 adej=4.374e-14 psej=1.728e-6 pdej=1.728e-6 $ 15x, 300 uA

* Master latch, tracks on ckp, gives I
* The hold switch is three times the track switch, so the tail leaves the track pair early and the two latches never both track.
* Without that skew a slow sine clock lets the loop race round both latches at the crossing and the state flips.
Nmck1 mtrack ckpi mtail vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-7 pdej=9.72e-7 $ track switch
Nmck2 mhold ckni mtail vss nmos_slvt l=20n nfin=48 asej=6.998e-14 adej=6.998e-14 psej=2.7e-6 pdej=2.7e-6 $ hold switch, 3x
Nmd1 in qn mtrack vss nmos_slvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-6 pdej=1.836e-6 $ low density for gm/I
Nmd2 ip qp mtrack vss nmos_slvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-6 pdej=1.836e-6 $ low density for gm/I
Nml1 ip in mhold vss nmos_slvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-6 pdej=1.836e-6 $ loop gain near 2
Nml2 in ip mhold vss nmos_slvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-6 pdej=1.836e-6 $ loop gain near 2
Rmp vdd ip {1k*rscale}
Rmn vdd in {1k*rscale}

* Slave latch, tracks on ckn, gives Q
Nsck1 strack ckni stail vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-7 pdej=9.72e-7 $ track switch
Nsck2 shold ckpi stail vss nmos_slvt l=20n nfin=48 asej=6.998e-14 adej=6.998e-14 psej=2.7e-6 pdej=2.7e-6 $ hold switch, 3x
Nsd1 qn ip strack vss nmos_slvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-6 pdej=1.836e-6 $ low density for gm/I
Nsd2 qp in strack vss nmos_slvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-6 pdej=1.836e-6 $ low density for gm/I
Nsl1 qp qn shold vss nmos_slvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-6 pdej=1.836e-6 $ loop gain near 2
Nsl2 qn qp shold vss nmos_slvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-6 pdej=1.836e-6 $ loop gain near 2
Rsp vdd qp {1k*rscale}
Rsn vdd qn {1k*rscale}

* Wire loads
Cw1 ckp vss {cw*cscale}
Cw2 ckn vss {cw*cscale}
Cw3 ip vss {cw*cscale}
Cw4 in vss {cw*cscale}
Cw5 qp vss {cw*cscale}
Cw6 qn vss {cw*cscale}
Cw7 ibias_cml vss {cw*cscale}
Cw8 mtail vss {cw*cscale}
Cw9 stail vss {cw*cscale}
Cw10 mtrack vss {cw*cscale}
Cw11 mhold vss {cw*cscale}
Cw12 strack vss {cw*cscale}
Cw13 shold vss {cw*cscale}
Cw14 ckpi vss {cw*cscale}
Cw15 ckni vss {cw*cscale}
Cw16 ckbias vss {cw*cscale}

.ends cml_div2
