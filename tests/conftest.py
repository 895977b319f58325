import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

FIGURE = re.compile(r"([a-z0-9_]+) = (-?\d+\.\d+)")


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


@pytest.fixture
def cases(monkeypatch):
    folder = Path(__file__).resolve().parent / "cases"
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


@pytest.fixture
def measured(capsys):
    """Run a module's main in-process and return its printed figures."""

    def run(main, *argv):
        main(list(argv))
        figures = {}
        for line in capsys.readouterr().out.splitlines():
            match = FIGURE.fullmatch(line)
            assert match, f"not a figure line: {line!r}"
            figures[match[1]] = float(match[2])
        return figures

    return run
