"""The kit's own KLayout LVS deck (run_lvs.py) on one cell, with its verdict read from the deck's log."""

import argparse
import subprocess
import sys
from pathlib import Path

from lodestep import variants
from lodestep.kit import kit
from lodestep.netlist import ROOT, schematic

MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
TIMEOUT = 600  # seconds; a run past this is a failure


class LvsError(RuntimeError):
    pass


def command(layout, netlist, cell, folder, options=()):
    return [sys.executable, str(kit().lvs_deck), f"--layout={layout}", f"--netlist={netlist}",
            f"--run_dir={folder}", f"--topcell={cell}", *options]


def run(layout, netlist, cell, folder, options=()):
    """Compares LAYOUT with NETLIST in FOLDER; returns the extracted netlist, raises LvsError unless they match.
    OPTIONS are run_lvs.py's own switches (--no_simplify)."""
    layout, netlist, folder = Path(layout), Path(netlist), Path(folder)
    for path in (layout, netlist):
        if not path.is_file():
            raise LvsError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    # The deck appends to its log, so a mismatch of an earlier run in FOLDER would stand in this run's verdict
    log = folder / f"{layout.name.split('.')[0]}.log"
    log.unlink(missing_ok=True)
    try:
        done = subprocess.run(command(layout, netlist, cell, folder, options), capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LvsError(f"run_lvs.py ran past {TIMEOUT} s on {cell}") from None
    (folder / "run_lvs.out").write_text(done.stdout + done.stderr)

    # run_lvs.py exits 0 on a mismatch too, so the deck's own log decides
    if done.returncode != 0 or not log.is_file():
        raise LvsError(f"run_lvs.py failed on {cell} (exit {done.returncode}); see {folder / 'run_lvs.out'}")
    text = log.read_text(errors="replace")
    if MATCH not in text or MISMATCH in text:
        raise LvsError(f"{cell}: the kit's LVS deck finds that {layout} and {netlist} differ; see {log}")
    return folder / f"{layout.name.split('.')[0]}_extracted.cir"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lodestep.kit_lvs")
    parser.add_argument("cell")
    parser.add_argument("--folder", help="run folder (default build/kit_lvs/CELL)")
    options = parser.parse_args(arguments)
    folder = Path(options.folder or ROOT / "build" / "kit_lvs" / options.cell).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{options.cell}.cdl"
    cells = variants.table()
    if options.cell == "att4db_bit":
        from lodestep import bit

        netlist.write_text(bit.schematic(cdl=True))
    else:
        netlist.write_text(variants.schematic(options.cell, cdl=True) if options.cell in cells
                           else schematic(options.cell, cdl=True))
    try:
        extracted = run(ROOT / "build" / "gds" / f"{options.cell}.gds", netlist, options.cell, folder)
    except LvsError as error:
        sys.exit(f"lodestep.kit_lvs: {error}")
    print(f"{options.cell}: netlists match; extracted {extracted}")


if __name__ == "__main__":
    main()
