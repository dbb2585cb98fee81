"""Liberty writer, merger and reader"""
import argparse
import json
import math
import re
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from ifvtlut import kit

AXIS_POINTS = 7
MAX_AXIS_POINTS = 64
DELAY_TEMPLATE = "del_1_7_7"
POWER_TEMPLATE = "power_outputs_1"
SIGNIFICANT_DIGITS = 10

TRANSITION_TABLES = ("rise_transition", "fall_transition")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
ARC_TABLES = TIMING_TABLES + POWER_TABLES
EDGES = {"cell_rise": "rise", "cell_fall": "fall"}
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")

CELL_KEYS = ("cell", "corner", "process", "vdd", "temp", "area", "pins", "index_1", "index_2",
             "arcs", "leakage", "cell_leakage_power", "slew_shares")
ARC_KEYS = ("pin", "related_pin", "timing_sense", "timing_type") + ARC_TABLES

# Write pg_pin name, pg_type and related_bias_pin as hd does
PG_PINS = (
    ("VGND", "primary_ground", "VNB"),
    ("VNB", "pwell", None),
    ("VPB", "nwell", None),
    ("VPWR", "primary_power", "VPB"),
)

# Take these header values from hd, quoted as hd quotes them
HD_QUOTED = ("delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
             "leakage_power_unit")
HD_NUMBERS = ("input_threshold_pct_fall", "input_threshold_pct_rise",
              "output_threshold_pct_fall", "output_threshold_pct_rise",
              "slew_derate_from_library")

