import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# ngspice also prints recoverable convergence warnings and the errors of measures that a deck checks
# itself, so only these stop a run; a missing figure stops it too.
SIMULATOR_ERRORS = ("fatal error", "simulation(s) aborted", "timestep too small", "could not find")


class DeckError(RuntimeError):
    pass


def subcircuit_names(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def expand(path, dropped, seen):
    """Lines of a deck file with its project includes inlined and the dropped subcircuits left out."""
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    skipping = False
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping:
            skipping = keyword != ".ends"
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in dropped:
            skipping = True
            continue
        if keyword == ".include" and len(words) > 1:
            target = (path.parent / words[1].strip("'\"")).resolve()
            lines.extend(expand(target, dropped, seen))
            continue
        lines.append(line)
    return lines


def compose(deck, header, netlist):
    """A deck that takes its models and listed cells from the sign-off header and netlist.

    The listed cells are dropped from the deck's own includes, so that a drawn cell's extracted netlist
    replaces its schematic, as in the sign-off's own decks.
    """
    deck = Path(deck)
    title, *_ = deck.read_text().splitlines()
    body = expand(deck, subcircuit_names(netlist), set())[1:]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run(name, deck, folder, header, netlist, required=(), edit=None):
    """Run one deck in the folder and return the figures it printed; fail on any simulator error.

    edit, where given, takes the composed deck's text and returns the text to run.
    """
    folder = Path(folder)
    source = folder / f"{name}.sp"
    text = compose(deck, header, netlist)
    source.write_text(edit(text) if edit else text)
    result = subprocess.run(["ngspice", "-b", source.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in log.lower().splitlines():
        if any(marker in line for marker in SIMULATOR_ERRORS):
            raise DeckError(f"{name}: {line.strip()}")
    values = figures(log)
    missing = [figure for figure in required if figure not in values]
    if missing:
        raise DeckError(f"{name}: no {', '.join(missing)} in {name}.log")
    return values
