"""Run a plain block deck at one corner outside signoff.

    python3 benches/run_block.py benches/DECK.sp CORNER [FOLDER]

The deck is written as signoff's decks are: a title line, the cells instantiated by name,
no model or cell includes. This adds the corner's kit sections and every cell in cells/
(and lane/ hierarchy files when the deck names them with .include), runs ngspice in FOLDER
(default build/blocks/DECK/CORNER) and prints the log's 'name = value' lines.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402


def main():
    deck = Path(sys.argv[1])
    corner = sys.argv[2] if len(sys.argv) > 2 else "typical"
    folder = Path(sys.argv[3]) if len(sys.argv) > 3 else \
        spicelib.ROOT / "build/blocks" / deck.stem / corner
    text = deck.read_text()
    title, _, body = text.partition("\n")
    full = title + "\n" + spicelib.header(corner) + spicelib.cell_includes() + body
    log = spicelib.run(full, folder, deck.stem)
    for k, v in spicelib.measures(log).items():
        print(f"{k} = {v:g}")


if __name__ == "__main__":
    main()
