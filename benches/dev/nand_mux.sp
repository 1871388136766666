NAND and clocked-inverter injection mux rings

* Two rings at one corner with SEL low: the ring block's clocked-inverter stage, and a mux of
* NAND2 gates with one more inverter to keep the loop odd. Both share stages 2 and 3, the band
* ladder on inject, ring2 and feedback, the fixed loads, the taps and the VCTRL foot. The window
* logic, release latch, replica and SEL_PD copy are static with SEL low and are left out; their
* gates on feedback and inject stay as loads.

* set the corner here
.lib corners.lib tt

.include ../../blocks/bias.sp
.option method=trap

* size the NAND ring's extra inverter here
* 30 and 64 fins carry the clocked-inverter stage's pull-down and pull-up currents, so that
* inject is driven as in the other ring.
.param inverter_n_fins=30 inverter_p_fins=64

.subckt band_decoder band3 band2 band1 band0 cap_on1 cap_on2 cap_on3 cap_on4 cap_on5 cap_on6 cap_on7 cap_on8 cap_on9 cap_on10 cap_on11 cap_on12 cap_on13 cap_on14 cap_on15 vdd vss cw=0.15f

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


* load every internal net
Cw_band1_bar band1_bar vss {cw*cscale}
Cw_band3_bar band3_bar vss {cw*cscale}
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
Cw_high1 high1 vss {cw*cscale}
Cw_high1_bar high1_bar vss {cw*cscale}
Cw_high2 high2 vss {cw*cscale}
Cw_high3 high3 vss {cw*cscale}
Cw_high3_bar high3_bar vss {cw*cscale}
Cw_low1 low1 vss {cw*cscale}
Cw_low1_bar low1_bar vss {cw*cscale}
Cw_low2 low2 vss {cw*cscale}
Cw_low3 low3 vss {cw*cscale}
Cw_low3_bar low3_bar vss {cw*cscale}

.ends band_decoder

.subckt band_ladder node cap_on1 cap_on2 cap_on3 cap_on4 cap_on5 cap_on6 cap_on7 cap_on8 cap_on9 cap_on10 cap_on11 cap_on12 cap_on13 cap_on14 cap_on15 vss cw=0.15f

* switch the band capacitors
Cunit1 node unit1 {16.761f*cscale}
Nsw1 unit1 cap_on1 vss vss nmos_lvt l=20n nfin=54 asej=7.873e-14 adej=7.873e-14 psej=3.024e-06 pdej=3.024e-06
Cunit2 node unit2 {15.360f*cscale}
Nsw2 unit2 cap_on2 vss vss nmos_lvt l=20n nfin=50 asej=7.29e-14 adej=7.29e-14 psej=2.808e-06 pdej=2.808e-06
Cunit3 node unit3 {14.087f*cscale}
Nsw3 unit3 cap_on3 vss vss nmos_lvt l=20n nfin=47 asej=6.853e-14 adej=6.853e-14 psej=2.646e-06 pdej=2.646e-06
Cunit4 node unit4 {12.894f*cscale}
Nsw4 unit4 cap_on4 vss vss nmos_lvt l=20n nfin=43 asej=6.269e-14 adej=6.269e-14 psej=2.43e-06 pdej=2.43e-06
Cunit5 node unit5 {11.866f*cscale}
Nsw5 unit5 cap_on5 vss vss nmos_lvt l=20n nfin=40 asej=5.832e-14 adej=5.832e-14 psej=2.268e-06 pdej=2.268e-06
Cunit6 node unit6 {10.866f*cscale}
Nsw6 unit6 cap_on6 vss vss nmos_lvt l=20n nfin=38 asej=5.54e-14 adej=5.54e-14 psej=2.16e-06 pdej=2.16e-06
Cunit7 node unit7 {9.978f*cscale}
Nsw7 unit7 cap_on7 vss vss nmos_lvt l=20n nfin=35 asej=5.103e-14 adej=5.103e-14 psej=1.998e-06 pdej=1.998e-06
Cunit8 node unit8 {9.156f*cscale}
Nsw8 unit8 cap_on8 vss vss nmos_lvt l=20n nfin=33 asej=4.811e-14 adej=4.811e-14 psej=1.89e-06 pdej=1.89e-06
Cunit9 node unit9 {8.398f*cscale}
Nsw9 unit9 cap_on9 vss vss nmos_lvt l=20n nfin=30 asej=4.374e-14 adej=4.374e-14 psej=1.728e-06 pdej=1.728e-06
Cunit10 node unit10 {7.702f*cscale}
Nsw10 unit10 cap_on10 vss vss nmos_lvt l=20n nfin=28 asej=4.082e-14 adej=4.082e-14 psej=1.62e-06 pdej=1.62e-06
Cunit11 node unit11 {7.064f*cscale}
Nsw11 unit11 cap_on11 vss vss nmos_lvt l=20n nfin=26 asej=3.791e-14 adej=3.791e-14 psej=1.512e-06 pdej=1.512e-06
Cunit12 node unit12 {6.484f*cscale}
Nsw12 unit12 cap_on12 vss vss nmos_lvt l=20n nfin=25 asej=3.645e-14 adej=3.645e-14 psej=1.458e-06 pdej=1.458e-06
Cunit13 node unit13 {5.919f*cscale}
Nsw13 unit13 cap_on13 vss vss nmos_lvt l=20n nfin=23 asej=3.353e-14 adej=3.353e-14 psej=1.35e-06 pdej=1.35e-06
Cunit14 node unit14 {5.447f*cscale}
Nsw14 unit14 cap_on14 vss vss nmos_lvt l=20n nfin=21 asej=3.062e-14 adej=3.062e-14 psej=1.242e-06 pdej=1.242e-06
Cunit15 node unit15 {4.987f*cscale}
Nsw15 unit15 cap_on15 vss vss nmos_lvt l=20n nfin=20 asej=2.916e-14 adej=2.916e-14 psej=1.188e-06 pdej=1.188e-06

