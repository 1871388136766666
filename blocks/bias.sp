* Seiquad mirror bias

.subckt bias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd vss cw=0.15f

* Set the reference current through the resistor into the PMOS diode
* 19 kohm sets 20 uA across the 0.38 V left above the diode at tt. The diode and mirrors run 2.5 uA per fin.
Rref pref vss {19k*rscale}
Npref pref pref vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Cpref pref vss {cw*cscale}

* Mirror 20 uA to the CML dividers and the ring
Npcml ibias_cml pref vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Npring ibias_ring pref vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07

* Make the pump's current proportional to absolute temperature
* The loop gain follows the pump current over the loop capacitor. A mirror of the resistor
* reference moves it by 0.73 at ss_hot and 1.45 at ff_cold, while kT/q ln 8 over a resistor
* rises from ff_cold to ss_hot about as the resistor and the capacitor do, so the pump runs from
* this core alone.
Nptatd ptn ptn vss vss nmos_lvt l=40n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06 $ below 0.1 uA a fin, near weak inversion
Nptatk ptp ptn ptr vss nmos_lvt l=40n nfin=256 asej=3.732e-13 adej=3.732e-13 psej=1.3932e-05 pdej=1.3932e-05 $ eight diodes
Rptat ptr vss {27.5k*rscale} $ 2.1 uA at tt
Npptatd ptp ptp vdd vdd pmos_lvt l=100n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07 $ long, to keep the mirror out of weak inversion
Npptatm ptn ptp vdd vdd pmos_lvt l=100n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Cptn ptn vss {cw*cscale}
Cptp ptp vss {cw*cscale}
Cptr ptr vss {cw*cscale}
Cptpdec ptp vdd {0.2p*cscale}
Cptndec ptn vss {0.1p*cscale} $ a pole near 0.1 GHz on the diode node, where the settle run at ff_cold stopped with a timestep too small

* Start the core
* The core has a second solution with no current. A subthreshold PMOS then lifts kick, which
* pulls ptp down until the core's diode takes over and drops kick to ground. Its gate is on the
* ladder rather than on pref, because kick next to pref coupled the pump's comparator edges into
* the stiff resistor reference, where ngspice stopped with a timestep too small at ff_cold.
Npkick kick vref_hi vdd vdd pmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ 0.03 to 0.3 uA
Nnkick kick ptn vss vss nmos_lvt l=40n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nnstart ptp kick vss vss nmos_lvt l=80n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ long, so that it starts the core gently
Ckick kick vss {cw*cscale}

* Mirror the core eightfold into the pump
Npcp ibias_cp ptp vdd vdd pmos_lvt l=100n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06

* Divide the supply into the VCTRL references
* The ladder runs near 250 uA so that vmid settles the 2 pF loop capacitor through the hold
* switch to 1 mV within 20 ns at ss_hot.
Rtop vdd vref_hi {0.8k*rscale}
Rhi vref_hi vmid {0.6k*rscale}
Rlo vmid vref_lo {0.6k*rscale}
Rbot vref_lo vss {0.8k*rscale}

* Smooth the comparator thresholds
Cvref_hi vref_hi vss {100f*cscale}
Cvref_lo vref_lo vss {100f*cscale}

.ends bias
