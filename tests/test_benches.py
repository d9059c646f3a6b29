import pytest

from dietune import benches, measure, sim


def rising(values):
    return lambda code: values[code]


@pytest.mark.parametrize("guess", [0, 5, 29, 30, 31, 200, 511])
def test_highest_code_at_most_limit(guess):
    values = [400e3 + 7e3 * code for code in range(512)]
    code = benches.highest_code_at_most(rising(values), 600e3, guess)
    assert values[code] <= 600e3 < values[code + 1]


def test_highest_code_when_none_is_low_enough():
    values = [700e3 + code for code in range(512)]
    assert benches.highest_code_at_most(rising(values), 600e3, 40) == 0


def test_highest_code_when_all_are_low():
    values = [100e3 + code for code in range(512)]
    assert benches.highest_code_at_most(rising(values), 600e3, 40) == 511


@pytest.mark.parametrize("values", [(0.30, 0.15), (0.15, 0.30)])
def test_smallest_margin_in_both_orders(values):
    margins = {"n.xdut.x3.xfeed_p.nsg13_hv_pmos": values[0], "n.xdut.x1.xmsnp.nsg13_hv_pmos": values[1]}
    margin, device = benches.smallest_margin(margins)
    assert margin == pytest.approx(150)
    assert device == ("n.xdut.x3.xfeed_p.nsg13_hv_pmos" if values[0] < values[1] else "n.xdut.x1.xmsnp.nsg13_hv_pmos")


def test_code_switches_are_left_out_of_the_margin():
    margins = {"n.xdut.xbias.xfs3.nsg13_hv_pmos": 0.001, "n.xdut.xbias.xif0c3n.nsg13_hv_nmos": -0.5,
               "n.xdut.x3.xsink_p.nsg13_hv_nmos": 0.2}
    margin, device = benches.smallest_margin(margins)
    assert device == "n.xdut.x3.xsink_p.nsg13_hv_nmos"


def test_the_loop_is_left_out_of_the_margin_but_its_bias_distributor_is_kept():
    margins = {"n.xdut.xloop.xmaster.xsts.nsg13_hv_nmos": -0.9, "n.xdut.xloop.xbias.xpf.nsg13_hv_pmos": 0.12,
               "n.xdut.xloop.xbias.xpl2.nsg13_hv_pmos": -0.3, "n.xdut.x2.xfeed_w.nsg13_hv_pmos": 0.15,
               "n.xdut.xclock.xtimeain.nsg13_hv_nmos": -2.0}
    margin, device = benches.smallest_margin(margins)
    assert device == "n.xdut.xloop.xbias.xpf.nsg13_hv_pmos"
    assert margin == pytest.approx(120)


def test_no_saturated_device_fails():
    with pytest.raises(measure.MeasurementError):
        benches.smallest_margin({"n.xdut.xbias.xfs3.nsg13_hv_pmos": 0.001})


NETLIST = """.subckt leaf a b
xm1 a b vss vss sg13_hv_nmos w=1u l=1u
+ as=1p
* a comment
xm2 a b vdd vdd sg13_hv_pmos w=1u l=1u
xc a vss cparasitic c=1f
.ends
.subckt top a
xl1 a n leaf
xl2 n a leaf
.ends
"""


def test_mos_paths_follow_the_hierarchy():
    paths = sim.mos_paths([NETLIST], "top", "xdut")
    assert paths == ["n.xdut.xl1.xm1.nsg13_hv_nmos", "n.xdut.xl1.xm2.nsg13_hv_pmos",
                     "n.xdut.xl2.xm1.nsg13_hv_nmos", "n.xdut.xl2.xm2.nsg13_hv_pmos"]


def test_dummy_fingers_are_left_out_of_the_paths():
    netlist = NETLIST.replace("xc a vss cparasitic c=1f", "xd vss vss vss vss sg13_hv_nmos w=1u l=2u")
    paths = sim.mos_paths([netlist], "top", "xdut")
    assert not any(".xd." in path for path in paths)
    assert len(paths) == 4


def test_mos_paths_of_a_missing_top_fail():
    with pytest.raises(sim.SimulationError):
        sim.mos_paths([NETLIST], "nothing", "xdut")


# a noise summary in the form of ngspice's 'print all' of the noise2 plot: a MOS with its
# total line and two parts (one named twice), a resistor inside a series-resistor cell, and
# the bench's source resistor with its parts
NOISE_SUMMARY = """onoise_total = 5.0e-09
onoise_total_n.xdut.x1.xmn.nsg13_hv_nmos = 4.0e-09
onoise_total_n.xdut.x1.xmn.nsg13_hv_nmos_flicker = 0.0
onoise_total_n.xdut.x1.xmn.nsg13_hv_nmos_flicker = 2.4e-09
onoise_total_n.xdut.x1.xmn.nsg13_hv_nmos_idid = 3.2e-09
onoise_total_n.xdut.xr1.nr1_body thermal noise = 2.0e-09
onoise_total_rsrc = 2.0e-09
onoise_total_rsrc_thermal = 2.0e-09
onoise_total_rsrc_1overf = 0.0
onoise_total_n.xlp_load.xtop.nsg13_hv_pmos_idid = 1.0e-09
"""


def test_noise_parts_by_instance():
    # the leaves add to 2.4^2 + 3.2^2 + 2^2 + 2^2 + 1^2 = 25 nA^2, the summary's total
    parts = sim.noise_by_instance(NOISE_SUMMARY)
    assert parts == pytest.approx({"x1": 16.0, "rz1": 4.0, "bench": 4.0, "loads": 1.0})


def test_noise_parts_that_miss_the_total_fail():
    with pytest.raises(sim.SimulationError, match="add to"):
        sim.noise_by_instance(NOISE_SUMMARY.replace("onoise_total = 5.0e-09", "onoise_total = 6.0e-09"))


@pytest.mark.parametrize("text", ["", "onoise_total_rsrc = 1e-9\n", NOISE_SUMMARY + "onoise_total_rx = nan?\n",
                                  NOISE_SUMMARY + "garbled line\n"])
def test_noise_summary_without_total_or_garbled_fails(text):
    with pytest.raises(sim.SimulationError):
        sim.noise_by_instance(text)
