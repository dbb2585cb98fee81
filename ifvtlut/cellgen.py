"""Cell netlist generator

Writes cells/<cell>.spice from the matching hd netlist: hd's ports, order,
topology and sizes, with pfet_01v8 in place of hd's pfet_01v8_hvt pull-ups.
ifvt_mux2_1 takes hd mux2_1's ports and sizes only, on the architecture's
transmission-gate topology (transmission_gate_mux).

    python -m ifvtlut.cellgen                    the own cells, into cells/
    python -m ifvtlut.cellgen --hd FOLDER        hd's own netlists under their own
                                                 names, with hd's devices (the
                                                 kit comparison, signoff/kit.toml)
    python -m ifvtlut.cellgen --renamed FOLDER   the own cells under hd names (the
                                                 own cells' offset from the kit,
                                                 signoff/kit_own.toml)
"""
import sys
from pathlib import Path

from . import kit

# Map each own cell to its hd match
HD_MATCH = {
    "ifvt_inv_1": "inv_1",
    "ifvt_inv_4": "inv_4",
    "ifvt_nand3_1": "nand3_1",
    "ifvt_nor2_1": "nor2_1",
    "ifvt_aoi22_1": "a22oi_1",
    "ifvt_mux2_1": "mux2_1",
}

# Swap hd's threshold flavour for the one the product names
MODEL_MAP = {
    "sky130_fd_pr__nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8",
}

# Keep hd's own devices in the kit comparison netlists
HD_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")


def _number(value):
    return f"{value:g}"


def hd_name(cell):
    """Full hd name of the hd cell that a cell is, or that an own cell matches."""
    if cell.startswith(f"{kit.HD}__"):
        return cell
    if cell in HD_MATCH:
        return f"{kit.HD}__{HD_MATCH[cell]}"
    raise kit.KitError(f"cell {cell} is neither an hd cell nor an own cell with an hd match")


def hd_short(cell):
    """hd's short name (inv_1) of the hd cell that a cell is or matches."""
    return hd_name(cell)[len(kit.HD) + 2:]


def transmission_gate_mux(transistors):
    """The own MUX2's devices on hd mux2_1's sizes.

    A0 and A1 are inverted, transmission gates pass A0_N while S is low and
    A1_N while S is high onto Z, an inverter makes S_N, and the output
    inverter drives X, so X = S ? A1 : A0. The output inverter takes the
    sizes of hd's devices on X, and every other device takes the size of
    hd's inner devices of its polarity, which must be one size. The devices
    come back in hd's flavours.
    """
    def size(devices, polarity):
        found = {(device.w, device.l) for device in devices if device.model.startswith(polarity)}
        if len(found) != 1:
            raise kit.KitError(f"{kit.HD}__mux2_1: {polarity} sizes {sorted(found)}, expected one")
        return found.pop()
    output = [device for device in transistors if "X" in (device.drain, device.source)]
    inner = [device for device in transistors if device not in output]
    n_out, p_out = size(output, "sky130_fd_pr__nfet"), size(output, "sky130_fd_pr__pfet")
    n_in, p_in = size(inner, "sky130_fd_pr__nfet"), size(inner, "sky130_fd_pr__pfet")
    # Name hd's flavours, which netlist() maps like every own cell's
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
    rows = [
        # Invert the data inputs
        ("X0", "A0_N", "A0", "VGND", "VNB", nfet, n_in),
        ("X1", "A0_N", "A0", "VPWR", "VPB", pfet, p_in),
        ("X2", "A1_N", "A1", "VGND", "VNB", nfet, n_in),
        ("X3", "A1_N", "A1", "VPWR", "VPB", pfet, p_in),
        # Invert the select
        ("X4", "S_N", "S", "VGND", "VNB", nfet, n_in),
        ("X5", "S_N", "S", "VPWR", "VPB", pfet, p_in),
        # Pass A0_N while S is low
        ("X6", "Z", "S_N", "A0_N", "VNB", nfet, n_in),
        ("X7", "Z", "S", "A0_N", "VPB", pfet, p_in),
        # Pass A1_N while S is high
        ("X8", "Z", "S", "A1_N", "VNB", nfet, n_in),
        ("X9", "Z", "S_N", "A1_N", "VPB", pfet, p_in),
        # Drive the output
        ("X10", "X", "Z", "VGND", "VNB", nfet, n_out),
        ("X11", "X", "Z", "VPWR", "VPB", pfet, p_out),
    ]
    return [kit.Transistor(name, drain, gate, source, body, model, w, l)
            for name, drain, gate, source, body, model, (w, l) in rows]


# Own cells whose topology is not hd's
OWN_TOPOLOGY = {"mux2_1": (transmission_gate_mux,
                           "hd's ports and sizes on the transmission-gate topology, "
                           "with sky130_fd_pr__pfet_01v8 pull-ups")}


def netlist(cell, subckt_name=None):
    """Text of one cell netlist.

    An own cell takes hd's topology and sizes with pfet_01v8 pull-ups, and
    subckt_name renames it. An hd name gives hd's own netlist, devices as
    the kit has them.
    """
    short = hd_short(cell)
    own = not cell.startswith(f"{kit.HD}__")
    ports, transistors = kit.hd_subckt(short)
    name = subckt_name or cell
    if own and short in OWN_TOPOLOGY:
        topology, what = OWN_TOPOLOGY[short]
        transistors = topology(transistors)
    elif own:
        what = "hd's ports, topology and sizes, with sky130_fd_pr__pfet_01v8 pull-ups"
    else:
        what = "hd's own netlist, with hd's devices"
    lines = [
        f"* Generated by `python -m ifvtlut.cellgen` from {kit.HD}__{short}; do not edit.",
        f"* {name}: {what}.",
        f".subckt {name} {' '.join(ports)}",
    ]
    for device in transistors:
        if own and device.model not in MODEL_MAP:
            raise kit.KitError(f"{kit.HD}__{short}: device model {device.model} has no mapping")
        if not own and device.model not in HD_MODELS:
            raise kit.KitError(f"{kit.HD}__{short}: device model {device.model} has no LUT")
        model = MODEL_MAP[device.model] if own else device.model
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                     f"{model} w={_number(device.w)} l={_number(device.l)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_cells(folder, cells=None, rename=None):
    """Write each cell's netlist into folder; rename maps cell to a subckt name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells or HD_MATCH:
        name = (rename or {}).get(cell, cell)
        path = folder / f"{name}.spice"
        path.write_text(netlist(cell, name))
        written.append(path)
    return written


def kit_names():
    """hd names of the own cells, used only for the own cells' offset from the kit."""
    return {cell: hd_name(cell) for cell in HD_MATCH}


def kit_cells(cells=None):
    """hd's own cells that match the own cells, for the kit comparison."""
    return [hd_name(cell) for cell in (cells or HD_MATCH)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    cells, rename = None, None
    if argv and argv[0] == "--hd":
        # Write hd's own netlists for the kit comparison
        cells, argv = kit_cells(), argv[1:]
    elif argv and argv[0] == "--renamed":
        # Write the own cells under hd names, for their offset from the kit only
        rename, argv = kit_names(), argv[1:]
    folder = Path(argv[0]) if argv else Path("cells")
    for path in write_cells(folder, cells=cells, rename=rename):
        print(f"cellgen: wrote {path}")


if __name__ == "__main__":
    main()