* load every internal net
Cw_unit1 unit1 vss {cw*cscale}
Cw_unit2 unit2 vss {cw*cscale}
Cw_unit3 unit3 vss {cw*cscale}
Cw_unit4 unit4 vss {cw*cscale}
Cw_unit5 unit5 vss {cw*cscale}
Cw_unit6 unit6 vss {cw*cscale}
Cw_unit7 unit7 vss {cw*cscale}
Cw_unit8 unit8 vss {cw*cscale}
Cw_unit9 unit9 vss {cw*cscale}
Cw_unit10 unit10 vss {cw*cscale}
Cw_unit11 unit11 vss {cw*cscale}
Cw_unit12 unit12 vss {cw*cscale}
Cw_unit13 unit13 vss {cw*cscale}
Cw_unit14 unit14 vss {cw*cscale}
Cw_unit15 unit15 vss {cw*cscale}

.ends band_ladder

.subckt ring_taps feedback inject vdd vss cw=0.15f

* tap the mux output for the clock and the edge
Ntapn clk_a inject vss vss nmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=3.78e-07 pdej=3.78e-07
Ntapp clk_a inject vdd vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=3.78e-07 pdej=3.78e-07
Nbufn clk_b clk_a vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nbufp clk_b clk_a vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nclkldn vss clk_b vss vss nmos_lvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07 $ the ckn driver's gates
Nclkldp vdd clk_b vdd vdd pmos_lvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07
Ninjbn inj_edge inject vss vss nmos_lvt l=20n nfin=12 asej=1.75e-14 adej=1.75e-14 psej=7.56e-07 pdej=7.56e-07
Ninjbp inj_edge inject vdd vdd pmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nedgeld vss inj_edge vss vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07 $ the release latch's gate

* tap the feedback for the detector window and the select gate
Nfbpdn feedback_pd feedback vss vss nmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nfbpdp feedback_pd feedback vdd vdd pmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Npdldn vss feedback_pd vss vss nmos_lvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06
Npdldp vdd feedback_pd vdd vdd pmos_lvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06
Ngaten sel_gate feedback vss vss nmos_slvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=3.78e-07 pdej=3.78e-07
Ngatep sel_gate feedback vdd vdd pmos_slvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=3.24e-07 pdej=3.24e-07
Ngateldn vss sel_gate vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07 $ the select generator's gate
Ngateldp vdd sel_gate vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07

* load the feedback like the release latch and the replica's data gates
Nlatchld vss feedback vss vss nmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nrepldn vss feedback vss vss nmos_lvt l=40n nfin=84 asej=1.225e-13 adej=1.225e-13 psej=4.644e-06 pdej=4.644e-06 $ both forms take 84 and 180 fins on feedback
Nrepldp vdd feedback vdd vdd pmos_lvt l=40n nfin=180 asej=2.624e-13 adej=2.624e-13 psej=9.828e-06 pdej=9.828e-06

* load every internal net
Cw_clk_a clk_a vss {cw*cscale}
Cw_clk_b clk_b vss {cw*cscale}
Cw_inj_edge inj_edge vss {cw*cscale}
Cw_feedback_pd feedback_pd vss {cw*cscale}
Cw_sel_gate sel_gate vss {cw*cscale}

.ends ring_taps

.subckt ring_tail inject ring2 feedback ring_foot vctrl band3 band2 band1 band0 vdd vss cw=0.15f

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

