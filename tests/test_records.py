import pytest

from dietune import records


def write_run(folder, lines, log="run.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text("\n".join(lines) + "\n")


def test_figures_of_a_log(tmp_path):
    write_run(tmp_path / "run", ["Circuit: x", "gain = 1.5", "offset_na = -2e3", "note = text", "bad = nan"])
    assert records.figures_of(tmp_path / "run") == {"gain": 1.5, "offset_na": -2000.0}


def test_a_run_without_figures_fails(tmp_path):
    write_run(tmp_path / "run", ["Circuit: x", "error: no convergence"])
    with pytest.raises(records.RecordError):
        records.figures_of(tmp_path / "run")


def test_a_missing_spec_folder_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.runs(tmp_path / "nothing")


def samples(tmp_path, values):
    for index, value in enumerate(values, 1):
        write_run(tmp_path / "trim" / f"tt_sample_{index}", [f"bp_peak_db = {value}"], "command.log")
    return records.runs(tmp_path)


def test_mismatch_statistics_of_known_samples(tmp_path):
    found = samples(tmp_path, [0.1, 0.3, 0.2, 0.4])
    _, summary = records.mismatch_table(found, {"trim": ["bp_peak_db"]})
    mean, sigma = summary[("trim", "tt", "bp_peak_db")]
    assert mean == pytest.approx(0.25)
    assert sigma == pytest.approx(0.129099, rel=1e-5)


def test_a_sample_that_did_not_print_fails(tmp_path):
    found = samples(tmp_path, [0.1, 0.3])
    write_run(tmp_path / "trim" / "tt_sample_3", ["code = 88"], "command.log")
    with pytest.raises(records.RecordError):
        records.mismatch_table(records.runs(tmp_path), {"trim": ["bp_peak_db"]})


@pytest.mark.parametrize("mean, nearer", [(0.4, 0.6), (-0.7, 0.3)])
def test_margin_to_the_nearer_limit_in_both_directions(mean, nearer):
    assert records.margin_sigmas(mean, 0.1, -1.0, 1.0) == pytest.approx(nearer / 0.1)


def test_crossings_table_needs_every_corner(tmp_path):
    write_run(tmp_path / "bias_block" / "ss_cold", ["idd_ua = 140"])
    found = records.runs(tmp_path)
    assert "| idd_ua | 140 |" in records.crossings_table(found, ["ss_cold"])
    with pytest.raises(records.RecordError):
        records.crossings_table(found, ["ss_cold", "ff_hot_3v0"])


def test_mismatch_statistics_are_kept_apart_by_corner(tmp_path):
    for corner, values in (("tt", [0.1, 0.3]), ("ff_cold", [0.5, 0.9])):
        for index, value in enumerate(values, 1):
            write_run(tmp_path / "trim" / f"{corner}_sample_{index}", [f"bp_peak_db = {value}"], "command.log")
    _, summary = records.mismatch_table(records.runs(tmp_path), {"trim": ["bp_peak_db"]})
    assert summary[("trim", "tt", "bp_peak_db")][0] == pytest.approx(0.2)
    assert summary[("trim", "ff_cold", "bp_peak_db")][0] == pytest.approx(0.7)


def test_crossings_table_keeps_the_limiting_device(tmp_path):
    write_run(tmp_path / "summer_block" / "ss_cold", ["summer_margin_source_mv = 12",
                                                      "summer at +30 uA limited by xbottom.nsg13_hv_nmos"])
    write_run(tmp_path / "summer_block" / "ff_hot_3v0", ["summer_margin_source_mv = -22.8",
                                                         "summer at +30 uA limited by xtop.nsg13_hv_pmos"])
    table = records.crossings_table(records.runs(tmp_path), ["ss_cold", "ff_hot_3v0"],
                                    records.devices_of(tmp_path))
    assert "| summer at +30 uA: limited by | xbottom.nsg13_hv_nmos | xtop.nsg13_hv_pmos |" in table

