# Layout: the first cut of vp_path

The path is drawn by layout/vp_path.py (`make layout`): the two OTAs and the switch row stacked at
the left, a zone of Metal4 spines in the middle, and the 10 x 10 cap_cmim array at the right (8 x 8
units in a ring of dummies, common-centroid for Cs and Ci). Each device row has Metal3 tracks on
both sides, reached by Metal2 risers; the spines join the tracks of a net across rows and the
array's buses. Figures below come from `signoff run` (drc, lvs) and from the path_step bench on
the extracted netlist (signoff/vp_path.toml) unless a line says otherwise.

## Latch-up: P+ too far from a well tie (LU.a)

The first DRC run found two LU.a markers, one in each OTA, at the far end of the output PMOS M7.
The VDDA well had a single ntap at its left end, and M7's last finger sat about 32 um from it,
beyond the deck's 20 um. A second ntap was put into the well between M5 and M7, which moved M7
and the input pair's well 2 um to the right. DRC is clean since.

## LVS: the estimated wire loads are ideal elements

LVS stops at once with "the schematic holds ideal elements" while netlist/vp_path.spice keeps its
`CW...` capacitors and netlist/vp_ota.spice its `Cw...` capacitors. These estimates stand in for the
wiring only until the block is drawn, so they go once the layout exists. With copies of both
files without those lines, LVS matches 122 devices and 20 ports. A gate swapped on purpose in a
scratch copy of the script (MSIP's SP for SN) failed LVS as it should.

## Extraction: a loss of 2.2 % a step from track order

The first extracted run of path_step at tt read g_p = 0.976 and mu_p = 0.0223, against 1.0008
and 0.0008 on the schematic. That loss alone is over the 0.0199 that a pole radius of 0.99 allows.

The cause was the order of the tracks and spines. OUT_P's spine ran beside VG_P's, and OUT_P's
track in the switch channel beside VG_P's, so that about 18 fF stood across Ci_P. Any capacitor
from an output to its own virtual ground is emptied by every unity-gain reset and refilled from
Ci's charge in the next active clock, so it costs C/Ci of the state a step (1.8 % here). The array's
columns added cross terms that were not alike for the two halves: CST_N ran beside VG_P under
the Cs units (66 fF, against 14 fF for CST_P to VG_N), and CIB_P beside OUT_N (31 fF against 6 fF).

We reordered every channel, bus and column so that the P and N nets mirror each other about a
VSS (or CMT) track, and so that a virtual ground has only a quiet net or its own half's CIB or
CST beside it. Output to own virtual ground fell to 5.0 fF (P) and 3.4 fF (N), and the cross terms
became alike (CST to the other half's VG 14 and 16 fF, CIB to the other half's OUT 6 and 7 fF).

That was not the main cause. With the new order, `signoff run signoff/vp_path.toml` (path_step on
the extracted path) still reads a loss over the 0.0199 limit at every corner:

| corner | g_p | mu_p |
|---|---|---|
| tt | 0.9721 | 0.0272 |
| ss_cold | 0.9747 | 0.0249 |
| ff_hot | 0.9669 | 0.0322 |

The schematic reads g_p = 1.0008 and mu_p = 0.0008 at tt. A zero step on the extracted path at tt
drifts by under 1 mV in three clocks and a step of -0.2 V loses the same 2.7 % a step, so the loss
is proportional to the state and is not an offset.

What is understood so far is a second kind of capacitor on the virtual ground. During the idle
clock the bottom plate of Ci floats at VREF - 0.85 y (its 175 fF of parasitics take the rest),
while the OTA holds the virtual ground at its reset level. A capacitor from that floating plate to
its own half's virtual ground is charged by the OTA then and handed back to Ci's charge when CI
closes, so it costs 0.85 C/Ci a step, as an output-to-virtual-ground capacitor costs C/Ci. The
extraction has 15.8 fF (P) and 18.7 fF (N) from CIB to its own VG, mostly from the plate edges of
Ci units beside Cs and Cm units in the two middle columns and from CIB's track beside VG's in the
switch channel and the spine zone. With the output terms this explains about 1.2 to 1.3 % a step;
the rest is not found yet.

The second cut found the rest, a capacitor from each floating Cs top plate to its own Ch top
plate, and took all three kinds away (doc/notes/layout-path-second-cut.md).