* decode the band and switch its units on the three ring nodes
Xdecode band3 band2 band1 band0 cap_on1 cap_on2 cap_on3 cap_on4 cap_on5 cap_on6 cap_on7 cap_on8 cap_on9 cap_on10 cap_on11 cap_on12 cap_on13 cap_on14 cap_on15 vdd vss band_decoder cw={cw}
Xunits_inject inject cap_on1 cap_on2 cap_on3 cap_on4 cap_on5 cap_on6 cap_on7 cap_on8 cap_on9 cap_on10 cap_on11 cap_on12 cap_on13 cap_on14 cap_on15 vss band_ladder cw={cw}
Xunits_ring2 ring2 cap_on1 cap_on2 cap_on3 cap_on4 cap_on5 cap_on6 cap_on7 cap_on8 cap_on9 cap_on10 cap_on11 cap_on12 cap_on13 cap_on14 cap_on15 vss band_ladder cw={cw}
Xunits_feedback feedback cap_on1 cap_on2 cap_on3 cap_on4 cap_on5 cap_on6 cap_on7 cap_on8 cap_on9 cap_on10 cap_on11 cap_on12 cap_on13 cap_on14 cap_on15 vss band_ladder cw={cw}
Xtaps feedback inject vdd vss ring_taps cw={cw}

* load every internal net
Cw_cap_on1 cap_on1 vss {cw*cscale}
Cw_cap_on2 cap_on2 vss {cw*cscale}
Cw_cap_on3 cap_on3 vss {cw*cscale}
Cw_cap_on4 cap_on4 vss {cw*cscale}
Cw_cap_on5 cap_on5 vss {cw*cscale}
Cw_cap_on6 cap_on6 vss {cw*cscale}
Cw_cap_on7 cap_on7 vss {cw*cscale}
Cw_cap_on8 cap_on8 vss {cw*cscale}
Cw_cap_on9 cap_on9 vss {cw*cscale}
Cw_cap_on10 cap_on10 vss {cw*cscale}
Cw_cap_on11 cap_on11 vss {cw*cscale}
Cw_cap_on12 cap_on12 vss {cw*cscale}
Cw_cap_on13 cap_on13 vss {cw*cscale}
Cw_cap_on14 cap_on14 vss {cw*cscale}
Cw_cap_on15 cap_on15 vss {cw*cscale}

.ends ring_tail

.subckt ring_clocked ref sel vctrl band3 band2 band1 band0 vdd vss cw=0.15f

* receive the reference
Nref1n ref_bar ref vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nref1p ref_bar ref vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nref2n ref_in ref_bar vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nref2p ref_in ref_bar vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nref3n ref_in_bar ref_in vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nref3p ref_in_bar ref_in vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07

* select the branches
* One inverter stands in for the feedback select's window gate, which rests high through two
* 24-fin PMOS in series while SEL is low.
Nselfbp sel_fb sel vdd vdd pmos_slvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06
Nselfbn sel_fb sel vss vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nselrefn sel_ref sel_fb vss vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nselrefp sel_ref sel_fb vdd vdd pmos_slvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06
Nupp1 up_p sel_fb vdd vdd pmos_slvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nupp2 sel_up ref_bar up_p vdd pmos_slvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nupn1 sel_up sel_fb vss vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nupn2 sel_up ref_bar vss vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07

* inject through the clocked-inverter stage
Nmuxna1 mux_ref ref_in ring_foot vss nmos_lvt l=40n nfin=84 asej=1.225e-13 adej=1.225e-13 psej=4.644e-06 pdej=4.644e-06
Nmuxnd ref_dummy ref_in_bar ring_foot vss nmos_lvt l=40n nfin=84 asej=1.225e-13 adej=1.225e-13 psej=4.644e-06 pdej=4.644e-06
Nmuxna2 inject sel_ref mux_ref vss nmos_lvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nmuxnb1 mux_fb feedback ring_foot vss nmos_lvt l=40n nfin=84 asej=1.225e-13 adej=1.225e-13 psej=4.644e-06 pdej=4.644e-06
Nmuxnb2 inject sel_fb mux_fb vss nmos_lvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nmuxpa1 mux_upr ref_in vdd vdd pmos_lvt l=40n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nmuxpa2 inject sel_fb mux_upr vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nmuxpb1 inject feedback mux_upf vdd pmos_lvt l=40n nfin=180 asej=2.624e-13 adej=2.624e-13 psej=9.828e-06 pdej=9.828e-06
Nmuxpb2 mux_upf sel_up vdd vdd pmos_lvt l=20n nfin=64 asej=9.331e-14 adej=9.331e-14 psej=3.564e-06 pdej=3.564e-06

* close the ring
Xtail inject ring2 feedback ring_foot vctrl band3 band2 band1 band0 vdd vss ring_tail cw={cw}

