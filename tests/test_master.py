import pytest

from dietune import master


def reader(step, probe, threshold=0.5, slope=0.005):
    """A master whose ramp is slope * (current in codes), with the DAC's step between codes
    92 and 93 given apart from the others and a probe of the given size in codes."""
    def current(code):
        return code + (step - 1 if code >= 93 else 0)

    def read(codes):
        return {code: master.Reading(slope * (current(code) - probe / 2),
                                     slope * (current(code) + probe / 2), threshold)
                for code in codes}
    return read


def test_one_code_holds_where_the_probe_matches_the_step():
    # threshold at code 92.2: only 92 has c - 1/2 below and c + 1/2 above it
    held, readings = master.balance_code(reader(step=1.0, probe=1.0, threshold=0.005 * 92.2))
    assert held == [92]
    assert {91, 93} <= set(readings)


def test_two_codes_hold_where_the_probe_exceeds_the_dac_step():
    # the step from 92 to 93 is 0.9 codes and the probe 1.0: 92 + 1/2 reads above 93 - 1/2
    held, _ = master.balance_code(reader(step=0.9, probe=1.0, threshold=0.005 * 92.47))
    assert held == [92, 93]


def test_a_gap_between_codes_fails():
    # the step from 92 to 93 is 1.2 codes: a threshold between 92 + 1/2 and 93 - 1/2 holds neither
    with pytest.raises(master.BalanceError, match="between codes 92 and 93"):
        master.balance_code(reader(step=1.2, probe=1.0, threshold=0.005 * 92.55))

