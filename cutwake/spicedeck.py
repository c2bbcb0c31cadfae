# ---------------------------------------------------------------------------
# spicedeck.py    Self-contained decks on the sign-off netlist
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
_KIT_CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)\s*$")


class DeckError(Exception):
    pass


def subckt_names(text):
    return {match.group(1).lower() for line in text.splitlines()
            if (match := _SUBCKT.match(line))}


def _drop_subckts(lines, names):
    kept, skipping = [], False
    for line in lines:
        match = _SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and _ENDS.match(line):
            skipping = False
    return kept


def _inline(path, provided, seen):
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise DeckError(f"included file {path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = _INCLUDE.match(line)
        if match:
            lines += _inline(path.parent / match.group(1).strip("\"'"), provided, seen)
        else:
            lines.append(line)
    return _drop_subckts(lines, provided)


def _kit_subckts(lines, defined):
    wanted = set()
    for line in lines:
        if line[:1].lower() == "x":
            match = _KIT_CELL.search(line.split("$")[0].rstrip())
            if match and match.group(1).lower() not in defined:
                wanted.add(match.group(1).lower())
    if not wanted:
        return []
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not library.is_file():
        raise DeckError(f"kit cell netlist {library} is missing")
    found, taking, cells = set(), False, []
    for line in library.read_text().splitlines():
        match = _SUBCKT.match(line)
        if match and match.group(1).lower() in wanted:
            taking = True
            found.add(match.group(1).lower())
        if taking:
            cells.append(line)
            if _ENDS.match(line):
                taking = False
    missing = wanted - found
    if missing:
        raise DeckError(f"kit cells not found: {', '.join(sorted(missing))}")
    return cells


def assemble(deck, header, netlist, root=ROOT):
    """Deck text with the corner's header, the sign-off netlist and every
    other subcircuit inlined, so that ngspice needs no project path."""
    deck = Path(deck)
    netlist_text = Path(netlist).read_text()
    provided = subckt_names(netlist_text)
    body = _inline(deck, provided, set())
    if not body:
        raise DeckError(f"deck {deck} is empty")
    title, rest = body[0], body[1:]
    defined = provided | subckt_names("\n".join(rest))
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += _kit_subckts(rest, defined)
    lines += rest
    return "\n".join(lines).replace("$ROOT", str(root)) + "\n"


def set_params(text, params):
    """Sets the values of parameters that the deck's own .param lines
    define; a parameter that the deck does not define is an error."""
    for name, value in params.items():
        pattern = re.compile(rf"^(\s*\.param\b.*?\b{re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|\S+)",
                             re.IGNORECASE | re.MULTILINE)
        text, count = pattern.subn(lambda match: match.group(1) + str(value), text, count=1)
        if count == 0:
            raise DeckError(f"the deck has no .param {name}")
    return text


_SIM_ARGS = re.compile(r'sim_args=\["([^"]+)"\]')


def local_cosim(text, folder):
    """Copies every co-simulation image that text names into folder and
    names it there. ngspice lowercases the netlist, sim_args included, so
    a path with capitals (a clone in a mktemp folder) loses its module."""
    def copy(match):
        source = Path(match.group(1))
        if not source.is_file():
            raise DeckError(f"the co-simulation image {source} is missing")
        target = f"cosim_{source.stem.lower()}.vvp"
        shutil.copyfile(source, Path(folder) / target)
        return f'sim_args=["./{target}"]'
    return _SIM_ARGS.sub(copy, text)


def run(deck, header, netlist, folder, name, params=None):
    """Writes the assembled deck into folder/name.sp with its parameters
    set, runs ngspice in batch mode, and returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text = local_cosim(set_params(assemble(deck, header, netlist), params or {}), folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE) \
            or "mismatched XSPICE/co-simulator" in log:
        raise DeckError(f"ngspice failed on {path} (see {name}.log)")
    return log
