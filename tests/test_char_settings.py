"""Characterisation settings checks"""

import re

import pytest

from oxscan.char import settings
from oxscan.char.settings import SettingsError

REAL = settings.SETTINGS_PATH.read_text()
THRESHOLDS = "[thresholds]\ninput = 0.5\noutput = 0.5\nslew_lower = 0.2\nslew_upper = 0.8\n"
GRID = "inv_1 = [0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.65, 0.9, 1.2, 1.6, 2.1, 2.6, 3.2]"
TRANSIENT_OPTIONS = 'options = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5"'
POINT_OPTIONS = '[operating_point]\noptions = "klu itl1=500"'
INV_LOADS = "inv_1 = [0.5, 0.8, 1.2, 2.0, 3.5, 5.0, 7.5, 10.0, 14.0, 20.0, 27.0, 35.0]"
MUX_LOADS = "mux2_1 = [0.5, 1.2, 3.5, 5.0, 10.0, 20.0, 35.0]"
FLOP_LOADS = ("sdff_1 = [0.5, 2.0, 5.0, 10.0, 20.0, 35.0]\nsedff_1 = [0.5, 2.0, 5.0, 10.0, 20.0, 35.0]\n"
              "edff_1 = [0.5, 2.0, 5.0, 10.0, 20.0, 35.0]")
DRIVE_LOADS = ("inv_4 = [2.0, 3.2, 4.8, 8.0, 10.0, 14.0, 20.0, 30.0, 40.0, 56.0, 80.0, 108.0, 140.0]\n"
               "buf_2 = [1.0, 2.4, 7.0, 10.0, 20.0, 40.0, 70.0]")
NAND_LOADS = "nand2_1 = [0.5, 0.8, 1.2, 2.0, 3.5, 5.0, 7.5, 10.0, 14.0, 20.0, 27.0, 35.0]"
MUX_SLEWS = "mux2_1 = [0.02, 0.1, 0.2, 0.45, 0.9, 1.6, 2.6, 3.2]"
CONSTRAINT_SLEWS = "[constraint]\nslews = [0.02, 0.3, 3.2]"
PULSE_SLEWS = "[pulse]\nslews = [0.02, 0.3, 3.2]"


def edited(tmp_path, old, new):
    """A copy of the real settings with one piece of text replaced."""
    assert REAL.count(old) == 1, old
    path = tmp_path / "characterisation.toml"
    path.write_text(REAL.replace(old, new))
    return path


@pytest.fixture(scope="module")
def real():
    return settings.load()


# the real settings

