# Comparator inputs set the bandwidth

The schematic's bandwidth from the input pins to the ring was 1.84 GHz at slow_cold, against 2.0 GHz in the
specification and the 2.3 GHz that the drawn core needs before its wiring. The lowest outputs are those in
the middle of the ring between two folder outputs (ring output m with m mod 4 = 2).

Cause: the 32 comparator preamp inputs load the folder outputs and the ring. AC probes at ring output 2's
crossing at slow_cold (x = 18.3) gave:

| Node | -3 dB from the pins |
|---|---|
| follower outputs | 31.7 GHz |
| string taps | 5.2 GHz |
| preamp outputs | 4.8 GHz |
| folder outputs | 2.24 GHz |
| ring output 2 | 1.84 GHz |

One comparator showed 58 fF at each input at 0.1 GHz, most of it the Nx = 4 pair's Cbc times the preamp's
gain of about 4.9. Each folder output drives about four such inputs, its collectors and 20 fF of wiring,
about 0.25 pF, through the 240 ohm load in parallel with the ring, about 160 ohm. With the comparator inputs
driven from ideal buffers, in a test deck only, ring output 2 reached 3.97 GHz. The string taps' 5.2 GHz
comes mostly from the drain capacitance of the string's 78-unit sink seen through the string.

Other changes tried on ring output 2 at slow_cold:

| Change | -3 dB |
|---|---|
| folder-output wiring removed | 1.90 GHz |
| comparator preamp Nx = 3 | 2.15 GHz |
| comparator preamp Nx = 2 | 2.58 GHz |
| folder loads, ring and emitter resistors / 1.5 with tails x 1.5 (33 mW more) | 2.28 GHz, and 10 % less ring gain |
| a VCC-based cascode on the Nx = 4 preamp | 2.44 GHz, but the coarse comparators' inputs fall to 0.21 V of VCE at slow_cold |

Fix: the comparator preamp pair is Nx = 2. Its input capacitance halves (29 fF at 0.1 GHz), its gain goes
from 4.87 to 4.74, and power, currents and every other block stay as they were. Ring outputs 0, 1, 2, 3, 6,
10 and 14 then reach at least 2.57 GHz at slow_cold, 2.97 at tt, 2.57 at slow_hot and 3.48 at fast_hot
(output 6 not run there). The smaller emitter heats more: after a long full-scale hold the preamp keeps
2.4 mV at its output against 1.3 mV, 0.6 mV at the input. The kit draws the same 10 % emitter-area sigma
for every npn13G2 whatever its Nx, so the simulated offsets do not change. On silicon a pair of half the
area would show about 1.4 times the offset, which adds to the open offset budget of the design review's
first finding on the first converter.

In the clean-clone run of 1a5d628 the bandwidth bench's 16 outputs reached at least 2.571 GHz at slow_cold,
2.572 at slow_hot, 2.974 at tt and 3.482 at fast_hot, and the comparator still resolved 1 mV in 273.9 ps at
slow_cold, with setup and hold of 493 and 439 ps and 298.5 mW at tt as before.

Status: closed for the schematic. The drawn core's wiring is still to come.
