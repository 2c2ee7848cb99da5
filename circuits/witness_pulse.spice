.include coil.spice

.subckt witness_pulse rf_in out test_in det_ref det_out core_en det_en att_en vdd vss

* INPUT NETWORK
xcdc rf_in a cap_cmim w=45u l=45u                    ; 3 pF DC block, absorbed into the series reactance
xla a g coil l=3.0n                                  ; La from the F_p minimum
xcore g pk out iref_core iref_sf core_en vdd vss lna_core
xlpk pk vdd coil l=2n                                ; shunt peaking lifts the top of the band

* BIAS
xref iref_core iref_sf iref_det_a iref_det_b det_en vdd vss beta_ref

* TEST PATH
xatt test_in rf_in att_en vdd vss attenuator
xdet_ref test_in det_ref iref_det_a vdd vss env_detector
xdet_out out det_out iref_det_b vdd vss env_detector

* ESTIMATED WIRE LOADS
* Plain capacitors: these are estimates of routing, not devices, and go
* once the core is drawn and extracted.
cw_rf rf_in vss 20f
cw_gate g vss 15f
cw_out out vss 15f
cw_test test_in vss 20f
.ends witness_pulse
