* Seiquad charge pump

.subckt charge_pump up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 hold acq_up acq_dn pump_en
+ vmid vref_hi vref_lo ibias_cp vctrl vhi vlo vdd vss cw=0.15f

* Terminate the bias current in the NMOS diode
* 8 fins give about 2.1 uA per fin at tt for every NMOS mirror below. The current rises with
* temperature, so every pump current, the offset DAC and the acquisition rate follow it.
Nnbias ibias_cp ibias_cp vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07

* Invert hold
Npholdb holdb hold vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnholdb holdb hold vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Choldb holdb vss {cw*cscale}

* Buffer pump_en for the steering drive
* The closing keeps the pump off while the injection pulls the ring onto REF, with VCTRL left
* where the acquisition put it. The logic never raises pump_en with hold.
Npsoff steer_off pump_en vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnsoff steer_off pump_en vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Npsteer steer_on steer_off vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnsteer steer_on steer_off vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Csteer_off steer_off vss {cw*cscale}
Csteer_on steer_on vss {cw*cscale}

* Gate the UP steering drive
* Each switch gate is one gate away from the opposite PFD output, so the pairs keep the PFD's crossing.
Npupi1 upi_x steer_off vdd vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-07 pdej=4.32e-07
Npupi2 upi upb upi_x vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-07 pdej=4.32e-07
Nnupi1 upi upb vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-07 pdej=2.7e-07
Nnupi2 upi steer_off vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-07 pdej=2.7e-07
Cupi_x upi_x vss {cw*cscale}
Cupi upi vss {cw*cscale}
Npupbi1 upbi up vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-07 pdej=2.7e-07
Npupbi2 upbi steer_on vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-07 pdej=2.7e-07
Nnupbi1 upbi up upbi_x vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-07 pdej=4.32e-07
Nnupbi2 upbi_x steer_on vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-07 pdej=4.32e-07
Cupbi_x upbi_x vss {cw*cscale}
Cupbi upbi vss {cw*cscale}

* Gate the DN steering drive
Npdni1 dni_x steer_off vdd vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-07 pdej=4.32e-07
Npdni2 dni dnb dni_x vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-07 pdej=4.32e-07
Nndni1 dni dnb vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-07 pdej=2.7e-07
Nndni2 dni steer_off vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-07 pdej=2.7e-07
Cdni_x dni_x vss {cw*cscale}
Cdni dni vss {cw*cscale}
Npdnbi1 dnbi dn vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-07 pdej=2.7e-07
Npdnbi2 dnbi steer_on vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-07 pdej=2.7e-07
Nndnbi1 dnbi dn dnbi_x vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-07 pdej=4.32e-07
Nndnbi2 dnbi_x steer_on vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-07 pdej=4.32e-07
Cdnbi_x dnbi_x vss {cw*cscale}
Cdnbi dnbi vss {cw*cscale}

* Source and sink the pump current
* The PMOS carries 140 fins so that it stays out of deep triode at 0.475 V on ss_hot, where the pump
* current is highest. The NMOS copies the diode tenfold.
Npmain sp pbias vdd vdd pmos_slvt l=20n nfin=140 asej=2.041e-13 adej=2.041e-13 psej=7.668e-06 pdej=7.668e-06
Nnmain sn ibias_cp vss vss nmos_lvt l=20n nfin=80 asej=1.166e-13 adej=1.166e-13 psej=4.428e-06 pdej=4.428e-06
Csp sp vss {cw*cscale}
Csn sn vss {cw*cscale}

* Steer each current between vctrl and the dump node
* Near either end of the range one switch of each pair runs as a cascode rather than a closed switch.
* The switches are lvt because slvt leaks about 100 nA onto vctrl at 125 C.
Npsup vctrl upbi sp vdd pmos_lvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06 $ wider than the NMOS pair for the headroom at ss_hot
Npsud dump upi sp vdd pmos_lvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06
Nnsdn vctrl dni sn vss nmos_lvt l=20n nfin=20 asej=2.916e-14 adej=2.916e-14 psej=1.188e-06 pdej=1.188e-06
Nnsdd dump dnbi sn vss nmos_lvt l=20n nfin=20 asej=2.916e-14 adej=2.916e-14 psej=1.188e-06 pdej=1.188e-06

