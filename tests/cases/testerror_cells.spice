* blocks of the test path, sizes as drawn in circuits/
.subckt beta_ref iref_core iref_sf iref_det_a iref_det_b det_en vdd vss
xp_det_a iref_det_a gdet vdd vdd sg13_lv_pmos w=10.2u l=1u ng=2 ; 10 uA
xp_det_b iref_det_b gdet vdd vdd sg13_lv_pmos w=10.2u l=1u ng=2
.ends beta_ref

.subckt attenuator test_in rf_in att_en vdd vss
xs1 test_in att_en se vss sg13_lv_nmos w=42u l=0.13u ng=8
xrse se rf_in vss rppd w=8u l=5.4u b=0
xrsh rf_in sh vss rppd w=14u l=3.05u b=0
xs2 sh att_en vss vss sg13_lv_nmos w=125u l=0.13u ng=25
.ends attenuator

.subckt env_detector in dc ibias vdd vss
xcouple in gate cap_cmim w=14u l=14u
xrectifier drain gate vss vss sg13_lv_nmos w=8u l=0.5u ng=2
xdiode ibias ibias vss vss sg13_lv_nmos w=7u l=2u ng=2
xbias_feed ibias gate vss rhigh w=0.5u l=3.4u b=0
xload vdd drain vss rppd w=1u l=100u b=0
.ends env_detector