* load every internal net
Cw_ref_bar ref_bar vss {cw*cscale}
Cw_ref_in ref_in vss {cw*cscale}
Cw_ref_in_bar ref_in_bar vss {cw*cscale}
Cw_sel_fb sel_fb vss {cw*cscale}
Cw_sel_ref sel_ref vss {cw*cscale}
Cw_sel_up sel_up vss {cw*cscale}
Cw_up_p up_p vss {cw*cscale}
Cw_mux_ref mux_ref vss {cw*cscale}
Cw_ref_dummy ref_dummy vss {cw*cscale}
Cw_mux_fb mux_fb vss {cw*cscale}
Cw_mux_upr mux_upr vss {cw*cscale}
Cw_mux_upf mux_upf vss {cw*cscale}
Cw_inject inject vss {cw*cscale}
Cw_ring2 ring2 vss {cw*cscale}
Cw_feedback feedback vss {cw*cscale}
Cw_ring_foot ring_foot vss {cw*cscale}

.ends ring_clocked

.subckt ring_nand ref sel vctrl band3 band2 band1 band0 vdd vss cw=0.15f

* receive the reference
Nref1n ref_bar ref vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nref1p ref_bar ref vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nref2n ref_in ref_bar vss vss nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07
Nref2p ref_in ref_bar vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-07 pdej=5.4e-07

* drive the selects as the clocked-inverter ring does
Nselbarp sel_bar sel vdd vdd pmos_slvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06
Nselbarn sel_bar sel vss vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nselbufn sel_buf sel_bar vss vss nmos_slvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07
Nselbufp sel_buf sel_bar vdd vdd pmos_slvt l=20n nfin=24 asej=3.499e-14 adej=3.499e-14 psej=1.404e-06 pdej=1.404e-06

* gate the reference
* The data devices take the clocked-inverter stage's sizes, so feedback and ref_in see its gate
* load. The select sits beside the output so the inner node never stores charge from it.
Nrefna ref_n sel_buf nand_ref vss nmos_lvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nrefnb nand_ref ref_in ring_foot vss nmos_lvt l=40n nfin=84 asej=1.225e-13 adej=1.225e-13 psej=4.644e-06 pdej=4.644e-06
Nrefpa ref_n ref_in vdd vdd pmos_lvt l=40n nfin=180 asej=2.624e-13 adej=2.624e-13 psej=9.828e-06 pdej=9.828e-06
Nrefpb ref_n sel_buf vdd vdd pmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07 $ only holds ref_n high

* gate the feedback
Nfbna fb_n sel_bar nand_fb vss nmos_lvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nfbnb nand_fb feedback ring_foot vss nmos_lvt l=40n nfin=84 asej=1.225e-13 adej=1.225e-13 psej=4.644e-06 pdej=4.644e-06
Nfbpa fb_n feedback vdd vdd pmos_lvt l=40n nfin=180 asej=2.624e-13 adej=2.624e-13 psej=9.828e-06 pdej=9.828e-06
Nfbpb fb_n sel_bar vdd vdd pmos_lvt l=20n nfin=16 asej=2.333e-14 adej=2.333e-14 psej=9.72e-07 pdej=9.72e-07 $ only holds fb_n high

* merge the two paths
* The pull-down is the clocked-inverter stage's stack, and each 64-fin PMOS carries what that
* stage's 180-fin data and 64-fin enable carry in series (DC match at vdd/2, tt).
Nmuxna inject_n ref_n mux_mid vss nmos_lvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Nmuxnb mux_mid fb_n ring_foot vss nmos_lvt l=40n nfin=84 asej=1.225e-13 adej=1.225e-13 psej=4.644e-06 pdej=4.644e-06
Nmuxpa inject_n ref_n vdd vdd pmos_lvt l=40n nfin=64 asej=9.331e-14 adej=9.331e-14 psej=3.564e-06 pdej=3.564e-06
Nmuxpb inject_n fb_n vdd vdd pmos_lvt l=40n nfin=64 asej=9.331e-14 adej=9.331e-14 psej=3.564e-06 pdej=3.564e-06

* invert once more to keep the loop odd
Nextn inject inject_n ring_foot vss nmos_lvt l=40n nfin={inverter_n_fins} asej={inverter_n_fins*1.458e-15} adej={inverter_n_fins*1.458e-15} psej={0.108e-6+inverter_n_fins*0.054e-6} pdej={0.108e-6+inverter_n_fins*0.054e-6}
Nextp inject inject_n vdd vdd pmos_lvt l=40n nfin={inverter_p_fins} asej={inverter_p_fins*1.458e-15} adej={inverter_p_fins*1.458e-15} psej={0.108e-6+inverter_p_fins*0.054e-6} pdej={0.108e-6+inverter_p_fins*0.054e-6}

