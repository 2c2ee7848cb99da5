* Short-circuit noise currents of the two-port between nodes gate and drain,
* source at ground, both ports held at DC by gate_dc and drain_dc.

* PORTS
vgate gate 0 dc {gate_dc} ac 1
vdrain drain 0 dc {drain_dc} ac 0

* CURRENT SENSING
* The sense outputs are noiseless controlled sources, so .noise at each of
* them gives the power of one port current or of a known sum of the two. The
* gate current is scaled by 30 in the sum, and 1.2 nH turns it by 90 degrees
* at about the same scale, because the gate noise is some 30 dB below the
* drain noise and the cross term would otherwise be lost in rounding.
.param sense_gain=30 sense_l=1.2n
.csparam sense_gain=sense_gain
.csparam sense_l=sense_l
hdrain sense_d 0 vdrain 1
hgate sense_g 0 vgate 1
esum_d sense_s1 0 sense_d 0 1
esum_g sense_sum sense_s1 sense_g 0 {sense_gain}
fquad 0 sense_turn vgate 1
lquad sense_turn 0 {sense_l}
equad_d sense_q1 0 sense_d 0 1
equad_l sense_quad sense_q1 sense_turn 0 1

.control
set wr_singlescale
set wr_vecnames
echo "sense_gain = $&sense_gain"
echo "sense_l = $&sense_l"

* Y-PARAMETERS
ac lin 20 3.1g 5g
let y11_re = real(-i(vgate))
let y11_im = imag(-i(vgate))
let y21_re = real(-i(vdrain))
let y21_im = imag(-i(vdrain))
wrdata two_port_ac.txt y11_re y11_im y21_re y21_im
alter @vgate[acmag] = 0
alter @vdrain[acmag] = 1
ac lin 20 3.1g 5g
let y12_re = real(-i(vgate))
let y12_im = imag(-i(vgate))
let y22_re = real(-i(vdrain))
let y22_im = imag(-i(vdrain))
wrdata two_port_output.txt y12_re y12_im y22_re y22_im
alter @vgate[acmag] = 1
alter @vdrain[acmag] = 0

* NOISE POWERS
noise v(sense_d) vgate lin 20 3.1g 5g
setplot previous
wrdata two_port_drain.txt onoise_spectrum
noise v(sense_g) vgate lin 20 3.1g 5g
setplot previous
wrdata two_port_gate.txt onoise_spectrum
noise v(sense_sum) vgate lin 20 3.1g 5g
setplot previous
wrdata two_port_sum.txt onoise_spectrum
noise v(sense_quad) vgate lin 20 3.1g 5g
setplot previous
wrdata two_port_quad.txt onoise_spectrum
.endc
