"""Path sensitisation test cases"""
import sys
import tempfile
from pathlib import Path

from ifvtlut import liberty, paths, settings, sta, synth

HERE = Path(__file__).resolve().parent
WIDE_CORNER = "tt_025C_1v00"
WIDTH = 16


def mapped(corner, design, folder):
    """The design mapped at a corner by the project's own Yosys stage; (netlist file, library)."""
    row = synth.map_corner(corner, output=folder, design=design)
    print(f"{corner}: mapped {design.name}: {row['counts']}", flush=True)
    return Path(folder) / f"{corner}.v", liberty.read(synth.library_file(corner))


def worst_paths(corner, netlist_file, library, folder):
    """OpenSTA's worst path to each output and edge at the gate's operating point."""
    netlist = synth.read_netlist(netlist_file)
    cells = {instance.cell for instance in netlist.instances}
    slew, load = paths.operating_point(library, cells)
    text = sta.run(Path(folder) / "sta" / corner, synth.library_file(corner), netlist_file,
                   netlist.module, slew, load)
    found = sta.parse(text, {(port, edge) for port in netlist.outputs for edge in sta.EDGES})
    print(f"{corner}: {len(found)} OpenSTA paths at slew {slew} ns, load {load} pF", flush=True)
    return [f"{corner} {port} {edge}: " + ", ".join(f"{point.pin} {point.edge}"
                                                    for point in path.points)
            for (port, edge), path in sorted(found.items())]


def state_lines(corner, library, cells):
    """The library's worst side states of the cells, as paths.parse_state reads them."""
    lines = []
    for (cell, pin, output, edge), found in sorted(paths.worst_states(library).items()):
        for levels, input_edge in found if cell in cells else ():
            words = [f"{name}={level}" for name, level in levels.items()]
            state = f"{' '.join(words)}, input {input_edge}" if words else f"input {input_edge}"
            lines.append(f"state {corner} {cell} {pin} {output} {edge}: {state}")
    return lines


def netlist_text(netlist_file, title):
    return f"// {title}\n" + Path(netlist_file).read_text()


def main():
    corners = [corner for corner in settings.CI_CORNERS if not synth.not_mapped(corner)]
    print(f"mapping the adder at {', '.join(corners)}", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        # Map the four-bit adder at every CI corner that maps it
        texts, lines, library_lines, functions = {}, [], [], {}
        for corner in corners:
            netlist_file, library = mapped(corner, synth.ADDER, Path(folder) / "adder")
            texts[corner] = netlist_file.read_text()
            lines += worst_paths(corner, netlist_file, library, folder)
            netlist = synth.read_netlist(netlist_file)
            functions.update(paths.library_functions(library, netlist))
            library_lines += state_lines(corner, library, functions)
        if len(set(texts.values())) != 1:
            sys.exit(f"the mapped adders differ between {', '.join(corners)}; keep one per corner")
        (HERE / "adder.v").write_text(netlist_text(
            netlist_file, f"synth/adder.v mapped by ifvtlut.synth at {', '.join(corners)}, "
                          f"the same netlist at each"))
        (HERE / "adder_paths.txt").write_text(
            "# OpenSTA's worst path to each output and edge of adder.v, per corner\n"
            + "\n".join(lines) + "\n")
        library_lines = [f"function {cell} {' '.join(inputs)}: {function}"
                         for cell, (inputs, function) in sorted(functions.items())] + library_lines
        (HERE / "library.txt").write_text(
            "# Liberty functions and worst side states of the adder's cells, per corner\n"
            + "\n".join(library_lines) + "\n")

        # Map the sixteen-bit adder at one corner
        design_file, top, _ = synth.DESIGNS["adder16"]
        row = synth.map_corner(WIDE_CORNER, output=Path(folder) / "wide", design=design_file, top=top)
        print(f"{WIDE_CORNER}: mapped {design_file.name}: {row['counts']}", flush=True)
        netlist_file = Path(folder) / "wide" / f"{WIDE_CORNER}.v"
        library = liberty.read(synth.library_file(WIDE_CORNER))
        netlist = synth.read_netlist(netlist_file)
        if len(netlist.inputs) != 2 * WIDTH + 1:
            sys.exit(f"the sixteen-bit adder has {len(netlist.inputs)} inputs")
        (HERE / f"adder{WIDTH}.v").write_text(netlist_text(
            netlist_file, f"synth/adder16.v mapped by ifvtlut.synth at {WIDE_CORNER}"))
        (HERE / f"adder{WIDTH}_paths.txt").write_text(
            f"# OpenSTA's worst path to each output and edge of adder{WIDTH}.v\n"
            + "\n".join(worst_paths(WIDE_CORNER, netlist_file, library, folder)) + "\n")
    print(f"wrote the cases in {HERE.relative_to(synth.ROOT)}", flush=True)


if __name__ == "__main__":
    main()