* close the ring
Xtail inject ring2 feedback ring_foot vctrl band3 band2 band1 band0 vdd vss ring_tail cw={cw}

* load every internal net
Cw_ref_bar ref_bar vss {cw*cscale}
Cw_ref_in ref_in vss {cw*cscale}
Cw_sel_bar sel_bar vss {cw*cscale}
Cw_sel_buf sel_buf vss {cw*cscale}
Cw_nand_ref nand_ref vss {cw*cscale}
Cw_ref_n ref_n vss {cw*cscale}
Cw_nand_fb nand_fb vss {cw*cscale}
Cw_fb_n fb_n vss {cw*cscale}
Cw_mux_mid mux_mid vss {cw*cscale}
Cw_inject_n inject_n vss {cw*cscale}
Cw_inject inject vss {cw*cscale}
Cw_ring2 ring2 vss {cw*cscale}
Cw_feedback feedback vss {cw*cscale}
Cw_ring_foot ring_foot vss {cw*cscale}

.ends ring_nand

* bias, for the VCTRL references
Vdd vdd 0 {vdd}
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nring ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7

* both rings on supplies of their own
Vring_clocked vdd_clocked 0 {vdd}
Vring_nand vdd_nand 0 {vdd}
Xclocked ref sel vctrl_clocked band3_clocked band2_clocked band1_clocked band0_clocked vdd_clocked 0 ring_clocked
Xnand ref sel vctrl_nand band3_nand band2_nand band1_nand band0_nand vdd_nand 0 ring_nand

* hold REF and SEL low through source resistance
Vref ref_src 0 dc 0
Rref ref_src ref {100*rscale}
Vsel sel_src 0 dc 0
Rsel sel_src sel {1k*rscale}
Cw_ref ref 0 {0.15f*cscale}
Cw_sel sel 0 {0.15f*cscale}

* control each ring's VCTRL and band apart
Vctrl_clocked vctrl_clocked_src 0 dc 0.35
Rctrl_clocked vctrl_clocked_src vctrl_clocked {100*rscale}
Vctrl_nand vctrl_nand_src 0 dc 0.35
Rctrl_nand vctrl_nand_src vctrl_nand {100*rscale}
Vband3_clocked band3_clocked_src 0 dc 0
Vband2_clocked band2_clocked_src 0 dc 0
Vband1_clocked band1_clocked_src 0 dc 0
Vband0_clocked band0_clocked_src 0 dc 0
Rband3_clocked band3_clocked_src band3_clocked {1k*rscale}
Rband2_clocked band2_clocked_src band2_clocked {1k*rscale}
Rband1_clocked band1_clocked_src band1_clocked {1k*rscale}
Rband0_clocked band0_clocked_src band0_clocked {1k*rscale}
Vband3_nand band3_nand_src 0 dc 0
Vband2_nand band2_nand_src 0 dc 0
Vband1_nand band1_nand_src 0 dc 0
Vband0_nand band0_nand_src 0 dc 0
Rband3_nand band3_nand_src band3_nand {1k*rscale}
Rband2_nand band2_nand_src band2_nand {1k*rscale}
Rband1_nand band1_nand_src band1_nand {1k*rscale}
Rband0_nand band0_nand_src band0_nand {1k*rscale}

* compare the stage's pull-down and pull-up with single 100-fin devices, output at vdd/2
Vcheck_stack_n check_stack_n 0 {vdd/2}
Ncheck_stack_n1 check_stack_n vdd check_mid_n 0 nmos_lvt l=20n nfin=32 asej=4.666e-14 adej=4.666e-14 psej=1.836e-06 pdej=1.836e-06
Ncheck_stack_n2 check_mid_n vdd 0 0 nmos_lvt l=40n nfin=84 asej=1.225e-13 adej=1.225e-13 psej=4.644e-06 pdej=4.644e-06
Vcheck_stack_p check_stack_p 0 {vdd/2}
Ncheck_stack_p1 check_stack_p 0 check_mid_p vdd pmos_lvt l=40n nfin=180 asej=2.624e-13 adej=2.624e-13 psej=9.828e-06 pdej=9.828e-06
Ncheck_stack_p2 check_mid_p 0 vdd vdd pmos_lvt l=20n nfin=64 asej=9.331e-14 adej=9.331e-14 psej=3.564e-06 pdej=3.564e-06
Vcheck_single_n check_single_n 0 {vdd/2}
Ncheck_single_n check_single_n vdd 0 0 nmos_lvt l=40n nfin=100 asej=1.458e-13 adej=1.458e-13 psej=5.508e-06 pdej=5.508e-06
Vcheck_single_p check_single_p 0 {vdd/2}
Ncheck_single_p check_single_p 0 vdd vdd pmos_lvt l=40n nfin=100 asej=1.458e-13 adej=1.458e-13 psej=5.508e-06 pdej=5.508e-06
Cw_check_mid_n check_mid_n 0 {0.15f*cscale}
Cw_check_mid_p check_mid_p 0 {0.15f*cscale}

