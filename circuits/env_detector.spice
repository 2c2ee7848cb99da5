.subckt env_detector in dc ibias vdd vss

* INPUT AND RECTIFIER
* The rectifier runs in moderate inversion, about 65 mV above threshold, and not
* in weak inversion. There a threshold offset of 1 mV moves the reading by about
* 0.1 %, against 3 % in weak inversion, so two detectors match without a trim.
xcouple in gate cap_cmim w=14u l=14u                       ; 294 fF, 11 times the gate, bottom plate on the gate to keep its parasitic off in
xrectifier drain gate vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ; 4 um2 of gate for matching at about 25 fF seen from in

* BIAS
* The diode is four times longer than the rectifier to cut its offset. The
* current ratio moves from 1.8 (ss, cold) to 2.8 (ff, hot), which the readings
* and the drain headroom tolerate.
xdiode ibias ibias vss vss sg13_lv_nmos w=7u l=2u ng=2      ; 10 uA sets the rectifier near 1.5 uA per square
xbias_feed ibias gate vss rhigh w=0.5u l=3.4u b=0            ; 10 kohm, 80 times the gate reactance at 4 GHz, short enough for a fast turn-on

* LOAD AND FILTER
* dc is driven from about 100 kohm, and every 10 fF of load on it adds about
* 4 ns to the settling after a tone step.
xload vdd drain vss rppd w=1u l=100u b=0                     ; 26 kohm, 0.62 V drop at tt leaves the rectifier saturated at ss_hot
xdrain_cap drain vss cap_cmim w=10u l=10u                    ; 150 fF, first pole near 35 MHz
xfilter_res drain dc vss rppd w=0.5u l=160u b=0              ; 83 kohm
xfilter_cap dc vss cap_cmim w=5u l=5u                        ; 38 fF, holds the 4 GHz ripple on dc below 0.1 mV
.ends env_detector