* Hold the dump node against the steering steps
Cdump dump vss {2p*cscale}

* Match UP to DN at vctrl with the replica-bias amplifier
* The idle pump itself is the replica. Both currents meet in the dump node, and the amplifier sets the PMOS gate until dump sits at vctrl.
Nnota1 pbias vctrl otatail vss nmos_slvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nnota2 otab dump otatail vss nmos_slvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Npota1 pbias otab vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Npota2 otab otab vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nnotatail otatail ibias_cp vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07 $ 17 uA slews the compensation in about 12 ns
Cpbias pbias vss {cw*cscale}
Cotab otab vss {cw*cscale}
Cotatail otatail vss {cw*cscale}
Cdumpw dump vss {cw*cscale}

* Compensate the replica loop
* The dump node integrates, so the amplifier output carries the dominant pole with a zero below the crossover.
Rcomp pbias pcomp {2k*rscale}
Ccomp pcomp vdd {0.75p*cscale}
Cpcomp pcomp vss {cw*cscale}

* Derive the trim, acquisition and comparator biases at about 0.54 uA per fin
Nndacref pdac ibias_cp vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nppdac pdac pdac vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Npndac ndac pdac vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nnndac ndac ndac vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Cpdac pdac vss {cw*cscale}
Cndac ndac vss {cw*cscale}

* Steady the bias lines
Cpdacdec pdac vdd {200f*cscale}
Cndacdec ndac vss {200f*cscale}

* Derive the trim biases at about 17 nA per fin
* The offset current is steady, so nothing in the DAC switches with the pulses. l=60n keeps the unit
* currents within a few percent over the vctrl range.
Nptrimref ntrim pdac vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ 0.54 uA into the trim diodes
Nntrimd ntrim ntrim vss vss nmos_lvt l=60n nfin=48 asej=6.998e-14 adej=6.998e-14 psej=2.7e-06 pdej=2.7e-06 $ 0.2 ps an LSB
Nntrimm ptrim ntrim vss vss nmos_lvt l=60n nfin=48 asej=6.998e-14 adej=6.998e-14 psej=2.7e-06 pdej=2.7e-06
Nptrimd ptrim ptrim vdd vdd pmos_lvt l=60n nfin=48 asej=6.998e-14 adej=6.998e-14 psej=2.7e-06 pdej=2.7e-06
Cntrim ntrim vss {cw*cscale}
Cptrim ptrim vss {cw*cscale}
Cntrimdec ntrim vss {100f*cscale}
Cptrimdec ptrim vdd {100f*cscale}

* Invert the sign bit
Npt6b t6b trim6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnt6b t6b trim6 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ct6b t6b vss {cw*cscale}

* Decode the two's complement trim code
* A positive code enables source units by its bits. A negative code enables sink units by the inverted
* bits and the extra unit x, which together make minus the code. The sign bit passes the inverted bit
* through transmission gates instead of stacked gates, so no node is left between two off devices.
Nptkb0 tkb0 trim0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntkb0 tkb0 trim0 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenp0u enp0 t6b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenp0t enp0 trim6 tkb0 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenp0t enp0 t6b tkb0 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenn0d enn0 t6b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenn0t enn0 t6b tkb0 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenn0t enn0 trim6 tkb0 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ctkb0 tkb0 vss {cw*cscale}
Cenp0 enp0 vss {cw*cscale}
Cenn0 enn0 vss {cw*cscale}

