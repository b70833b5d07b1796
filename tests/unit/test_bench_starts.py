"""DFE and deserialiser bench known answers"""
import sys

from known import case, finish, raises
import deser
import dfe

DECK = ".options maxwarns=1000\n"


def warning(t, v):
    return (f"Instance: q.xdiv.xqf.qnpn13g2 Model: xdiv.xqf:npn13g2_nx_vbic Time: {t:g} "
            f"|Vce|={v:g} has exceeded Vce_max=1.6\n")


def main():
    # three warnings before the clock, two after, one split by a pause message
    log = (warning(0.4e-9, 1.7) + warning(0.9e-9, 1.8) + warning(2e-9, 1.65) + warning(3e-9, 1.62)
           + "Instance: q.xbias.xqref.qnpn13g2 Model: xbias.xqref:npn13g2_nx_vbic Time: 9.55e-10 "
           "|Vce|=78: condition met: stop  when time > 6e-09\ndoAnalyses: pause requested\n\n"
           "tran simulation interrupted\n1.60666 has exceeded Vce_max=1.6\n")
    powerup, signal = deser.soa_split(log, DECK, 1.5e-9)
    case("warnings split at the clock's start", (len(powerup), len(signal)) == (3, 2),
         f"{len(powerup)} at power-up, {len(signal)} with the clock")
    case("a split warning line is read whole", any(abs(w[3] - 1.60666) < 1e-9 for w in powerup))
    case("power-up peak is the larger Vce", max(w[3] for w in powerup) == 1.8)
    case("an unreadable warning raises",
         raises(lambda: deser.soa_split("Instance: q.x has exceeded Vce_max=1.6\n", DECK, 1e-9), RuntimeError))
    case("a deck at the default cap raises", raises(lambda: deser.soa_split(log, "", 1e-9), RuntimeError))
    op = "Instance: q.x1 Model: x1:npn |Vce|=1.7 has exceeded Vce_max=1.6\n"
    case("an operating point's warning raises", raises(lambda: deser.soa_split(op, DECK, 1e-9), RuntimeError))

    # a repeated PWL becomes a B source written out past the end, its last value held
    net = ("Vck_s ck_s 0 PWL(\n+ 0 0 1e-10 0 1.01e-10 1 2e-10 1 2.01e-10 0 3e-10 0 ) r=1e-10\n"
           "Rck ck_s 0 1k\n")
    text = dfe.smooth_sources(net, 1e-9)
    body = text.split("V=pwl(time,")[1].split("+ )")[0].replace("\n+", " ")
    points = [tuple(float(x) for x in item.split(",")) for item in body.split(", ")]
    times = [p[0] for p in points]
    case("PWL made a B source", text.startswith("Bck_s ck_s 0 V=pwl(time,") and "Rck ck_s 0 1k" in text)
    case("times rise", all(b > a for a, b in zip(times, times[1:])))
    rises = [a for (a, u), (_, w) in zip(points, points[1:]) if u == 0 and w == 1]
    case("repeat every 200 ps", len(rises) >= 4 and all(abs(b - a - 2e-10) < 1e-15 for a, b in
                                                        zip(rises, rises[1:])), f"rises {rises[:4]}")
    case("written out past the end", times[-1] > 1e-9 and points[-1][1] == points[-2][1],
         f"last point {points[-1]}")
    case("a garbled PWL raises",
         raises(lambda: dfe.smooth_sources("Vx x 0 PWL(\n+ 0 0 1e-10 ) td=1n\n", 1e-9), dfe.BenchError))
    case("an odd point count raises",
         raises(lambda: dfe.smooth_sources("Vx x 0 PWL(\n+ 0 0 1e-10 )\n", 1e-9), (dfe.BenchError, ValueError)))
    return finish()


if __name__ == "__main__":
    sys.exit(main())
