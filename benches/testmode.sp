* witness-pulse test-mode gain estimate against the AC gain of the same sample
* rf_in is left open in test mode, as at wafer sort before the antenna is attached.
.param r_antenna=1e12
.include testmode.inc
.end
