"""idac_step SOA warning count"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402


def count(folder):
    """SOA warnings in a deck run's log (run.log), against the cap its deck sets."""
    folder = Path(folder)
    log = (folder / "run.log").read_text(errors="replace")
    decks = [f for f in sorted(folder.iterdir()) if f.suffix in (".sp", ".cir", ".spice")
             and "maxwarns" in f.read_text(errors="replace")]
    if not decks:
        raise RuntimeError(f"no deck with a warning cap in {folder}")
    found = spicelib.soa_warnings(log, spicelib.deck_maxwarns(decks[0].read_text()))
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = count(folder)
    for name in sorted({f[0] for f in found}):
        worst = max(v for n, _, _, v in found if n == name)
        print(f"{name}: {sum(1 for f in found if f[0] == name)} warnings, up to {worst:.3f} V",
              file=sys.stderr)
    print(f"soa_idac_warnings = {len(found)}")


if __name__ == "__main__":
    main()
