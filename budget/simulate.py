"""Plain ngspice runs of the project's decks, outside sign-off."""
import math
import os
import subprocess
import tomllib
from pathlib import Path


def run_ngspice(folder, name, text):
    """Run a deck in folder on one thread and return its log; any error fails."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=1200)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if "rror" in line or "aborted" in line or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"the {name} run failed (exit {done.returncode}): {'; '.join(bad[:3]) or 'no message'}")
    return log


def printed(log, names):
    """Figures printed as "name = number"; a missing, unreadable or infinite one fails."""
    values = {}
    for line in log.splitlines():
        key, equals, rest = line.partition("=")
        if equals and key.strip() in names:
            try:
                value = float(rest.split()[0])
            except (IndexError, ValueError) as error:
                raise ValueError(f"unreadable figure: {line.strip()}") from error
            if not math.isfinite(value):
                raise ValueError(f"figure is not finite: {line.strip()}")
            values[key.strip()] = value
    missing = sorted(set(names) - set(values))
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return values


def bench_deck(bench, corner, config, root):
    """A sign-off deck made runnable by plain ngspice at one corner: the kit's .lib, the library's
    cells, the configuration's options, and the corner's supply and temperature."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    name, process, vdd, temp = corner
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    title, _, body = Path(bench).read_text().partition("\n")
    library = settings["library"]
    lines = [title,
             f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
             f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
    lines += [f".include {Path(root) / library['schematic'].format(cell=cell)}" for cell in library["cells"]]
    options = settings.get("spice", {}).get("options")
    if options:
        lines.append(f".options {options}")
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}", body]
    return "\n".join(lines)


def gain_only(deck_text):
    """The sqgain deck with sqgain_gain_only set in its .control block, so that it skips the band-edge
    tones that only the flatness rows read. The deck must hold exactly one .control line."""
    lines = deck_text.split("\n")
    found = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(found) != 1:
        raise ValueError(f"the deck holds {len(found)} .control lines, expected one")
    lines.insert(found[0] + 1, "set sqgain_gain_only")
    return "\n".join(lines)
