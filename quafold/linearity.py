"""Linearity bench: DC threshold sweep of the ring outputs at the comparators' inputs, 63 transitions, DNL and INL."""

from quafold import deck, frontend
from quafold.transitions import fine_transitions, linearity


def main():
    x, comparators = frontend.sweep("linearity", frontend.FINE, low=-2.0, high=66.0, step=0.5)
    try:
        levels = fine_transitions(x, comparators)
        figures = linearity(levels)
    except ValueError as error:
        raise SystemExit(f"linearity: {error}") from None
    print("transitions = " + " ".join(f"{level:.3f}" for level in levels))
    print("dnl_untrimmed_lsb = %.4f" % figures["dnl"])
    print("inl_untrimmed_lsb = %.4f" % figures["inl"])
    print("inl_endpoint_untrimmed_lsb = %.4f" % figures["inl_endpoint"])
    # The trimmed rows are judged on the drawn core alone, after make trim; neither exists yet.
    source = "extracted" if deck.drawn("fold_core") else "schematic"
    print(f"fold_core is the {source} netlist; no trim is built, so dnl_lsb and inl_lsb are not measured")


if __name__ == "__main__":
    main()
    deck.report()
