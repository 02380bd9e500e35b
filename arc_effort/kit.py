import glob
import gzip
import hashlib
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path


class KitError(RuntimeError):
    pass


FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
DEVICE_SUFFIX = {"R": "rvt", "L": "lvt", "SL": "slvt"}
CORNERS = {"tt": "TT", "ff": "FF", "ss": "SS"}
CELL_SUFFIX = "_ASAP7_75t_"


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise KitError(f"${name} is not set")
    return Path(value)


def pdk_root():
    return _environment("PDK_ROOT") / "asap7"


def flow_home():
    return _environment("FLOW_HOME")


def _existing(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def model_file(corner):
    check_corner(corner)
    return _existing(pdk_root() / "models" / "ngspice" / f"7nm_{CORNERS[corner]}.pm")


def osdi_file():
    return _existing(pdk_root() / "models" / "osdi" / "bsimcmg.osdi")


def netlist_file(flavour):
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour {flavour!r}; the kit has {', '.join(FLAVOURS)}")
    return _existing(pdk_root() / "netlist" / f"asap7sc7p5t_28_{flavour}.sp")


def lef_file(flavour):
    matches = sorted(glob.glob(str(flow_home() / "platforms" / "asap7" / "lef" / f"asap7sc7p5t_28_{flavour}_1x_*.lef")))
    if len(matches) != 1:
        raise KitError(f"expected one LEF for flavour {flavour}, found {len(matches)}")
    return Path(matches[0])


def check_corner(corner):
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}; the kit has {', '.join(CORNERS)}")
    return corner


def header_liberty(corner, flavour="R"):
    check_corner(corner)
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour {flavour!r}; the kit has {', '.join(FLAVOURS)}")
    pattern = f"asap7sc7p5t_SIMPLE_{FLAVOURS[flavour]}_{CORNERS[corner]}_nldm_*.lib.gz"
    found = sorted(glob.glob(str(flow_home() / "platforms" / "asap7" / "lib" / "NLDM" / pattern)))
    # the kit holds some libraries twice, once under a link with an older date
    matches = sorted({os.path.realpath(path) for path in found})
    if len(matches) != 1:
        raise KitError(f"expected one kit Liberty matching {pattern}, found {len(matches)}")
    return Path(matches[0])


def split_cell(name):
    match = re.fullmatch(r"(\w+?)_ASAP7_75t_(R|L|SL)", name)
    if not match:
        raise KitError(f"not an ASAP7 7.5-track cell name: {name!r}")
    return match.group(1), match.group(2)


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# liberty header

@dataclass(frozen=True)
class Header:
    source: str
    time_unit: str
    capacitive_load_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    delay_rise: float
    delay_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float
    nom_voltage: float
    nom_temperature: float

    @property
    def time_scale(self):
        return _unit_scale(self.time_unit, "s")

    @property
    def cap_scale(self):
        return _unit_scale(self.capacitive_load_unit, "f")

    @property
    def voltage_scale(self):
        return _unit_scale(self.voltage_unit, "V")

    @property
    def leakage_scale(self):
        return _unit_scale(self.leakage_power_unit, "W")

    @property
    def energy_scale(self):
        """The unit of an internal-power table in J: the capacitance unit times the voltage unit squared."""
        return self.cap_scale * self.voltage_scale ** 2


_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _unit_scale(text, unit):
    match = re.fullmatch(r"1\s*([munpf]?)" + unit + r"s?", text.replace("F", "f"))
    if not match:
        raise KitError(f"unit {text!r} is not understood")
    return _PREFIX[match.group(1)]


