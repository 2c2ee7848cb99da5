* witness-pulse test-mode gain estimate with a 50 ohm antenna left on rf_in
.param r_antenna=50
.include testmode.inc
.end
