import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from witness_pulse.pulse import pulse_spectrum, read_noise, spot_factor

runs = Path(sys.argv[1])
out = Path(sys.argv[2])

gain = np.loadtxt(runs / "witness-pulse.sim.ac/spec/ac/tt/gain.txt")
frequency, inoise = read_noise(runs / "witness-pulse.sim.noise/spec/noise/tt/noise.txt")
nf = 10 * np.log10(spot_factor(inoise, 50.0))
pulse = pulse_spectrum(frequency, 4e9) ** 2

figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
top.plot(gain[:, 0] / 1e9, gain[:, 1])
top.set_ylabel("gain (dB)")
top.grid(True, alpha=0.3)
bottom.plot(frequency / 1e9, nf, label="spot NF")
bottom.plot(frequency / 1e9, nf.min() + 1.0 * pulse / pulse.max(), "--", label="pulse energy (scaled)")
bottom.set_ylabel("NF (dB)")
bottom.set_xlabel("frequency (GHz)")
bottom.legend(fontsize=8)
bottom.grid(True, alpha=0.3)
figure.suptitle("witness-pulse at tt, extracted core (signoff sim, benches ac and noise)", fontsize=9)
figure.tight_layout()
figure.savefig(out, dpi=90)
