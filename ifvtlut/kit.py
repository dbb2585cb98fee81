"""Kit paths, hd cells and the hd Liberty header

Reads the sky130A kit on this machine. A missing kit, file or cell stops with
a message that names it.
"""
import os
import re
from dataclasses import dataclass
from pathlib import Path

HD = "sky130_fd_sc_hd"
HD_REFERENCE_CORNER = "tt_025C_1v80"


class KitError(RuntimeError):
    """A kit path, file or cell that is missing or unreadable."""


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        return corner_name(self.process, self.temp, self.vdd)


def corner_name(process, temp, vdd):
    """Name a corner as the kit names its libraries, e.g. tt_n40C_0v50."""
    temp_text = f"n{int(round(-temp)):02d}" if temp < 0 else f"{int(round(temp)):03d}"
    millivolts = int(round(vdd * 100))
    return f"{process}_{temp_text}C_{millivolts // 100}v{millivolts % 100:02d}"


def parse_corner(name):
    """Read process, temperature and supply from a corner name."""
    match = re.fullmatch(r"(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)", name)
    if not match:
        raise KitError(f"not a corner name: {name!r}")
    process, negative, temp, volts, hundredths = match.groups()
    temp = -int(temp) if negative else int(temp)
    corner = Corner(process, float(temp), int(volts) + int(hundredths) / 100)
    # Accept only the kit's own spelling, so that one corner has one name
    if corner.name != name:
        raise KitError(f"not a corner name: {name!r} (the kit writes {corner.name!r})")
    return corner


def kit_root():
    """The sky130A folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    name = os.environ.get("PDK", "sky130A")
    if not root:
        raise KitError("PDK_ROOT is not set")
    if name != "sky130A":
        raise KitError(f"kit {name!r} is not served; this project uses sky130A")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit folder missing: {path}")
    return path


def model_library():
    """The combined device library that the judge and the sweeps load."""
    path = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"device library missing: {path}")
    return path


def hd_spice():
    path = kit_root() / "libs.ref" / HD / "spice" / f"{HD}.spice"
    if not path.is_file():
        raise KitError(f"hd netlist missing: {path}")
    return path


def hd_liberty(corner=HD_REFERENCE_CORNER):
    path = kit_root() / "libs.ref" / HD / "lib" / f"{HD}__{corner}.lib"
    if not path.is_file():
        raise KitError(f"hd Liberty missing: {path}")
    return path


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float   # um
    l: float   # um


def _spice_number(text):
    """Read a SPICE number with an optional scale suffix (hd writes 650000u)."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise KitError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    return value * scales.get(match.group(2), 1.0) if match.group(2) else value


def hd_subckt(cell):
    """Ports and transistors of one hd cell, as its SPICE netlist gives them."""
    name = f"{HD}__{cell}"
    ports, transistors, inside = None, [], False
    for line in hd_spice().read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and words[0][0] in "Xx":
            params = dict(word.split("=", 1) for word in words[6:])
            # hd writes w=650000u, which the kit's models read as 0.65 um
            transistors.append(Transistor(
                words[0], words[1], words[2], words[3], words[4], words[5],
                round(_spice_number(params["w"]), 4), round(_spice_number(params["l"]), 4)))
    if ports is None:
        raise KitError(f"cell {name} not in {hd_spice()}")
    if not transistors:
        raise KitError(f"cell {name} has no transistors in {hd_spice()}")
    return ports, transistors


def _liberty_attribute(text, key):
    match = re.search(rf"\b{key}\s*:\s*\"?([^\";]+)\"?\s*;", text)
    if not match:
        raise KitError(f"hd Liberty has no {key}")
    return match.group(1).strip()


def hd_header():
    """Header values of the hd Liberty that every written library repeats."""
    text = hd_liberty().read_text()
    head = text[: text.index("cell (")]
    keys = ("delay_model", "time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
            "pulling_resistance_unit",
            "input_threshold_pct_fall", "input_threshold_pct_rise",
            "output_threshold_pct_fall", "output_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
            "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
            "slew_derate_from_library")
    header = {key: _liberty_attribute(head, key) for key in keys}
    match = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*\"?(\w+)\"?\s*\)", head)
    if not match:
        raise KitError("hd Liberty has no capacitive_load_unit")
    header["capacitive_load_unit"] = (float(match.group(1)), match.group(2))
    return header


def _cell_block(text, name):
    start = text.find(f'cell ("{name}")')
    if start < 0:
        raise KitError(f"cell {name} not in hd Liberty")
    depth, index = 0, text.index("{", start)
    for index in range(index, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
    raise KitError(f"cell {name} not closed in hd Liberty")


def hd_cell(cell):
    """Area, footprint and output load index (pF) of one hd cell."""
    block = _cell_block(hd_liberty().read_text(), f"{HD}__{cell}")
    area = float(_liberty_attribute(block, "area"))
    footprint = _liberty_attribute(block, "cell_footprint")
    match = re.search(r"cell_rise\s*\(\"del_1_7_7\"\)\s*\{\s*index_1\(\"[^\"]*\"\);\s*index_2\(\"([^\"]*)\"\)", block)
    if not match:
        raise KitError(f"cell {cell} has no cell_rise del_1_7_7 table in hd Liberty")
    loads = [float(value) for value in match.group(1).split(",")]
    return {"area": area, "footprint": footprint, "loads": loads}
