# clkgen: non-overlap from gate delays

## Failure
The second vp_clkgen made its non-overlap gaps with RC cells (rhigh into cap_cmim). Their edges
came 80 to 180 ns after each CLK edge, where ngspice's step has grown, and the whole circuit died
there with "timestep too small" under any options looser than the configuration's (review V10,
newton-overshoot-stack-nodes.md). It also held 300 MOS, every one evaluated at every Newton
iteration, and its logic nodes held 1 to 3 fF, under ngspice's default charge tolerance.

## Design
The third design (netlist/vp_clkgen.spice) keeps the ports, the logic function and the schedule,
and makes every gap from gate delays. It holds 180 MOS.

- The gaps come from slow-rise stages: a narrow long PMOS charges the next gate, and a 0.3/0.13
  NMOS discharges it at once. One stage delays only the rising edge of its output, two in series
  delay both. The delay is set by the PMOS's W/L against the next gate's area and moves by under
  4 % over tt, ss_cold and ff_hot (threshold and mobility shift together), so the gaps spread
  little: 6.8 to 12.9 ns over the three corners.
- Path A's stages start from Q + HOLD (path A idle), path B's from not Q; HOLD holds Q at 0, so in
  HOLD both paths are idle and RST = CI = 1 for both, since RST of one path is CI of the other.
  One inverter drives both nets (RSTA and CIB, RSTB and CIA).
- Q is a toggle flop. The sampling signs are a Johnson pair of latches clocked by Q: SA takes not
  SB while path A is idle, SB takes SA while A is active. Each sign is read from the latch that
  holds it across the edge where that path's RD falls, so RP and RN never race the sign. The
  sequence of Q and the two signs is the Johnson counter's, reset by HOLD.
- SH waits for P1 (C0 about 19 ns late) and for SM of the other path (two gaps after the path goes
  active); P1 is later than SM's rise where the path goes idle, which keeps SH low there.
- Clocked-inverter (C2MOS) flops and latches, with no D-to-Q window. PD clears an enable latch at
  once, and the latch is set again only while CLK is low; CKS takes READY only while C0 is low.

| gap at tt (final netlist, ns) | set by | value |
|---|---|---|
| RST off to CI on | UA, UB (slow rise, 0.3/4) | 7.6 (A goes active), 10.3 (B goes active) |
| RST off to SM off | SMAB, SMBB (0.3/3.5) | 8.3 |
| RST on to SM on | YA, YB (0.3/6) | 8.4, 8.5 |
| SM off to SH on | P1 (two 0.15/4 in series), SM of the other path | 8.7, 10.9 |
| SH off to RD on | P2 (two 0.15/2 in series) | 8.5 |

## Capacitance
Cox is 12.3 fF/um2 for the PMOS and 13.1 fF/um2 for the NMOS (inversion, .ac of a 1 x 1 um
device at tt, 1 MHz); a PMOS gate standing high holds about 3 fF/um2. Each named node drives at
least 1 um2 of PMOS gate: the smallest (CLKB, ENB, HS, M, P1, RDLB) hold 12.8 fF of gates and
1 fF of wire. The NMOS are 0.3/0.13 for leakage (clkgen-nmos-leakage.md), so the 10 fF comes
from PMOS gates.

Stack nodes (20 PMOS, 16 NMOS): a PMOS pair holds 3.7 fF (P2, 0.15/2) to 25 fF of channel when
both devices are on, and a 0.3/0.13 NMOS pair leaves its middle node about 0.5 fF when both are
off. Each holds a 10 fF cap_cmim (2.6 x 2.6 um) to VSS. A long NMOS would give more, but it leaks
ten times as much.

## Runs
`signoff sim signoff/veepath.toml clkgen --corner C` (the configuration's options, 5 ns largest
step, "tight") and the same with `--at loose=1` (ngspice's default tolerances, gear and rshunt
kept, 50 ns largest step). Three runs side by side; time is ngspice's transient analysis time.

| corner, options | gap_min_ns | gap_max_ns | edge_delay_max_ns | order_errors | skew_ns | iavg_ua | ipd_na | time points | s |
|---|---|---|---|---|---|---|---|---|---|
| tt, tight | 7.57 | 14.78 | 30.08 | 0 | 1.54 | 0.253 | 3.5 | 26 329 | 105 |
| ss_cold, tight | 8.33 | 15.40 | 34.67 | 0 | 2.23 | 0.201 | 1.1 | 26 951 | 118 |
| ff_hot, tight | 6.81 | 15.24 | 27.71 | 0 | 1.32 | 0.405 | 57.9 | 25 544 | 101 |
| tt, loose | 7.55 | 14.87 | 29.99 | 0 | 1.50 | 0.250 | 3.5 | 3 030 | 22 |
| ss_cold, loose | 8.29 | 15.42 | 34.49 | 0 | 2.21 | 0.196 | 0.9 | 2 973 | 15 |
| ff_hot, loose | 6.68 | 15.36 | 27.64 | 0 | 1.26 | 0.404 | 57.8 | 2 975 | 18 |

These are the final netlist, with the stack capacitors (see Capacitance). Without them the gaps were 6.6 to
13.2 ns and edge_delay_max_ns at most 33.6 ns.

The loose options take about 9 times fewer points and give the same gaps to 0.2 ns. Power-down
current at ff_hot is over its 40 nA budget (clkgen-nmos-leakage.md).

The loose run at ss_cold first stopped with "timestep too small" at 41.0056 us, as CLK crossed
half supply. The stop is marginal: the same deck with the largest step written 50n in place of
5E-08 ran through, and of 18 largest steps from 40 to 100 ns, 2 stopped (65 and 68 ns, both at a
rising CLK edge). With 5 fF added on every stack node in a scratch copy none of the 18 stopped.
A drawn 2 x 2 um pad on each NMOS stack (4.5 fF) also ran the 18 through.

The whole circuit settled it. The impulse bench (207 clocks, drawn paths extracted, sequencer
co-simulated, ngspice's defaults from 40 us) on this design with bare stacks stopped with
"timestep too small" at a rising CLK edge: 547.5 us at tt, 57.505 us at ss_cold. With 10 fF of
ideal capacitance on every stack node the ss_cold run passed 57.5 us (187.5 us run), and with
a 10 fF cap_cmim on every stack node, as now, the impulse bench ran all 207 clocks at tt, ss_cold
and ff_hot. The pads were not tried in the whole circuit; the MIMs replace them.

## Changes at HOLD's edges
At HOLD's start RST and CI rise a gap after HOLD (they rose at once), TM falls at once, and SH
falls with C0 (PD) before any of them. At HOLD's end CH falls a gap after HOLD, before SH rises.
The bench checks both, and now also that no phase output moves while HOLD stands: the first cut
of the toggle flop reset its master in the loop, so MB stood low through phase 2, and at ff_hot
the slave passed that to Q for 0.4 ns at each rising edge in HOLD, which pulsed RSTB and SMB. The
master is now reset at its input (a clocked NAND2 with HRB).
