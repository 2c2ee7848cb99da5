* witness-pulse top level with La only inside a subcircuit
.param lpk=2n
.param cdc_w=45u cdc_l=45u

.subckt witness_pulse rf_in out test_in det_ref det_out core_en det_en att_en slot duty vdd vss
.param la=3.9n
xla a g coil l={la}
.ends
.end
