import numpy as np

from .readers import InputError, require_increasing


def read_s2p(path):
    import skrf

    try:
        network = skrf.Network(str(path))
    except FileNotFoundError:
        raise InputError(f"cannot read {path}: no such file") from None
    except Exception as error:
        # skrf raises many kinds of error on a damaged file
        raise InputError(f"{path} is not a readable Touchstone file ({type(error).__name__}: {error})") from None

    # A Touchstone 2-port file whose frequency falls continues with noise data, so skrf
    # drops the rows after the fall without an error. wrs2p writes no noise data.
    if network.noisy:
        raise InputError(f"{path}: frequency falls after {network.f[-1]:g} Hz")
    if network.nports != 2:
        raise InputError(f"{path}: {network.nports} ports, expected 2")
    if len(network.f) == 0:
        raise InputError(f"{path} holds no frequency points")
    if not np.all(np.isfinite(network.s)):
        raise InputError(f"{path}: S-parameters are not finite")
    require_increasing(network.f, f"{path}: frequency")
    return network.f, network.s


def edwards_sinsky(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise InputError("mu is undefined for a matched unilateral two-port")
    return (1 - np.abs(s11) ** 2) / denominator


def mu_factors(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    return edwards_sinsky(s11, s12, s21, s22), edwards_sinsky(s22, s21, s12, s11)


def stability_figures(frequency, s):
    mu, mu_prime = mu_factors(s)
    worst = int(np.argmin(mu))
    return {
        "mu_min": mu[worst],
        "mu_prime_min": mu_prime.min(),
        "f_mu_min_hz": frequency[worst],
    }