* start both rings from a kick
* Every run uses uic, because the operating point of a ring does not converge at ff_cold.
.ic v(xclocked.ring2)=0 v(xclocked.feedback)={vdd} v(xnand.ring2)=0 v(xnand.feedback)={vdd}

.control
set noaskquit
let target = 6.4e9
let failures = 0

* check the drive match and read the VCTRL references with the rings unpowered
echo "nand_mux: operating point of the bias and the drive check"
alter Vring_clocked dc = 0
alter Vring_nand dc = 0
op
let n_fins = 100 * i(Vcheck_stack_n) / i(Vcheck_single_n)
let p_fins = 100 * i(Vcheck_stack_p) / i(Vcheck_single_p)
echo "drive: the clocked-inverter stage pulls down like $&n_fins NMOS fins and up like $&p_fins PMOS fins, single l=40n devices at vdd/2"
set tp = $curplot
setplot const
let supply = {$tp}.v(vdd)
let vref_lo = {$tp}.v(vref_lo)
let vmid = {$tp}.v(vmid)
let vref_hi = {$tp}.v(vref_hi)
destroy all
let half = supply / 2
echo "supply $&supply V, vref_lo $&vref_lo V, vmid $&vmid V, vref_hi $&vref_hi V"
alter Vring_clocked dc = $&supply
alter Vring_nand dc = $&supply

* set up each ring's search
foreach r clocked nand
  let band_$r = 0
  let vctrl_$r = 0
  let bottom_v_$r = 0
  let bottom_f_$r = -1
  let top_f_$r = -1
  let low_f_$r = -1
  let high_f_$r = -1
  let lo_$r = -1
  let hi_$r = 16
  let f_lo_$r = -1
  let f_hi_$r = -1
  let probe_$r = -1
  let tune_v0_$r = 0
  let tune_f0_$r = -1
  let tune_v1_$r = 0
  let tune_f1_$r = -1
  let best_error_$r = 1e12
  let best_band_$r = -1
  let best_v_$r = -1
  let best_f_$r = -1
  let best_rise_$r = -1
  let best_fall_$r = -1
  let best_rise_inv_$r = -1
  let best_fall_inv_$r = -1
  let best_current_$r = 0
end