# Write the slew thresholds from the cells' slew shares; a fall's mirror a rise's
SLEW_THRESHOLDS = ("slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                   "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise")


def slew_thresholds(slew_shares):
    """Liberty's four slew thresholds (%) of a slew between two shares of the swing."""
    low, high = (100 * float(share) for share in slew_shares)
    return {"slew_lower_threshold_pct_fall": 100 - high, "slew_lower_threshold_pct_rise": low,
            "slew_upper_threshold_pct_fall": 100 - low, "slew_upper_threshold_pct_rise": high}

# Name the limit of each pin direction
PIN_LIMITS = {"input": "max_transition", "output": "max_capacitance"}

# Find side_state comments, cells and timing groups in file order
SCAN = re.compile(
    r"/\*\s*side_state (rise|fall): (.*?)\s*\*/"
    r"|/\*.*?\*/"
    r"|\bcell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)"
    r"|\btiming\s*\(\s*\)",
    re.S)


class LibertyError(RuntimeError):
    """Tables that cannot be written, or a Liberty file that cannot be read."""


# Numbers

def number(value):
    """Write a number with 10 significant digits as a plain decimal."""
    value = float(value)
    # Write zero without a sign, since -0.0 reads oddly in a table
    if value == 0.0:
        return "0.0"
    # Write no exponent so that every Liberty reader takes the value whole
    return np.format_float_positional(value, precision=SIGNIFICANT_DIGITS, unique=False,
                                      fractional=False, trim="0")


def _numbers(values):
    return ", ".join(number(value) for value in values)


def _float(value, where):
    """Read one finite number, or name what is wrong with it."""
    if isinstance(value, bool):
        raise LibertyError(f"{where}: {value!r} is not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(result):
        raise LibertyError(f"{where}: {result} is not finite")
    return result


# Validation

def _require(mapping, keys, where):
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where}: expected a mapping, found {type(mapping).__name__}")
    missing = [key for key in keys if key not in mapping]
    if missing:
        raise LibertyError(f"{where}: missing key {', '.join(missing)}")


def _text(value, where):
    if not isinstance(value, str) or not value or '"' in value or "\n" in value:
        raise LibertyError(f"{where}: {value!r} is not a Liberty name")
    return value


def _axis(values, where):
    """Check one table index: 2 to 25 finite points, above zero, strictly increasing."""
    if not isinstance(values, (list, tuple)) or not 2 <= len(values) <= MAX_AXIS_POINTS:
        count = len(values) if isinstance(values, (list, tuple)) else type(values).__name__
        raise LibertyError(f"{where}: needs 2 to {MAX_AXIS_POINTS} points, found {count}")
    points = [_float(value, f"{where}[{index}]") for index, value in enumerate(values)]
    if points[0] <= 0.0:
        raise LibertyError(f"{where}: first point {points[0]} is not above zero")
    for index in range(1, len(points)):
        if points[index] <= points[index - 1]:
            raise LibertyError(f"{where}: point {index} ({points[index]}) does not increase "
                               f"on point {index - 1} ({points[index - 1]})")
    return points


def _grid(values, rows, columns, where):
    """Check one table: rows follow index_1, columns follow index_2."""
    if not isinstance(values, (list, tuple)) or len(values) != rows:
        count = len(values) if isinstance(values, (list, tuple)) else type(values).__name__
        raise LibertyError(f"{where}: needs {rows} rows, found {count}")
    grid = []
    for row_index, row in enumerate(values):
        if not isinstance(row, (list, tuple)) or len(row) != columns:
            count = len(row) if isinstance(row, (list, tuple)) else type(row).__name__
            raise LibertyError(f"{where}: row {row_index} needs {columns} columns, found {count}")
        grid.append([_float(value, f"{where}[{row_index}][{column}]")
                     for column, value in enumerate(row)])
    return grid


def _arc_name(arc, index):
    if isinstance(arc, dict):
        return f"arc {index} ({arc.get('related_pin', '?')} to {arc.get('pin', '?')})"
    return f"arc {index}"


def limits(tables):
    """Largest slew (ns) and largest load (pF) index point over one cell's arcs."""
    arcs = tables["arcs"] or [{}]
    slew = max(max(arc.get("index_1", tables["index_1"])) for arc in arcs)
    load = max(max(arc.get("index_2", tables["index_2"])) for arc in arcs)
    return float(slew), float(load)


def check(tables):
    """Check one cell's tables and raise LibertyError naming the first fault."""
    if not isinstance(tables, dict):
        raise LibertyError(f"cell tables must be a mapping, found {type(tables).__name__}")
    where = f"cell {tables.get('cell', '?')} corner {tables.get('corner', '?')}"
    _require(tables, CELL_KEYS, where)
    _text(tables["cell"], f"{where} cell")

    # Check the corner name against process, vdd and temp
    try:
        corner = kit.parse_corner(tables["corner"])
    except kit.KitError as error:
        raise LibertyError(f"{where}: {error}") from None
    vdd = _float(tables["vdd"], f"{where} vdd")
    temp = _float(tables["temp"], f"{where} temp")
    if (tables["process"] != corner.process or not math.isclose(vdd, corner.vdd, abs_tol=1e-6)
            or not math.isclose(temp, corner.temp, abs_tol=1e-6)):
        raise LibertyError(f"{where}: process {tables['process']} vdd {vdd} temp {temp} "
                           f"do not match the corner name")
    if _float(tables["area"], f"{where} area") <= 0.0:
        raise LibertyError(f"{where}: area {tables['area']} is not above zero")
    shares = tables["slew_shares"]
    if (not isinstance(shares, (list, tuple)) or len(shares) != 2
            or not 0.0 < _float(shares[0], f"{where} slew_shares") < _float(shares[1], f"{where} slew_shares")
            < 1.0):
        raise LibertyError(f"{where}: slew_shares {shares!r} must be two shares rising inside 0 to 1")

    # Check pins
    pins = tables["pins"]
    if not isinstance(pins, dict) or not pins:
        raise LibertyError(f"{where}: pins must be a non-empty mapping")
    for name, pin in pins.items():
        pin_where = f"{where} pin {name}"
        _text(name, pin_where)
        _require(pin, ("direction",), pin_where)
        if pin["direction"] == "input":
            _require(pin, ("rise_capacitance", "fall_capacitance"), pin_where)
            for key in ("rise_capacitance", "fall_capacitance"):
                if _float(pin[key], f"{pin_where} {key}") <= 0.0:
                    raise LibertyError(f"{pin_where} {key}: {pin[key]} is not above zero")
        elif pin["direction"] == "output":
            _require(pin, ("function",), pin_where)
            _text(pin["function"], f"{pin_where} function")
        else:
            raise LibertyError(f"{pin_where}: direction {pin['direction']!r} is neither input nor output")

    index_1 = _axis(tables["index_1"], f"{where} index_1")
    index_2 = _axis(tables["index_2"], f"{where} index_2")

    # Check arcs
    if not isinstance(tables["arcs"], list):
        raise LibertyError(f"{where}: arcs must be a list")
    for arc_index, arc in enumerate(tables["arcs"]):
        arc_where = f"{where} {_arc_name(arc, arc_index)}"
        _require(arc, ARC_KEYS, arc_where)
        if pins.get(arc["pin"], {}).get("direction") != "output":
            raise LibertyError(f"{arc_where}: pin {arc['pin']!r} is not an output pin")
        if pins.get(arc["related_pin"], {}).get("direction") != "input":
            raise LibertyError(f"{arc_where}: related_pin {arc['related_pin']!r} is not an input pin")
        if arc["timing_sense"] not in TIMING_SENSES:
            raise LibertyError(f"{arc_where}: timing_sense {arc['timing_sense']!r} is not one of "
                               f"{', '.join(TIMING_SENSES)}")
        _text(arc["timing_type"], f"{arc_where} timing_type")
        arc_index_1 = _axis(arc["index_1"], f"{arc_where} index_1") if "index_1" in arc else index_1
        arc_index_2 = _axis(arc["index_2"], f"{arc_where} index_2") if "index_2" in arc else index_2
        for table in ARC_TABLES:
            table_where = f"{arc_where} table {table}"
            grid = _grid(arc[table], len(arc_index_1), len(arc_index_2), table_where)
            # Reject slews at or below zero but keep negative delays
            if table in TRANSITION_TABLES:
                for row_index, row in enumerate(grid):
                    for column, value in enumerate(row):
                        if value <= 0.0:
                            raise LibertyError(f"{table_where}[{row_index}][{column}]: "
                                               f"transition {value} is not above zero")
        side_state = arc.get("side_state", {})
        if not isinstance(side_state, dict):
            raise LibertyError(f"{arc_where} side_state: expected a mapping")
        for edge, text in side_state.items():
            if edge not in ("rise", "fall") or not isinstance(text, str):
                raise LibertyError(f"{arc_where} side_state: {edge!r}: {text!r} is not an edge and text")
            if "*/" in text or "\n" in text:
                raise LibertyError(f"{arc_where} side_state {edge}: {text!r} cannot sit in a comment")

    # Check leakage
    if not isinstance(tables["leakage"], list):
        raise LibertyError(f"{where}: leakage must be a list")
    for leak_index, leak in enumerate(tables["leakage"]):
        leak_where = f"{where} leakage {leak_index}"
        _require(leak, ("when", "value"), leak_where)
        if not isinstance(leak["when"], str) or '"' in leak["when"]:
            raise LibertyError(f"{leak_where}: when {leak['when']!r} is not a Liberty condition")
        _float(leak["value"], f"{leak_where} value")
    _float(tables["cell_leakage_power"], f"{where} cell_leakage_power")

    # Check given pin limits against the largest index points
    largest_slew, largest_load = limits(tables)
    largest = {"max_transition": (largest_slew, "slew"), "max_capacitance": (largest_load, "load")}
    for name, pin in pins.items():
        key = PIN_LIMITS[pin["direction"]]
        if key not in pin:
            continue
        found = _float(pin[key], f"{where} pin {name} {key}")
        expected, axis = largest[key]
        if not math.isclose(found, expected, rel_tol=1e-9, abs_tol=0.0):
            raise LibertyError(f"{where} pin {name}: {key} {found} differs from the largest "
                               f"{axis} index point {expected}")


def check_range(cells):
    """Hold every output slew of a cell set within the set's narrowest max_transition.

    cells maps cell names to checked tables. A cell may drive any input of
    the set, so each of its transition tables, up to its max_capacitance,
    must lie within the least max_transition of them all.
    """
    if not cells:
        return
    for tables in cells.values():
        check(tables)
    narrowest, owner = min((limits(tables)[0], name) for name, tables in cells.items())
    for name, tables in sorted(cells.items()):
        for arc_index, arc in enumerate(tables["arcs"]):
            slews = arc.get("index_1", tables["index_1"])
            loads = arc.get("index_2", tables["index_2"])
            for table in TRANSITION_TABLES:
                if table not in arc:
                    continue
                grid = np.asarray(arc[table], dtype=float)
                row, column = np.unravel_index(int(np.argmax(grid)), grid.shape)
                if grid[row, column] > narrowest:
                    raise LibertyError(
                        f"cell {name} {_arc_name(arc, arc_index)} {table}: output slew "
                        f"{grid[row, column]:.6g} ns at ({slews[row]:.6g} ns, {loads[column]:.6g} pF) "
                        f"passes the set's narrowest max_transition {narrowest:.6g} ns (cell {owner})")


# Writing

def templates(rows, columns):
    """Delay and power template names of a table size, hd's names for 7 x 7."""
    if (rows, columns) == (AXIS_POINTS, AXIS_POINTS):
        return DELAY_TEMPLATE, POWER_TEMPLATE
    return f"del_1_{rows}_{columns}", f"power_outputs_{rows}_{columns}"


def _sizes(cells):
    """Every table size used by the cells' arcs."""
    found = set()
    for tables in cells:
        for arc in tables["arcs"]:
            found.add((len(arc.get("index_1", tables["index_1"])),
                       len(arc.get("index_2", tables["index_2"]))))
    return sorted(found) or [(AXIS_POINTS, AXIS_POINTS)]


DRIVER_NAME = "ifvt_driver"


def _driver_lines(driver_waveform, slews):
    """normalized_driver_waveform group: the time (ns) each share of the swing is reached.

    A waveform over slews gives its own rows; one edge gives rows at the
    least and greatest slews.
    """
    if isinstance(driver_waveform, dict):
        row_slews = [float(slew) for slew in driver_waveform["slews"]]
        rows = [[(float(t), float(v)) for t, v in row] for row in driver_waveform["rows"]]
    else:
        row_slews = [min(slews), max(slews)]
        rows = [[(float(t), float(v)) for t, v in driver_waveform]] * 2
    points = rows[0]
    values = [", ".join(number(t * slew) for t, _ in row) for slew, row in zip(row_slews, rows)]
    return [
        '    lu_table_template ("driver_waveform_template") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "normalized_voltage";',
        f'        index_1("{", ".join(str(k) for k in range(1, len(rows) + 1))}");',
        f'        index_2("{", ".join(str(k) for k in range(1, len(points) + 1))}");',
        "    }",
        '    normalized_driver_waveform ("driver_waveform_template") {',
        f'        driver_waveform_name : "{DRIVER_NAME}";',
        f'        index_1("{_numbers(row_slews)}");',
        f'        index_2("{_numbers(v for _, v in points)}");',
        "        values(" + ", \\\n            ".join(f'"{row}"' for row in values) + ");",
        "    }",
    ]


def _header(corner, vdd, temp, max_transition, slew_shares, sizes=((AXIS_POINTS, AXIS_POINTS),),
            driver=None, full_slew=None):
    """Library header lines for one corner, values from hd but the slew limit."""
    hd = kit.hd_header()
    vdd_text, temp_text = number(vdd), number(temp)
    lines = [f'library ("ifvt__{corner}") {{',
             '    /* Generated by python -m ifvtlut.tables (ifvtlut); do not edit. Header values from hd, '
             'design limits from the table indices. */']
    if full_slew is not None:
        lines.append(f"    /* stated range: input slews up to {number(max_transition)} ns of the set's own "
                     f"output slews from {number(full_slew[0])} to {number(full_slew[1])} ns */")
    lines += [f'    {key} : "{hd[key]}";' for key in HD_QUOTED]
    scale, unit = hd["capacitive_load_unit"]
    lines.append(f'    capacitive_load_unit({number(scale)}, "{unit}");')
    lines += [f"    {key} : {hd[key]};" for key in HD_NUMBERS]
    lines += [f"    {key} : {number(value)};" for key, value in slew_thresholds(slew_shares).items()]
    lines.append(f"    default_max_transition : {number(max_transition)};")
    lines += [
        "    nom_process : 1.0;",
        f"    nom_voltage : {vdd_text};",
        f"    nom_temperature : {temp_text};",
        f'    operating_conditions ("{corner}") {{',
        f"        voltage : {vdd_text};",
        "        process : 1.0;",
        f"        temperature : {temp_text};",
        "    }",
        f'    default_operating_conditions : "{corner}";',
        f'    voltage_map("VPWR", {vdd_text});',
        f'    voltage_map("VPB", {vdd_text});',
        '    voltage_map("VGND", 0.0);',
        '    voltage_map("VNB", 0.0);',
    ]
    # Declare one delay and one power template per table size
    for rows, columns in sizes:
        delay, power = templates(rows, columns)
        index_1 = ", ".join(str(point) for point in range(1, rows + 1))
        index_2 = ", ".join(str(point) for point in range(1, columns + 1))
        lines += [
            f'    lu_table_template ("{delay}") {{',
            '        variable_1 : "input_net_transition";',
            '        variable_2 : "total_output_net_capacitance";',
            f'        index_1("{index_1}");',
            f'        index_2("{index_2}");',
            "    }",
            f'    power_lut_template ("{power}") {{',
            '        variable_1 : "input_transition_time";',
            '        variable_2 : "total_output_net_capacitance";',
            f'        index_1("{index_1}");',
            f'        index_2("{index_2}");',
            "    }",
        ]
    if driver is not None:
        lines += _driver_lines(*driver)
    return lines


def _table(name, template, index_1, index_2, values, indent):
    rows = [f'"{_numbers(row)}"' for row in values]
    return [
        f'{indent}{name} ("{template}") {{',
        f'{indent}    index_1("{_numbers(index_1)}");',
        f'{indent}    index_2("{_numbers(index_2)}");',
        f"{indent}    values(" + f", \\\n{indent}        ".join(rows) + ");",
        f"{indent}}}",
    ]


def _cell(tables):
    """Cell group lines of checked tables, indented for a library."""
    largest_slew, largest_load = limits(tables)
    lines = [f'    cell ("{tables["cell"]}") {{']
    for leak in tables["leakage"]:
        lines.append("        leakage_power () {")
        lines.append(f"            value : {number(leak['value'])};")
        if leak["when"]:
            lines.append(f'            when : "{leak["when"]}";')
        lines.append("        }")
    if tables.get("driver_waveform"):
        lines.append(f'        driver_waveform_rise : "{DRIVER_NAME}";')
        lines.append(f'        driver_waveform_fall : "{DRIVER_NAME}";')
    lines.append(f"        area : {number(tables['area'])};")
    lines.append(f"        cell_leakage_power : {number(tables['cell_leakage_power'])};")
    for name, pg_type, bias in PG_PINS:
        lines.append(f'        pg_pin ("{name}") {{')
        lines.append(f'            pg_type : "{pg_type}";')
        if bias:
            lines.append(f'            related_bias_pin : "{bias}";')
        else:
            lines.append('            physical_connection : "device_layer";')
        lines.append(f'            voltage_name : "{name}";')
        lines.append("        }")
    for name, pin in tables["pins"].items():
        lines.append(f'        pin ("{name}") {{')
        if pin["direction"] == "input":
            rise = float(pin["rise_capacitance"])
            fall = float(pin["fall_capacitance"])
            lines += [
                f"            capacitance : {number((rise + fall) / 2)};",
                '            direction : "input";',
                f"            fall_capacitance : {number(fall)};",
                f"            max_transition : {number(largest_slew)};",
                '            related_ground_pin : "VGND";',
                '            related_power_pin : "VPWR";',
                f"            rise_capacitance : {number(rise)};",
            ]
        else:
            lines += [
                '            direction : "output";',
                f'            function : "{pin["function"]}";',
                f"            max_capacitance : {number(largest_load)};",
                '            related_ground_pin : "VGND";',
                '            related_power_pin : "VPWR";',
            ]
            lines += _output_arcs(tables, name)
        lines.append("        }")
    lines.append("    }")
    return lines


def _output_arcs(tables, pin):
    """timing() and internal_power() groups of the arcs that drive one pin."""
    lines = []
    indent = " " * 16
    for arc in tables["arcs"]:
        if arc["pin"] != pin:
            continue
        index_1 = arc.get("index_1", tables["index_1"])
        index_2 = arc.get("index_2", tables["index_2"])
        delay_template, power_template = templates(len(index_1), len(index_2))
        side_state = arc.get("side_state", {})
        lines += [
            "            timing () {",
            f'{indent}related_pin : "{arc["related_pin"]}";',
            f'{indent}timing_sense : "{arc["timing_sense"]}";',
            f'{indent}timing_type : "{arc["timing_type"]}";',
        ]
        for table in TIMING_TABLES:
            text = side_state.get(EDGES.get(table), "")
            if text:
                lines.append(f"{indent}/* side_state {EDGES[table]}: {text} */")
            lines += _table(table, delay_template, index_1, index_2, arc[table], indent)
        lines.append("            }")
        lines += [
            "            internal_power () {",
            f'{indent}related_pin : "{arc["related_pin"]}";',
        ]
        for table in POWER_TABLES:
            lines += _table(table, power_template, index_1, index_2, arc[table], indent)
        lines.append("            }")
    return lines


# Times of a driver waveform read back from two files with other slew
# indices differ in the last written digit, within this many slews
WAVEFORM_TIME_TOLERANCE = 1e-8


def _same_waveform(first, second):
    """Whether two driver waveforms, as (time in slews, share) pairs or rows over slews, are one."""
    if first is None or second is None:
        return first is None and second is None
    if isinstance(first, dict) or isinstance(second, dict):
        if not (isinstance(first, dict) and isinstance(second, dict)):
            return False
        return (len(first["slews"]) == len(second["slews"])
                and all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(first["slews"], second["slews"]))
                and all(_same_waveform(a, b) for a, b in zip(first["rows"], second["rows"])))
    if len(first) != len(second):
        return False
    return all(share_a == share_b and abs(time_a - time_b) <= WAVEFORM_TIME_TOLERANCE
               for (time_a, share_a), (time_b, share_b) in zip(first, second))


