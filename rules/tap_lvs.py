import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
MATCH = "Comparison mode: PASS (netlists match)."


def outcome(text):
    """True on the deck's match line, False on any other outcome; an unreadable log raises ValueError."""
    found = re.findall(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$", text, re.M)
    if not found:
        raise ValueError("the LVS log holds no Outcome line")
    return found[-1] == MATCH, found[-1]


def run(layout, netlist, folder, top="taprow", pdk_root=None):
    deck = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / DECK
    if not deck.is_file():
        raise FileNotFoundError(f"the kit's LVS runner {deck} is missing")
    for path in (layout, netlist):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} is missing; run make views")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "run.log"
    command = [sys.executable, str(deck), f"--layout={Path(layout).resolve()}", f"--netlist={Path(netlist).resolve()}",
               f"--run_dir={folder.resolve()}", f"--topcell={top}"]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        return False, f"the deck stopped with exit code {result.returncode}; see {log}"
    return outcome(result.stdout + result.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the kit's KLayout LVS deck on the tap cell between two bitcell halves of a row")
    parser.add_argument("--layout", default="build/gds/taprow.gds")
    parser.add_argument("--netlist", default="rules/taprow.cdl")
    parser.add_argument("--run-dir", default="build/rules/tap_lvs")
    args = parser.parse_args(argv)
    try:
        matched, text = run(args.layout, args.netlist, args.run_dir)
    except (OSError, ValueError) as error:
        print(f"tap_lvs: FAIL {error}")
        return 1
    print(f"tap_lvs: {'PASS' if matched else 'FAIL'} {text}")
    return 0 if matched else 1


if __name__ == "__main__":
    sys.exit(main())
