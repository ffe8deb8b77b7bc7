# ============================================================================
# deck.py: compose and run plain decks as sign-off does
# ============================================================================
"""Plain decks on the sign-off header and netlist, run in ngspice batch mode."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class DeckError(RuntimeError):
    """A deck that can't be composed, or a simulation that did not finish."""


# ----------------------------------------------------------------------------
# Netlist lines
# ----------------------------------------------------------------------------
SUPPLY_PARAMETERS = {"vdd", "vddd"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|doanalyses: |"
                           r"timestep too small|no such vector|\bnot found\b", re.IGNORECASE)


def logical_lines(text):
    """Lines with their '+' continuations, as (first line, continuations)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1][1].append(raw)
        else:
            lines.append((raw, []))
    return lines


def subckts_defined(text):
    return {match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def subckts_instantiated(text):
    """Subcircuit names of the x lines, the last word that is no parameter."""
    names = set()
    for first, continuations in logical_lines(text):
        if not first.lstrip().lower().startswith("x"):
            continue
        words = " ".join([first] + [line[1:] for line in continuations]).split()
        plain = [word for word in words[1:] if "=" not in word]
        if plain:
            names.add(plain[-1].lower())
    return names


def include_target(line, folder):
    match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
    if not match:
        return None
    path = match.group(1).strip("'\"")
    path = path.replace("$ROOT", str(ROOT))
    return (Path(folder) / path).resolve()


def drops_line(line):
    """True for the lines that sign-off replaces: models, supplies, temperature."""
    word = line.strip().lower()
    if word.startswith(".lib") and not word.startswith(".library"):
        return True
    if word.startswith(".temp"):
        return True
    if re.match(r"^\.options?\b.*\btemp\s*=", word):
        if re.sub(r"\btemp\s*=\s*\S+", "", word).split()[1:]:
            raise DeckError(f"temperature shares an option line with other options: {line.strip()}")
        return True
    if word.startswith(".param"):
        names = re.findall(r"([a-z_][a-z0-9_]*)\s*=", word)
        supplies = [name for name in names if name in SUPPLY_PARAMETERS]
        if supplies and len(supplies) != len(names):
            raise DeckError(f"a supply parameter shares a .param line: {line.strip()}")
        return bool(supplies)
    return False


# ----------------------------------------------------------------------------
# Composition
# ----------------------------------------------------------------------------
def expand(path, netlist_cells, seen=(), title=False):
    """Lines of path with its includes inlined and sign-off's lines dropped.

    An include whose subckts the sign-off netlist defines is dropped. With
    title set, the first line of path is a title and is left out.
    """
    path = Path(path).resolve()
    if path in seen:
        raise DeckError(f"{path} includes itself")
    if not path.is_file():
        raise DeckError(f"{path}: no such deck or include")
    body = []
    lines = logical_lines(path.read_text())
    for first, continuations in lines[1:] if title else lines:
        if drops_line(first):
            continue
        target = include_target(first, path.parent)
        if target is None:
            body.append(first)
            body.extend(continuations)
            continue
        if not target.is_file():
            raise DeckError(f"{path}: include {target} does not exist")
        text = target.read_text()
        defined = subckts_defined(text)
        if defined and defined <= netlist_cells:
            continue
        if defined & netlist_cells:
            raise DeckError(f"{target} defines {', '.join(sorted(defined & netlist_cells))}, "
                            f"which the sign-off netlist also defines")
        body.append(f"* from {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}")
        body.extend(expand(target, netlist_cells, seen + (path,)))
    return body


def drop_unused_cells(lines, netlist_cells):
    """Remove inlined subckts that nothing instantiates (a leaf's own sub-blocks)."""
    blocks, current, outside = {}, None, []
    for line in lines:
        match = re.match(r"^\s*\.subckt\s+(\S+)", line, re.I)
        if match:
            current = match.group(1).lower()
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if re.match(r"^\s*\.ends\b", line, re.I):
                current = None
        else:
            outside.append(line)
    needed = subckts_instantiated("\n".join(outside))
    kept = set()
    while True:
        grow = {name for name in needed if name in blocks} - kept
        if not grow:
            break
        kept |= grow
        for name in grow:
            needed |= subckts_instantiated("\n".join(blocks[name]))
    result, current = [], None
    for line in lines:
        match = re.match(r"^\s*\.subckt\s+(\S+)", line, re.I)
        if match:
            current = match.group(1).lower()
        if current is None or current in kept:
            result.append(line)
        if current is not None and re.match(r"^\s*\.ends\b", line, re.I):
            current = None
    return result


def link_cosim(lines, folder):
    """Point d_cosim at a link in the run folder, as sign-off does for $ROOT."""
    result = []
    for line in lines:
        for target in re.findall(r"\$ROOT/(\S+?)[\"\]]", line):
            source = ROOT / target
            if not source.is_file():
                raise DeckError(f"d_cosim library {source} does not exist; run make all")
            name = "cosim_" + Path(target).name
            link = Path(folder) / name
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(source)
            line = line.replace(f"$ROOT/{target}", f"./{name}")
        result.append(line)
    return result


def compose(deck, header, netlist, folder):
    """Text of deck on the sign-off header and netlist, for a run in folder.

    The deck's own .lib, leaf-cell includes, supply parameters and temperature
    go, since the header and netlist supply them. Other includes, parents
    such as cells/comparator.spice among them, are inlined.
    """
    deck = Path(deck)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (deck, header, netlist):
        if not path.is_file():
            raise DeckError(f"{path}: no such file")
    netlist_cells = subckts_defined(netlist.read_text())
    lines = logical_lines(deck.read_text())
    if not lines:
        raise DeckError(f"{deck}: empty deck")
    title = lines[0][0]
    if title.lstrip().startswith("."):
        raise DeckError(f"{deck}: the first line must be a title")

    body = expand(deck, netlist_cells, title=True)
    body = drop_unused_cells(body, netlist_cells)
    body = link_cosim(body, folder)
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"


# ----------------------------------------------------------------------------
# Batch runs
# ----------------------------------------------------------------------------
def figures_of(log_text):
    """The 'name = number' lines of an ngspice log."""
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck, folder, header=None, netlist=None, name=None, expect=()):
    """Compose deck, run it with ngspice -b in folder, and return its figures.

    Raises DeckError when ngspice fails, reports an error, or leaves out a
    figure named in expect.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set, or given")
    name = name or Path(deck).stem
    composed = folder / f"{name}.sp"
    composed.write_text(compose(deck, header, netlist, folder))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", composed.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise DeckError(f"{composed}: ngspice exited with {status}, see {log}")
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise DeckError(f"{composed}: {errors[0]} (see {log})")
    figures = figures_of(text)
    absent = [figure for figure in expect if figure not in figures]
    if absent:
        raise DeckError(f"{composed}: no figure {', '.join(absent)} in {log}")
    return figures
