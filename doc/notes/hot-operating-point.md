# Front end's operating point failed at 105 C

With the comparators attached, a plain `op` of the whole front end failed at slow_hot and fast_hot. Dynamic
gmin stepping, true gmin stepping and source stepping all gave up, the node values went NaN, and ngspice's
first complaint named the bias core's Nx = 1 device. Without the trim DACs the deck had converged at
slow_hot, so the DACs and the bias block came under suspicion.

Cause: the npn13G2 model itself, not the DACs or the bias. We found:

- One npn13G2 biased normally (Nx = 1, 160 uA, slow corner) needs gmin stepping from 70 C upwards. The first
  factorization is singular at the device's internal collector node. At 60 C and below, Newton converges
  directly. Setting selft = 0 or the instance's `off` flag does not change this.
- In the whole front end every step of the ladder starts from that state. The matrix goes NaN within the
  first iterations (KLU reports a numerical rank of 25 to 3,000 out of about 14,000). The NaN message most
  likely names the bias core's xq1 only because it is the first VBIC device to read the NaN.
- Whether a later gmin step recovers is a matter of chance. Without the DACs the deck converged at slow_hot
  (true gmin stepping, 42 s) but failed at fast_hot, just like the deck with the DACs. Sparse 1.3 in place of
  KLU failed the same way, and so did the deck with 1 Mohm keepers on each DAC's cell drains and cascode
  sources, with self-heating off, or with every HBT set off.
- Source stepping cannot help as the deck stands. The input sources BINP and BINN are behavioural and do not
  scale, so at 0 % of supplies the followers' bases still sit at 2.35 and 2.85 V. With the inputs scaled by
  V(vcc) it still failed, because the matrix is already singular at 0 % when hot.

Fix: none in the circuits. No change to the bias block or the trim DAC removes the model's singular start,
so both blocks stay as they were. A transient start (`optran`) was tried and dropped: in 300 ns it left the
bias core unsettled, with no error. Every deck of the converter now runs again with other shunts from every
node when its operating point is not found (`deck.run_until_solved`): 33 nS a node first when hot and 3.3 nS
first otherwise, then two others between 3.3 and 33 nS, three tries in all. At fast_hot the whole ramp deck
found its point with 20 nS after failing with 33, 10 and 3.3 nS. The operating point is the same, only Newton's path to
it differs, and each bench prints the shunt that served. At 33 nS the shunts take up to 0.1 uA from a node,
which shows in the ring check as 0.18 mV against 0.00001 mV at the colder corners.

Even the all-zero state cannot be solved at 105 C: a transient from zero with the supplies ramped over
2 us stopped at its first time point, in the bias core's Nx = 1 device. On the DC sweep deck of one
mismatch die at fast_hot no shunt from 10 to 100 Mohm found the point, with or without the strings' own
reference branch in the bias block.

Status: open, and the shunt retries are in the held-back averaged core only. Whether a deck finds its point at 105 C depends on the die and the netlist, and the runs that
do not are listed as open items.
