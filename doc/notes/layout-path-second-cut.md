# Layout: the second cut of vp_path

The second cut keeps the first cut's floorplan (two OTAs and the switch row at the left, the spine
zone, the cap array at the right) and changes what lies beside what. It brings the extracted loss
from 0.0272 to 0.0007 a step at tt, about the schematic's 0.0008. Every figure here comes from the
path_step bench on the extracted path unless a line says otherwise. The runs held vp_path and
vp_ota to copies of netlist/vp_path.spice and netlist/vp_ota.spice without their estimated wire
loads (LVS refuses those, see the first cut's note).

## Where the rest of the loss was

We saved the phases and the path's inner nodes through the first cut's run at tt and read
D = OUT_P - OUT_N through one clock after the step. D held within 0.15 % from the end of one active
clock, through the idle clock and through phase 1 of the next. It then fell by 2.6 % at the edge
of phase 2 (CH and RP or RN rising), and stayed there to the end of the clock.

In phase 2 the Cs top plates CST_P and CST_N float, since SH, SP and SN are all open. At the same
edge CH joins each Ch top plate, which phase 1 left at the common mode, to its own output, so CHT
steps by the state y. A capacitor C from CHT to its own CST moves the floating top plate by about
C y / Cs, and Cs passes the same charge C y to the virtual ground, which Ci takes from the state.
The next idle clock samples CST afresh, so the charge is never given back and the loss is about
C/Ci a step. The first cut had 18.1 fF (P) and 18.0 fF (N) there, from CST's track beside CHT's in
the switch channel, their two spines side by side, and the middle columns' tracks. VOUT, which
also steps to an output in phase 2, does the same to a CST beside it.

The first cut's note already had the other two kinds: CIB to its own VG (reset charges it, Ci pays
it back, about 0.85 C/Ci) and OUT to its own VG (C/Ci).

## Ranking

Each row is path_step at tt on a copy of the first cut's extracted netlist, run by hand with
ngspice, in which one class of coupling capacitors was taken off and put from each of its two
nets to VSS instead, so that no node loses load.

| moved to VSS | own half, P / N | other half, P / N | mu_p | g_p |
|---|---|---|---|---|
| nothing (first cut) | | | 0.0272 | 0.9721 |
| CST to CHT | 18.1 / 18.0 fF | 0.7 / under 0.3 fF | 0.0124 | 0.9870 |
| CIB to VG | 15.8 / 18.7 fF | 4.1 / 5.9 fF | 0.0174 | 0.9720 |
| OUT to VG | 5.0 / 3.4 fF | 2.2 / 2.7 fF | 0.0255 | 0.9737 |
| all three | | | 0.0009 | 0.9885 |

The three classes add up to the whole loss, and with all three gone the extracted path reads the
schematic's loss. A capacitor to the other half's net has the opposite sign and gives back part
of the loss, so what counts is the own-half value less the other half's.

These neighbours cost a loss, and these do not:

| net | a loss beside it | harmless beside it |
|---|---|---|
| VG_P, VG_N | its own OUT and CIB | VSS, its own CST, the other VG, VREFQ, VREFC, MRP |
| CST_P, CST_N | its own CHT, VOUT | VSS, its own VG, the other CST, VIN, VREFC, CIB |
| CIB_P, CIB_N | its own VG | VSS, its own OUT, the other CIB, CST, CHT |

CIB beside CHT and OUT is harmless because CIB floats through the whole idle clock and keeps its
charge. Only the capacitors on VG alone are reset, and only CST is sampled afresh.

## What was changed

- Switch channel: CIB next to its output and a VSS track, VG between MRP and its own CST, and a
  VSS track between CST and CHT. Three VSS shield tracks were added (20 tracks in all).
- Spine zone: six VSS spines, in the order OUT, CIB, VSS, VG, CST, VSS, CHT, CMT, VOUT for P and
  the mirror for N. Each channel's VSS track meets every VSS spine.
- Array buses: VG between VSS and its own CST, with three VSS tracks.
- Array: Ci now fills the two end columns, ten units tall, with CiP and CiN alternating so that
  each half keeps one centroid. Cs, Cm and Ch fill the six columns between, inside the ring of
  dummies. A Ci plate so has only Ci plates above and below it, and no virtual ground runs under
  it. A grounded Metal5 strip lies in each gap between a Ci column and a Cs column.
- The middle columns hold Ch, Cm and two dummies at one end and four Cs units at the other, with
  VSS tracks between CST and CHT or CMT.

The OTA of the P half moved up 2.5 um to make room for the longer switch channel, and the array
moved right 4.2 um for the spines. The path is 210.1 x 106.3 um (22 334 um2), against 205.9 x
106.3 um (21 887 um2) for the first cut. DRC is clean and LVS matches 122 devices and 20 ports.

Extracted couplings of the second cut, P / N:

| capacitor | first cut | second cut |
|---|---|---|
| CST to its own CHT | 18.1 / 18.0 fF | 0.5 / 0.7 fF |
| CIB to its own VG | 15.8 / 18.7 fF | under 0.3 / 0.4 fF |
| OUT to its own VG | 5.0 / 3.4 fF | 0.5 / 0.4 fF |

## Result

From `signoff run` of signoff/vp_path.toml, with vp_path and vp_ota held to the copies without
wire loads: path_step on the extracted second cut, with the bench's vp_ota, vp_clkgen, vp_bias and
vp_pdrx from their schematics.

| corner | g_p | mu_p |
|---|---|---|
| tt | 0.9920 | 0.00070 |
| ss_cold | 0.9929 | 0.00045 |
| ff_hot | 0.9886 | 0.00442 |

The loss is within the 0.0199 limit at every corner and within the architecture's 0.004 at tt
and ss_cold. At ff_hot it is 0.0004 over that budget. The schematic path (netlist/ with its wire
loads, `signoff sim --schematic`) reads g_p = 0.9981 and mu_p = 0.00606 at ff_hot, so the excess
at 105 C is the circuit's and not the layout's.

The gain sits 0.9 % under the schematic's at tt. The extracted fringe adds 102 to 109 fF to each Cs
(CST to its own VG) less 15 fF to the other half's VG, and 58 to 63 fF to each Ci (CIB to its own
OUT) less 7 fF to the other half's OUT. The two paths are the same drawing, so this does not
reach the mismatch between paths.

## Ci's orientation

Ci's floating node CIB is the MIM's bottom plate (Metal5), and the plate's parasitics are on the
floating node. That does not cost a loss by itself, since CIB keeps its charge through the idle
clock. A drawing with Ci turned over (CIB on the top plate, in a scratch copy of vp_caps, which
LVS then matched) took CIB's total capacitance only from 151 to 129 fF. Most of it is wiring and
the hold switch, and the loss came from what lay beside the plates, not from which plate it was.
So the schematic keeps PLUS on the output.
