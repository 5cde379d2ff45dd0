"""Decks written by the command benches: kit cells, the stretcher, and ngspice runs side by side."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class DeckError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeckError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def prepare(folder, cells):
    """The run folder's .spiceinit and a copy of the kit cells that the decks use."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise DeckError("PDK_ROOT is not set")
    text = (Path(pdk) / KIT_CELLS).read_text()
    blocks = []
    for cell in cells:
        match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)
        if not match:
            raise DeckError(f"{cell} is not in the kit's cell SPICE")
        blocks.append(match[0])
    path = folder / "kit_cells.spice"
    path.write_text("\n\n".join(blocks) + "\n")
    return path


def without_includes(path):
    return "".join(line for line in Path(path).open() if not line.lower().startswith(".include"))


def deck_head(title, env, folder, circuit="gavrel_stretcher.spice"):
    """Title, corner, cells and the joining subcircuit (one channel by default), for a deck written into folder."""
    return (f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            f".include {Path(folder) / 'kit_cells.spice'}\n"
            f"{without_includes(ROOT / 'circuits' / circuit)}\n")


def start(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = (folder / f"{name}.log").open("w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, name, process):
    code = process.wait()
    log = (folder / f"{name}.log").read_text()
    if code != 0 or re.search(r"(?im)^\s*(error|.*\bfailed\b|.*aborted)", log):
        raise DeckError(f"{name}.sp failed (exit {code}); see {folder / (name + '.log')}")
    return log


def run_decks(folder, decks, jobs):
    """Runs the decks {name: text} at most jobs at a time, and fails if any of them failed."""
    def run(name, text):
        return finish(folder, name, start(folder, name, text))

    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(run, name, text) for name, text in decks.items()]
    for future in futures:
        future.result()
