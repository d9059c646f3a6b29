import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_fixture_matches_its_generator():
    generator = load(ROOT / "benches" / "make_fixture.py")
    assert (ROOT / "benches" / "fixture.spice").read_text() == generator.fixture()
    assert (ROOT / "benches" / "nominal.spice").read_text() == generator.nominal()


def test_garbled_case_matches_its_generator():
    generator = load(ROOT / "tests" / "cases" / "make_cases.py")
    assert (ROOT / "tests" / "cases" / "garbled_ac.txt").read_text() == generator.garbled_ac()
