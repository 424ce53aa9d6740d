* OPERATING-POINT GUESSES
* The string tops and the sinks' gate follow the corner's Vbe, which moves with VCC across the corners.
.param string_top={vdd-1.25-0.23*(3.3-vdd)}
.param sink_gate={1.44-0.117*vdd}
* the trim DACs' switch rail and cascode gates
.param trim_rail=2.3
.param trim_casc=2.05