* Steps: 1 top (band 15, VCTRL at the supply), 2 to 5 bottom (band 0 from VCTRL 0 up in 50 mV
* steps until the ring runs), 6 band 0 at vref_lo, 7 band 15 at vref_hi, 8 to 12 a bisection
* of the band nearest 6.4 GHz at vmid, 13 to 15 a secant on VCTRL in that band.
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

  * skip bottom tries once both rings run
  if $step > 2 and $step < 6
    if bottom_f_clocked > 0 and bottom_f_nand > 0
      continue
    end
  end

  * set each ring's band and VCTRL
  let tmax = 2.5e-12
  let fguess = 4e9
  foreach r clocked nand
    if $step = 1
      let band_$r = 15
      let vctrl_$r = supply
    end
    if $step > 1 and $step < 6
      let band_$r = 0
      let vctrl_$r = bottom_v_$r
    end
    if $step = 6
      let band_$r = 0
      let vctrl_$r = vref_lo
    end
    if $step = 7
      let band_$r = 15
      let vctrl_$r = vref_hi
    end
    if $step > 7 and $step < 13
      let width = hi_$r - lo_$r
      let probe_$r = -1
      if width > 1
        let probe_$r = floor((lo_$r + hi_$r) / 2)
        let band_$r = probe_$r
      end
      let vctrl_$r = vmid
    end
    if $step = 13
      let pick = hi_$r
      let f_pick = f_hi_$r
      if hi_$r > 15
        let pick = lo_$r
        let f_pick = f_lo_$r
      end
      if lo_$r > -1 and hi_$r < 16
        if abs(f_lo_$r - target) < abs(f_hi_$r - target)
          let pick = lo_$r
          let f_pick = f_lo_$r
        end
      end
      let band_$r = pick
      let tune_v0_$r = vmid
      let tune_f0_$r = f_pick
      let vctrl_$r = vmid + 0.05
      if f_pick > target
        let vctrl_$r = vmid - 0.05
      end
    end
    if $step > 13
      let slope = tune_f1_$r - tune_f0_$r
      let vctrl_$r = tune_v1_$r
      if abs(slope) > 1e6
        let vctrl_$r = tune_v1_$r + (target - tune_f1_$r) * (tune_v1_$r - tune_v0_$r) / slope
      end
      if vctrl_$r < 0
        let vctrl_$r = 0
      end
      if vctrl_$r > supply
        let vctrl_$r = supply
      end
    end
    let band = band_$r
    let level0 = supply * (band - 2 * floor(band / 2))
    let level1 = supply * (floor(band / 2) - 2 * floor(band / 4))
    let level2 = supply * (floor(band / 4) - 2 * floor(band / 8))
    let level3 = supply * floor(band / 8)
    let level = vctrl_$r
    alter Vband0_$r dc = $&level0
    alter Vband1_$r dc = $&level1
    alter Vband2_$r dc = $&level2
    alter Vband3_$r dc = $&level3
    alter Vctrl_$r dc = $&level
  end
  if $step = 1 or $step = 7
    let tmax = 1.5e-12
    let fguess = 6e9
  end
  if $step > 1 and $step < 7
    let tmax = 3e-12
    let fguess = 2.5e9
  end

  * run ten periods of the guess, twice and four times that if a ring has too few edges
  foreach attempt 1 2 3
    let tstop = 0.3e-9 + 10 / fguess * 2 ^ ($attempt - 1)
    tran $&tmax $&tstop 0 $&tmax uic
    let reached = time[length(time) - 1] / tstop
    let complete = 1
    foreach r clocked nand
      let t4_$r = -1
      let t8_$r = -1
      meas tran t4_$r when v(x{$r}.feedback)=$&half rise=4
      meas tran t8_$r when v(x{$r}.feedback)=$&half rise=8
      if t4_$r < 0 or t8_$r <= t4_$r
        let complete = 0
      end
    end
    if reached < 0.999
      echo "FAILED step $step attempt $attempt: the transient stopped at $&reached of its length"
      let complete = 0
    end
    if complete > 0 or $attempt = 3
      break
    end
    destroy
  end

  * time both rings over four periods
  foreach r clocked nand
    let f_$r = -1
    let current_$r = 1
    let up_$r = -1
    let down_$r = -1
    if t4_$r > 0 and t8_$r > t4_$r and reached > 0.999
      let f_$r = 4 / (t8_$r - t4_$r)
      let from = t4_$r
      let to = t8_$r
      meas tran current_$r avg i(Vring_$r) from=$&from to=$&to
      meas tran up_$r when v(x{$r}.feedback)=$&half rise=5
      meas tran down_$r when v(x{$r}.feedback)=$&half fall=5
    end
  end

  * time each mux from feedback's edges
  let rise_clocked = -1
  let fall_clocked = -1
  let rise_inv_clocked = -1
  let fall_inv_clocked = -1
  let rise_nand = -1
  let fall_nand = -1
  let rise_inv_nand = -1
  let fall_inv_nand = -1
  if $step > 12 and up_clocked > 0 and down_clocked > 0
    let t_up = up_clocked
    let t_down = down_clocked
    let t_a = -1
    let t_b = -1
    meas tran t_a when v(xclocked.inject)=$&half fall=1 td=$&t_up
    meas tran t_b when v(xclocked.inject)=$&half rise=1 td=$&t_down
    if t_a > 0
      let rise_clocked = t_a - t_up
    end
    if t_b > 0
      let fall_clocked = t_b - t_down
    end
  end
  if $step > 12 and up_nand > 0 and down_nand > 0
    let t_up = up_nand
    let t_down = down_nand
    let t_a = -1
    let t_b = -1
    let t_c = -1
    let t_d = -1
    meas tran t_a when v(xnand.inject_n)=$&half rise=1 td=$&t_up
    meas tran t_b when v(xnand.inject_n)=$&half fall=1 td=$&t_down
    meas tran t_c when v(xnand.inject)=$&half fall=1 td=$&t_up
    meas tran t_d when v(xnand.inject)=$&half rise=1 td=$&t_down
    if t_a > 0
      let rise_nand = t_a - t_up
    end
    if t_b > 0
      let fall_nand = t_b - t_down
    end
    if t_c > 0
      let rise_inv_nand = t_c - t_up
    end
    if t_d > 0
      let fall_inv_nand = t_d - t_down
    end
  end

  * keep the results
  set tp = $curplot
  setplot const
  foreach r clocked nand
    let f = {$tp}.f_$r
    let f_ghz = f / 1e9
    let band = band_$r
    let level = vctrl_$r
    if f > 0
      echo "step $step $r: band $&band, VCTRL $&level V, $&f_ghz GHz"
    else
      echo "step $step $r: band $&band, VCTRL $&level V, no oscillation"
    end
    if $step = 1
      let top_f_$r = f
    end
    if $step > 1 and $step < 6
      if bottom_f_$r < 0
        if f > 0
          let bottom_f_$r = f
        else
          let bottom_v_$r = bottom_v_$r + 0.05
        end
      end
    end
    if $step = 6
      let low_f_$r = f
    end
    if $step = 7
      let high_f_$r = f
    end
    if $step > 7 and $step < 13 and probe_$r > -1
      if f < target
        let lo_$r = probe_$r
        let f_lo_$r = f
      else
        let hi_$r = probe_$r
        let f_hi_$r = f
      end
    end
    if $step > 12 and f > 0
      if $step > 13
        let tune_v0_$r = tune_v1_$r
        let tune_f0_$r = tune_f1_$r
      end
      let tune_v1_$r = vctrl_$r
      let tune_f1_$r = f
      if abs(f - target) < best_error_$r
        let best_error_$r = abs(f - target)
        let best_band_$r = band_$r
        let best_v_$r = vctrl_$r
        let best_f_$r = f
        let best_rise_$r = {$tp}.rise_$r
        let best_fall_$r = {$tp}.fall_$r
        let best_rise_inv_$r = {$tp}.rise_inv_$r
        let best_fall_inv_$r = {$tp}.fall_inv_$r
        let best_current_$r = {$tp}.current_$r
      end
    end
  end
  destroy all
