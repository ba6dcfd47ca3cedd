# Lane abort at ff

The ff main deck of the lane bench stops with "Timestep too small ... trouble with node iref". It was reproduced with a 3 ns cut of the deck. The header, netlist order and stimulus came from an earlier ff lane run, with the codes CTLE 3, PI 53, D 18, E 35 and every trim at 0. Each variant swaps a group of circuit files back to commit b6e61cb (which has the same circuits as 7e64c37 apart from lane.sp). The variants were run as plain `ngspice -b main.sp` with the ff header (7nm_FF.pm, -40 C, vdd 0.735, rfac 0.85, cfac 0.90).

| Variant | Stop (ns) | Result | Singular-matrix warnings |
|---|---|---|---|
| Current circuits, codes of the earlier run (PI 18, E 38) | 3.0 | ran to the end | none |
| Current circuits | 3.0 | abort at 2.09975 | xeven.bit at the operating point, then xeven.xdbit keeper (neskp2) and xdiv4.m |
| Previous thr_dac.sp (port list without outp outn ictle) | 3.0 | ran to the end | xeven.xderr.e_s at the operating point |
| Previous xor_dec.sp, demux.sp, phase.sp | 2.6 | abort at 2.09975 | xodd.xlo.xtrim.la0, xeven.xhi.xtrim.lb2 |
| Previous pi.sp | 2.6 | ran to the end | xodd.xdhi keeper (nfmkp2) |
| Current circuits, 20 um wire load on iref | 2.6 | abort at 1.59975 | xeven.xlo.xtrim.lb0 and lb1 |
| Current circuits, 100 fF decoupling on iref | 2.6 | abort at 1.59975 | xpi.nus3 |

Up to the abort, iref stays at 0.298783 V within 0.1 uV. The DAC's loop nodes are also quiet: ictle stays within 1 mV of 0.336 V, g within 0.3 mV of 0.377 V, vmid within 3 mV of 0.602 V, and cs and ms stay within 1 mV of 0.5567 V. The node that ngspice names carries no fault, and the DAC loop neither rings nor runs away.

Every abort falls 0.25 ps before a 2 GHz clock edge (1.6 ns or 2.1 ns, which are 500 ps apart). The warnings come just before it, on divider and demux nodes in the clocked domain. Extra capacitance on iref moves the abort to an earlier edge but does not remove it. Reverting either the DAC or the interpolator removes it in the short runs. This points to a numerical hazard in the clocked domain at a 2 GHz edge, which any change to the circuit can reveal or hide. It is not a fault in one block.

The same deck with the current circuits, run to 2.3 ns, confirms that the abort is numerical:

| Change to the current deck | Result |
|---|---|
| 2 ps step cap instead of 5 ps | ran to the end, past 2.1 ns |
| `.option method=gear` | abort at 2.29151 ns, trouble with node iref |
