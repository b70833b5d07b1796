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

    return finish()


if __name__ == "__main__":
    sys.exit(main())
