# CML delay table showed 5.7 ps against 0.4 ps

The first `make ft` table gave a CML stage 5.7 ps to rise and 0.4 ps to fall at 3 mA.

Cause: the operating point left the conducting device about 20 K hotter than its partner, with a thermal
time constant of about 5 ns, so the two edges started from different temperatures.

Fix: the table's stage starts from a balanced input. Rise and fall now agree within 0.05 ps at tt.
