import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"

# klayout.db lives with the EDA tools' Python
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CASES = load(ROOT / "tests" / "cases" / "make_layouts.py")


def check(path):
    result = subprocess.run([PYTHON, str(RULES), str(path)], capture_output=True, text=True, timeout=120)
    lines = result.stdout.strip().splitlines()
    return result.returncode, lines


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return CASES.write(tmp_path_factory.mktemp("layouts"))


@pytest.mark.parametrize("name", sorted(CASES.CASES))
def test_case_verdict(cases, name):
    rule, count = CASES.CASES[name]
    code, lines = check(cases[name])
    assert lines[-1] == f"rules: {count} violation{'' if count == 1 else 's'}"
    assert code == (1 if count else 0)
    found = [line for line in lines[:-1] if line.split(":")[0] == rule]
    assert len(found) == count == len(lines) - 1


def test_missing_file_fails(tmp_path):
    code, lines = check(tmp_path / "absent.gds")
    assert code != 0
    assert "violations" not in lines[-1]


def test_garbled_file_fails(tmp_path, cases):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(cases["clean"].read_bytes()[:200])
    code, lines = check(garbled)
    assert code != 0
    assert "violations" not in lines[-1]


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    code, _ = check(empty)
    assert code != 0
