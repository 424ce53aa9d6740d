"""Ramp bench: the whole macro converting a 128-sample ramp, from the deck benches/ramp.sp with signoff's
header and cells, then its codes."""

import os
import re
import sys
from pathlib import Path

from quafold import deck, ramp_codes

DECK = deck.ROOT / "benches" / "ramp.sp"
ENCODER = deck.ROOT / "benches" / "encoder_cosim.inc"


def body(folder):
    """The deck after its title line, without its own include of the top, and with the encoder's hook
    copied beside the run so that d_cosim finds the vvp file."""
    lines = DECK.read_text().splitlines()
    if not lines or not any(line.strip().lower() == ".endc" for line in lines):
        raise SystemExit(f"{DECK}: no deck with a .control block")
    kept = [line for line in lines[1:] if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    hook = folder / "encoder_cosim.inc"
    hook.write_text(ENCODER.read_text().replace("$ROOT", str(deck.ROOT)))
    return lines[0], "\n".join(kept), hook


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    title, text, hook = body(folder)
    assembled = deck.assemble(title, text).replace(str(ENCODER), str(hook))
    if str(hook) not in assembled:
        raise SystemExit("ramp: the top level no longer includes the encoder's hook")
    log = deck.run_until_solved("run", assembled)
    power = re.findall(r"^analog_power_mw\s*=\s*(\S+)", log, re.M)
    if len(power) != 1:
        raise SystemExit("ramp: the run's log holds no analog_power_mw measure")
    print(f"analog_power_mw = {float(power[0]):.2f}")
    ramp_codes.main()


if __name__ == "__main__":
    sys.exit(main())
