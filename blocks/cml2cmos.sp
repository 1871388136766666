* CML to CMOS buffers

.subckt cml2cmos ip in qp qn i ib q qb vdd vss cw=0.15f

* Couple CML into self-biased inverters
* The feedback resistor holds each first inverter at its own trip point, so its offset never reaches the duty cycle.
Cci ip ai {20f*cscale}
Ccib in aib {20f*cscale}
Ccq qp aq {20f*cscale}
Ccqb qn aqb {20f*cscale}
Rfi bi ai {100k*rscale}
Rfib bib aib {100k*rscale}
Rfq bq aq {100k*rscale}
Rfqb bqb aqb {100k*rscale}

* Amplify at trip point
Nn1i bi ai vss vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ gain at 1.6 GHz
Np1i bi ai vdd vdd pmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ trip near mid-rail
Nn1ib bib aib vss vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ gain at 1.6 GHz
Np1ib bib aib vdd vdd pmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ trip near mid-rail
Nn1q bq aq vss vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ gain at 1.6 GHz
Np1q bq aq vdd vdd pmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ trip near mid-rail
Nn1qb bqb aqb vss vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ gain at 1.6 GHz
Np1qb bqb aqb vdd vdd pmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ trip near mid-rail

* Drive outputs
Nn2i i bi vss vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ same ratio as first stage
Np2i i bi vdd vdd pmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ same ratio as first stage
Nn2ib ib bib vss vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ same ratio as first stage
Np2ib ib bib vdd vdd pmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ same ratio as first stage
Nn2q q bq vss vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ same ratio as first stage
Np2q q bq vdd vdd pmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ same ratio as first stage
Nn2qb qb bqb vss vss nmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ same ratio as first stage
Np2qb qb bqb vdd vdd pmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-7 pdej=3.24e-7 $ same ratio as first stage

* Balance the divider load on ib and qb
Nndib dib ib vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ copy of the TSPC input
Npdib dib ib vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ copy of the TSPC input
Nndqb dqb qb vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ copy of the TSPC input
Npdqb dqb qb vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7 $ copy of the TSPC input

* Wire loads
Cw1 ip vss {cw*cscale}
Cw2 in vss {cw*cscale}
Cw3 qp vss {cw*cscale}
Cw4 qn vss {cw*cscale}
Cw5 ai vss {cw*cscale}
Cw6 aib vss {cw*cscale}
Cw7 aq vss {cw*cscale}
Cw8 aqb vss {cw*cscale}
Cw9 bi vss {cw*cscale}
Cw10 bib vss {cw*cscale}
Cw11 bq vss {cw*cscale}
Cw12 bqb vss {cw*cscale}
Cw13 i vss {cw*cscale}
Cw14 ib vss {cw*cscale}
Cw15 q vss {cw*cscale}
Cw16 qb vss {cw*cscale}
Cw17 dib vss {cw*cscale}
Cw18 dqb vss {cw*cscale}

.ends cml2cmos