Nptkb1 tkb1 trim1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntkb1 tkb1 trim1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenp1u enp1 t6b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenp1t enp1 trim6 tkb1 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenp1t enp1 t6b tkb1 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenn1d enn1 t6b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenn1t enn1 t6b tkb1 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenn1t enn1 trim6 tkb1 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ctkb1 tkb1 vss {cw*cscale}
Cenp1 enp1 vss {cw*cscale}
Cenn1 enn1 vss {cw*cscale}

Nptkb2 tkb2 trim2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntkb2 tkb2 trim2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenp2u enp2 t6b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenp2t enp2 trim6 tkb2 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenp2t enp2 t6b tkb2 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenn2d enn2 t6b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenn2t enn2 t6b tkb2 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenn2t enn2 trim6 tkb2 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ctkb2 tkb2 vss {cw*cscale}
Cenp2 enp2 vss {cw*cscale}
Cenn2 enn2 vss {cw*cscale}

Nptkb3 tkb3 trim3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntkb3 tkb3 trim3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenp3u enp3 t6b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenp3t enp3 trim6 tkb3 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenp3t enp3 t6b tkb3 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenn3d enn3 t6b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenn3t enn3 t6b tkb3 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenn3t enn3 trim6 tkb3 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ctkb3 tkb3 vss {cw*cscale}
Cenp3 enp3 vss {cw*cscale}
Cenn3 enn3 vss {cw*cscale}

Nptkb4 tkb4 trim4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntkb4 tkb4 trim4 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenp4u enp4 t6b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenp4t enp4 trim6 tkb4 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenp4t enp4 t6b tkb4 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenn4d enn4 t6b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenn4t enn4 t6b tkb4 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenn4t enn4 trim6 tkb4 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ctkb4 tkb4 vss {cw*cscale}
Cenp4 enp4 vss {cw*cscale}
Cenn4 enn4 vss {cw*cscale}

Nptkb5 tkb5 trim5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntkb5 tkb5 trim5 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenp5u enp5 t6b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenp5t enp5 trim6 tkb5 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenp5t enp5 t6b tkb5 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenn5d enn5 t6b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npenn5t enn5 t6b tkb5 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnenn5t enn5 trim6 tkb5 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ctkb5 tkb5 vss {cw*cscale}
Cenp5 enp5 vss {cw*cscale}
Cenn5 enn5 vss {cw*cscale}

* Source the positive offset units into vctrl
* A unit that is not enabled stays on and is parked at the rail, so every unit keeps its state and no node floats.
Nptu0 pu0 ptrim vdd vdd pmos_lvt l=60n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nptuv0 vctrl enp0 pu0 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nptup0 pu0 enp0 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cpu0 pu0 vss {cw*cscale}
Nptu1 pu1 ptrim vdd vdd pmos_lvt l=60n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nptuv1 vctrl enp1 pu1 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nptup1 pu1 enp1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cpu1 pu1 vss {cw*cscale}
Nptu2 pu2 ptrim vdd vdd pmos_lvt l=60n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Nptuv2 vctrl enp2 pu2 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nptup2 pu2 enp2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cpu2 pu2 vss {cw*cscale}
Nptu3 pu3 ptrim vdd vdd pmos_lvt l=60n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nptuv3 vctrl enp3 pu3 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nptup3 pu3 enp3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cpu3 pu3 vss {cw*cscale}
Nptu4 pu4 ptrim vdd vdd pmos_lvt l=60n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nptuv4 vctrl enp4 pu4 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nptup4 pu4 enp4 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cpu4 pu4 vss {cw*cscale}
Nptu5 pu5 ptrim vdd vdd pmos_lvt l=60n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nptuv5 vctrl enp5 pu5 vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nptup5 pu5 enp5 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cpu5 pu5 vss {cw*cscale}