def _write_library(path, corner, vdd, temp, cells):
    path = Path(path)
    if not cells:
        raise LibertyError(f"{path}: no cells for {corner}")
    waveform = cells[0].get("driver_waveform")
    if not all(_same_waveform(waveform, tables.get("driver_waveform")) for tables in cells):
        raise LibertyError(f"{path}: cells of {corner} disagree on the driver waveform")
    shares = [float(share) for share in cells[0]["slew_shares"]]
    if any([float(share) for share in tables["slew_shares"]] != shares for tables in cells):
        raise LibertyError(f"{path}: cells of {corner} disagree on the slew shares")
    # Set the slew limit to the largest slew index point of all cells
    slews = [value for tables in cells for arc in tables["arcs"]
             for value in arc.get("index_1", tables["index_1"])]
    # Give the set's own slew span where the cells carry one, and only one
    spans = {tuple(tables["range"]["full_slew"]) for tables in cells if "range" in tables}
    if len(spans) > 1:
        raise LibertyError(f"{path}: cells of {corner} disagree on the set's slew span: {sorted(spans)}")
    lines = _header(corner, vdd, temp, max(slews), shares, _sizes(cells),
                    (waveform, slews) if waveform else None, spans.pop() if spans else None)
    for tables in cells:
        lines.append("")
        lines += _cell(tables)
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_cell(tables, path):
    """Write one cell's tables as a library of one cell; return the path."""
    check(tables)
    return _write_library(path, tables["corner"], tables["vdd"], tables["temp"], [tables])


