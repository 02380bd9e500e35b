import csv
from pathlib import Path

import numpy
import pytest

from arc_effort import kit, sizing

ROOT = Path(__file__).resolve().parents[1]
NETLIST = """.subckt INVx1_ASAP7_75t_R VSS VDD A Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3
.ends
"""


@pytest.mark.parametrize("sizes, message", [
    ((20, 20, 0, 3), "nMOS fins"), ((20, 20, 3, -1), "pMOS fins"), ((0, 20, 3, 3), "nMOS length"),
    ((20, -5, 3, 3), "pMOS length"), ((20, 20, 2.5, 3), "nMOS fins"),
])
def test_sizes_out_of_range_are_refused(sizes, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.resize(NETLIST, "INVx1_ASAP7_75t_R", "INVx1n_ASAP7_75t_R", *sizes)


def test_resize_sets_both_devices_under_a_new_name():
    text = sizing.resize(NETLIST, "INVx1_ASAP7_75t_R", "INVx1n23p27f2x5_ASAP7_75t_R", 23, 27, 2, 5)
    assert ".subckt INVx1n23p27f2x5_ASAP7_75t_R VSS VDD A Y" in text and "INVx1_ASAP7_75t_R" not in text
    assert "nmos_rvt L=23e-09 nfin=2" in text and "pmos_rvt L=27e-09 nfin=5" in text


def test_a_copy_that_changes_no_device_fails():
    with pytest.raises(sizing.SizingError, match="no device"):
        sizing.resize(".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n", "INVx1_ASAP7_75t_R", "INVx1n_ASAP7_75t_R",
                      20, 20, 3, 3)
    with pytest.raises(sizing.SizingError, match="no L= or nfin="):
        sizing.resize(NETLIST.replace(" nfin=3", ""), "INVx1_ASAP7_75t_R", "INVx1n_ASAP7_75t_R", 20, 20, 3, 3)


def test_the_kit_netlist_sized_as_the_kit_changes_only_its_name():
    text = kit.prepare("INVx1_ASAP7_75t_R")
    name = sizing.sized_name("R", **sizing.KIT_SIZING)
    assert sizing.resize(text, "INVx1_ASAP7_75t_R", name, **sizing.KIT_SIZING) == \
        text.replace("INVx1_ASAP7_75t_R", name).replace("L=2e-08", "L=20e-09")


def test_both_sweeps_hold_the_kit_sizing_as_one_run():
    found = sizing.points("R")
    assert len(found) == 121 + 36
    kit_points = [sizes for _, sizes in found if sizes == sizing.KIT_SIZING]
    assert len(kit_points) == 2
    assert len({sizing.sized_name("R", **sizes) for sizes in kit_points}) == 1


def test_minimum_on_an_edge_and_inside_and_ties():
    grid = numpy.arange(12.0).reshape(3, 4) + 5
    assert sizing.minimum(grid) == (0, 0)
    grid[2, 3] = 1.0
    assert sizing.minimum(grid) == (2, 3)
    grid[1, 2] = 0.5
    assert sizing.minimum(grid) == (1, 2)
    grid[0, 1] = 0.5
    assert sizing.minimum(grid) == (0, 1)
    with pytest.raises(sizing.SizingError, match="finite"):
        sizing.minimum([[1.0, float("nan")]])


# the sweep of the build

def read(path):
    assert path.is_file(), f"{path} is missing; run make first"
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def test_kit_sizing_equals_the_characterised_fo4_delay():
    rows = [row for row in read(ROOT / "build" / "reports" / "sizing_sweep.csv") if row["kit_sizing"] == "yes"]
    parameters = read(ROOT / "reports" / "parameters_tt.csv")
    assert rows
    for row in rows:
        for edge in ("rise", "fall"):
            characterised = [float(item["fo4_delay_ps"]) for item in parameters
                             if item["cell"] == f"INVx1_ASAP7_75t_{row['flavour']}" and item["edge"] == edge]
            assert float(row[f"fo4_{edge}_ps"]) == pytest.approx(characterised[0], rel=0.01)


def test_committed_sizing_sweep_equals_the_built_one():
    committed = {(row["flavour"], row["sweep"], row["nmos_l_nm"], row["pmos_l_nm"], row["nmos_fins"],
                  row["pmos_fins"]): row for row in read(ROOT / "reports" / "sizing_sweep.csv")}
    for row in read(ROOT / "build" / "reports" / "sizing_sweep.csv"):
        other = committed[(row["flavour"], row["sweep"], row["nmos_l_nm"], row["pmos_l_nm"], row["nmos_fins"],
                           row["pmos_fins"])]
        for key in ("fo4_rise_ps", "fo4_fall_ps", "fo4_mean_ps"):
            assert float(other[key]) == pytest.approx(float(row[key]), rel=0.01)
