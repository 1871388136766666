* Seiquad mirror bias

.subckt bias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd vss cw=0.15f

* Set the reference current through the resistor into the PMOS diode
* 19 kohm sets 20 uA across the 0.38 V left above the diode at tt. The diode and mirrors run 2.5 uA per fin.
Rref pref vss {19k*rscale}
Npref pref pref vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Cpref pref vss {cw*cscale}

* Mirror 20 uA out of each bias port
Npcp ibias_cp pref vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Npcml ibias_cml pref vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Npring ibias_ring pref vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07

* Divide the supply into the VCTRL references
* The ladder runs near 250 uA so that vmid settles the 2.5 pF loop capacitor through the hold
* switch to 1 mV within 20 ns at ss_hot.
Rtop vdd vref_hi {0.8k*rscale}
Rhi vref_hi vmid {0.6k*rscale}
Rlo vmid vref_lo {0.6k*rscale}
Rbot vref_lo vss {0.8k*rscale}

* Smooth the comparator thresholds
Cvref_hi vref_hi vss {100f*cscale}
Cvref_lo vref_lo vss {100f*cscale}

.ends bias
