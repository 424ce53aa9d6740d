"""Ramp bench: the whole macro converting a 128-sample ramp, from the deck benches/ramp.sp with signoff's
header and cells, then its codes."""

import os
import re
from pathlib import Path

from quafold import deck, ramp_codes

DECK = deck.ROOT / "benches" / "ramp.sp"
ENCODER = deck.ROOT / "benches" / "encoder_cosim.inc"

# The deck's own settings come first. Where the run loses its step near the start, as the trapezoidal rule
# at 10 ps did at tt with a 2 ps print step, it runs again under the settings that every corner has passed
# since the first converter, at about twice the steps.
FAST = ".options method=trap reltol=1e-3 klu rshunt=3e8\n.tran 0.1p 142n 0 10p"
SETTINGS = [("the trapezoidal rule at 10 ps and reltol 1e-3", FAST),
            ("Gear at 5 ps and reltol 1e-4", ".options method=gear reltol=1e-4 klu rshunt=3e8\n.tran 2p 142n 0 5p")]
LOST_STEP = re.compile(r"imestep too small|" + deck.NO_OPERATING_POINT.pattern)


def body(folder):
    """The deck after its title line, without its own includes, and with the encoder's hook
    copied beside the run with the project's root written in, so that d_cosim finds the vvp file."""
    lines = DECK.read_text().splitlines()
    if not lines or not any(line.strip().lower() == ".endc" for line in lines):
        raise SystemExit(f"{DECK}: no deck with a .control block")
    # the top and the operating-point guesses come in through deck.assemble
    kept = [line for line in lines[1:] if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    hook = folder / "encoder_cosim.inc"
    hook.write_text(ENCODER.read_text().replace("$ROOT", str(deck.ROOT)))
    return lines[0], "\n".join(kept), hook


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    title, text, hook = body(folder)
    if FAST not in text:
        raise SystemExit(f"ramp: {DECK.name} no longer holds the settings {FAST!r}")
    assembled = deck.assemble(title, text).replace(str(ENCODER), str(hook))
    if str(hook) not in assembled:
        raise SystemExit("ramp: the top level no longer includes the encoder's hook")
    log = deck.run("run", assembled, tries=[(label, assembled.replace(FAST, settings)) for label, settings in SETTINGS],
                   retry=LOST_STEP)
    power = re.findall(r"^analog_power_mw\s*=\s*(\S+)", log, re.M)
    if len(power) != 1:
        raise SystemExit("ramp: the run's log holds no analog_power_mw measure")
    print(f"analog_power_mw = {float(power[0]):.2f}")
    ramp_codes.main()


if __name__ == "__main__":
    main()
    deck.report(cpu=False)
