#!/usr/bin/env python3
"""Block bench sweep"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

# Decks that need a parameter from the sweep. The DLL's balance sweep runs at code 90, near the lock code of the three corners.
PARAMS = {"dll_characterise.sp": ["balance_code=90"]}


def run(deck, corner):
    """Run one block deck and keep its printed figures."""
    folder = ROOT / "build/runs/blocks" / f"{deck.stem}_{corner}"
    params = [argument for value in PARAMS.get(deck.name, []) for argument in ("--param", value)]
    done = subprocess.run([sys.executable, str(ROOT / "benches/spicerun.py"), str(deck), "--corner", corner, "--dir", str(folder), *params],
                          capture_output=True, text=True)
    return deck.name, done.returncode, done.stdout + done.stderr


def main():
    parser = argparse.ArgumentParser(description="Run every block deck at one corner")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    decks = sorted((ROOT / "benches/blocks").glob("*.sp"))
    failed = 0

    # run decks two at a time
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for name, status, text in pool.map(lambda deck: run(deck, arguments.corner), decks):
            print(f"== {name} at {arguments.corner}: {'ok' if status == 0 else 'FAILED'}", flush=True)
            print(text.strip())
            failed += status != 0
    print(f"blocks: {len(decks) - failed} ran, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
