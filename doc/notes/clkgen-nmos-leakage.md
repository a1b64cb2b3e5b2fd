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
