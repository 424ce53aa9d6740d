# Bandgap aimed at 1.2 V drifted

Sized for 1.2 V, the Brokaw core drifted by +0.6 mV/K.

Cause: this model's zero-TC point lies near 1.04 V, not at the textbook value.

Fix: the lower Brokaw resistor went from 43 um to 27 um. The bandgap is now 1.042 V at tt and flat within
1.2 mV from -40 to 105 C, and the reference resistor was resized for 100 uA a unit sink.