# Reading

def _value(item):
    """The text of a parsed value, quoted or not."""
    return item.value if isinstance(item, EscapedString) else item


def _name(item):
    return str(_value(item))


def _attribute(group, key, where, default=None):
    values = group.get_attributes(key)
    if not values:
        if default is not None:
            return default
        raise LibertyError(f"{where}: no {key}")
    if len(values) > 1:
        raise LibertyError(f"{where}: {key} given {len(values)} times")
    return values[0]


def _number_attribute(group, key, where):
    return _float(_value(_attribute(group, key, where)), f"{where} {key}")


def _number_list(text, where):
    return [_float(word.strip(), where) for word in str(text).split(",")]


def _read_table(group, where):
    """Axes and values of one table group."""
    axes = []
    for key in ("index_1", "index_2"):
        items = _attribute(group, key, where)
        if len(items) != 1:
            raise LibertyError(f"{where}: {key} must be one quoted list")
        axes.append(_number_list(_value(items[0]), f"{where} {key}"))
    rows = [_number_list(_value(item), f"{where} values") for item in _attribute(group, "values", where)]
    return axes[0], axes[1], rows


def _subgroup(group, name, where):
    found = group.get_groups(name)
    if len(found) != 1:
        raise LibertyError(f"{where}: needs one {name} table, found {len(found)}")
    return found[0]


