# Bias start-up injector stayed on when cold

At slow_cold the start-up injector kept pushing about 1.5 uA into the amplifier node after the core had
started, which moved the reference current.

Cause: the injector's sensing copy and its pull-down both carried about 15 uA, so the sense never won.

Fix: four copies in the sensing device and a w = 0.5 um, l = 40 um pull-down of 2 to 4 uA. The injector now
switches off completely once the core conducts, and a run with it disabled stays dead, which shows it is
what starts the block.
