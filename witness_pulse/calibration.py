from .model import run_bench
from .spice import need
from .testerror import arms_of, corner_mode_offset_db, open_circuit_ratio, positive


def constants_from_runs(mode, attenuator):
    """The tester's constants from the small-signal runs of the design at one corner."""
    gain_ac_db, gain_source_db = need(mode, ["gain_ac_db", "gain_source_db"], "testerror_mode")
    (out_over_test,) = positive(mode, ["out_over_test"], "testerror_mode")
    (r_test,) = positive(attenuator, ["r_test"], "testerror_attenuator")
    ratio = open_circuit_ratio(arms_of(attenuator))
    return {
        "att_ratio": ratio,
        "r_nominal": r_test,
        # the source resistance of testerror_mode's second run is 1 % high
        "slope_db_per_pct": gain_ac_db - gain_source_db,
        "mode_offset_db": corner_mode_offset_db(gain_ac_db, out_over_test, ratio),
    }


def take_constants(header, netlist, folder):
    mode = run_bench("testerror_mode", header, netlist, folder)
    attenuator = run_bench("testerror_attenuator", header, netlist, folder)
    return constants_from_runs(mode, attenuator)
