"""Plain block deck runner"""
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
    full = title + "\n" + spicelib.header(corner) + spicelib.cell_includes() + body.replace("$ROOT", str(spicelib.ROOT))
    log = spicelib.run(full, folder, deck.stem)
    for k, v in spicelib.measures(log).items():
        print(f"{k} = {v:g}")


if __name__ == "__main__":
    main()
