import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ("spice/osc_core.sp", "spice/maaratone.sp")
KIT = "ihp-sg13g2"

LOG_ERRORS = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|timestep too small|simulation\(s\) aborted|interrupted due to error|"
    r"unable to open|no such command|undefined parameter|too (few|many) parameters|"
    r"is not a valid .* line, ignored",
    re.IGNORECASE | re.MULTILINE,
)


class BenchError(Exception):
    """A missing input or a simulation that gives no figure."""


# SIGNOFF INPUTS

def signoff_inputs():
    """Header file, cell netlist and run folder that signoff passes to a command bench."""
    paths = {}
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(variable)
        if not value:
            raise BenchError(f"{variable} is not set")
        paths[variable] = Path(value).resolve()
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[variable].is_file():
            raise BenchError(f"{variable}: no file {paths[variable]}")
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise BenchError(f"no kit .spiceinit at {path}")
    return path


# DECK

def deck_text(title, header, netlist, body, parents=PARENTS):
    """Title line, corner header, cells, parent netlists, then the bench body."""
    if not title.strip() or "\n" in title.strip():
        raise BenchError("a deck needs a one-line title")
    if not body.strip():
        raise BenchError(f"deck {title.strip()!r} has no body")
    includes = [f".include {netlist}", *(f".include {ROOT / parent}" for parent in parents)]
    return "\n".join([title.strip(), header.rstrip(), *includes, body.strip(), ""])


def deck_file_text(path, header, netlist, parents=PARENTS):
    """A bench deck from benches/, its first line taken as the title."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no deck {path}")
    title, _, body = path.read_text().partition("\n")
    return deck_text(title, header, netlist, body, parents)


# SIMULATION

def log_error(text):
    found = LOG_ERRORS.search(text)
    return found.group(0).strip() if found else None


def used_fallback(text):
    """True where an operating point converged only through ngspice's transient op."""
    return "Transient op finished" in text


def simulate(folder, deck, outputs=(), ngspice="ngspice", name="deck"):
    """Run one deck in its own folder and return its log. Any error or a missing output fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_spiceinit(), folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    # The run folder is also the init folder, so only the kit's .spiceinit is read.
    environment = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(folder))
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"cannot start {ngspice} ({error})") from None
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log_path}")
    error = log_error(text)
    if error:
        raise BenchError(f"ngspice reported {error!r}, see {log_path}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"ngspice wrote no {output}, see {log_path}")
    return text
