# Averaged core held back from the converter

The averaged fine-folder array (19 stages from x = -4 to 68 on 18-segment strings, four preamp units and two
folding units a side, averaging resistors between adjacent preamps, end stages with a quarter of the
degeneration), its drawn and extracted layout, the trim DACs on a PTAT output of the bias block and the
linearity bench that trims each die as the tester would were built in commits 181e6c5 and dbe70ad, and
then taken out of the converter again. Their notes, benches and layout script are in those commits.

What that work showed, from `signoff sim` runs of single benches on this machine:

- On the extracted core, 13 trimmed dies (8 at tt, 5 at slow_hot) gave DNL of 0.09 to 0.16 LSB and INL of
  0.18 to 0.38 LSB. A perfect folder trim left 0.04 to 0.16 LSB rms per transition. The runs at slow_cold and
  fast_hot ran past their time limit on a loaded machine and gave no figure.
- KLayout's DRC found nothing and LVS matched the schematic, but the folder outputs run along the whole
  515 um row and carry about 140 fF of wiring each. The core's bandwidth fell from 2.90 GHz on its schematic
  to 1.44 GHz extracted, at tt.
- The full scale shrinks by 5 % at slow_hot, because the rppd model gives a resistor's heads a temperature
  coefficient of -950 ppm/K against +170 ppm/K for its body, and a 0.611 um string segment is 30 % head.

Why it was held back:

- With the trim DACs attached, the converter's operating point failed in the bias core's Nx = 1 device at
  tt (ring and bandwidth decks) and at slow_cold (DC sweeps, nominal die). The same deck without the DACs
  converged in 3 s.
- The ramp's transient stopped with 'timestep too small' 20 to 70 ps after the start at tt, slow_hot and
  fast_hot, in a different npn13G2 each time, with or without the DACs and with the core schematic or
  extracted. One HBT's thermal node fell from 3.2 K to zero within 50 ps. The slow_cold ramp gave every code
  in order. The same 1.5 ns transient of the landed converter ran through.

A first bisection of the ramp's stop at tt, on 1.5 ns transients of the same deck:

| Bias block | Trim DACs | Core | Transient |
|---|---|---|---|
| with the PTAT branch | attached | extracted | stops at 60 ps |
| with the PTAT branch | attached | schematic | stops at 70 ps |
| with the PTAT branch | none | schematic | stops at 70 ps |
| without the PTAT branch | none | extracted | stops at 60 ps |
| without the PTAT branch | none | schematic, with or without averaging | runs |

So the PTAT branch of the bias block and the extracted core each stop it on their own. Neither the F2
dummy's fully-off preamp unit nor the folder outputs' common-mode resistor is the cause: the transient
still stopped with each of them taken out.

Status: open. The next step is to find what the PTAT branch (a copy of the core mirror into a diode of four
units) does to the bias core in the first picoseconds, and which of the extraction's 3,300 capacitors
makes the transient stiff.