end

* report both rings
echo "nand_mux: results, rise meaning feedback rising"
foreach r clocked nand
  let top = top_f_$r / 1e9
  let bottom = bottom_f_$r / 1e9
  let bottom_v = bottom_v_$r
  let low = low_f_$r / 1e9
  let high = high_f_$r / 1e9
  if top_f_$r > 0
    echo "result $r top: band 15, VCTRL at the supply, $&top GHz"
  else
    echo "FAILED $r top: band 15, VCTRL at the supply, no oscillation"
    let failures = failures + 1
  end
  if bottom_f_$r > 0
    echo "result $r bottom: band 0, VCTRL $&bottom_v V (lowest running), $&bottom GHz"
  else
    echo "FAILED $r bottom: band 0, no oscillation up to VCTRL $&bottom_v V"
    let failures = failures + 1
  end
  if low_f_$r > 0 and high_f_$r > 0
    echo "result $r usable range: band 0 at vref_lo $&low GHz, band 15 at vref_hi $&high GHz"
  else
    echo "FAILED $r usable range: band 0 at vref_lo $&low GHz, band 15 at vref_hi $&high GHz"
    let failures = failures + 1
  end
  let f_ghz = best_f_$r / 1e9
  let band = best_band_$r
  let level = best_v_$r
  let half_period = 0.5 / best_f_$r
  let rise_ps = best_rise_$r * 1e12
  let fall_ps = best_fall_$r * 1e12
  let rise_share = 100 * best_rise_$r / half_period
  let fall_share = 100 * best_fall_$r / half_period
  let current_ma = -1e3 * best_current_$r
  let power_mw = current_ma * supply
  if best_f_$r > 0
    echo "result $r point: band $&band, VCTRL $&level V, $&f_ghz GHz"
    if best_error_$r > 0.01 * target
      echo "FAILED $r point: the nearest to 6.4 GHz is $&f_ghz GHz"
      let failures = failures + 1
    end
  else
    echo "FAILED $r point: no run near 6.4 GHz"
    let failures = failures + 1
  end
  if best_rise_$r > 0 and best_fall_$r > 0
    echo "result $r mux delay: rise $&rise_ps ps ($&rise_share % of the half period), fall $&fall_ps ps ($&fall_share %)"
  else
    echo "FAILED $r mux delay: rise $&rise_ps ps, fall $&fall_ps ps"
    let failures = failures + 1
  end
  if best_current_$r < 0
    echo "result $r supply: $&current_ma mA, $&power_mw mW"
  else
    echo "FAILED $r supply: no current"
    let failures = failures + 1
  end
end
let rise_ps = best_rise_inv_nand * 1e12
let fall_ps = best_fall_inv_nand * 1e12
let rise_share = 100 * best_rise_inv_nand * 2 * best_f_nand
let fall_share = 100 * best_fall_inv_nand * 2 * best_f_nand
if best_rise_inv_nand > 0 and best_fall_inv_nand > 0
  echo "result nand mux and inverter to inject: rise $&rise_ps ps ($&rise_share % of the half period), fall $&fall_ps ps ($&fall_share %)"
else
  echo "FAILED nand mux and inverter to inject: rise $&rise_ps ps, fall $&fall_ps ps"
  let failures = failures + 1
end
echo "failures: $&failures"
echo deck_complete
.endc

.end