def _side_states(text):
    """side_state comments per cell and arc, in file order."""
    states, cell, arc = {}, None, -1
    for match in SCAN.finditer(text):
        edge, comment, name = match.group(1), match.group(2), match.group(3)
        if name is not None:
            cell, arc = name, -1
        elif match.group(0).startswith("timing"):
            arc += 1
        elif edge is not None and cell is not None and arc >= 0:
            states.setdefault((cell, arc), {})[edge] = comment
    return states


def _read_cell(group, library, side_states, where):
    cell = _name(group.args[0])
    where = f"{where} cell {cell}"
    tables = {"cell": cell, "corner": library["corner"], "process": library["process"],
              "vdd": library["vdd"], "temp": library["temp"],
              "area": _number_attribute(group, "area", where)}
    pins, arcs = {}, []
    for pin in group.get_groups("pin"):
        name = _name(pin.args[0])
        pin_where = f"{where} pin {name}"
        direction = _name(_attribute(pin, "direction", pin_where))
        if direction == "input":
            both = _value(_attribute(pin, "capacitance", pin_where, default=""))
            rise = _value(_attribute(pin, "rise_capacitance", pin_where, default=both))
            fall = _value(_attribute(pin, "fall_capacitance", pin_where, default=both))
            pins[name] = {"direction": direction,
                          "rise_capacitance": _float(rise, f"{pin_where} rise_capacitance"),
                          "fall_capacitance": _float(fall, f"{pin_where} fall_capacitance"),
                          "max_transition": _number_attribute(pin, "max_transition", pin_where)}
            continue
        pins[name] = {"direction": direction,
                      "function": _name(_attribute(pin, "function", pin_where)),
                      "max_capacitance": _number_attribute(pin, "max_capacitance", pin_where)}

        # Pair the k-th timing() with the k-th internal_power() of the same related_pin
        powers = {}
        for power in pin.get_groups("internal_power"):
            related = _name(_attribute(power, "related_pin", f"{pin_where} internal_power"))
            powers.setdefault(related, []).append(power)
        for timing in pin.get_groups("timing"):
            related = _name(_attribute(timing, "related_pin", f"{pin_where} timing"))
            arc_where = f"{where} arc {len(arcs)} ({related} to {name})"
            if not powers.get(related):
                raise LibertyError(f"{arc_where}: no internal_power group for this arc")
            power = powers[related].pop(0)
            arc = {"pin": name, "related_pin": related,
                   "timing_sense": _name(_attribute(timing, "timing_sense", arc_where)),
                   "timing_type": _name(_attribute(timing, "timing_type", arc_where,
                                                   default="combinational"))}
            axes = None
            for table in ARC_TABLES:
                source = timing if table in TIMING_TABLES else power
                index_1, index_2, values = _read_table(_subgroup(source, table, arc_where),
                                                       f"{arc_where} table {table}")
                if axes is None:
                    axes = (index_1, index_2)
                elif axes != (index_1, index_2):
                    raise LibertyError(f"{arc_where} table {table}: axes differ from cell_rise, "
                                       f"which the table schema cannot hold")
                arc[table] = values
            arc["index_1"], arc["index_2"] = axes
            state = side_states.get((cell, len(arcs)), {})
            arc["side_state"] = {"rise": state.get("rise", ""), "fall": state.get("fall", "")}
            arcs.append(arc)

    # Keep per-arc axes only where they differ from the first arc's
    tables["pins"] = pins
    tables["index_1"] = arcs[0]["index_1"] if arcs else []
    tables["index_2"] = arcs[0]["index_2"] if arcs else []
    for arc in arcs:
        for key in ("index_1", "index_2"):
            if arc[key] == tables[key]:
                del arc[key]
    tables["arcs"] = arcs
    tables["leakage"] = []
    for leak in group.get_groups("leakage_power"):
        when = _attribute(leak, "when", f"{where} leakage_power", default="")
        tables["leakage"].append({"when": _name(when),
                                  "value": _number_attribute(leak, "value", f"{where} leakage_power")})
    tables["cell_leakage_power"] = _number_attribute(group, "cell_leakage_power", where)
    return tables


