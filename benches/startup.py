#!/usr/bin/env python3
"""Start-up bench: enable edge, supply ramp and re-enable, simulated side by side."""
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_wrdata, settle_and_overshoot, signal  # noqa: E402

PARENTS = ("spice/osc_core.sp", "spice/maaratone.sp")

# case, deck, time from which settling is counted (s)
CASES = (
    ("enable", "benches/startup_enable.sp", 2e-6),
    ("ramp", "benches/startup_ramp.sp", 95e-6),
    ("reenable", "benches/startup_reenable.sp", 250e-6),
)


class StartupError(Exception):
    pass


def deck_text(deck, header, netlist):
    """The bench deck with the corner's header, the leaf cells and the parents after its title."""
    title, _, body = deck.partition("\n")
    if not title.strip() or not body.strip():
        raise StartupError("a deck needs a title line and a body")
    parents = "".join(f".include {ROOT / parent}\n" for parent in PARENTS)
    return f"{title}\n{header.rstrip()}\n.include {netlist}\n{parents}{body}"


def run_case(case, deck, folder, header, netlist, ngspice):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text((ROOT / deck).read_text(), header, netlist))
    if not os.environ.get("PDK_ROOT"):
        raise StartupError("PDK_ROOT is not set")
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise StartupError(f"no kit .spiceinit at {init}")
    shutil.copy(init, folder / ".spiceinit")
    (folder / "startup.txt").unlink(missing_ok=True)
    with open(folder / "sim.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    if result.returncode != 0:
        raise StartupError(f"{case}: ngspice exited with {result.returncode}, see {folder / 'sim.log'}")
    return folder / "startup.txt"


def figures(path, t_enable):
    data = read_wrdata(path)
    return settle_and_overshoot(data["time"], signal(data, "v(outp)-v(outn)"), t_enable)


def main(argv=None):
    ngspice = (argv or sys.argv[1:] or ["ngspice"])[0]
    try:
        paths = {}
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(variable):
                raise StartupError(f"{variable} is not set")
            paths[variable] = Path(os.environ[variable])
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not paths[variable].is_file():
                raise StartupError(f"{variable}: no file {paths[variable]}")
        header = paths["SIGNOFF_HEADER"].read_text()
        netlist = paths["SIGNOFF_NETLIST"].resolve()
        with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
            jobs = [pool.submit(run_case, case, deck, paths["SIGNOFF_DIR"] / case, header, netlist, ngspice)
                    for case, deck, _ in CASES]
            waveforms = [job.result() for job in jobs]
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    # A case that does not settle is reported and fails the bench after the others are printed.
    status = 0
    for (case, _, t_enable), waveform in zip(CASES, waveforms):
        try:
            settle, overshoot = figures(waveform, t_enable)
        except MeasureError as error:
            print(f"startup {case}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"startup {case}: {settle:.1f} cycles, {overshoot:.1f}%", file=sys.stderr)
        print(f"settle_cycles = {settle:.6g}")
        print(f"overshoot_pct = {overshoot:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
