.subckt attenuator test_in rf_in att_en vdd vss

* Each switch is the same share of its arm, so the open-circuit ratio stays
* a resistor ratio when the switch resistance moves with the corner.

* SERIES ARM
xs1 test_in att_en se vss sg13_lv_nmos w=42u l=0.13u ng=8      ; 15 ohm on, width in the ratio Rsh:Rse with S2
xrse se rf_in vss rppd w=8u l=5.4u b=0                          ; 185 ohm with contacts

* SHUNT ARM
xrsh rf_in sh vss rppd w=14u l=3.05u b=0                        ; 62 ohm with contacts
xs2 sh att_en vss vss sg13_lv_nmos w=125u l=0.13u ng=25         ; 5 ohm on, about 75 fF off on rf_in
.ends attenuator
