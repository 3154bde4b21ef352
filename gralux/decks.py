"""Decks that a command bench runs itself, on the netlists and corner that signoff hands it."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the same session settings as the row benches
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERROR_WORDS = ("error", "fatal", "simulation interrupted", "mismatched xspice")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DeckError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set")
    return value


def expand(text):
    """Project files included by a deck are inlined, with $ROOT made the project's root in them too."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            included = ROOT / words[1][len("$ROOT/"):]
            if not included.is_file():
                raise DeckError(f"no file {included}")
            lines += expand(included.read_text())
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


class Session:
    """One corner's run folder, header and netlist, as signoff sets them for a command bench."""

    def __init__(self):
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.vdd = environment("SIGNOFF_VDD")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def write(self, source):
        lines = expand(Path(source).read_text())
        body = [lines[0], f".include {self.header}", f".include {self.netlist}"] + lines[1:]
        path = self.folder / Path(source).name
        path.write_text("\n".join(body) + "\n")
        return path

    def simulate(self, source):
        """Runs one deck and returns its log, or raises on any ngspice error."""
        deck = self.write(source)
        log = self.folder / f"{deck.stem}.log"
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=self.folder,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace") if log.is_file() else ""
        if result.returncode != 0:
            raise DeckError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
        for line in text.splitlines():
            if any(word in line.lower() for word in ERROR_WORDS):
                raise DeckError(f"{deck.name}: {line.strip()}")
        return text


def figures(text, names):
    """The `name = number` lines of a log, each of `names` exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise DeckError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DeckError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DeckError(f"not printed: {', '.join(missing)}")
    return found