def test_real_file_loads(real):
    assert real.thresholds == {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
    slews = real.cell_slews("inv_1")
    assert len(slews) == 14
    assert slews[0] == pytest.approx(0.02e-9)
    assert slews[-1] == pytest.approx(3.2e-9) == real.max_slew
    print(f"settings: {len(slews)} slews of inv_1 from {slews[0]:.3g} s to {slews[-1]:.3g} s")
    for cell in ("mux2_1", "sdff_1"):
        assert real.cell_slews(cell)[0] == slews[0] and real.cell_slews(cell)[-1] == slews[-1]


def test_real_inv_1_loads_in_farads(real):
    loads = real.cell_loads("inv_1")
    assert len(loads) == 12
    assert loads[0] == pytest.approx(0.5e-15)
    assert loads[-1] == pytest.approx(35e-15)
    assert all(later > earlier for earlier, later in zip(loads, loads[1:]))


def test_real_specify_point_is_on_the_grid(real):
    assert real.specify_slew == pytest.approx(0.1e-9)
    assert real.specify_load == pytest.approx(10e-15)
    for cell in ("inv_1", "mux2_1", "sdff_1"):
        assert real.specify_slew in real.cell_slews(cell)
        assert real.specify_load in real.cell_loads(cell)
    assert real.cell_slews("inv_1").index(real.specify_slew) == 2


def test_real_transient(real):
    assert real.capacitance_slew == pytest.approx(0.05e-9)
    assert real.lead == pytest.approx(0.1e-9)
    assert real.wait == pytest.approx(30e-9)
    assert real.store_wait == pytest.approx(100e-9)
    assert real.side_stride == 2
    assert real.max_step == pytest.approx(1e-9)
    assert real.settle == 0.01
    assert real.max_points == 50000
    assert real.options == "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5"
    assert real.dc_options == "klu itl1=500"
    assert real.between_fraction == pytest.approx(0.05)
    assert real.between_floor == pytest.approx(2e-12)


def test_real_flip_flop_settings(real):
    assert real.cell_loads("sdff_1")[-1] == real.cell_loads("inv_1")[-1]
    assert real.constraint_slews == pytest.approx((0.02e-9, 0.3e-9, 3.2e-9))
    assert real.pulse_slews == pytest.approx((0.02e-9, 0.3e-9, 3.2e-9))
    assert real.constraint_range == pytest.approx((-10e-9, 10e-9))
    assert real.pulse_range == pytest.approx((0.01e-9, 10e-9))
    assert real.step_fraction == pytest.approx(0.1)
    assert real.step_floor == pytest.approx(2e-12)
    assert real.push_out == pytest.approx(0.1)
    assert real.max_probes == 40
    assert real.flop_window == pytest.approx(20e-9)


def test_options_spacing_is_folded(tmp_path):
    path = edited(tmp_path, TRANSIENT_OPTIONS, 'options = "  klu   method=gear\\n reltol=1e-3 "')
    assert settings.load(path).options == "klu method=gear reltol=1e-3"


def test_cell_without_loads_raises(real):
    with pytest.raises(SettingsError, match="no loads for nokit_cell"):
        real.cell_loads("nokit_cell")


# unreadable files

def test_missing_file_raises(tmp_path):
    with pytest.raises(SettingsError, match="nokit.toml cannot be read"):
        settings.load(tmp_path / "nokit.toml")


def test_garbled_toml_raises(tmp_path):
    path = edited(tmp_path, "[thresholds]", "[thresholds")
    with pytest.raises(SettingsError, match="characterisation.toml is garbled"):
        settings.load(path)


# entries out of range

@pytest.mark.parametrize("old, new, message", [
    # thresholds
    ("slew_upper = 0.8\n", "", "thresholds.slew_upper must be a number"),
    ("input = 0.5", 'input = "0.5"', "thresholds.input must be a number"),
    ("output = 0.5", "output = nan", "thresholds.output must be a number"),
    ("input = 0.5", "input = 0.0", "thresholds.input = 0.0 is out of range"),
    ("output = 0.5", "output = 1.0", "thresholds.output = 1.0 is out of range"),
    ("slew_lower = 0.2", "slew_lower = 0.8", "thresholds.slew_lower must lie below slew_upper"),
    ("slew_lower = 0.2", "slew_lower = 0.9", "thresholds.slew_lower must lie below slew_upper"),

    # grid and loads
    (GRID, "inv_1 = [0.02, 0.1, 0.05, 3.2]", "slews.inv_1 must rise"),
    (GRID, "inv_1 = [0.02, 0.1, 0.1, 3.2]", "slews.inv_1 must rise"),
    (GRID, "inv_1 = [0.1]", "slews.inv_1 needs at least two values"),
    (GRID, "inv_1 = []", "slews.inv_1 needs at least two values"),
    (GRID, "inv_1 = 0.1", "slews.inv_1 needs at least two values"),
    ("inv_1 = [0.02, 0.05, ", "inv_1 = [0.0, 0.05, ", "slews.inv_1 holds 0.0, which is no positive number"),
    ("inv_1 = [0.02, 0.05, ", "inv_1 = [-0.02, 0.05, ", "slews.inv_1 holds -0.02, which is no positive number"),
    ("inv_1 = [0.02, 0.05, ", "inv_1 = [true, 0.05, ", "slews.inv_1 holds True, which is no positive number"),
    ("inv_1 = [0.02, 0.05, ", "inv_1 = [inf, 0.05, ", "slews.inv_1 holds inf, which is no positive number"),
    (MUX_SLEWS, "mux2_1 = [0.02, 0.1, 0.2, 0.45, 0.9, 1.6, 2.6]",
     "every cell's slews must run from the same least to the same greatest slew"),
    (MUX_SLEWS, "mux2_1 = [0.05, 0.1, 0.2, 0.45, 0.9, 1.6, 2.6, 3.2]",
     "every cell's slews must run from the same least to the same greatest slew"),
    (MUX_SLEWS, "", re.escape("[slews] and [loads] must name the same cells")),
    (MUX_SLEWS, MUX_SLEWS + "\nnokit_cell = [0.02, 0.1, 3.2]", re.escape("[slews] and [loads] must name the same cells")),
    ("[slews]", "[slews_of_cells]", re.escape("[slews] gives no cell")),
    ("inv_1 = [0.5, ", "inv_1 = [0, ", "loads.inv_1 holds 0, which is no positive number"),
    ("inv_1 = [0.5, 0.8, ", "inv_1 = [0.8, 0.5, ", "loads.inv_1 must rise"),
    (INV_LOADS, "inv_1 = [10.0]",
     "loads.inv_1 needs at least two values"),
    (INV_LOADS + "\n" + MUX_LOADS + "\n" + FLOP_LOADS + "\n" + DRIVE_LOADS + "\n" + NAND_LOADS, "",
     re.escape("[loads] gives no cell")),

    # single numbers
    ("[capacitance]\nslew = 0.05", "[capacitance]\nslew = 0", "capacitance.slew = 0 is out of range"),
    ("[capacitance]\nslew = 0.05", "[capacitance]\nslew = -0.05", "capacitance.slew = -0.05 is out of range"),
    ("lead = 0.1", "lead = true", "transient.lead must be a number"),
    ("lead = 0.1", "lead = false", "transient.lead must be a number"),
    ("wait = 30.0", "wait = -30.0", "transient.wait = -30.0 is out of range"),
    ("wait = 30.0\n", "", "transient.wait must be a number"),
    ("store = 100.0", "store = 0.0", "flop.store = 0.0 is out of range"),
    ("[tie]\nleakage = 1.0", "[tie]\nleakage = 0.0", "tie.leakage = 0.0 is out of range"),
    ("[tie]\nleakage = 1.0", "[tie]\nleakage = -1.0", "tie.leakage = -1.0 is out of range"),
    ("[tie]\nleakage = 1.0\n", "[tie]\n", "tie.leakage must be a number"),
    ("stride = 2", "stride = 1", "sides.stride = 1 thins nothing; it must be 2 or more"),
    ("stride = 2", "stride = 0", "sides.stride = 0 is out of range"),
    ("stride = 2", "stride = 2.5", "sides.stride must be a whole number"),
    ("settle = 0.01", "settle = 0.5", "transient.settle = 0.5 is out of range"),
    ("settle = 0.01", "settle = 0.0", "transient.settle = 0.0 is out of range"),
    ("percent = 5.0", "percent = 100.0", "between.percent = 100.0 is out of range"),
    ("ps = 2.0", "ps = 0.0", "between.ps = 0.0 is out of range"),
    ("ps = 2.0\n", "", "between.ps must be a number"),

    # specify point
    ("[specify]\nslew = 0.1", "[specify]\nslew = 0.12", "specify.slew must be one of slews.inv_1"),
    ("[specify]\nslew = 0.1", "[specify]\nslew = 3.3", "specify.slew must be one of slews.inv_1"),
    (MUX_SLEWS, "mux2_1 = [0.02, 0.2, 0.45, 0.9, 1.6, 2.6, 3.2]", "specify.slew must be one of slews.mux2_1"),
    ("load = 10.0", "load = 11.0", "specify.load must be one of loads.inv_1"),
    ("load = 10.0", "load = 0.0", "specify.load = 0.0 is out of range"),

    # point limit
    ("max_points = 50000", "max_points = 0", "transient.max_points = 0 is out of range"),
    ("max_points = 50000", "max_points = 1.5", "transient.max_points must be a whole number"),
    ("max_points = 50000", "max_points = true", "transient.max_points must be a whole number"),
    ("max_points = 50000", 'max_points = "50000"', "transient.max_points must be a whole number"),
    ("max_points = 50000\n", "", "transient.max_points must be a whole number"),

    # transient window
    ("max_step = 1.0", "max_step = 30.0", "transient.max_step must be shorter than transient.wait"),
    ("max_step = 1.0", "max_step = 45.0", "transient.max_step must be shorter than transient.wait"),
    ("window = 20.0", "window = 0.0", "flop.window = 0.0 is out of range"),
    ("window = 20.0\n", "", "flop.window must be a number"),

    # constraint and pulse grids
    (CONSTRAINT_SLEWS, "[constraint]\nslews = [0.02, 3.2]", "constraint.slews must hold exactly three values"),
    (CONSTRAINT_SLEWS, "[constraint]\nslews = [0.02, 0.3, 1.0, 3.2]", "constraint.slews must hold exactly three"),
    (CONSTRAINT_SLEWS, "[constraint]\nslews = [0.02, 3.0, 0.3]", "constraint.slews must rise"),
    (CONSTRAINT_SLEWS, "[constraint]\nslews = [0.05, 0.3, 3.2]",
     "constraint.slews must run from the first to the last of the cells' slews"),
    (CONSTRAINT_SLEWS, "[constraint]\nslews = [0.02, 0.3, 2.6]",
     "constraint.slews must run from the first to the last of the cells' slews"),
    (CONSTRAINT_SLEWS, "[constraint]\nslews = [0.02, 0.3, 3.3]",
     "constraint.slews must run from the first to the last of the cells' slews"),
    (CONSTRAINT_SLEWS, '[constraint]\nslews = [0.02, "0.3", 3.2]', "constraint.slews holds '0.3'"),
    (CONSTRAINT_SLEWS, "[constraint]", "constraint.slews needs at least two values"),
    (PULSE_SLEWS, "[pulse]\nslews = [0.02, 0.3]", "pulse.slews must hold exactly three values"),
    (PULSE_SLEWS, "[pulse]\nslews = [0.01, 0.3, 3.2]", "pulse.slews must run from the first to the last"),

    # search range, step and criterion
    ("low = -10.0", "low = 10.0", "constraint.low must lie below constraint.high"),
    ("low = -10.0", "low = 12.0", "constraint.low must lie below constraint.high"),
    ("low = -10.0\nhigh = 10.0", "low = -10.0\nhigh = nan", "constraint.high must be a number"),
    ("low = 0.01", "low = 0.0", "pulse.low = 0.0 is out of range"),
    ("low = 0.01", "low = -0.5", "pulse.low = -0.5 is out of range"),
    ("low = 0.01", "low = 10.0", "pulse.low must lie below pulse.high"),
    ("low = 0.01\nhigh = 10.0", "low = 0.01\nhigh = true", "pulse.high must be a number"),
    ("step_percent = 10.0", "step_percent = 0.0", "constraint.step_percent = 0.0 is out of range"),
    ("step_percent = 10.0", "step_percent = 100.0", "constraint.step_percent = 100.0 is out of range"),
    ("step_floor = 0.002", "step_floor = -0.002", "constraint.step_floor = -0.002 is out of range"),
    ("step_floor = 0.002", 'step_floor = "2"', "constraint.step_floor must be a number"),
    ("push_out_percent = 10.0", "push_out_percent = 0.0", "constraint.push_out_percent = 0.0 is out of range"),
    ("push_out_percent = 10.0", "push_out_percent = 100.0", "constraint.push_out_percent = 100.0 is out of range"),
    ("push_out_percent = 10.0\n", "", "constraint.push_out_percent must be a number"),
    ("probes = 40", "probes = 0", "constraint.probes = 0 is out of range"),
    ("probes = 40", "probes = 40.5", "constraint.probes must be a whole number"),

    # simulator options
    (TRANSIENT_OPTIONS, 'options = ""', "transient.options must be a non-empty string"),
    (TRANSIENT_OPTIONS, 'options = "   "', "transient.options must be a non-empty string"),
    (TRANSIENT_OPTIONS, "options = 3", "transient.options must be a non-empty string"),
    (POINT_OPTIONS, '[operating_point]\noptions = ""', "operating_point.options must be a non-empty string"),
    (POINT_OPTIONS, "[operating_point]", "operating_point.options must be a non-empty string"),
])
def test_bad_entry_raises(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(SettingsError, match=f"^characterisation.toml: {message}"):
        settings.load(path)


def test_loads_with_a_second_cell_checks_the_specify_load(tmp_path):
    path = edited(tmp_path, "[loads]\ninv_1 = [", "[loads]\nnokit_cell = [1.0, 2.0]\ninv_1 = [")
    path.write_text(path.read_text().replace("[slews]\n", "[slews]\nnokit_cell = [0.02, 0.1, 3.2]\n"))
    with pytest.raises(SettingsError, match="specify.load must be one of loads.nokit_cell"):
        settings.load(path)


def test_section_that_is_no_table_raises(tmp_path):
    path = tmp_path / "characterisation.toml"
    path.write_text("thresholds = 0.5\n" + REAL.replace(THRESHOLDS, ""))
    with pytest.raises(SettingsError, match="thresholds"):
        settings.load(path)


# just inside each limit

@pytest.mark.parametrize("old, new, read, value", [
    ("settle = 0.01", "settle = 0.4999", lambda loaded: loaded.settle, 0.4999),
    ("max_step = 1.0", "max_step = 29.9", lambda loaded: loaded.max_step, 29.9e-9),
    ("stride = 2", "stride = 3", lambda loaded: loaded.side_stride, 3),
    ("input = 0.5", "input = 0.999", lambda loaded: loaded.thresholds["input"], 0.999),
    ("output = 0.5", "output = 0.001", lambda loaded: loaded.thresholds["output"], 0.001),
    ("slew_lower = 0.2", "slew_lower = 0.799", lambda loaded: loaded.thresholds["slew_lower"], 0.799),
    ("percent = 5.0", "percent = 99.9", lambda loaded: loaded.between_fraction, 0.999),
    ("ps = 2.0", "ps = 0.001", lambda loaded: loaded.between_floor, 1e-15),
    ("lead = 0.1", "lead = 1", lambda loaded: loaded.lead, 1e-9),
    ("max_points = 50000", "max_points = 1", lambda loaded: loaded.max_points, 1),
    ("low = -10.0", "low = 9.999", lambda loaded: loaded.constraint_range[0], 9.999e-9),
    ("low = 0.01", "low = 0.0001", lambda loaded: loaded.pulse_range[0], 1e-13),
    ("step_percent = 10.0", "step_percent = 99.9", lambda loaded: loaded.step_fraction, 0.999),
    ("push_out_percent = 10.0", "push_out_percent = 0.1", lambda loaded: loaded.push_out, 0.001),
    ("window = 20.0", "window = 0.001", lambda loaded: loaded.flop_window, 1e-12),
    ("step_floor = 0.002", "step_floor = 0.000001", lambda loaded: loaded.step_floor, 1e-15),
])
def test_just_inside_the_limit_loads(tmp_path, old, new, read, value):
    assert read(settings.load(edited(tmp_path, old, new))) == pytest.approx(value)
    print(f"settings: {new} loads")
