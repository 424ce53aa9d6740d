# Input follower compressed the full scale

The first DC sweep at tt put the pair of x = 16 at 15.30 and the end transitions 2.5 LSB outside the range.
The tap difference itself crossed at 15.30, so the fault was ahead of the folders.

Cause: one Nx = 8 follower carried 8.8 mA at 1.2 V of VCE. Its self-heating (about 1750 K/W) lowered Vbe as
the input fell and VCE rose, so the follower's DC gain was 0.985. The string sinks, at 1.5 V of VDS against
the reference diode's 1.05 V, added 1.7 % of string drop. Together they scaled every threshold by 1.044
about mid-scale.

Fix: the follower is two Nx = 8 devices with a 50 ohm collector resistor, which halves each device's power
and its swing in power. The segments were shortened from 0.65 um to 0.611 um to take out the remaining
scale, so the pair of x = 16 now crosses at 15.99 at tt. The scale still moves with temperature, by up to
4 % at 105 C, which the best-fit INL and the trim solver's gain term absorb.
