"""Run decks for the command benches: a bench body with the corner's header and cells."""

import os
import re
import subprocess

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
FAILURE = re.compile(r"^\s*error|error:|timestep too small|simulation\(s\) aborted|"
                     r"simulation interrupted|no simulations run", re.IGNORECASE | re.MULTILINE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")


class DeckError(Exception):
    pass


def simulation_failed(returncode, output):
    return returncode != 0 or FAILURE.search(output) is not None


def subckt_names(text):
    return {match[1].lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def flatten(path, drop=frozenset(), seen=()):
    """The file's lines with every .include inlined (paths from the including file's folder),
    leaving out the subcircuits named in drop."""
    path = os.path.abspath(path)
    if path in seen:
        raise DeckError(f"{path} includes itself")
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise DeckError(f"can't read {path}: {error}") from None
    out, skipping = [], False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match[1].lower() in drop:
            skipping = True
        if skipping:
            if ENDS.match(line):
                skipping = False
            continue
        match = INCLUDE.match(line)
        if match:
            child = os.path.join(os.path.dirname(path), match[1].strip("'\""))
            out += flatten(child, drop, seen + (path,))
        else:
            out.append(line)
    if skipping:
        raise DeckError(f"{path}: a subcircuit has no .ends")
    return out


def compose(body, header, netlist, stdcells=False, replace=None):
    """A run deck: the body's title line, the corner's header and cells, the kit's standard
    cells if asked, then the rest of the body flattened without its own copies of the cells.
    replace maps strings of the body to their values in this run."""
    with open(netlist) as stream:
        cells = stream.read()
    drop = subckt_names(cells)
    lines = flatten(body, drop)
    if not lines or lines[0].lstrip().startswith("."):
        raise DeckError(f"{body} has no title line")
    head = [lines[0], f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}"]
    if stdcells:
        head.append(f".include {STDCELLS}")
    text = "\n".join(head + lines[1:]) + "\n"
    for key, value in (replace or {}).items():
        if key not in text:
            raise DeckError(f"{body}: '{key}' is not in the deck")
        text = text.replace(key, value)
    return text


def logged(arguments, cwd, log, timeout_s, env=None):
    """Runs a command with its output into log; returns its exit status and the log's text.
    A time-out fails."""
    with open(log, "w") as stream:
        try:
            status = subprocess.run(arguments, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                    env=env, timeout=timeout_s).returncode
        except subprocess.TimeoutExpired:
            raise DeckError(f"{arguments[-1]}: no result within {timeout_s} s") from None
    with open(log, errors="replace") as stream:
        return status, stream.read()


def run(deck_text, folder, name, timeout_s):
    """Runs ngspice in batch on the deck in folder; returns the log's text. A non-zero exit,
    a time-out or an ngspice error line fails."""
    os.makedirs(folder, exist_ok=True)

    # the kit's device models are OSDI modules that its .spiceinit loads
    with open(SPICEINIT) as source, open(os.path.join(folder, ".spiceinit"), "w") as target:
        target.write(source.read())
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    folder = os.path.abspath(folder)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as stream:
        stream.write(deck_text)
    status, text = logged(["ngspice", "-b", deck], folder, log, timeout_s, environment)
    if simulation_failed(status, text):
        found = FAILURE.search(text)
        raise DeckError(f"{deck}: ngspice exit {status}{', ' + found.group(0) if found else ''} (log {log})")
    return text
