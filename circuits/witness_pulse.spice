.include coil.spice

* COILS AND DC BLOCK
.param la=3.0n                                       ; La from the F_p minimum
.param lpk=2n                                        ; shunt peaking lifts the top of the band
.param cdc_w=45u cdc_l=45u                           ; 3 pF DC block, absorbed into the series reactance

.subckt witness_pulse rf_in out test_in det_ref det_out core_en det_en att_en vdd vss input_network=1

* INPUT NETWORK
* The noise model sets input_network=0 to leave Cdc and La out, and then
* drives g itself.
.if (input_network)
xcdc rf_in a cap_cmim w={cdc_w} l={cdc_l}
xla a g coil l={la}
.endif
xcore g pk out iref_core iref_sf core_en vdd vss lna_core
xlpk pk vdd coil l={lpk}

* BIAS
xref iref_core iref_sf iref_det_a iref_det_b det_en vdd vss beta_ref

* TEST PATH
xatt test_in rf_in att_en vdd vss attenuator
xdet_ref test_in det_ref iref_det_a vdd vss env_detector
xdet_out out det_out iref_det_b vdd vss env_detector

* ESTIMATED WIRE LOADS
* Routing between blocks, which is not drawn. The gate strap and the core's own
* output wiring are in the extracted core, so g has no estimate here, while out
* keeps one for its run to the detector and the next stage.
cw_rf rf_in vss 20f
cw_out out vss 15f
cw_test test_in vss 20f

.ends witness_pulse
