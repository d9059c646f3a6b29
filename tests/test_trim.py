import pytest

from dietune import trim


def law(f_nominal, exponent=0.6):
    def f0(code):
        if not 0 <= code < trim.CODES:
            raise AssertionError(f"code {code} read outside the range")
        return f_nominal * ((code + 1) / (trim.NOMINAL_F0_CODE + 1)) ** exponent
    return f0


def nearest(f0_of):
    return min(range(trim.CODES), key=lambda code: abs(f0_of(code) - trim.TARGET_HZ))


@pytest.mark.parametrize("f_nominal", [0.78e6, 0.93e6, 1.0e6, 1.07e6, 1.25e6])
@pytest.mark.parametrize("exponent", [0.5, 0.6, 0.9])
def test_trim_finds_the_nearest_code(f_nominal, exponent):
    f0_of = law(f_nominal, exponent)
    code, f0, readings = trim.trim(f0_of)
    assert code == nearest(f0_of)
    assert f0 == f0_of(code)
    assert readings[0][0] == trim.NOMINAL_F0_CODE


def test_square_root_estimate():
    assert trim.estimate_code(1.0e6) == trim.NOMINAL_F0_CODE
    assert trim.estimate_code(2.0e6) == round(88 / 4) - 1
    assert trim.estimate_code(0.5e6) == 88 * 4 - 1


@pytest.mark.parametrize("side", [-1, 1])
def test_trim_picks_the_nearer_of_two_unequal_neighbours(side):
    # the target lies 30% of a step from one code and 70% from the other, on either side
    def f0_of(code):
        return trim.TARGET_HZ + (code - 100 - side * 0.3) * 5e3
    code, f0, _ = trim.trim(f0_of)
    assert code == 100
    assert abs(f0 - trim.TARGET_HZ) == pytest.approx(0.3 * 5e3)


@pytest.mark.parametrize("f_nominal, exponent", [(0.2e6, 0.6), (50e6, 0.6), (2.0e6, 0.1), (0.7e6, 0.1)])
def test_target_outside_the_code_range_fails(f_nominal, exponent):
    # the last two pass the estimate and leave the range only while stepping
    with pytest.raises(trim.TrimError, match="outside"):
        trim.trim(law(f_nominal, exponent))


def test_failed_reading_stops_the_trim():
    def f0_of(code):
        raise RuntimeError("ngspice failed")
    with pytest.raises(RuntimeError):
        trim.trim(f0_of)


@pytest.mark.parametrize("value", [float("nan"), 0.0, -1.0e6])
def test_garbled_reading_fails(value):
    with pytest.raises(trim.TrimError):
        trim.trim(lambda code: value)


def test_f0_falling_with_code_fails():
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.trim(lambda code: 0.99e6 - (code - trim.NOMINAL_F0_CODE) * 1e3)