def _read_library(path):
    """Parsed library group and its tables."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None
    # Wrap every parser fault, since liberty-parser raises several kinds
    try:
        group = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: not a readable Liberty file: {error}") from None
    if group.group_name != "library" or not group.args:
        raise LibertyError(f"{path}: top group is {group.group_name}, not a named library")
    where = str(path)
    corner = _name(_attribute(group, "default_operating_conditions", where))
    conditions = [item for item in group.get_groups("operating_conditions")
                  if item.args and _name(item.args[0]) == corner]
    if len(conditions) != 1:
        raise LibertyError(f"{path}: needs one operating_conditions ({corner}), found {len(conditions)}")
    try:
        process = kit.parse_corner(corner).process
    except kit.KitError as error:
        raise LibertyError(f"{path}: {error}") from None
    library = {"library": _name(group.args[0]), "corner": corner, "process": process,
               "vdd": _number_attribute(conditions[0], "voltage", f"{where} operating_conditions"),
               "temp": _number_attribute(conditions[0], "temperature", f"{where} operating_conditions"),
               "default_max_transition": _number_attribute(group, "default_max_transition", where)}
    side_states = _side_states(text)
    waveform = _read_driver(group, where)
    full_slew = _full_slew(text, where)
    slew_shares = _read_slew_shares(group, where)
    cells = {}
    for cell_group in group.get_groups("cell"):
        tables = _read_cell(cell_group, library, side_states, where)
        tables["slew_shares"] = slew_shares
        if waveform is not None:
            tables["driver_waveform"] = waveform
        if full_slew is not None:
            tables["range"] = {"full_slew": full_slew}
        if tables["cell"] in cells:
            raise LibertyError(f"{path}: cell {tables['cell']} appears twice")
        try:
            check(tables)
        except LibertyError as error:
            raise LibertyError(f"{path}: {error}") from None
        cells[tables["cell"]] = tables
    _check_max_transition(library, cells, where)
    del library["process"]
    library["driver_waveform"] = waveform
    library["slew_shares"] = slew_shares
    library["full_slew"] = full_slew
    library["cells"] = cells
    return group, library


def _check_max_transition(library, cells, where):
    """Hold default_max_transition to the largest slew index point of the cells."""
    if not cells:
        raise LibertyError(f"{where}: no cells")
    found = library["default_max_transition"]
    largest, cell = max((limits(tables)[0], name) for name, tables in cells.items())
    if not math.isclose(found, largest, rel_tol=1e-9, abs_tol=0.0):
        raise LibertyError(f"{where}: default_max_transition {found} differs from the largest "
                           f"slew index point {largest} (cell {cell})")


STATED = re.compile(r"/\*\s*stated range: input slews up to (\S+) ns of the set's own output slews "
                    r"from (\S+) to (\S+) ns\s*\*/")


def _full_slew(text, where):
    """The set's own slew span (ns) from the stated-range comment, or None without one."""
    found = STATED.findall(text)
    if not found:
        return None
    if len(found) > 1:
        raise LibertyError(f"{where}: {len(found)} stated-range comments, expected one")
    limit, low, high = (_float(value, f"{where} stated range") for value in found[0])
    if not 0.0 < low < high or limit > high * (1 + 1e-9):
        raise LibertyError(f"{where}: stated range up to {limit} ns does not lie inside the "
                           f"span {low} to {high} ns")
    return [low, high]