* Sink the negative offset units from vctrl
Nntu0 nu0 ntrim vss vss nmos_lvt l=60n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntuv0 vctrl enn0 nu0 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntup0 nu0 enn0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cnu0 nu0 vss {cw*cscale}
Nntu1 nu1 ntrim vss vss nmos_lvt l=60n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nntuv1 vctrl enn1 nu1 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntup1 nu1 enn1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cnu1 nu1 vss {cw*cscale}
Nntu2 nu2 ntrim vss vss nmos_lvt l=60n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Nntuv2 vctrl enn2 nu2 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntup2 nu2 enn2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cnu2 nu2 vss {cw*cscale}
Nntu3 nu3 ntrim vss vss nmos_lvt l=60n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nntuv3 vctrl enn3 nu3 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntup3 nu3 enn3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cnu3 nu3 vss {cw*cscale}
Nntu4 nu4 ntrim vss vss nmos_lvt l=60n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nntuv4 vctrl enn4 nu4 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntup4 nu4 enn4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cnu4 nu4 vss {cw*cscale}
Nntu5 nu5 ntrim vss vss nmos_lvt l=60n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nntuv5 vctrl enn5 nu5 vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntup5 nu5 enn5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cnu5 nu5 vss {cw*cscale}
Nntux nux ntrim vss vss nmos_lvt l=60n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntuvx vctrl trim6 nux vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nntupx nux trim6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cnux nux vss {cw*cscale}

* Gate the acquisition inputs with hold
Npaupb1 aupb acq_up vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npaupb2 aupb holdb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnaupb1 aupb acq_up aupb_x vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnaupb2 aupb_x holdb vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Npadnb1 adnb acq_dn vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npadnb2 adnb holdb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnadnb1 adnb acq_dn adnb_x vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnadnb2 adnb_x holdb vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Npadn adn adnb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnadn adn adnb vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Caupb aupb vss {cw*cscale}
Caupb_x aupb_x vss {cw*cscale}
Cadnb adnb vss {cw*cscale}
Cadnb_x adnb_x vss {cw*cscale}
Cadn adn vss {cw*cscale}

* Move vctrl slowly while acquiring
* 1.1 uA moves the 2 pF loop capacitor by about 1.35 mV a reference period.
Npacq acqp pdac vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Npacqs vctrl aupb acqp vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnacq acqn ndac vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnacqs vctrl adn acqn vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cacqp acqp vss {cw*cscale}
Cacqn acqn vss {cw*cscale}

* Integrate onto the loop capacitor
Cloop vctrl vss {2p*cscale} $ sets the loop gain against the pump current

* Tie vctrl to vmid during hold
* 24 fins each keep the switch small against the ladder's 1.2 kohm, which sets most of the settling.
Nnhold vctrl hold vmid vss nmos_lvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06
Nphold vctrl holdb vmid vdd pmos_lvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06

* Compare vctrl with vref_hi
* The second stage copies the load device and its bias, so the trip point sits at vref_hi without a systematic offset.
Nnhitail hitail ndac vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnhia hia vref_hi hitail vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnhib hib vctrl hitail vss nmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nphia hia hia vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nphib hib hia vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nphi2 hi2 hib vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnhi2 hi2 ndac vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nphi3 hi3 hi2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnhi3 hi3 hi2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nphiout vhi hi3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnhiout vhi hi3 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Chitail hitail vss {cw*cscale}
Chia hia vss {cw*cscale}
Chib hib vss {cw*cscale}
Chi2 hi2 vss {cw*cscale}
Chi3 hi3 vss {cw*cscale}

* Compare vctrl with vref_lo
Nplotail lotail pdac vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nploa loa vctrl lotail vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nplob lob vref_lo lotail vdd pmos_slvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnloa loa loa vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnlob lob loa vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnlo2 lo2 lob vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nplo2 lo2 pdac vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nplo3 lo3 lo2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnlo3 lo3 lo2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nploout vlo lo3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nnloout vlo lo3 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Clotail lotail vss {cw*cscale}
Cloa loa vss {cw*cscale}
Clob lob vss {cw*cscale}
Clo2 lo2 vss {cw*cscale}
Clo3 lo3 vss {cw*cscale}

.ends charge_pump
