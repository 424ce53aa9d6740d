"""Stress bench: every npn13G2's peak collector-emitter voltage in a short converting transient, and every
sg13_lv terminal's settled level at both input extremes and in both clock phases."""

import re

from quafold import deck, netlist
from quafold.frontend import GATE, LSB, OUTPUTS, TOPS, TRIM_PINS, trim_nodesets, trim_sources

# the input starts at mid-scale, where the operating point converges at every corner, settles at x = -1,
# crosses the range in 1 ns (about the slew of a full-scale sine at 490 MHz) and settles at x = 65;
# each static level is read at the end of a clock phase in each hold
SETTLED = {"low_clock_high": 3.45e-9, "low_clock_low": 3.95e-9, "high_clock_high": 7.45e-9, "high_clock_low": 7.95e-9}

STIMULUS = f"""
.param cm={{vdd-0.4}}
VCC vcc 0 {{vdd}}
{trim_sources()}VINP inp_src 0 PWL(0 {{cm}} 1n {{cm-33*{LSB / 2}}} 4n {{cm-33*{LSB / 2}}} 5n {{cm+33*{LSB / 2}}})
VINN inn_src 0 PWL(0 {{cm}} 1n {{cm+33*{LSB / 2}}} 4n {{cm+33*{LSB / 2}}} 5n {{cm-33*{LSB / 2}}})
RINP inp_src inp 50
RINN inn_src inn 50
VCLKP clkp_src 0 PULSE({{cm-0.2}} {{cm+0.2}} 0.485n 30p 30p 470p 1n)
VCLKN clkn_src 0 PULSE({{cm+0.2}} {{cm-0.2}} 0.485n 30p 30p 470p 1n)
RCLKP clkp_src clkp 50
RCLKN clkn_src clkn 50
XDUT vcc vddl 0 inp inn clkp clkn {OUTPUTS}
+ {' '.join(TRIM_PINS)} quafold_analog
.nodeset v(xdut.xfront.xring.tp0)={TOPS} v(xdut.xfront.xring.tn0)={TOPS} v(xdut.xfront.nb)={GATE}
.nodeset {trim_nodesets("xdut.xfront.xring")}
.options method=gear reltol=1e-4
.tran 2p 8.2n 0 5p
"""


def devices():
    text = deck.environment_file("SIGNOFF_NETLIST").read_text() + "\n" + deck.top_level()
    nets = ["vcc", "vddl", "0", "inp", "inn", "clkp", "clkn"] + OUTPUTS.split() + TRIM_PINS
    return netlist.flatten(text, "quafold_analog", "xdut", nets)


def main():
    found = devices()
    npn = [(path, nodes) for path, model, nodes in found if model == "npn13g2"]
    lv = sorted({node for _, model, nodes in found if model.startswith("sg13_lv") for node in nodes.values() if node != "0"})
    if not npn or not lv:
        raise SystemExit(f"stress: found {len(npn)} npn13G2 and {len(lv)} sg13_lv terminals under the top; expected both")
    lines = [deck.CONTROL, "run"]
    for n, (path, nodes) in enumerate(npn):
        lines += [f"let vce{n} = v({nodes['c']}) - v({nodes['e']})", f"meas tran peak_vce{n} max vce{n} from=1.5n", f"meas tran low_vce{n} min vce{n} from=1.5n"]
    for n, node in enumerate(lv):
        lines += [f"meas tran lv{n}_{state} find v({node}) at={time}" for state, time in SETTLED.items()]
    lines.append(".endc")
    log = deck.run("stress", deck.assemble("quafold stress: peak VCE and lv terminal levels", STIMULUS + "\n".join(lines)))
    values = {name: float(value) for name, value in re.findall(r"(?m)^(peak_vce\d+|low_vce\d+|lv\d+_\w+)\s*=\s*(\S+)", log)}
    expected = 2 * len(npn) + len(lv) * len(SETTLED)
    if len(values) != expected:
        raise SystemExit(f"stress: {len(values)} of {expected} measures came back; see stress.log")
    peaks = [(values[f"peak_vce{n}"], path) for n, (path, _) in enumerate(npn)]
    levels = [(max(values[f"lv{n}_{state}"] for state in SETTLED), node) for n, node in enumerate(lv)]
    lows = [(values[f"low_vce{n}"], path) for n, (path, _) in enumerate(npn)]
    vce, where = max(peaks)
    lowest, low_where = min(lows)
    level, node = max(levels)
    print(f"npn_devices = {len(npn)}")
    print(f"lv_terminals = {len(lv)}")
    print(f"worst VCE at {where}")
    print(f"lowest VCE at {low_where}")
    print(f"worst lv terminal at {node}")
    print("max_vce_v = %.4f" % vce)
    print("min_vce_v = %.4f" % lowest)
    print("max_lv_terminal_v = %.4f" % level)


if __name__ == "__main__":
    main()
    deck.report()
