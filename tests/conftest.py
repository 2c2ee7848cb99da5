import re

import pytest

from witness_pulse.cli import main

FIGURE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture
def run_cli(capsys):
    def run(*argv):
        code = main([str(argument) for argument in argv])
        captured = capsys.readouterr()
        figures = {}
        for line in captured.out.splitlines():
            match = FIGURE.match(line)
            assert match, f"stray output line: {line}"
            figures[match[1]] = float(match[2])
        return code, figures, captured.err

    return run


@pytest.fixture
def cli_fails(run_cli):
    def check(*argv):
        code, figures, error = run_cli(*argv)
        assert code != 0
        assert figures == {}
        assert error.strip()
        return error

    return check
