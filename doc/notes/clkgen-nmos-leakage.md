# clkgen / pdrx: long-L NMOS leaks more on this kit

**Failure (design assumption).** The plan was "long-L logic" for the power-down budget (clkgen
<= 40 nA, pdrx <= 5 nA at ff 1.32 V 105 C). Read on the kit (op point, Vgs = 0, Vds = VDD,
ff_hot, scratch deck run through `signoff sim ... --corner ff_hot`):

| device | W/L (um) | off current |
|---|---|---|
| sg13_lv_nmos | 0.15/0.13 | 1.1 nA |
| sg13_lv_nmos | 0.3/0.13 | 1.1 nA |
| sg13_lv_nmos | 0.3/0.5 | 10.7 nA |
| sg13_lv_nmos | 0.3/2 | 7.5 nA |
| sg13_lv_nmos | 0.3/5 | 4.1 nA |
| two sg13_lv_nmos 0.3/0.13 in series | | 0.28 nA |
| sg13_lv_pmos | 0.3/0.13 | 3.0 nA |
| sg13_lv_pmos | 0.3/1 | 0.18 nA |
| sg13_lv_pmos | 0.15/1 | 0.12 nA |

The lv NMOS threshold falls with L above the minimum (halo / reverse short-channel effect), so a
long NMOS leaks ten times more than a minimum-length one. Junction areas do not matter (same
current with as = ad = 0).

**Fix.** vp_pdrx uses PMOS l = 1u and NMOS l = 0.13u, with every NMOS pull-down that stands off
in a static state made a series pair (0.3 nA instead of 1.1 nA). vp_clkgen (the second design, see
clkgen-first-design.md) uses NMOS 0.15/0.13 and PMOS l = 0.5u; its delay cells hold no MOS gate
area (rhigh and cap_cmim).

**Open.** The same effect puts vp_sw's long and narrow Ci hold switch (0.15/2.5 um, chosen for
review finding R6) in question: its retention at ff_hot has not been measured yet (path bench),
and a minimum-length device may leak less. It stands in signoff/pending.

## Third clock generator: long channels and 10 fF a node at ff_hot

The gate-delay clock generator (clkgen-gate-delays.md) was to use L of about 1 um for both types,
to give every node 10 fF of gate and to cut the leakage. Read on the kit at ff_hot (op point,
Vgs = 0, Vds = 1.32 V for the off current; S = D = B at one rail and the gate at the other for
the gate current):

| device | off current | gate current when on |
|---|---|---|
| sg13_lv_nmos 0.3/0.13 | 1.07 nA | 5.5 nA/um2 (1/1 and 1/4 alike) |
| sg13_lv_nmos 0.3/0.15, 0.3/0.2, 0.3/0.3 | 1.6, 3.6, 7.4 nA | |
| sg13_lv_nmos 0.15/1, 0.3/1 | 10.8, 10.4 nA | |
| two sg13_lv_nmos 0.15/1 in series | 4.6 nA | |
| sg13_lv_pmos 0.5/1, 1/1, 2/1, 1/2 | 0.25, 0.43, 0.77, 0.26 nA | 0.47 nA/um2 |

So the NMOS stay at 0.3/0.13, and the 10 fF comes from PMOS gates (Cox 12.3 fF/um2, so about
0.8 um2 a node), which tunnel twelve times less than NMOS gates. In power-down a node that stands
high costs its driver's off NMOS, about 1.1 nA; one that stands low costs its driver's off PMOS and
the tunnelling of the PMOS gates it drives, about 0.3 + 0.47 nA/um2. With some 60 nodes the
block cannot reach 40 nA this way.

Measured (clkgen bench, ff_hot, 180 MOS): 57.6 nA, of which about 38 nA is subthreshold current
of off NMOS under nodes that stand high and 19 nA gate tunnelling. Rail-side ordering of the
inputs that stand high in power-down and narrower PMOS on nodes that stand low took it from 68.9
to 57.6 nA. The old clock generator drew 58.8 nA. The 40 nA budget stays open.
