"""SOA warning count known answers"""
import sys
import tempfile
from pathlib import Path

from known import ROOT, case, finish, raises
import idac_step_post
import spicelib


def simulate(name, folder, edit=None):
    """Runs a case deck at typical as run.sp / run.log in folder."""
    text = (ROOT / "tests/cases" / f"{name}.sp").read_text()
    if edit:
        text = edit(text)
    title, _, body = text.partition("\n")
    print(f"running {name}", flush=True)
    log = spicelib.run(title + "\n" + spicelib.header("typical") + body, folder, "run")
    return spicelib.measures(log)


def main():
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)

        # held at 2 V: one warning at the operating point and one at every time point
        fig = simulate("soa_warn", tmp / "warn")
        found = idac_step_post.count(tmp / "warn")
        want = int(fig["points"]) + 1
        case("npn at 2 V warns at every point", len(found) == want, f"{len(found)} against {want}")
        case("the operating point's warning has no time", sum(1 for f in found if f[1] is None) == 1)
        case("warned Vce read", all(f[2] == "Vce" and 1.6 < f[3] <= 2.0 for f in found),
             f"{min(f[3] for f in found):.3f} to {max(f[3] for f in found):.3f} V" if found else "")

        fig = simulate("soa_quiet", tmp / "quiet")
        case("npn at 1.2 V counts 0", idac_step_post.count(tmp / "quiet") == [])

        # a count that reaches the deck's own cap is not a count
        simulate("soa_warn", tmp / "capped", lambda t: t.replace("maxwarns=100000", "maxwarns=5"))
        case("warnings at the cap raise", raises(lambda: idac_step_post.count(tmp / "capped"), RuntimeError))

        simulate("soa_quiet", tmp / "nocap", lambda t: t.replace(".options maxwarns=100000\n", ""))
        case("a deck with the default cap raises",
             raises(lambda: idac_step_post.count(tmp / "nocap"), RuntimeError))

        (tmp / "quiet" / "run.log").write_text("Instance: q.xq1 has exceeded Vce_max=1.6\n")
        case("an unreadable warning line raises",
             raises(lambda: idac_step_post.count(tmp / "quiet"), RuntimeError))

        (tmp / "quiet" / "run.log").unlink()
        case("a missing log raises", raises(lambda: idac_step_post.count(tmp / "quiet"), OSError))
    return finish()


if __name__ == "__main__":
    sys.exit(main())
