# Lane abort at ff

At ff (7nm_FF.pm, -40 C, vdd 0.735, rfac 0.85, cfac 0.90) the lane's main deck stopped with "Timestep too small" at a clock edge, and ngspice named a quiet node (iref, once vddc). The main deck now runs with a 4 ps step cap at every corner instead of 5 ps. The ff deck runs to the end and reads 0 errors in 128 bits, as tt, ss and ss_cold do (`runs/lane_step_cap.md`).

## Cause

The stop follows a rejected time step, not a floating node. The singular-matrix warnings before it name internal nodes of single devices (a trim varactor's internal source, a demultiplexer keeper's internal drain) or small nets, and a different set in every run. In a transient step every node carries capacitance, so a factorisation that finds no pivot, under KLU and under the default solver alike, points to a matrix entry that is not a finite number rather than to a node with no path. The kit's BSIM-CMG model (`bsimcmg.va`) has no `$limit`, so ngspice cannot limit the Newton updates of its terminal voltages, and ngspice's OSDI interface evaluates the devices at the solver's last iterate. After a rejected step, ngspice cuts the step and solves again from that iterate. The evidence below fits a step across a fast clock edge whose Newton iterate lands far off, after which no smaller step recovers:

- 100 Newton iterations a time point instead of 10 stop the cut deck at the same instant, so the step does not fail for want of iterations.
- A 4 ps or a 3 ps cap runs the whole ff deck, which stops at 7.22 ns with 5 ps, to the end. A 2 ps cap ran an earlier 2.3 ns cut past its stop.
- Unrelated circuit changes, extra capacitance on iref and the choice of solver each move or hide the stop.

This explanation is inferred from the runs and from ngspice's source. It was not traced inside ngspice.

## The trim lines

The first suspect was the trim DAC's control lines, which 1 Mohm pull-ups hold high. In the cut deck below at ff with every trim at 0, the 60 lines swing by 0.18 to 0.52 V at the clock rate with the slicer nodes, and reach 0.80 V against a 0.735 V supply. Holding them with PMOS pull-ups (each line the NAND of its bit and its side select) removed the stop in the 3 ns cuts but not in the whole deck (stop at 7.04 ns with the trained codes). It also made the sign bit move the trip point at magnitude 0, because a high line on the selected side then has one pull-up and one on the other side has two. A slicer swept through its trip point at ff (input ramp of 40 mV over 20 ns, one slicer per code) gave:

| Line hold | Trip at code 0 (mV) | Trip at -0 (mV) | Trip at +1 (mV) | Trip at -1 (mV) |
|---|---|---|---|---|
| 1 Mohm (the design) | 0.56 | 0.56 | 3.81 | -2.69 |
| PMOS, 1 fin on the bit, 1 fin on the select | -1.19 | 2.31 | 1.81 | -0.69 |
| PMOS, 2 fins on the bit, 1 fin on the select | -0.44 | 1.56 | 2.56 | -1.44 |
| PMOS, 4 fins on the bit, 1 fin on the select | 0.06 | 1.06 | 3.06 | -1.94 |
| 1 Mohm and 4 fF to ground on each line | 0.56 | 0.56 | 3.56 | -2.44 |
| PMOS on the bit, and a stack of the side select and the inverted bit | 0.56 | 0.56 | 3.56 | -2.44 |

The resolution is 0.25 mV. The change was not kept, because the stop does not come from the lines. The lines' swing is a property of the trim DAC that its measured trim curves already contain.

## Runs

The cut decks are the main deck of the ff lane run in a copy of its folder (`build/diag/ff`), with the codes include replaced by the codes of the earlier record (CTLE 3, PI 53, D 18, E 35, every trim 0) and the control block replaced by `tran 1p 3n 0 5p` and `rusage all`. Each was run as `ngspice -b NAME.sp` with the bench's `.spiceinit`. A variant adds the named lines to the deck, drops `.option klu`, or includes an edited copy of the cell netlist. The whole-deck runs are the same run's `main.sp` (trained codes CTLE 3, PI 53, D 17, E 34, trims +8, -6, +12 on both phases, 208 UI) with only the step cap changed. All figures come from the schematic.

| Deck | Change | Result | Singular-matrix warnings | CPU (s) |
|---|---|---|---|---|
| cut, 3 ns | none | stop at 2.09975 ns, trouble with node iref | xeven.bit at the operating point, internal drain of xeven.xdbit's keeper neskp2, xdiv4.m | 69 |
| cut, 3 ns | default solver instead of KLU | stop at 1.59975 ns, trouble with node iref | internal source of xodd.xhi.xtrim's varactor nvb0 | 66 |
| cut, 3 ns | `.option itl4=100` | stop at 2.09975 ns, as without it | as without it | 75 |
| cut, 3 ns | 4 ps cap | ran to the end | xeven.bit at the operating point | 131 |
| cut, 3 ns | varactors replaced by ideal 60 aF a fin (diagnosis only) | ran to the end | none | 104 |
| cut, 3 ns | 10 kohm line pull-ups (diagnosis only) | ran to the end | none | 109 |
| cut, 3 ns | PMOS line pull-ups, 1 fin each | ran to the end | xpi.u10 at the operating point | 105 |
| cut, 3 ns | PMOS line pull-ups, default solver | ran to the end | none | 117 |
| cut, 3 ns | PMOS line pull-ups, 20 um of wire on iref | ran to the end | xpi.u10 at the operating point | 115 |
| cut, 3 ns | PMOS line pull-ups, 100 fF on iref | ran to the end | xpi.u10 at the operating point | 113 |
| whole, 13.06 ns | none (5 ps cap, the lane run) | stop at 7.22475 ns, trouble with node vddc | xeven.xhi.xtrim lines la2, la1, lb0 | |
| whole, 12.56 ns | PMOS line pull-ups, 200 UI, codes CTLE 3, PI 21, D 18, E 35 (lane run) | stop at 7.03725 ns, trouble with node iref | xeven.xlo.xtrim.lb0, internal source of xeven.xhi.xtrim's varactor nva2 | |
| whole, 13.06 ns | 4 ps cap | ran to the end: 5,872 time points, 24,024 iterations | xpi.th3b at the operating point | 464 |
| whole, 13.06 ns | 3 ps cap | ran to the end: 6,703 time points, 26,427 iterations | xpi.th3b at the operating point | 505 |

The CPU times were taken with `/usr/bin/time` while other simulations shared the machine, so compare time points and iterations. The cost of the 4 ps cap was measured side by side at tt (`runs/lane_step_cap.md`).

## Earlier attempts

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
