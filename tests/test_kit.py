import re

import pytest

from arc_effort import kit

HEADER = """library (small_header) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
}
"""


def write_header(folder, text):
    path = folder / "header.lib"
    path.write_text(text)
    return path


# liberty header

def test_kit_header_reads():
    header = kit.read_header(kit.header_liberty("tt"))
    assert (header.delay_rise, header.delay_fall, header.output_rise, header.output_fall) == (50, 50, 50, 50)
    assert (header.slew_lower_rise, header.slew_upper_rise) == (10, 90)
    assert (header.slew_lower_fall, header.slew_upper_fall) == (10, 90)
    assert header.slew_derate == 1.0
    assert (header.time_unit, header.capacitive_load_unit) == ("1ps", "1ff")
    assert (header.time_scale, header.cap_scale) == (1e-12, 1e-15)


def test_small_header_reads(tmp_path):
    header = kit.read_header(write_header(tmp_path, HEADER))
    assert header.slew_upper_fall == 90
    assert header.nom_voltage == 0.7


def test_missing_header_fails(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        kit.read_header(tmp_path / "absent.lib")


@pytest.mark.parametrize("attribute", ["time_unit", "capacitive_load_unit", "slew_derate_from_library",
                                       "input_threshold_pct_rise", "slew_lower_threshold_pct_fall"])
def test_header_without_attribute_fails(tmp_path, attribute):
    lines = [line for line in HEADER.splitlines() if not line.strip().startswith(attribute)]
    with pytest.raises(kit.KitError, match=attribute):
        kit.read_header(write_header(tmp_path, "\n".join(lines)))


def test_garbled_number_fails(tmp_path):
    text = HEADER.replace("slew_derate_from_library : 1;", "slew_derate_from_library : one;")
    with pytest.raises(kit.KitError, match="garbled"):
        kit.read_header(write_header(tmp_path, text))


def test_threshold_of_100_fails(tmp_path):
    text = HEADER.replace("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 100;")
    with pytest.raises(kit.KitError, match="slew_upper_rise"):
        kit.read_header(write_header(tmp_path, text))


def test_threshold_of_99_9_passes(tmp_path):
    text = HEADER.replace("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 99.9;")
    assert kit.read_header(write_header(tmp_path, text)).slew_upper_rise == 99.9


# netlist preparation

def test_split_cell_refuses_plain_name():
    with pytest.raises(kit.KitError, match="cell name"):
        kit.split_cell("nokit")


def test_ports_refuse_unknown_cell():
    with pytest.raises(kit.KitError, match="not in the kit netlist"):
        kit.ports("nokit_ASAP7_75t_R")


def test_majority_port_order():
    assert kit.ports("MAJIxp5_ASAP7_75t_R") == ["VSS", "VDD", "B", "C", "A", "Y"]


def test_prepared_nand3():
    cell = "NAND3xp33_ASAP7_75t_R"
    text = kit.prepare(cell)
    lines = text.splitlines()
    devices = [line.split()[0] for line in lines if re.match(r"N?M\d", line)]
    assert devices and all(name.startswith("NM") for name in devices)
    assert " W=" not in text and "$" not in text
    assert not any(line.startswith("+") for line in lines)

    wanted = re.findall(rf"^\.subckt (PM_{cell}%\S+)", kit.netlist_file("R").read_text(), re.M)
    assert wanted
    for name in wanted:
        assert f".subckt {name} " in text


# lef area

def test_inverter_area_is_lef_size():
    text = kit.lef_file("R").read_text()
    macro = re.search(r"^MACRO INVx1_ASAP7_75t_R\s*$(.*?)^END INVx1_ASAP7_75t_R", text, re.M | re.S)
    width, height = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", macro.group(1)).groups()
    assert kit.cell_area("INVx1_ASAP7_75t_R") == pytest.approx(float(width) * float(height))
    assert kit.cell_area("INVx1_ASAP7_75t_R") == pytest.approx(0.04374)


def test_area_needs_the_macro(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO BUFx2_ASAP7_75t_R\n  SIZE 0.216 BY 0.27 ;\nEND BUFx2_ASAP7_75t_R\n")
    with pytest.raises(kit.KitError, match="no macro"):
        kit.cell_area("INVx1_ASAP7_75t_R", lef=lef)


# corners

@pytest.mark.parametrize("corner, vdd, temperature", [("tt", 0.7, 25.0), ("ff", 0.77, 0.0), ("ss", 0.63, 100.0)])
def test_corner_conditions_come_from_the_kit_headers(corner, vdd, temperature):
    from arc_effort import decks
    found = decks.kit_corner(corner)
    assert (found.name, found.vdd, found.temp) == (corner, vdd, temperature)
    assert kit.model_file(corner).name == f"7nm_{corner.upper()}.pm"


def test_corner_the_kit_lacks_fails():
    from arc_effort import decks
    with pytest.raises(kit.KitError, match="unknown corner 'nokit'"):
        decks.kit_corner("nokit")
    with pytest.raises(kit.KitError, match="unknown corner 'nokit'"):
        kit.model_file("nokit")


def test_a_library_under_two_names_is_one_header():
    # the kit's FF RVT library is held twice, once under a link
    assert kit.header_liberty("ff", "R").name.startswith("asap7sc7p5t_SIMPLE_RVT_FF_nldm_")


@pytest.mark.parametrize("attribute", ["nom_voltage", "nom_temperature"])
def test_corner_header_without_its_conditions_fails(tmp_path, attribute):
    header = kit.read_header(kit.header_liberty("ss", "SL"))
    assert (header.nom_voltage, header.nom_temperature) == (0.63, 100.0)
    lines = [line for line in HEADER.splitlines() if not line.strip().startswith(attribute)]
    with pytest.raises(kit.KitError, match=attribute):
        kit.read_header(write_header(tmp_path, "\n".join(lines)))