def _read_slew_shares(group, where):
    """The slew's two shares of the swing from a library's four slew thresholds."""
    return slew_shares_of({key: _number_attribute(group, key, where) for key in SLEW_THRESHOLDS}, where)


@lru_cache(maxsize=1)
def hd_slew_shares():
    """The slew's two shares of the swing in hd's Liberty, which every build takes."""
    hd = kit.hd_header()
    return tuple(slew_shares_of({key: _float(hd[key], f"hd's {key}") for key in SLEW_THRESHOLDS}, "hd's Liberty"))


def slew_shares_of(found, where):
    """The slew's two shares of the swing from four slew thresholds (%), which must mirror."""
    shares = [found["slew_lower_threshold_pct_rise"] / 100, found["slew_upper_threshold_pct_rise"] / 100]
    expected = slew_thresholds(shares)
    if any(not math.isclose(found[key], expected[key], abs_tol=1e-6) for key in SLEW_THRESHOLDS):
        raise LibertyError(f"{where}: fall slew thresholds {found['slew_upper_threshold_pct_fall']} to "
                           f"{found['slew_lower_threshold_pct_fall']} % do not mirror the rise thresholds "
                           f"{found['slew_lower_threshold_pct_rise']} to "
                           f"{found['slew_upper_threshold_pct_rise']} %")
    if not 0.0 < shares[0] < shares[1] < 1.0:
        raise LibertyError(f"{where}: slew thresholds {shares[0] * 100} to {shares[1] * 100} % do not rise "
                           "inside 0 to 100")
    return shares


