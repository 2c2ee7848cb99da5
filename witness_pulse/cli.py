import argparse
import math
import os
import sys

from .readers import InputError


def run_fp(arguments):
    from .pulse import noise_figures, read_noise

    frequency, inoise = read_noise(arguments.file)
    return noise_figures(frequency, inoise, arguments.rs, arguments.peak, arguments.f_lo, arguments.f_hi)


def run_p1db(arguments):
    from .compression import compression_figures, read_steps, step_amplitudes

    power, paths = read_steps(arguments.file)
    return compression_figures(power, step_amplitudes(paths, arguments.freq))


def run_mu(arguments):
    from .stability import read_s2p, stability_figures

    return stability_figures(*read_s2p(arguments.file))


def run_tester(arguments):
    from .tester import read_constants, read_tester_file, tester_figures

    return tester_figures(read_tester_file(arguments.file), read_constants(arguments.constants))


def signoff_environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise InputError(f"{', '.join(missing)} not set: this command runs as a signoff command bench")
    return [os.environ[name] for name in names]


def run_supply(arguments):
    from .supply import read_band, supply_figures

    return supply_figures(*read_band(arguments.file), arguments.rs, arguments.rise_db)


def run_model(arguments):
    from .model import model_figures

    header, netlist, folder, temp = signoff_environment(["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"])
    return model_figures(header, netlist, folder, float(temp))


def run_constants(arguments):
    from pathlib import Path

    from .calibration import take_constants
    from .tester import write_constants

    header, netlist, folder, corner = signoff_environment(["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"])
    constants = take_constants(header, netlist, folder)
    write_constants(Path(folder) / "tester_constants.txt", constants, f"the design at {corner}")
    return constants


def build_parser():
    parser = argparse.ArgumentParser(prog="python -m witness_pulse")
    commands = parser.add_subparsers(dest="command", required=True)

    fp = commands.add_parser("fp", help="pulse-weighted noise figure from a .noise wrdata file")
    fp.add_argument("file")
    fp.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm")
    fp.add_argument("--f-lo", type=float, default=3.1e9, help="lower band edge, Hz")
    fp.add_argument("--f-hi", type=float, default=5e9, help="upper band edge, Hz")
    fp.add_argument("--peak", type=float, default=4e9, help="spectral peak of the pulse, Hz")
    fp.set_defaults(run=run_fp)

    p1db = commands.add_parser("p1db", help="input 1 dB compression point from a list of tone steps")
    p1db.add_argument("file")
    p1db.add_argument("--freq", type=float, default=4e9, help="tone frequency, Hz")
    p1db.set_defaults(run=run_p1db)

    mu = commands.add_parser("mu", help="Edwards-Sinsky stability factors from a .s2p file")
    mu.add_argument("file")
    mu.set_defaults(run=run_mu)

    tester = commands.add_parser("tester", help="test-mode gain estimate from a key = value file")
    tester.add_argument("file")
    tester.add_argument("constants", help="the tester's constants, as make tester-constants writes them")
    tester.set_defaults(run=run_tester)

    constants = commands.add_parser("constants", help="the tester's constants from the design at the corner, as a signoff command bench")
    constants.set_defaults(run=run_constants)

    supply = commands.add_parser("supply", help="supply noise density allowed for a rise of F_p, from the supply bench")
    supply.add_argument("file")
    supply.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm")
    supply.add_argument("--rise-db", type=float, default=0.1, help="allowed rise of F_p, dB")
    supply.set_defaults(run=run_supply)

    model = commands.add_parser("model", help="noise model of the L-match and core against the transistors")
    model.set_defaults(run=run_model)
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        figures = arguments.run(arguments)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise InputError(f"{name} is not finite")
    except InputError as error:
        print(f"witness_pulse {arguments.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {float(value):.10g}")
    return 0
