.subckt attenuator test_in rf_in att_en vdd vss

* Each switch is the same share of its arm, so the open-circuit ratio stays
* a resistor ratio when the switch resistance moves with the corner.

* SERIES ARM
xs1 test_in att_en se vss sg13_lv_nmos w=66u l=0.13u ng=12      ; 9.6 ohm on, width in the ratio Rsh:Rse with S2
xrse se rf_in vss rppd w=8u l=3.26u b=0                         ; 115 ohm with contacts

* SHUNT ARM
* A of 0.40 is above the 2 over the tt gain, so det_out still steps more
* than 5 mV at V1 at ss_hot, where heat flattens the detector law.
xrsh rf_in sh vss rppd w=14u l=3.86u b=0                        ; 77 ohm with contacts
xs2 sh att_en vss vss sg13_lv_nmos w=100u l=0.13u ng=20         ; 6.3 ohm on, about 60 fF off on rf_in
.ends attenuator
