import os
import re
import subprocess
from pathlib import Path

TIMEOUT = 600

# the levels that a schematic netlist leaves out and the deck loads from ip/
LEVELS = {"pohsib": "ip/pohsib.sp"}

# ngspice only warns of a node set or initial condition on a node that the netlist lacks,
# and the run then starts from wherever it lands, so such a warning fails the run too
FAILURE = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file|"
    r"can't open|cannot open|^\s*too (few|many) parameters for subcircuit|\b(nodeset|ic) on non-existent node",
    re.I,
)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
INCLUDE = re.compile(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", re.I)


class DeckError(Exception):
    pass


# environment of a command bench

def environment(names):
    """{name: value} of the signoff variables that a command bench needs."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeckError(f"needs {', '.join(missing)} in its environment")
    return {name: os.environ[name] for name in names}


def run_folder(environ):
    folder = Path(environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# bench text

def defined(netlist, name):
    return len(re.findall(rf"(?im)^\s*\.subckt\s+{re.escape(name)}(\s|$)", netlist))


def inline(path, root, depth=0):
    """A file's text with its .include lines written out, except the ip/ files that the deck loads itself."""
    if depth > 4:
        raise DeckError(f"includes nest too deep at {path}")
    try:
        text = path.read_text()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in text.split("\n"):
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        target = (path.parent / found[1]).resolve()
        if target.parent == (root / "ip").resolve():
            continue
        lines.append(f"* {line.strip()}")
        lines.append(inline(target, root, depth + 1))
    return "\n".join(lines)


def set_params(text, values):
    for name, value in values.items():
        pattern = rf"(?im)^(\.param\b.*?\s){name}(\s*=\s*)\S+"
        if len(re.findall(pattern, text)) != 1:
            raise DeckError(f"the deck must set the parameter {name} on exactly one .param line")
        text = re.sub(pattern, lambda found: f"{found[1]}{name}{found[2]}{value}", text)
    return text


def split_template(template, path, root):
    """(title, body, tran arguments) of a bench deck with one .tran card, its fixture written out."""
    lines = template.split("\n")
    title, rest = lines[0], "\n".join(lines[1:])
    if not title.strip() or title.lstrip().startswith((".", "*")):
        raise DeckError(f"{path} must begin with its title line")

    if re.search(r"(?im)^\s*\.control\b", rest):
        raise DeckError(f"{path} must hold no .control section, because the bench writes its own")
    tran = re.findall(r"(?im)^\s*\.tran\s+(.*?)\s*$", rest)
    if len(tran) != 1:
        raise DeckError(f"{path} must hold exactly one .tran card")
    rest = re.sub(r"(?im)^\s*\.(tran\b.*|end)\s*$", "", rest)

    body = []
    for line in rest.split("\n"):
        found = INCLUDE.match(line)
        if found:
            body.append(f"* {line.strip()}")
            body.append(inline((path.parent / found[1]).resolve(), root))
        else:
            body.append(line)
    return title, "\n".join(body), tran[0]


def template(path, root):
    """(title, body) of a bench deck that holds no analysis, its includes written out."""
    lines = inline(path, root).split("\n")
    title, body = lines[0], "\n".join(lines[1:])
    if not title.strip() or title.lstrip().startswith((".", "*")):
        raise DeckError(f"{path} must begin with its title line")
    if re.search(r"(?im)^\s*\.(control|tran|dc|op|noise|end)\b", body):
        raise DeckError(f"{path} must hold no analysis or .control, because the bench writes its own")
    return title, body


def header_at(text, temp):
    """The header with its one .temp line set to temp."""
    pattern = r"(?im)^\s*\.temp\s+\S+\s*$"
    if len(re.findall(pattern, text)) != 1:
        raise DeckError("the header must hold exactly one .temp line")
    return re.sub(pattern, f".temp {temp:g}", text)


def extracted_names(text, instance="xdut"):
    """Probe names of the schematic, such as xdut.xcore.xloop.x, as the flat extracted macro calls them.

    The levels below the instance are joined with underscores (xdut.xcore_xloop_x), as signoff does
    for a plain deck. Device probes are left alone, because extraction renumbers the devices.
    """
    return re.sub(rf"(?i)(?<![\w.@])({re.escape(instance)}\.)((?:x\w*\.)+)",
                  lambda found: found[1] + found[2].replace(".", "_"), text)


def level_includes(root, netlist):
    """.include lines of the levels that the netlist does not define itself."""
    return "\n".join(f".include {root / level}" for cell, level in LEVELS.items() if not defined(netlist, cell))


def compose(title, header, parts, control):
    """Deck text: title, the header, the parts in order, then the control section."""
    return "\n".join([title, f".include {header}", *parts, ".control", control, ".endc", ".end"]) + "\n"


# ngspice

def run_ngspice(folder, name, text):
    """Write name.sp, run it in batch mode, keep its output in name.log and fail on any error line."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise DeckError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired as error:
        log.write_text(error.stdout.decode(errors="replace") if isinstance(error.stdout, bytes) else error.stdout or "")
        raise DeckError(f"{name}: ngspice ran past {TIMEOUT} s; see {log}") from None
    log.write_text(done.stdout)
    failures = [line.strip() for line in done.stdout.split("\n") if FAILURE.search(line)]
    if failures or done.returncode:
        why = "; ".join(failures[:2]) or f"exit code {done.returncode}"
        raise DeckError(f"{name}: ngspice failed: {why}; see {log}")
    return done.stdout


def read_printed(path, name):
    """The value of one vector that `print ... > file` wrote."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
    if len(found) != 1:
        raise DeckError(f"{path}: expected one line '{name} = number', found {len(found)}")
    return float(found[0])
