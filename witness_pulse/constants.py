BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0  # K, noise figure reference
