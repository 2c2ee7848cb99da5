* witness-pulse top level with a match other than the drawn one
.include ../../circuits/coil.spice

* COILS AND DC BLOCK
.param la=4.7n                                       ; other La
.param lpk = 1.5nH
.param cdc_w=30u cdc_l=40u
.param la_spare=9n

.subckt witness_pulse rf_in out test_in det_ref det_out core_en det_en att_en slot duty vdd vss
.param la=1n
xcdc rf_in a cap_cmim w={cdc_w} l={cdc_l} m=1
xla a g coil l={la}
xlpk pk vdd coil l={lpk}
.ends
.end
