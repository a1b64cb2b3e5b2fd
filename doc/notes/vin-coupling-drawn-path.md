# Drawn path: VIN coupled to the read lines

## Failure
With both drawn paths extracted, path A's differential state grew at tt and ss_cold (radius_a
1.000308 and 1.000231 in the impulse bench, path-a-grows-gate-delay-clkgen.md) and path B's
hardly decayed. The tolerance study's tight arm read the same growth as the decks' schedule
(mismatch deck, tt, 64 clocks: radius_a 1.0003 under the configuration's options throughout,
1.0004 under the schedule), so the options were not the cause.

## Cause
We split each path's change of D = OUT_P - OUT_N a step into a part proportional to D (the loss)
and a constant part, from runs with the pulse at +0.2, -0.2 and +0.1 V (mismatch deck, tt, loose
schedule, 26 or 64 clocks, folders under build/lead and build/amp). The constant part is the
drift that an input offset would leave in an integrator.

| netlist of vp_path | loss a step, A / B | constant drift a step, A / B |
|---|---|---|
| extracted | 8.6e-4 / 8.5e-4 | -0.60 / +0.34 mV |
| schematic | 6.0e-4 / 6.6e-4 | -0.01 / 0.00 mV |
| extracted, no wire coupling capacitors | decays, A and B alike | none seen (26 clocks) |
| extracted, no coupling on the common-mode loop's nodes | | -0.22 / -0.04 mV net, as extracted |
| extracted, no coupling on VG and CIB | | -0.38 / +0.16 mV net, as extracted |
| extracted, no coupling on the T-switch middles | | -0.33 / 0.00 mV net, as extracted |

So the drift came from a wire coupling that none of the path's own hold nodes carries. The
extraction had 4.9 fF from RN to VIN, where RP had 0.02 fF: the RN spine ran beside the VIN spine
on Metal4 for the height of the cell. RN falls at the rising CLK edge that ends clock 2 or 3,
the edge on which the other path samples VIN, and through the 10 kOhm source and one half's 2 pF
the step leaves a few mV on VIN for some 20 ns. Only RN couples, so each path sees the error at
one sign of c in two, and it integrates to a constant drift, of opposite sign in the two paths.
The same track order also put CHT_P (5.1 fF) and CMT (4.9 fF) beside VIN in the switch channel.
CHT_P steps by the output's swing when SH closes at the rising edge, which couples one path's
state into the other's input.

## Fix
layout/vp_path.py puts a VSS spine between RN and VIN, and in the switch channel VIN has only a
VSS shield and VREFC beside it. DRC, LVS and the path's own rows pass
(`signoff run signoff/vp_path.toml`, the same 22 334 um2). The mismatch deck (64 clocks, no
mismatch drawn, both paths extracted, the decks' schedule) now reads both paths decaying:

| corner | radius_a | radius_b | before the fix |
|---|---|---|---|
| tt | 0.999686 | 0.999503 | 1.0004 / 1.0000 |
| ss_cold | 0.999809 | 0.999730 | 1.0002 / 0.99996 |

The split above, rerun on the new extraction at tt, leaves a constant drift of -0.07 mV a step
in each path, against a loss of 8.2e-4 in both.
