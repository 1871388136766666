Miller divider development bench
* For another corner, change the model file, .temp and vdd, rscale, cscale below.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../blocks/miller_div2.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 miller_wire=1
.param fin=6.4g edge=15p stop={4n+20/fin}
.param sens=0 amp=0.7 rsource=100

* supplies
Vsupply vdd 0 {vdd}
Vdriver vdriver 0 {vdd}

* ring-like drive, a pair of inverters
Vpulsep drivep_in 0 pulse({vdd} 0 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Vpulsen driven_in 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Ndrivepn drivep drivep_in 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Ndrivepp drivep drivep_in vdriver vdriver pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Ndrivenn driven driven_in 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Ndrivenp driven driven_in vdriver vdriver pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7

* reduced swing around mid-rail for the sensitivity curve
Vsensp sensp 0 pulse({vdd/2-amp/2} {vdd/2+amp/2} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Vsensn sensn 0 pulse({vdd/2+amp/2} {vdd/2-amp/2} 0 {edge} {edge} {0.5/fin-edge} {1/fin})

* Select the drive by opening one path.
* sens=0 takes the inverters, sens=1 the reduced swing through rsource.
* sens=1 with amp=0 holds both inputs at mid-rail for the free-running test.
Rselectp drivep inp {sens*1e12+1}
Rselectn driven inn {sens*1e12+1}
Rsensp sensp inp {(1-sens)*1e12+rsource}
Rsensn sensn inn {(1-sens)*1e12+rsource}

* device under test
Xdivider inp inn outp outn vdd 0 miller_div2 wire={miller_wire}

* next stage, the CML divider's clock pair
Nloadp1 0 outp 0 0 nmos_lvt l=20n nfin=6 asej=8.75e-15 adej=8.75e-15 psej=4.32e-7 pdej=4.32e-7
Nloadp2 0 outp 0 0 nmos_lvt l=20n nfin=6 asej=8.75e-15 adej=8.75e-15 psej=4.32e-7 pdej=4.32e-7
Nloadn1 0 outn 0 0 nmos_lvt l=20n nfin=6 asej=8.75e-15 adej=8.75e-15 psej=4.32e-7 pdej=4.32e-7
Nloadn2 0 outn 0 0 nmos_lvt l=20n nfin=6 asej=8.75e-15 adej=8.75e-15 psej=4.32e-7 pdej=4.32e-7
Cloadp outp 0 1f
Cloadn outn 0 1f

.options method=trap
.tran 0.5p {stop}

* Judge the division over the last 4 ns.
* Correct division gives eight equal output periods at fin/2 and a full swing.
.control
run
let diff = v(outp)-v(outn)
meas tran tfirst when diff=0 rise=1 from=4n
meas tran tmiddle when diff=0 rise=5 from=4n
meas tran tlast when diff=0 rise=9 from=4n
meas tran swing pp v(outp) from=4n
meas tran common avg v(outp) from=4n
let drain = -i(Vsupply)*v(vdd)*1e3
meas tran power_mw avg drain from=4n
meas tran inswing pp v(inp) from=4n
let fout = 8/(tlast-tfirst)
let halves = (tmiddle-tfirst)/(tlast-tmiddle)
print fout
print halves
wrdata miller_dev.out v(outp) v(outn) v(inp) v(inn)
.endc
.end