_STRING_ATTRIBUTES = {
    "time_unit": "time_unit",
    "voltage_unit": "voltage_unit",
    "current_unit": "current_unit",
    "leakage_power_unit": "leakage_power_unit",
    "pulling_resistance_unit": "pulling_resistance_unit",
}
_NUMBER_ATTRIBUTES = {
    "input_threshold_pct_rise": "delay_rise",
    "input_threshold_pct_fall": "delay_fall",
    "output_threshold_pct_rise": "output_rise",
    "output_threshold_pct_fall": "output_fall",
    "slew_lower_threshold_pct_rise": "slew_lower_rise",
    "slew_upper_threshold_pct_rise": "slew_upper_rise",
    "slew_lower_threshold_pct_fall": "slew_lower_fall",
    "slew_upper_threshold_pct_fall": "slew_upper_fall",
    "slew_derate_from_library": "slew_derate",
    "nom_voltage": "nom_voltage",
    "nom_temperature": "nom_temperature",
}


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty file missing: {path}")
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as handle:
        text = handle.read(200_000)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    end = text.find("cell (")
    head = text if end < 0 else text[:end]
    found = {}
    for key, field in _STRING_ATTRIBUTES.items():
        match = re.search(rf"^\s*{key}\s*:\s*\"?([^\";]+)\"?\s*;", head, re.M)
        if not match:
            raise KitError(f"{path.name}: attribute {key} missing from the header")
        found[field] = match.group(1).strip()
    match = re.search(r"^\s*capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*(\w+)\s*\)", head, re.M)
    if not match:
        raise KitError(f"{path.name}: attribute capacitive_load_unit missing from the header")
    found["capacitive_load_unit"] = f"{float(match.group(1)):g}{match.group(2)}"
    for key, field in _NUMBER_ATTRIBUTES.items():
        match = re.search(rf"^\s*{key}\s*:\s*([^;]+);", head, re.M)
        if not match:
            raise KitError(f"{path.name}: attribute {key} missing from the header")
        try:
            found[field] = float(match.group(1))
        except ValueError:
            raise KitError(f"{path.name}: attribute {key} has a garbled value {match.group(1)!r}") from None
    header = Header(source=path.name, **found)
    _unit_scale(header.time_unit, "s")
    _unit_scale(header.capacitive_load_unit, "f")
    for field in ("delay_rise", "delay_fall", "output_rise", "output_fall", "slew_lower_rise",
                  "slew_upper_rise", "slew_lower_fall", "slew_upper_fall"):
        if not 0 < getattr(header, field) < 100:
            raise KitError(f"{path.name}: threshold {field} = {getattr(header, field)} is outside 0 to 100%")
    return header


# lef area

def cell_area(cell, lef=None):
    _, flavour = split_cell(cell)
    lef = Path(lef) if lef else lef_file(flavour)
    text = lef.read_text()
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}", text, re.M | re.S)
    if not match:
        raise KitError(f"{lef.name} has no macro {cell}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
    if not size:
        raise KitError(f"{lef.name}: macro {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


# netlist preparation

@lru_cache(maxsize=4)
def _subcircuits(path):
    blocks, name, lines = {}, None, []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        if raw.lower().startswith(".subckt"):
            name, lines = raw.split()[1], [raw]
            continue
        if name is None:
            continue
        lines.append(raw)
        if raw.lower().startswith(".ends"):
            blocks[name] = lines
            name, lines = None, []
    return blocks


def _clean(line):
    cut = line.find(" $")
    if cut >= 0:
        line = line[:cut]
    line = line.rstrip()
    if line[:1] in "Mm":
        line = "N" + line
        line = re.sub(r"\s[Ww]=\S+", "", line)
    return line


def ports(cell, netlist=None):
    _, flavour = split_cell(cell)
    blocks = _subcircuits(str(netlist or netlist_file(flavour)))
    if cell not in blocks:
        raise KitError(f"cell {cell} is not in the kit netlist")
    return blocks[cell][0].split()[2:]


def prepare(cell, netlist=None):
    _, flavour = split_cell(cell)
    blocks = _subcircuits(str(netlist or netlist_file(flavour)))
    if cell not in blocks:
        raise KitError(f"cell {cell} is not in the kit netlist")
    out = [f"* {cell} from the kit netlist, devices renamed for the OSDI model"]
    names = [name for name in blocks if name.startswith(f"PM_{cell}%")] + [cell]
    for name in names:
        for line in blocks[name]:
            if line.startswith("*") or not line.strip():
                continue
            out.append(_clean(line))
        out.append("")
    return "\n".join(out) + "\n"


def write_prepared(cell, root):
    _, flavour = split_cell(cell)
    path = Path(root) / "netlist" / flavour / f"{cell}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = prepare(cell)
    if not path.exists() or path.read_text() != text:
        temporary = path.with_suffix(".tmp")
        temporary.write_text(text)
        temporary.replace(path)
    return path
