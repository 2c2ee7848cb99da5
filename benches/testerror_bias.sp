* detector bias currents from the reference and their mismatch steps

* SUPPLY AND ENABLE
vsup vdd 0 {vdd}
vdet det_src 0 {vdd}
rdet det_src det_en 1k

* REFERENCE
* The core and follower outputs sink into 0 V, which keeps their mirrors
* saturated. Each detector current is read on its way into its detector.
xref core_sink sf_sink ref_mirror out_mirror det_en 0 0 vdd 0 beta_ref
vcore_sink core_sink 0 0
vsf_sink sf_sink 0 0
vref_sense ref_mirror ref_bias 0
vout_sense out_mirror out_bias 0
xdet_ref 0 det_ref ref_bias vdd 0 env_detector
xdet_out 0 det_out out_bias vdd 0 env_detector

.control
op
let ref_bias = i(vref_sense)
let out_bias = i(vout_sense)
print ref_bias out_bias

* MISMATCH STEPS
* The mirror device of det_ref, stepped as in the attenuator deck
set threshold_step = 5e-3
set relative_step = 1.02
echo "threshold_step = $threshold_step"
echo "relative_step = $relative_step"
alter @n.xref.xp_det_a.nsg13_lv_pmos[delvto] = $threshold_step
op
let current = i(vref_sense)
echo "xp_det_a_delvto_up_bias = $&current"
alter @n.xref.xp_det_a.nsg13_lv_pmos[delvto] = -$threshold_step
op
let current = i(vref_sense)
echo "xp_det_a_delvto_down_bias = $&current"
alter @n.xref.xp_det_a.nsg13_lv_pmos[delvto] = 0
foreach knob factuo l w
  alter @n.xref.xp_det_a.nsg13_lv_pmos[{$knob}] = @n.xref.xp_det_a.nsg13_lv_pmos[{$knob}] * $relative_step
  op
  let current = i(vref_sense)
  echo "xp_det_a_{$knob}_bias = $&current"
  alter @n.xref.xp_det_a.nsg13_lv_pmos[{$knob}] = @n.xref.xp_det_a.nsg13_lv_pmos[{$knob}] / $relative_step
end
.endc
.end