def _read_driver(group, where):
    """The normalized driver waveform as (time in slews, share) pairs, or None."""
    found = group.get_groups("normalized_driver_waveform")
    if not found:
        return None
    if len(found) != 1:
        raise LibertyError(f"{where}: {len(found)} normalized_driver_waveform groups, expected 1")
    item = found[0]
    try:
        slews = _number_list(_value(item["index_1"][0]) if isinstance(item["index_1"], list)
                             else _value(item["index_1"]), f"{where} driver index_1")
        shares = _number_list(_value(item["index_2"][0]) if isinstance(item["index_2"], list)
                              else _value(item["index_2"]), f"{where} driver index_2")
        rows = [_number_list(_value(row), f"{where} driver values") for row in item["values"]]
    except (KeyError, TypeError, IndexError) as error:
        raise LibertyError(f"{where}: unreadable normalized_driver_waveform: {error!r}") from None
    if len(rows) != len(slews) or any(len(row) != len(shares) for row in rows):
        raise LibertyError(f"{where}: normalized_driver_waveform values do not fit its indices")
    if not slews or any(slew <= 0 for slew in slews):
        raise LibertyError(f"{where}: normalized_driver_waveform slews must lie above 0")
    found = [[(round(t / slew, 9), v) for t, v in zip(row, shares)] for slew, row in zip(slews, rows)]
    # Give one edge where every row has one shape, as a single edge is written
    if all(_same_waveform(found[0], row) for row in found[1:]):
        return found[0]
    return {"slews": slews, "rows": found}


def read(path):
    """Read a Liberty file into {"library", "corner", "vdd", "temp", "default_max_transition",
    "driver_waveform", "cells": {cell: tables}}.

    Input pins carry max_transition and output pins max_capacitance.
    """
    return _read_library(path)[1]


# Merging

def merge(cell_paths, out_path, corner):
    """Join per-cell libraries of one corner into one library, cells sorted by name."""
    cell_paths = [Path(path) for path in cell_paths]
    if not cell_paths:
        raise LibertyError(f"merge for {corner}: no cell files given")
    try:
        target = kit.parse_corner(corner)
    except kit.KitError as error:
        raise LibertyError(f"merge: {error}") from None
    hd = kit.hd_header()
    cells, sources = [], {}
    for path in cell_paths:
        group, library = _read_library(path)
        # Check that the header matches the corner and hd's units
        if (library["corner"] != corner or not math.isclose(library["vdd"], target.vdd, abs_tol=1e-6)
                or not math.isclose(library["temp"], target.temp, abs_tol=1e-6)):
            raise LibertyError(f"{path}: corner {library['corner']} vdd {library['vdd']} "
                               f"temp {library['temp']} do not match {corner}")
        for key in HD_QUOTED:
            found = _name(_attribute(group, key, str(path), default=""))
            if found != hd[key]:
                raise LibertyError(f"{path}: {key} {found!r} differs from hd's {hd[key]!r}")
        for name, tables in library["cells"].items():
            if name in sources:
                raise LibertyError(f"{path}: cell {name} already read from {sources[name]}")
            sources[name] = path
            cells.append(tables)
    cells.sort(key=lambda tables: tables["cell"])
    return _write_library(out_path, corner, target.vdd, target.temp, cells)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifvtlut.liberty", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write one cell's tables as a library")
    write.add_argument("tables", help="tables JSON file")
    write.add_argument("out", help="Liberty file to write")
    merging = commands.add_parser("merge", help="merge per-cell libraries of one corner")
    merging.add_argument("out", help="Liberty file to write")
    merging.add_argument("corner", help="corner name, e.g. tt_025C_1v00")
    merging.add_argument("inputs", nargs="+", help="per-cell Liberty files")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "write":
            tables = json.loads(Path(arguments.tables).read_text())
            path = write_cell(tables, arguments.out)
            print(f"wrote {path}: cell {tables['cell']} at {tables['corner']}")
        else:
            path = merge(arguments.inputs, arguments.out, arguments.corner)
            names = sorted(read(path)["cells"])
            print(f"wrote {path}: {len(names)} cells at {arguments.corner}: {' '.join(names)}")
    except (LibertyError, kit.KitError, OSError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
