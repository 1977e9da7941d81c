#!/usr/bin/env python3
"""The kit's standard cells as their layouts extract: Magic's extraction of each cell's own
layout, capacitance only, so every device carries its junction areas and every node its wiring
capacitance, which the kit's plain cell netlists leave out.

Writes, in the output folder (all generated, none committed):
- kit_cells.spice: each cell as xc_<cell>, its ports in the kit netlist's order;
- a copy of each netlist given, with every kit cell it instantiates renamed to its extracted
  twin and the netlist's own subcircuits renamed NAME_xc.

The cells' layouts are copied out of the kit first, since Magic writes its .ext files beside the
layout it reads."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT = "sky130_fd_sc_hd"
CELL = re.compile(rf"\b({KIT}__\w+)\b")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.I)
PREFIX = "xc_"
NAMED = re.compile(rf"(?:\b|(?<=\b{PREFIX}))({KIT}__\w+)\b")


def cells_used(texts):
    """Every kit cell named in the netlists, plain or as its twin, in sorted order."""
    return sorted({name for text in texts for name in NAMED.findall(text)})


def kit_ports(kit_spice, cells):
    """Port names of each cell from the kit's plain netlist; a cell missing there raises."""
    ports = {}
    for line in kit_spice.splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1) in cells:
            ports[match.group(1)] = match.group(2).split()
    missing = sorted(set(cells) - set(ports))
    if missing:
        raise ValueError(f"not in the kit's netlist: {', '.join(missing)}")
    return ports


def twin(extracted, cell, ports):
    """The extracted subcircuit of one cell renamed xc_<cell>, its ports in the kit's order. The
    extraction must hold exactly one subcircuit of that cell, with the kit's ports and at least
    one device carrying junction areas."""
    lines = [line for line in extracted.splitlines() if line.strip() and not line.startswith("*")]
    heads = [index for index, line in enumerate(lines) if SUBCKT.match(line)]
    if len(heads) != 1:
        raise ValueError(f"{cell}: {len(heads)} subcircuits in its extraction")
    name, found = SUBCKT.match(lines[heads[0]]).groups()
    if name != cell:
        raise ValueError(f"{cell}: the extraction holds {name}")
    if sorted(found.split()) != sorted(ports):
        raise ValueError(f"{cell}: extracted ports {found.split()} against the kit's {ports}")
    if lines[-1].strip().lower() != ".ends":
        raise ValueError(f"{cell}: the extraction does not end its subcircuit")
    body = lines[heads[0] + 1:-1]
    devices = [line for line in body if line.startswith("X")]
    if not devices or not all(re.search(r"\bad=\S+", line) and re.search(r"\bps=\S+", line)
                              for line in devices):
        raise ValueError(f"{cell}: a device without junction areas, or none at all")
    return "\n".join([f".subckt {PREFIX}{cell} {' '.join(ports)}"] + body + [".ends", ""])


def renamed(text, cells):
    """A netlist with every kit cell it instantiates renamed to its twin and its own
    subcircuits renamed NAME_xc, in their definitions and their instances."""
    own = [SUBCKT.match(line).group(1) for line in text.splitlines() if SUBCKT.match(line)]
    out = CELL.sub(lambda match: PREFIX + match.group(1) if match.group(1) in cells else match.group(0), text)
    for name in own:
        out = re.sub(rf"(?<![\w.]){re.escape(name)}(?![\w.])", name + "_xc", out)
    return out


def extract(cells, mag_dir, out):
    """Magic's extraction of each cell into out/extracted/<cell>.spice."""
    work = out / "extracted"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for cell in cells:
        shutil.copy2(mag_dir / f"{cell}.mag", work / f"{cell}.mag")
    script = ["crashbackups stop", "drc off"]
    for cell in cells:
        script += [f"load {cell}", "select top cell", "expand", "extract do local", "ext2spice lvs",
                   "ext2spice hierarchy off", "ext2spice subcircuit top on", "ext2spice cthresh 0",
                   "extract no resistance", "extract do aliases", "extract all",
                   f"ext2spice -o {cell}.spice"]
    script += ["quit -noprompt", ""]
    (work / "extract.tcl").write_text("\n".join(script))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(work / "extract.log", "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                              cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    if done.returncode != 0:
        raise RuntimeError(f"magic exited with {done.returncode}; see {work / 'extract.log'}")
    return {cell: (work / f"{cell}.spice").read_text() for cell in cells}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", type=Path, nargs="+", help="netlists to copy with extracted kit cells")
    parser.add_argument("--scan", type=Path, action="append", default=[],
                        help="a further file whose kit cells are wanted, not copied (a bench deck)")
    parser.add_argument("--kit-spice", type=Path, required=True)
    parser.add_argument("--mag", type=Path, required=True, help="the kit's folder of cell layouts")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    try:
        texts = {path: path.read_text() for path in args.netlists}
        cells = cells_used(list(texts.values()) + [path.read_text() for path in args.scan])
        if not cells:
            raise ValueError("no kit cell in the netlists")
        ports = kit_ports(args.kit_spice.read_text(), cells)
        args.out.mkdir(parents=True, exist_ok=True)
        extracted = extract(cells, args.mag, args.out)
        header = [f"* {KIT} cells extracted by Magic from the kit's layouts, capacitance only;",
                  f"* generated by flow/kit_cells.py, {len(cells)} cells", ""]
        (args.out / "kit_cells.spice").write_text(
            "\n".join(header) + "\n".join(twin(extracted[cell], cell, ports[cell]) for cell in cells))
        for path, text in texts.items():
            (args.out / f"{path.stem}_xc{path.suffix}").write_text(
                f"* {path.name} with extracted kit cells; generated by flow/kit_cells.py\n" + renamed(text, cells))
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"kit_cells: {error}", file=sys.stderr)
        return 1
    print(f"kit_cells: {len(cells)} cells extracted into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
